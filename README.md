# EUCLOS: loss-of-signal detector for an SFP receive lane (SKY130)

EUCLOS watches the linear 500 MHz signal at the first gain stage of an SFP post-amplifier and
raises SD (signal detect) when the signal returns. The assert level is set by a 4-bit code from
40 to 160 mV peak differential in 16 steps evenly spaced in dB. A 3-bit code sets the hysteresis
in 2 mV steps at the comparator's input. It runs from 1.62 to 1.98 V and from -40 to 125 C, on
SKY130 transistors, resistors and capacitors only. The hysteresis is internal to the comparator:
a second differential pair, driven from the output, feeds positive feedback into the preamp's
load, and its tail is a 3-bit binary current DAC. The preamp runs on a constant-gm tail, so each
step of the loop stays near 2 mV as process and temperature move.

The whole chain is on transistors and meets the specification's transistor rows at the four
corners, with the comparator drawn in Magic and its extracted netlist in every chain bench; the
squarer, filter, string, bias block and decoder are simulated from their schematics. A
behavioural model, fitted to each corner's block runs, agrees with the transistors within
0.02 dB; the decoder goes through the kit's stock OpenROAD flow. The datasheet is
`docs/datasheet.md`. What is not met yet is in `signoff/pending` with its reason.

## Block diagram

```
 inp ─┤Cc├─┬─ M1 ┐   sq  ┌──────────────┐ filt ┌─────────────────────────┐
 inn ─┤Cc├─┼─ M2 ┴─ RL ─►│ gm-C filter  │─────►│ comparator: preamp,     │──► sd
          Rb  Rb         │ 5T OTA,      │      │ CS stage, inverter;     │
           └─ vb ◄─ M3   │ Cf to vdd    │ vth  │ hysteresis pair + DAC   │◄── hyst[2:0]
 zero ◄─ RL'/4 ─ M4a..M4h └────────────┘  ┌──►│ (constant-gm tail)      │
   └─ string R0..R15 ─ 16 taps ─ TG ─ vth ─┘   └─────────────────────────┘
                                   ├─ Cv to vdd
                                   └─ XHD to vss while `hold` (power-on hold)
 thr[3:0] ─► thr_decoder (4→16, sky130_fd_sc_hd) ─► tap gates
 iref (10 uA) ─► bias: unit mirror, constant-gm cell (squarer Id, preamp tail), Vgs/R cell
                 (string and dummy currents), each with its start-up; the power-on timer `hold`
```

A signal raises the squarer's summed drain current, so `sq` falls below the replica level
`zero`. The filter averages `sq` into `filt`. The selected tap sits below `zero` by a drop set from
the measured squarer transfer. SD rises once `filt` falls below the tap by the comparator's upper
threshold.

The replica that sets `zero` is four copies of the squarer's pair on four copies of RL, so its
share of the zero level's mismatch is a quarter of one copy's. During power-up the bias block ties
`vth` to vss while the supply is below its detector's trip (1.19-1.48 V), while either start-up
detector is high, and for a 2-5 us timer after, so SD stays low while the string's current and the
squarer's bias come up (docs/failures.md, items 33, 34 and 39).

The bias laws hold the assert level over temperature and the resistor corners: the squarer's
current is four copies of the constant-gm cell's (it goes as n·UT/R), and the taps' current is a
Vgs over a resistor (Vgs/RV), so the resistors cancel in the level and it goes as
sqrt(Vgs·n·UT) (docs/failures.md, "Chain bias laws").

## Results

The source column says what each figure was simulated on:
- **chain, comparator extracted**: the whole chain, with the comparator's netlist extracted by
  Magic from its layout (device junctions and wiring capacitance), and xschem's netlists of the
  other leaf cells (junction areas and estimated wire loads), plus the decoder's gate netlist on
  the kit's cells;
- **comparator extracted**: the comparator alone, extracted, biased by the bias block's own
  netlist as a fixture (signoff/comparator.toml);
- **Icarus**: the decoder's logic bench.

