# EUCLOS: loss-of-signal detector for an SFP receive lane (SKY130)

EUCLOS watches the linear 500 MHz signal at the first gain stage of an SFP post-amplifier and
raises SD (signal detect) when the signal returns. The assert level is set by a 4-bit code from
40 to 160 mV peak differential in 16 steps evenly spaced in dB. A 3-bit code sets the hysteresis
in 2 mV steps at the comparator's input. It runs from 1.62 to 1.98 V and from -40 to 125 C, on
SKY130 transistors, resistors and capacitors only. The hysteresis is internal to the comparator:
a second differential pair, driven from the output, feeds positive feedback into the preamp's
load, and its tail is a 3-bit binary current DAC. The preamp runs on a constant-gm tail, so each
step of the loop stays near 2 mV as process and temperature move.

This is the first cut of the whole chain: every block is on transistors and works at the typical
corner. Corners, mismatch and the drawn comparator are the next steps. What is not met yet is in
`signoff/pending`, with its reason.

## Block diagram

```
 inp ─┤Cc├─┬─ M1 ┐   sq  ┌──────────────┐ filt ┌─────────────────────────┐
 inn ─┤Cc├─┼─ M2 ┴─ RL ─►│ gm-C filter  │─────►│ comparator: preamp,     │──► sd
          Rb  Rb         │ 5T OTA,      │      │ CS stage, inverter;     │
           └─ vb ◄─ M3   │ Cf to vdd    │ vth  │ hysteresis pair + DAC   │◄── hyst[2:0]
 zero ◄─ RL' ─ M4a/M4b   └──────────────┘  ┌──►│ (constant-gm tail)      │
   └─ string R0..R15 ─ 16 taps ─ TG ─ vth ─┘   └─────────────────────────┘
                                   └─ Cv to vdd
 thr[3:0] ─► thr_decoder (4→16, sky130_fd_sc_hd) ─► tap gates
 iref (10 uA) ─► bias: unit mirror, Id, Is (string and dummy), constant-gm cell with start-up
```

A signal raises the squarer's summed drain current, so `sq` falls below the replica level
`zero`. The filter averages `sq` into `filt`. The selected tap sits below `zero` by a drop set from
the measured squarer transfer. SD rises once `filt` falls below the tap by the comparator's upper
threshold.

## Results

Every figure is from the schematic: xschem's netlist of each leaf cell, with junction areas and
estimated wire loads, plus the decoder's gate netlist on the kit's cells. Nothing is drawn or
extracted yet, and there is no model yet. Runs:

- **CI run**: `bash .ci/run` on a clean clone of commit b0f7247, with `../shared` beside it,
  CI=true and an empty HOME. It ran the whole configuration at all four corners: tt; ss_hot at
  1.62 V and 125 C; ss_cold at 1.62 V and -40 C; ff_cold at 1.98 V and -40 C. Resistors and
  capacitors were high at ss and low at ff. It ended SIGNOFF OPEN.