Runs:
- **spec run**: `signoff run signoff/euclos.toml -j 8` (`make signoff-all RECORD_J=8`) on commit
  214de87 (the commits after it change comments and docs only): every row at the four corners and with the configuration's 30 fixed mismatch seeds,
  and the four planted faults of the chain. Corners: tt; ss_hot at 1.62 V and 125 C; ss_cold at
  1.62 V and -40 C; ff_cold at 1.98 V and -40 C; resistors and capacitors high at ss and low at
  ff. It ended SIGNOFF OPEN: all that failed is in `signoff/pending`. The model's rows
  (model_agree, model_chatter at the four corners) and the decoder's (logic_sim, logic_flow) are
  in it.
  - The start-up fault (the start-up switch's source left open) was caught by
    cgm_startup_settled: 585 mV at ss_cold against 2 mV at most (473-585 mV at the four corners).
  - The filter fault (Cf drawn at a quarter) by filter_phase_margin: 50.1 deg at ff_cold against
    60 at least (50.1-55.8 deg at the four corners).
  - The replica fault (the four RL' copies drawn 1 % long) by assert_lowest: 44.82 mV at tt
    against 40.
  - The logic fault (the threshold code's two low bits crossed in the decoder) by logic_bench:
    288 failed checks.
- **comparator run**: `signoff run signoff/comparator.toml -j 8` in the same `make signoff-all`:
  DRC, LVS, extraction, the static hysteresis loop at the four corners, and the two planted
  comparator faults. It ended SIGNOFF PASS.
  - The hysteresis fault (the feedback pair's drains swapped, in the layout script and the
    schematic alike) was caught by cmp_step_dev: 2.00-2.21 mV at the four corners against 0.6.
  - The layout fault (the via from each pair row's B-side drain strap to the d2 column left out)
    was caught by LVS: the inn-side drains float in the layout.
- **model fault run** (a record, on an earlier design): the planted filter fault
  (tests/faults/filter_cf_quarter.patch, Cf at a quarter) applied to a copy of commit 1e9817a's
  tree: model_agree at tt moved the model's tau from 25.40 to 8.11 ns while the assert levels
  held (err 0.016 dB): the model's tau is the circuit's. In the spec run signoff caught the same
  fault by filter_phase_margin.
- **CI run**: `bash .ci/run` on a clean clone, described under "Commands".
- **powerup runs**: `signoff sim signoff/euclos.toml powerup_slow powerup_1ms powerup supply_step
  --corner tt,ss_hot,ss_cold,ff_cold`, the same three powerup benches through
  `records/crossings.toml` at its four crossings (all met), and quiet_mc with 30 samples at tt,
  on an uncommitted tree whose design, benches and configuration are those of commit dc7c499.

### Main function and the specification's rows

| figure | limit | tt | worst over corners (where) | source, run | status |
|---|---|---|---|---|---|
| SD set after burst start (sd_burst) | ≤ 150 ns | 72.5 ns | 103.1 ns (ss_hot) | chain, comparator extracted; spec run | met |
| SD cleared after burst end | ≤ 250 ns | 74.1 ns | 92.7 ns (ss_cold) | chain, comparator extracted; spec run | met |
| SD edges in the burst bench | exactly 2 | 2 | 2 at every corner | chain, comparator extracted; spec run | met |
| assert level, code 0 | ≤ 40 mV (tt) | 39.52 mV | | chain, comparator extracted; spec run | met |
| assert level, code 8 | (reference) | 84.54 mV | | chain, comparator extracted; spec run | |
| assert level, code 15 | ≥ 160 mV (tt) | 164.72 mV | | chain, comparator extracted; spec run | met |
| span, code 15 over code 0 | ≥ 12 dB (tt) | 12.40 dB | | chain, comparator extracted; spec run | met |
| monotonic over the 16 codes | yes (tt) | yes | | chain, comparator extracted; spec run | met |
| largest step departure from the mean (stretch) | ≤ 0.2 dB (tt) | 0.0039 dB | | chain, comparator extracted; spec run | met |
| filter drop at the lowest assert level | ≥ 15 mV | 19.29 mV | 19.12 mV (ss_hot) | chain, comparator extracted; spec run | met |
| square-law error at code 15 | ≤ 1.0 dB | 0.29 dB | 0.31 dB (ss_cold) | chain, comparator extracted; spec run | met |
| assert-level drift, code 0 / 8 / 15, up | ≤ 1.3335 | | 1.204 / 1.133 / 1.147 (ss_hot) | chain, comparator extracted; spec run | met |
| assert-level drift, code 0 / 8 / 15, down | ≤ 1.3335 | | 1.204 / 1.161 / 1.153 (ss_cold) | chain, comparator extracted; spec run | met |
| hysteresis step in the chain, smallest | ≥ 1.4 mV | 1.93 mV | 1.51 mV (ff_cold) | chain, comparator extracted; spec run | met |
| hysteresis step in the chain, largest | ≤ 2.6 mV | 2.03 mV | 2.54 mV (ss_hot) | chain, comparator extracted; spec run | met |
| hysteresis step, largest departure from 2 mV, static loop, codes 0-7 | ≤ 0.6 mV | 0.05 mV | 0.54 mV (ss_hot) | comparator extracted; comparator run | met |
| comparator offset sigma (30 samples, tt, code 4) | ≤ 2 mV | 1.20 mV | | chain, comparator extracted; spec run | met |
| SD high with no input, code 0, each of 30 samples | 0 ns | 0 | | chain, comparator extracted; spec run | met |
| margin above the tap, mean less 3 sigma (stretch) | ≥ 0 mV | 1.47 mV | | chain, comparator extracted; spec run | met |
| supply current, hysteresis code 7, with iref | ≤ 160 uA | 147.5 uA | | chain, comparator extracted; idd at tt, `signoff sim` on 17bef08 (the spec run's 155.1 uA counted iref twice) | met |
| filter loop phase margin | ≥ 60 deg | 67.5 deg | 64.7 deg (ff_cold) | bias, squarer and filter (schematics); spec run | met |
| false SD over power-up | 0 | 0 | 0 at every corner | chain, comparator extracted; spec run | met |
| SD set after burst start, after power-up | ≤ 150 ns | 72.5 ns | 103.0 ns (ss_hot) | chain, comparator extracted; spec run | met |
| comparator DRC / LVS / extraction | clean / match / done | | | comparator layout; comparator run | met |
| model agreement: the model's code-8 assert level (hysteresis code 4) against the chain's, \|20 log10(model / chain)\| | ≤ 0.5 dB | 0.016 dB | 0.016 dB (tt); 0.013 dB at ss_cold | model from block runs against the chain, comparator extracted; spec run | met |
| model: extra SD transitions in 1,000 slow ramp crossings, hysteresis code 2, ripple from the filter's .noise (estimate) (stretch) | 0 | 0 | 0 at every corner and at threshold codes 0, 8 and 15 | model; spec run (and the model-hist record) | met |
| decoder: logic bench failures | 0 | 0 | | Icarus; spec run | met |
| decoder: routing and DRC violations; worst slack slow / fast, 5 % derate | 0; ≥ 0 ns | 0; 1.007 / 0.686 ns | | decoder through the stock OpenROAD flow; spec run | met |

The drawn comparator is 5250 um2 (the comparator run's area figure), 54.05 x 97.52 um; the other
blocks are not drawn.

![comparator layout](docs/comparator_layout.png)

### The project's own rows

| figure | limit | tt | worst over corners | source, run | status |
|---|---|---|---|---|---|
| SD still set after the code-0 burst ends, hysteresis code 4, 30 samples | 0 ns | 0 in 30 of 30 | | chain, comparator extracted; spec run | met |
| the same at hysteresis code 7 | 0 ns | 450 ns in 3 of 30 | | chain, comparator extracted; spec run | missed (pending: out of reach, four attempts) |
| SD still set 250 ns after the code-0 burst ends, hysteresis code 4, 30 samples at ss_hot (release_mc) | 0 ns | | 56 ns in 1 of 30 | chain, comparator extracted; `signoff sim` on 4bec939 | missed (pending) |
| the same at ss_cold | 0 ns | | 400 ns in 5 of 30 (3 stuck) | chain, comparator extracted; `signoff sim` on 4bec939 | missed (pending) |
| SD set after a burst at 1.5 times the corner's own code-8 level (sd_burst_own) | ≤ 150 ns | 72.6 ns | 88.9 ns (ss_hot) | chain, comparator extracted; `signoff sim` on 8e12494 | met |
| SD cleared after the same burst ends | ≤ 250 ns | 73.8 ns | 93.3 ns (ss_hot) | chain, comparator extracted; `signoff sim` on 8e12494 | met |
| false SD on 100 mV supply steps in 10 ns, no input | 0 | 0 | 0 at every corner | chain, comparator extracted; spec run | met |
| SD lost on the same steps during a burst | 0 ns | 0 | 0 at every corner | chain, comparator extracted; spec run | met |
| hysteresis mean step, code 0 to 7, smallest over threshold codes 0, 8, 15 | ≥ 1.4 mV | 1.95 mV | 1.55 mV (ff_cold) | chain, comparator extracted; spec run | met |
| the same, largest | ≤ 2.6 mV | 2.01 mV | 2.53 mV (ss_hot) | chain, comparator extracted; spec run | met |
| constant-gm cell released from zero current: tail gate 5 us after | ≤ 2 mV | 0.0001 mV | 0.0001 mV | chain, comparator extracted; spec run | met |
| the same 2 us after | ≤ 5 mV | 0.24 mV | 0.78 mV (ss_hot) | chain, comparator extracted; spec run | met |
| Vgs/R cell released from zero current: sink gate 5 us after | ≤ 2 mV | 0.0001 mV | 0.0003 mV (ss_hot) | chain, comparator extracted; spec run | met |
| the same 2 us after | ≤ 5 mV | 0.0001 mV | 0.006 mV (ss_hot) | chain, comparator extracted; spec run | met |
| false SD over a 50 us supply ramp | 0 | 0 | 0 at every corner | chain, comparator extracted; powerup runs on dc7c499's design | met |
| SD set after burst start, after the 50 us ramp | ≤ 150 ns | 72.8 ns | 103.2 ns (ss_hot) | chain, comparator extracted; powerup runs on dc7c499's design | met |
| false SD over a 1 ms supply ramp | 0 | 0 | 0 at every corner | chain, comparator extracted; powerup runs on dc7c499's design | met |
| SD set after burst start, after the 1 ms ramp | ≤ 150 ns | 72.8 ns | 103.2 ns (ss_hot) | chain, comparator extracted; powerup runs on dc7c499's design | met |

### Levels and headroom (spec run's levels bench; figures not locked)

The input pairs must work from `zero` + 50 mV down to the code-15 point (D1, D6). Headroom is
Vds - Vdsat of the device that bounds each pair: the tail at the code-15 point, the diode-side
input device at `zero` + 50 mV. The preamp's figures are node voltages of the extracted
comparator against the bias block's replicas.

| corner | zero (V) | code-0 point (V) | code-15 point (V) | filter tail at code 15 (mV) | filter input device at zero + 50 mV (mV) | preamp tail at code 15 (mV) | preamp input device at zero + 50 mV (mV) | assert code 0 / 8 / 15 (mV) | upper threshold, hysteresis code 4 (mV) | filter drop at code 0 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.222 | 1.202 | 0.869 | 262 | 327 | 436 | 312 | 39.52 / 84.54 / 164.72 | 4.37 | 19.29 |
| ss_hot | 0.947 | 0.928 | 0.624 | 24 | 445 | 236 | 400 | 47.56 / 95.77 / 188.88 | 5.54 | 19.12 |
| ss_cold | 1.165 | 1.146 | 0.835 | 189 | 96 | 346 | 117 | 32.83 / 72.82 / 142.81 | 5.28 | 19.19 |
| ff_cold | 1.444 | 1.424 | 1.073 | 466 | 292 | 611 | 288 | 34.38 / 76.36 / 150.19 | 3.42 | 19.18 |

The hysteresis loop is centred on the tap, so the hysteresis code moves the assert level at low
threshold codes: the drop at assert is the tap plus the upper threshold (4.37 mV of 19.29 mV at
code 0 and hysteresis code 4, tt). At tt the code-0 assert level is 35.30 mV at hysteresis code
0, 39.52 at code 4 and 42.46 at code 7 (the datasheet gives them at every corner). The taps were
set with the upper threshold of the comparator before its half unit (4.015 mV, design/thr_taps.py);
the half unit raised it by ~0.45 mV, so the assert levels sit ~0.1 dB (code 0) above the taps'
design values.

Squarer transfer at tt, the same run: the settled drop of `filt` below `zero` is 5.07 mV at
19.8 mV peak differential at the pins, 15.74 at 35.7, 27.80 at 47.5, 87.64 at 84.2, 282.9 at
148.5 and 521.4 at 198.1 mV. The code-0 tap is 14.92 mV below `zero` and the code-15 tap 348.0 mV
below it.

The sd_burst, idd and powerup benches drive 1.5 times the code-8 assert level of a levels run at
tt on commit 1519686 (84.48 mV at the pins); quiet_mc and supply_step drive 1.5 times its code-0
level (39.30 mV). The source's EMF is the pin amplitude times 1.0099 (the 50 ohm source against
the input). The spec run's levels differ from those by 0.1 % and 0.6 %.

### Behavioural model (spec run's model_agree; figures from the model unless marked chain)

The model (`model/euclos_model/model.py`) takes its parameters from that corner's block runs: the
taps (string and bias block at DC, from the squarer's replica), the squarer into its filter load
(settled drop at ten amplitudes, fitted to d0 + Vc (I0(A/Ax) - 1) up to the code-15 point), the
filter's step response (tau), and the comparator's static loop at hysteresis code 4 (extracted,
the bias block as a fixture). Its assert level is the amplitude whose drop reaches the tap plus
the upper threshold; the chain's is the bisected whole-chain burst (comparator extracted, SD
into an inv_2; the last bracket 0.031 dB wide).

| corner | model assert code 0 / 8 / 15 (mV) | chain, code 8 (mV) | err (dB, model over chain) | tau (ns) | conversion gain (1/V) | upper threshold / offset, hysteresis code 4 (mV) |
|---|---|---|---|---|---|---|
| tt | 39.30 / 84.47 / 164.73 | 84.32 | +0.016 | 21.79 | 12.10 | 4.16 / -0.24 |
| ss_hot | 47.07 / 95.75 / 188.33 | 95.67 | +0.007 | 28.84 | 8.99 | 5.26 / -0.28 |
| ss_cold | 32.65 / 72.82 / 142.78 | 72.72 | +0.013 | 20.67 | 14.88 | 5.01 / -0.03 |
| ff_cold | 34.28 / 76.38 / 150.24 | 76.43 | -0.007 | 15.95 | 15.40 | 3.30 / -0.21 |

### Recorded runs (outside CI)

Each ran on the design of commit 6100dc1 (5e3f970 changed only signoff/pending and the
release_mismatch_c7 row's list of attempts), apart from the release record; each record names its
run.

- `records/model_hist.md` and `records/model_hist.png` (`make model-hist`): the behavioural
  model's assert and deassert levels from slow ramps (0.1 dB/us, 1,000 crossings at each of
  threshold codes 0, 8 and 15, hysteresis code 2) at the four corners, with a ripple drawn from
  the filter's output noise spectrum from .noise (0.48-0.58 mV rms, an estimate). SD made no
  extra transition at any corner or code; the smallest code-2 loop is 3.86 mV (ff_cold).
- `records/crossings.md` (`make crossings`): the chain's shortest benches, levels, sd_burst, hyst,
  filter_loop and cgm_start, and the comparator's static loop, at four crossings of process,
  supply, temperature and passives beyond the four signed-off corners (ff at 125 C and 1.62 V
  with low passives, ss at -40 C and 1.98 V with high passives, ff with high passives, ss with
  low passives). Every row that binds at every corner is met there: SD set after 92.0 ns at
  worst (ss_hot_rlow), drift 0.826-1.257, hysteresis steps 1.82-2.19 mV, cmp_step_dev 0.16 mV at
  most, phase margin 66.4 deg at least; the filter's tail is 21.9 mV from triode at the code-15
  point at ss_hot_rlow.
- `records/mismatch.md` (`make mismatch-record`): the code-0 and code-8 assert levels over the
  30 fixed mismatch seeds (D3): sigma 5.21 mV (1.18 dB) at code 0 and 4.37 mV (0.45 dB) at code
  8, about the nominal 39.52 and 84.54 mV.
- `records/zero_sigma.md` (`make zero-sigma`): the zero level's sigma at the filter, by device:
  3.90 mV, two thirds of it the squarer's input pair M1/M2, the eight replica devices 13 %, the
  filter 13 %.
- `records/release_mc.md` (`make release-record`): the release after a burst at 1.5 times the
  threshold code's level under 30 mismatch samples, hysteresis codes 7 down to 0 in one transient.
  Only ss_cold at threshold code 0 has been run (on 4bec939, 41 CPU-minutes): 0 of 30 samples stay
  set at hysteresis code 0, 1 at codes 1-2, 3 at code 3, 5 at code 4 and 12 at code 7.
- `records/slow_ramps.md` (`make slow-ramps`): the whole chain, comparator extracted, on slow
  amplitude ramps up through the assert level and down through the deassert level (the filter's
  output at ~1-2 mV/us, 34 filter time constants or more a 2 mV hysteresis step), at ss_hot and
  ff_cold, threshold codes 8 and 0, hysteresis codes 0-2 (D9): one rise and one fall in all 12
  runs.

### Known margins

- Release at threshold code 0 under mismatch (the project's rows release_mismatch_c4 and c7): the
  zero level's sigma (4.23 mV margin sigma over the 30 samples, spec run) is a third of the
  code-0 rest margin (14.16 mV mean). At hysteresis code 4 all 30 samples clear within 250 ns,
  but the release holds at only ~2.3 sigma a sample (~1 %); at code 7, 3 of 30 stay set (out of
  reach after four attempts, signoff/pending; docs/failures.md items 24, 27 and 33-37).
- Supply current: 147.5 uA at tt against 160 uA (idd on 17bef08); the four-copy replica costs ~50 uA of it.
- Headroom at ss_hot: the filter's tail is 24 mV from triode at the code-15 point (0.624 V).
- The comparator's step at ss_hot: cmp_step_dev 0.54 mV against 0.6 mV (comparator run).
- Power-up: the hold's supply trip is 1.44 V at ss_cold on the 1 ms ramp (1.455 V mean, sigma
  8.7 mV, at most 1.476 V over 30 mismatch samples on the 50 us ramp), 0.14 V below the lowest
  supply, and 0.12 V or more above the supply at which the Vgs/R cell starts there. At the
  lowest supplies of a ramp (below ~0.55 V at ss_hot, ~0.87 V at ss_cold), before the
  comparator has its tail current, SD can follow the supply (at most 0.52 V at ss_hot, 0.44 V
  at ss_cold); it never crosses half the final supply, which the power-up rows count. The trip was simulated with iref ramping with vdd; with
  iref present before the supply it sits somewhat higher (not simulated).
- Hysteresis code 0 has only the fixed half unit's loop, about half a step (0.89-0.92 mV at tt,
  0.70-1.17 mV over the four corners; cmp_hyst on commit c946447).

## Commands

The commands set themselves up on a fresh machine: a Python venv in `build/venv` with pytest and
the project's package, the decoder synthesised by Yosys, the xschem cells netlisted, and the
comparator drawn by Magic. They need the machine's ngspice, Yosys, Icarus Verilog, xschem, Magic
and the SKY130 kit under `$PDK_ROOT`, and the `signoff` command.

- `make chain`: the main job. It runs the whole chain at the typical corner, with a burst at
  threshold code 8 and hysteresis code 4, and prints SD's assert and deassert times. It takes
  about 30 s.
- `make test`: the tests. It runs pytest on the measurement code, the decoder's typing script and
  the xschem cells, then the decoder's self-checking logic bench in Icarus (RTL and gates).
- `make layout`: the drawn comparator, `build/layout/comparator.gds` (never committed);
  `make layout-png` redraws `docs/comparator_layout.png` from it.
- `make signoff`: `signoff run` on the chain's configuration.
- `make crossings`, `make mismatch-record`, `make zero-sigma`, `make model-hist`,
  `make slow-ramps`, `make release-record`: the recorded runs; each rewrites its committed table in `records/` and names the commit it ran on.
- `make flow`: the decoder's gate netlist through the kit's stock OpenROAD flow (sky130hd), its
  run folder under `build/flow` (`flow/logic_flow.sh`; about 45 s).
- `make signoff-all` then `make datasheet`: both configurations' sign-off runs, then
  `docs/datasheet.md` and its plots from them (`docs/datasheet.py`).

`bash .ci/run` is what CI runs. It installs what is missing, runs `make test`, prints
`signoff/pending`, and runs `signoff run` on each configuration in `signoff/`. The CI run on a
clean clone of commit 3e9e112 (CI=true, an empty HOME, `../shared` beside it) took 899 s (15.0
minutes) and 89 CPU-minutes on this 8-core machine, against the 30 minutes aimed at; it ended
SIGNOFF PASS for the comparator and SIGNOFF OPEN for the chain (only release_mismatch_c7 open,
listed in `signoff/pending`), exit 0. From its CPU time a 2-core machine would take about 45
minutes (an estimate, not run).

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). It runs the
benches at the four corners and with fixed-seed mismatch, runs DRC, LVS and extraction on the
drawn comparator, and holds each figure to the locked limits in `signoff/euclos.limits.toml` and
`signoff/comparator.limits.toml`. Its last line is the verdict, and **only SIGNOFF PASS is
signed off**. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The
chain is not signed off yet: the rows in `signoff/pending` are open.

## Files

- `design/`: the leaf cells as hand-written SPICE (`squarer`, `gmc_filter`, `bias`, `comparator`),
  with the reason for each size beside the device.
  - `thr_string.spice` is typed out by `thr_taps.py` from the measured squarer transfer.
  - The xschem cells (`*.sch`, `*.sym`) are typed out from the SPICE by `spice_to_xschem.py`.
  - `gates_to_spice.py` types the decoder's gate netlist into SPICE, and `comparator_dac.py`
    types the DAC's unit lines.
  - `euclos.spice` is the hand-written top level.
- `layout/`: `comparator.tcl`, the comparator drawn with the kit's device generators in Magic, and
  `png.py`, which renders its PNG with KLayout.
- `rtl/`: the decoder in SystemVerilog, its Yosys script and its Icarus bench.
- `flow/`: the decoder's OpenROAD flow: its script, config.mk, SDC, slack hook and report reader.
- `benches/`: the ngspice decks and their post scripts. `make_hyst.py` types out the hyst and
  cmp_offset decks, `make_cmp_hyst.py` the comparator's static-loop deck.
- `model/euclos_model/`: product Python: the measurement code (the levels bench, and assert
  levels, steps and edges from waveforms, the zero-level sigma bench, and sd_burst_own, which finds the
  corner's own code-8 level before it runs the burst), the behavioural model
  (`model.py`), its agreement bench (`agree.py`, model_agree) and its slow-ramp bench
  (`chatter.py`, model_chatter).
- `records/`: the recorded runs' configurations, their table writers and the committed tables.
- `tests/`: pytest, `cases/` and `faults/`. The faults are planted patches, each saying that it is
  a deliberate test bug.
- `signoff/`: the two configurations (`euclos.toml` for the chain, `comparator.toml` for the drawn
  comparator), the locked limits' copies, and `pending`.
- `docs/`:
  - `failures.md`: each design failure met, with its cause and fix.
  - `review.md`: the review table.
  - `comparator_layout.png`: the comparator's layout (made by `make layout-png`).
  - `datasheet.md` and its plots, typed out by `datasheet.py` from the sign-off runs.
- `doc/design_review.rst`: the cases of the second review that held.