- **spec run**: `signoff run signoff/euclos.toml --only faults,spec` on commit 568f5f4, which
  adds the hysteresis mean-step rows to the same circuits. It ran every row at the four corners,
  and both planted faults, and gave the same figures as the CI run in every row that both have.
  - The start-up fault (the start-up switch's source left open) was caught by
    cgm_startup_settled: 585 mV at ss_cold against 2 mV at most.
  - The hysteresis fault (the feedback pair's drains swapped) was caught by hyst_mean_step_min:
    the loop narrows as the code rises, -0.10 mV a step at ss_hot against 1.4 mV at least.
- **levels run**: `signoff sim signoff/euclos.toml levels --corner C` for each corner C, on
  commit fa2c6f3, which has the same circuits. It gives the per-corner levels and headroom
  below, and the code-8 assert level that sd_burst uses. Its assert levels equal the CI run's.

### Main function and the specification's rows

| figure | limit | tt | worst over corners (where) | source, run | status |
|---|---|---|---|---|---|
| SD set after burst start (sd_burst) | ≤ 150 ns | 89.6 ns | 172.5 ns (ss_hot) | schematic, CI run | met at tt; pending at ss_hot |
| SD cleared after burst end | ≤ 250 ns | 93.7 ns | 143.1 ns (ss_cold) | schematic, CI run | met |
| SD edges in the burst bench | exactly 2 | 2 | 2 at every corner | schematic, CI run | met |
| assert level, code 0 | ≤ 40 mV (tt) | 39.21 mV | | schematic, levels run | met |
| assert level, code 8 | (reference) | 84.44 mV | | schematic, levels run | |
| assert level, code 15 | ≥ 160 mV (tt) | 165.03 mV | | schematic, levels run | met |
| span, code 15 over code 0 | ≥ 12 dB (tt) | 12.48 dB | | schematic, levels run | met |
| monotonic over the 16 codes | yes (tt) | yes | | schematic, levels run | met |
| largest step departure from the mean (stretch) | ≤ 0.2 dB (tt) | 0.0025 dB | | schematic, levels run | met |
| filter drop at the lowest assert level | ≥ 15 mV | 16.89 mV | 13.8 mV (ff_cold) | schematic, CI run | pending at ff_cold |
| square-law error at code 15 | ≤ 1.0 dB | 0.32 dB | 0.33 dB (ss_hot) | schematic, CI run | met |
| assert-level drift, code 0 / 8 / 15, up | ≤ 1.3335 | | 1.371 / 1.325 / 1.319 (ss_hot) | schematic, CI run | code 0 pending |
| assert-level drift, code 0 / 8 / 15, down | ≤ 1.3335 | | 1.295 / 1.253 / 1.239 (ff_cold) | schematic, CI run | met |
| hysteresis step, smallest | ≥ 1.4 mV | 1.66 mV | 1.21 mV (ff_cold) | schematic, spec run | pending at ff_cold |
| hysteresis step, largest | ≤ 2.6 mV | 2.08 mV | 3.09 mV (ss_cold) | schematic, spec run | pending at ss_cold |
| comparator offset sigma (30 samples, tt) | ≤ 2 mV | 1.58 mV | | schematic, CI run | met |
| SD high with no input, code 0, each of 30 samples | 0 ns | 0 | | schematic, CI run | met |
| margin above the tap, mean less 3 sigma (stretch) | ≥ 0 mV | -0.76 mV | | schematic, CI run | missed (stretch) |
| supply current, hysteresis code 7, with iref | ≤ 160 uA | 84.8 uA | | schematic, CI run | met |
| filter loop phase margin | ≥ 60 deg | 72.9 deg | 71.0 deg (ff_cold) | schematic, CI run | met |
| false SD over power-up | 0 | 0 | 0 at every corner | schematic, CI run | met |
| SD set after burst start, after power-up | ≤ 150 ns | 89.6 ns | 172.4 ns (ss_hot) | schematic, CI run | pending at ss_hot |
| model agreement; chatter (model) | ≤ 0.5 dB; 0 | | | no model yet | pending |
| decoder: logic bench failures | 0 | 0 | | Icarus, CI run | met |
| decoder: routed, slack slow/fast | 0; ≥ 0 | | | no flow yet | pending |

### The project's own rows (second review of the plan)

| figure | limit | tt | worst over corners | source, run | status |
|---|---|---|---|---|---|
| SD still set after the code-0 burst ends, hysteresis code 4, 30 samples | 0 ns | 0 in all 30 | | schematic, CI run | met |
| the same at hysteresis code 7 | 0 ns | 450 ns in 2 of 30 | | schematic, CI run | open (pending) |
| false SD on 100 mV supply steps in 10 ns, no input | 0 | 0 | 0 at every corner | schematic, CI run | met |
| SD lost on the same steps during a burst | 0 ns | 0 | 0 at every corner | schematic, CI run | met |
| hysteresis mean step, code 0 to 7, smallest over threshold codes 0, 8, 15 | ≥ 1.4 mV | 1.94 mV | 1.55 mV (ff_cold) | schematic, spec run | met |
| the same, largest | ≤ 2.6 mV | 1.99 mV | 2.55 mV (ss_cold) | schematic, spec run | met |
| constant-gm cell released from zero current: tail gate 5 us after | ≤ 2 mV | 0.0001 mV | 0.0001 mV | schematic, CI run | met |
| the same 2 us after | ≤ 5 mV | | 0.067 mV (ss_cold) | schematic, CI run | met |

### Levels and headroom (levels run; figures not locked)

The input pairs must work from `zero` + 50 mV down to the code-15 point (D1, D6). Headroom is
Vds - Vdsat of the device that bounds each pair: the tail at the code-15 point, the diode-side
input device at `zero` + 50 mV.

| corner | zero (V) | code-0 point (V) | code-15 point (V) | filter tail at code 15 (mV) | filter input device at zero + 50 mV (mV) | preamp tail at code 15 (mV) | preamp input device at zero + 50 mV (mV) | assert code 0 / 8 / 15 (mV) | upper threshold, hysteresis code 4 (mV) | filter drop at code 0 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.291 | 1.274 | 0.974 | 418 | 311 | 512 | 269 | 39.21 / 84.44 / 165.03 | 3.96 | 16.89 |
| ss_hot | 1.040 | 1.019 | 0.656 | 114 | 411 | 231 | 348 | 53.75 / 111.90 / 217.60 | 4.97 | 20.65 |
| ss_cold | 1.099 | 1.080 | 0.757 | 156 | 204 | 247 | 194 | 31.96 / 70.54 / 139.61 | 4.98 | 18.89 |
| ff_cold | 1.522 | 1.508 | 1.261 | 697 | 260 | 773 | 227 | 30.29 / 67.39 / 133.23 | 3.15 | 13.81 |

Squarer transfer at tt, the same levels run: the settled drop of `filt` below `zero` is 4.52 mV at
19.8 mV peak differential at the pins, 13.99 at 35.7, 24.70 at 47.5, 77.96 at 84.2, 252.7 at 148.5
and 468.1 at 198.1 mV. The code-0 tap is 12.9 mV below `zero` and the code-15 tap 312.7 mV below it.

The sd_burst, idd and powerup benches drive 1.5 times the code-8 assert level of the levels run
at tt (84.44 mV at the pins, 1.5 x = 126.7 mV); quiet_mc and supply_step drive 1.5 times the
code-0 level (39.21 mV). The source's EMF is the pin amplitude times 1.0099 (the 50 ohm
source against the input), from the same run.

## Commands

Both commands set themselves up on a fresh machine: a Python venv in `build/venv` with pytest
and the project's package, the decoder synthesised by Yosys, and the xschem cells netlisted. They
need the machine's ngspice, Yosys, Icarus Verilog, xschem and the SKY130 kit under `$PDK_ROOT`,
and the `signoff` command.

- `make chain`: the main job. It runs the whole chain at the typical corner, with a burst at
  threshold code 8 and hysteresis code 4, and prints SD's assert and deassert times. It takes
  about 30 s.
- `make test`: the tests. It runs pytest on the measurement code, the decoder's typing script and
  the xschem cells, then the decoder's self-checking logic bench in Icarus (RTL and gates).

`bash .ci/run` is what CI runs. It installs what is missing, runs `make test`, prints
`signoff/pending`, and runs `signoff run` on each configuration in `signoff/`. On this 8-core
machine the CI run (commit b0f7247) took 573 s, under 10 minutes. An earlier CI run, on commit
7f4a854 with the same circuits, took 781 s and 78 CPU-minutes; from that CPU time a 2-core machine
would take about 40 minutes (an estimate, not run).

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). It runs the
benches at the four corners and with fixed-seed mismatch, and holds each figure to the locked
limits in `signoff/euclos.limits.toml`. Its last line is the verdict, and **only SIGNOFF PASS is
signed off**. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. This
first cut is not signed off: the corner rows above are open.

## Files

- `design/`: the leaf cells as hand-written SPICE (`squarer`, `gmc_filter`, `bias`, `comparator`),
  with the reason for each size beside the device.
  - `thr_string.spice` is typed out by `thr_taps.py` from the measured squarer transfer.
  - The xschem cells (`*.sch`, `*.sym`) are typed out from the SPICE by `spice_to_xschem.py`.
  - `gates_to_spice.py` types the decoder's gate netlist into SPICE, and `comparator_dac.py`
    types the DAC's unit lines.
  - `euclos.spice` is the hand-written top level.
- `rtl/`: the decoder in SystemVerilog, its Yosys script and its Icarus bench.
- `benches/`: the ngspice decks and their post scripts. `make_hyst.py` types out the hyst and
  cmp_offset decks.
- `model/euclos_model/`: the measurement code, which is product Python: the levels bench, and
  assert levels, steps and edges from waveforms. The behavioural model comes later.
- `tests/`: pytest, `cases/` and `faults/`. The faults are planted patches, each saying that it is
  a deliberate test bug.
- `signoff/`: the configuration, the locked limits' copy, and `pending`.
- `docs/`:
  - `failures.md`: each design failure met, with its cause and fix.
  - `review.md`: the review table.
- `doc/design_review.rst`: the cases of the second review that held.
