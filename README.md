# EUCLOS: loss-of-signal detector for an SFP receive lane (SKY130)

EUCLOS watches the linear 500 MHz signal at the first gain stage of an SFP post-amplifier and
raises SD (signal detect) when the signal returns. The assert level is set by a 4-bit code from
40 to 160 mV peak differential in 16 steps evenly spaced in dB. A 3-bit code sets the hysteresis
in 2 mV steps at the comparator's input. It runs from 1.62 to 1.98 V and from -40 to 125 C, on
SKY130 transistors, resistors and capacitors only. The hysteresis is internal to the comparator:
a second differential pair, driven from the output, feeds positive feedback into the preamp's
load, and its tail is a 3-bit binary current DAC. The preamp runs on a constant-gm tail and the
DAC on a copy of a Vgs/R current, so each step of the loop stays near 2 mV as process,
temperature and the resistors move. Hysteresis codes 2 to 7 are for use: the loops of codes 0
and 1 are too narrow for the filter's noise, and SD chatters on slow crossings there. At
threshold codes 0 and 1 none of them holds late releases under mismatch to 100 ppm, and a part
whose rest margin lies below the comparator's lower threshold never clears SD after the signal
is lost (the datasheet's table of hysteresis codes at the lowest threshold codes gives
threshold codes 0 to 2).

The whole chain is on transistors and meets the specification's transistor rows at the four
corners, with the comparator drawn in Magic and its extracted netlist in every chain bench; the
squarer, filter, tap buffer, string, bias block and decoder are simulated from their schematics,
with every poly resistor at one of the kit's drawn widths under that width's own model. A
behavioural model, fitted to each corner's block runs, agrees with the transistors within
0.08 dB; the decoder goes through the kit's stock OpenROAD flow. The datasheet is
`docs/datasheet.md`, and the design review's findings with the runs that cover them are in
`doc/design_review.rst`. What is not met yet is in `signoff/pending` with its reason.

## Block diagram

```
 inp ─┤Cc├─┬─ M1 ┐   sq  ┌──────────────┐ filt ┌─────────────────────────┐
 inn ─┤Cc├─┼─ M2 ┴─ RL ─►│ gm-C filter  │─────►│ comparator: preamp,     │──► sd
          Rb  Rb ├─ s    │ 5T OTA,      │      │ CS stage, inverter;     │
           └─ vg ┤  tail │ Cf to vdd    │ vthf │ hysteresis pair + DAC   │◄── hyst[2:0]
 zero ◄─ RL'/4 ─ M4a..M4h (on s)──────┘  ┌───►│ (constant-gm tail)      │
   │  diode zero → sq beyond the code-15 drop│   └─────────────────────────┘
   └─ string R0..R15 ─ 16 taps ─ TG ─ vth ─► tap buffer (a filter follower's copy) ─┘
                                   ├─ Cv to vdd
                                   └─ to vss while `hold` (power-on hold; vthf too)
 thr[3:0] ─► thr_decoder (4→16, sky130_fd_sc_hd) ─► tap gates
 iref (10 uA) ─► bias: unit mirror, constant-gm cell (squarer Id, preamp tail), Vgs/R cell
                 (string and dummy currents, hysteresis DAC gate nh), each with its start-up;
                 the power-on hold (supply and start-up detectors, then a timer)
```

A signal raises the squarer pair's summed drain current, so `sq` falls below the replica level
`zero`. The filter averages `sq` into `filt`. The selected tap sits below `zero` by a drop set from
the measured squarer transfer, and reaches the comparator through the tap buffer as `vthf`. SD
rises once `filt` falls below `vthf` by the comparator's upper threshold.

The pair M1/M2 and its replica (four copies of the pair on four copies of RL) share one tail, and
their bodies sit on the shared source `s`. An input common-mode step then moves `s`, not the
current, so `sq` and `zero` stay together. A signal takes its rectified current from the replica:
`zero` rises by a fifth of `zero - sq` and `sq` falls by four fifths, which the taps see as
before. A diode from `zero` to `sq` conducts only beyond the code-15 drop and limits how far `sq`
falls on a strong signal, so SD clears in time after one.

The tap buffer copies the filter's follower at half its current, so the follower's systematic
offset (up to about 3 mV over the corners) reaches both comparator inputs. During power-up the
bias block ties `vth` and `vthf` to vss while the supply is below its detector's trip
(1.19-1.48 V), while either start-up detector is high, and for a 2-5 us timer after.

The bias laws hold the assert level over temperature and the resistor corners: the squarer's
current is a copy of the constant-gm cell's (it goes as n·UT/R), and the taps' current is a
Vgs over a resistor (Vgs/RV), so the resistors cancel in the level and it goes as
sqrt(Vgs·n·UT). The hysteresis DAC takes a copy of Vgs/RV too, so the step goes as Vgs·R/RV and
follows the taps (records/hyst_kit_widths.md).

## Block design

### Top level

`design/euclos.spice` connects the leaf cells. The inter-block nets carry estimated wire loads
(5 fF a net) until their blocks are drawn.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | the post-amplifier's linear output, AC-coupled inside (up to 240 mV peak differential) |
| iref | input | 10 uA reference current into the IP |
| thr0-thr3 | input | threshold code, static CMOS levels (0 is the lowest assert level) |
| hyst0-hyst2 | input | hysteresis code, static CMOS levels (2 mV of loop a code) |
| sd | output | signal detect, CMOS, drives one logic gate |

### Bias block

`design/bias.spice` takes the 10 uA reference into ten unit nfet diodes (`nb`, 1 uA a unit) and
makes every current of the chain from three cells, each with its own start-up:

- A constant-gm cell, a weak-inversion beta multiplier of nfet_01v8_lvt (K = 8) at the preamp
  pair's current density. Its current goes as n·UT·ln(K)/R, so the preamp's gm is ln(K)/R times
  the pair's size. Four copies of it feed the squarer's tail diode (`vb`), so the squarer's
  conversion goes as (RL/R)/(n·UT) and the resistors cancel. A cascoded copy sets the preamp's
  tail gate `ncgm`.
- A self-biased Vgs/R cell: an nfet's Vgs across RV sets Is. Cascoded copies sink 4·Is from the
  bottom of the threshold string and Is from `sq` (the dummy that keeps both squarer branches
  at the same current). The taps go as Vgs·Rtap/RV, so the resistors cancel and the taps fall
  with temperature as Vgs does, against the conversion's 1/T. The assert level then goes as
  sqrt(Vgs·n·UT).
- A copy of the Vgs/R current into two unit diodes gives `nh`, the hysteresis DAC's gate, so the
  step 2·Iu/gm goes as Vgs·R/RV and follows the taps.

Each cell's start-up is a detector node pulled up by 1 uA from the reference mirror and pulled
down by copies of the running cell; while the cell carries no current the detector turns on a
switch that starts it. The power-on hold (`hold`) is high while the supply is below a two-diode
detector's trip, while either start-up detector is high, and for a timer's run after (1/4 uA into
0.6 pF).

| port | function |
|---|---|
| iref | reference current in (the nb diode's drain) |
| nb | unit nfet mirror gate: filter and tap buffer tails |
| ncgm | preamp tail-unit gate (constant-gm) |
| id_sq | 4·I_c sourced into the squarer's tail diode (`vb` at the top level) |
| is_str, is_dum | 4·Is sunk from the string's bottom, Is from `sq` |
| nh | hysteresis DAC unit gate |
| hold | power-on hold, high ties `vth` and `vthf` to vss |

The idd bench prints the chain's operating point at rest, threshold code 8. At tt in the spec
run (the CI run on 853103e):

| node | V |
|---|---|
| zero / filt | 1.2006 / 1.2004 |
| vth / vthf (code 8) | 1.1172 / 1.1177 |
| vb (squarer tail diode) | 0.577 |
| nb / nh / ncgm | 0.640 / 0.641 / 0.542 |
| constant-gm cell: ng / ns (I_c·R) | 0.410 / 0.0878 |
| Vgs/R cell: nvr (Vgs) / vx | 0.559 / 1.082 |

### Tap buffer

The selected tap `vth` reaches the comparator through `design/tap_buffer.spice`, a five-transistor
OTA wired as a unity-gain follower, so both comparator inputs pass through the same kind of
follower: `filt` through the filter and `vthf` through this cell. A follower has a systematic
offset that moves with out − dg over the corners. The buffer's mirror is the filter's at half
width and half current, so `dg` is the filter's and the two offsets stay within 0.2 mV of each
other at every corner. Its input pair is 1.5 times the filter's width at half the current, which
puts its random offset at 1.27 mV sigma at tt (30 samples, tap_buffer_loop).

Co (0.60 pF) returns to vdd, so `vthf` takes a supply step as `filt` does. It connects to the
output through Rz (24.8 kohm at tt), whose zero near the unity-gain frequency holds the loop's
phase margin with the extracted comparator's input on the output. The tap_buffer_loop bench
breaks the loop at `fb` and prints the margin at taps 0 and 15.

| port | function |
|---|---|
| in | the selected tap `vth` |
| out | `vthf`, to the comparator |
| fb | inverting input, tied to out at the top level |
| nb | tail gate (five 1 uA units) |
| hold | power-on hold: high ties out to vss |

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
- **spec run**: the chain's `signoff run signoff/euclos.toml` inside the CI run, `bash .ci/run`
  on a clean clone of commit 853103e (CI=true, an empty HOME, `../shared` beside it; the commits
  after it change documents, records and the cost record's generator only): every row at the four
  corners and with the configuration's 30 fixed mismatch seeds, and the four planted faults of the
  chain. Corners: tt; ss_hot at 1.62 V and 125 C; ss_cold at 1.62 V and -40 C; ff_cold at 1.98 V
  and -40 C; resistors and capacitors high at ss and low at ff. It ended SIGNOFF PASS. The model's
  rows (model_agree, model_chatter at the four corners) and the decoder's (logic_sim, logic_flow)
  are in it.
  - The start-up fault (the start-up switch's source left open) was caught by
    cgm_startup_settled: 586.2 mV at ss_cold against 2 mV at most (475-586 mV at the four
    corners).
  - The filter fault (Cf drawn at a quarter) by filter_phase_margin: 51.06 deg at ff_cold against
    60 at least (51.1-57.2 deg at the four corners).
  - The replica fault (the four RL' copies drawn 1 % long) by assert_lowest: 44.67 mV at tt
    against 40.
  - The logic fault (the threshold code's two low bits crossed in the decoder) by logic_bench:
    288 failed checks.
- **comparator run**: `signoff run signoff/comparator.toml` in the same CI run: DRC, LVS,
  extraction, the static hysteresis loop at the four corners, and the two planted comparator
  faults. It ended SIGNOFF PASS.
  - The hysteresis fault (the feedback pair's drains swapped, in the layout script and the
    schematic alike) was caught by cmp_step_dev: 2.00-2.16 mV at the four corners against 0.6.
  - The layout fault (the via from each pair row's B-side drain strap to the d2 column left out)
    was caught by LVS: the inn-side drains float in the layout.
- **model fault run** (a record, on an earlier design): the planted filter fault
  (tests/faults/filter_cf_quarter.patch, Cf at a quarter) applied to a copy of commit 1e9817a's
  tree: model_agree at tt moved the model's tau from 25.40 to 8.11 ns while the assert levels
  held (err 0.016 dB): the model's tau is the circuit's. In the spec run signoff caught the same
  fault by filter_phase_margin.

### Main function and the specification's rows

| figure | limit | tt | worst over corners (where) | source, run | status |
|---|---|---|---|---|---|
| SD set after burst start (sd_burst) | ≤ 150 ns | 74.3 ns | 101.9 ns (ss_hot) | chain, comparator extracted; spec run | met |
| SD cleared after burst end | ≤ 250 ns | 77.4 ns | 92.0 ns (ss_cold) | chain, comparator extracted; spec run | met |
| SD edges in the burst bench | exactly 2 | 2 | 2 at every corner | chain, comparator extracted; spec run | met |
| assert level, code 0 | ≤ 40 mV (tt) | 39.40 mV | | chain, comparator extracted; spec run | met |
| assert level, code 8 | (reference) | 84.52 mV | | chain, comparator extracted; spec run | |
| assert level, code 15 | ≥ 160 mV (tt) | 165.02 mV | | chain, comparator extracted; spec run | met |
| span, code 15 over code 0 | ≥ 12 dB (tt) | 12.44 dB | | chain, comparator extracted; spec run | met |
| monotonic over the 16 codes | yes (tt) | yes | | chain, comparator extracted; spec run | met |
| largest step departure from the mean (stretch) | ≤ 0.2 dB (tt) | 0.0027 dB | | chain, comparator extracted; spec run | met |
| filter drop at the lowest assert level | ≥ 15 mV | 19.20 mV | 16.02 mV (ss_hot) | chain, comparator extracted; spec run | met |
| square-law error at code 15 | ≤ 1.0 dB | 0.27 dB | 0.32 dB (ss_hot) | chain, comparator extracted; spec run | met |
| assert-level drift, code 0 / 8 / 15, up | ≤ 1.3335 | | 1.099 / 1.102 / 1.095 (ss_hot) | chain, comparator extracted; spec run | met |
| assert-level drift, code 0 / 8 / 15, down | ≤ 1.3335 | | 1.113 / 1.128 / 1.147 (ss_cold) | chain, comparator extracted; spec run | met |
| hysteresis step in the chain, smallest | ≥ 1.4 mV | 1.91 mV | 1.82 mV (ss_hot) | chain, comparator extracted; spec run | met |
| hysteresis step in the chain, largest | ≤ 2.6 mV | 2.12 mV | 2.25 mV (ss_cold) | chain, comparator extracted; spec run | met |
| hysteresis step, largest departure from 2 mV, static loop, codes 0-7 | ≤ 0.6 mV | 0.04 mV | 0.21 mV (ss_cold) | comparator extracted; comparator run | met |
| comparator offset sigma (30 samples, tt, code 4) | ≤ 2 mV | 0.90 mV | | chain, comparator extracted; spec run | met |
| SD high with no input, code 0, each of 30 samples | 0 ns | 0 | | chain, comparator extracted; spec run | met |
| margin above the tap, mean less 3 sigma (stretch) | ≥ 0 mV | 1.84 mV | | chain, comparator extracted; spec run | met |
| supply current, hysteresis code 7, with iref | ≤ 160 uA | 155.9 uA | | chain, comparator extracted; spec run | met |
| filter loop phase margin | ≥ 60 deg | 67.1 deg | 64.1 deg (ff_cold) | bias, squarer and filter (schematics); spec run | met |
| false SD over power-up (1 us ramp) | 0 | 0 | 0 at every corner | chain, comparator extracted; spec run | met |
| SD set after burst start, after power-up | ≤ 150 ns | 74.2 ns | 103.2 ns (ss_hot) | chain, comparator extracted; spec run | met |
| comparator DRC / LVS / extraction | clean / match / done | | | comparator layout; comparator run | met |
| model agreement: the model's code-8 assert level (hysteresis code 4) against the chain's, \|20 log10(model / chain)\| | ≤ 0.5 dB | 0.010 dB | 0.072 dB (ss_hot) | model from block runs against the chain, comparator extracted; spec run | met |
| model: extra SD transitions in 1,000 slow ramp crossings, hysteresis code 2, ripple from .noise at the comparator's input (estimate) (stretch) | 0 | 0 | 0 at every corner and at threshold codes 0, 8 and 15 | model; spec run | met |
| decoder: logic bench failures | 0 | 0 | | Icarus; spec run | met |
| decoder: routing and DRC violations; worst slack slow / fast, 5 % derate | 0; ≥ 0 ns | 0; 1.007 / 0.686 ns | | decoder through the stock OpenROAD flow; spec run | met |

The drawn comparator is 5250 um2 (the comparator run's area figure), 54.05 x 97.52 um; the other
blocks are not drawn.

![comparator layout](docs/comparator_layout.png)

### The project's own rows

All from the spec run, chain with the comparator extracted, unless marked model.

| figure | limit | tt | worst over corners | status |
|---|---|---|---|---|
| SD still set 250 ns after the code-0 burst ends, hysteresis code 4, 30 samples at tt | 0 ns | 0 in 30 of 30 | | met |
| the same at hysteresis code 7 | 0 ns | 0 in 30 of 30 | | met |
| the same after a burst at twice the code-0 level, hysteresis code 4, 30 samples at ss_hot / ss_cold (release_mc) | 0 ns | | 0 in 30 of 30 at both | met |
| the release_mc burst sets SD, each sample at ss_hot / ss_cold | 1 | | 30 of 30 at both | met |
| code-0 rest margin, mean of 30 samples at ss_hot / ss_cold (stretch) | ≥ 23.2 mV | | 14.59 / 14.82 mV | missed (stretch) |
| the same, sigma (stretch) | ≤ 2.43 mV | | 4.49 / 4.72 mV | missed (stretch) |
| SD set after a burst at 1.5 times the corner's own code-8 level (sd_burst_own) | ≤ 150 ns | 74.3 ns | 92.6 ns (ss_hot) | met |
| SD cleared after the same burst ends | ≤ 250 ns | 77.4 ns | 99.0 ns (ss_hot) | met |
| SD rises on input common-mode steps, +20 and -20 mV in 10 ns, +10 mV in 1 ns, code 0 (cm_step) | 0 | 0 | 0 at every corner | met |
| SD cleared after a 240 mV burst, the later of codes 0 and 15 (deassert_max) | ≤ 250 ns | 190.0 ns | 236.6 ns (ss_hot) | met |
| false SD on 100 mV supply steps in 10 ns, no input, the input common mode following vdd | 0 | 0 | 0 at every corner | met |
| SD lost on the same steps during a burst | 0 ns | 0 | 0 at every corner | met |
| false SD over a 50 us supply ramp / SD set after the burst that follows | 0 / ≤ 150 ns | 0 / 74.3 ns | 0 / 103.3 ns (ss_hot) | met |
| false SD over a 1 ms supply ramp / SD set after the burst that follows | 0 / ≤ 150 ns | 0 / 74.3 ns | 0 / 103.4 ns (ss_hot) | met |
| hysteresis mean step, code 0 to 7, smallest over threshold codes 0, 8, 15 | ≥ 1.4 mV | | 1.85 mV (ss_hot) | met |
| the same, largest | ≤ 2.6 mV | | 2.20 mV (ss_cold) | met |
| tap buffer loop phase margin, tap 0 / tap 15, extracted comparator on its output (tap_buffer_loop) | ≥ 60 deg | 79.7 / 71.5 deg | 69.4 / 67.3 deg (ff_cold) | met |
| filter loop phase margin with filt at the code-15 assert point | ≥ 60 deg | 75.1 deg | 73.0 deg (ff_cold) | met |
| constant-gm cell released from zero current: tail gate 5 us after | ≤ 2 mV | | 0.21 mV (ss_hot) | met |
| the same 2 us after | ≤ 5 mV | | 1.48 mV (ss_cold) | met |
| Vgs/R cell released from zero current: sink gate 5 us after | ≤ 2 mV | | 0.003 mV (ss_hot) | met |
| the same 2 us after | ≤ 5 mV | | 0.35 mV (ss_cold) | met |
| model: extra SD transitions in 1,000 slow noisy crossings, hysteresis codes 2 to 7, each a row | 0 | 0 | 0 at every corner | met |
| model: the same at hysteresis code 0 (stretch; code not for use) | 0 | 15,606 | 19,670 (ss_hot) | missed (stretch) |
| model: the same at hysteresis code 1 (stretch; code not for use) | 0 | 48 | 240 (ss_hot) | missed (stretch) |

The model's ripple (the noise of `filt` against `vthf` from .noise, an estimate) is 0.46-0.55 mV
rms over the four corners, against loops of 0.87-0.99 mV at hysteresis code 0 and 2.71-3.06 mV at
code 1.

### Levels and headroom (spec run's levels bench; figures not locked)

The input pairs must work from `zero` + 50 mV down to the code-15 point (D1, D6). Headroom is
Vds - Vdsat of the device that bounds each pair: the tail at the code-15 point, the diode-side
input device at `zero` + 50 mV. The preamp's figures are node voltages of the extracted
comparator against the bias block's replicas. The upper threshold is taken at `vth`, ahead of the
tap buffer, so it holds the buffer's offset as well as the comparator's.

| corner | zero (V) | code-0 point (V) | code-15 point (V) | filter tail at code 15 (mV) | filter input device at zero + 50 mV (mV) | preamp tail at code 15 (mV) | preamp input device at zero + 50 mV (mV) | assert code 0 / 8 / 15 (mV) | upper threshold at vth, hysteresis code 4 (mV) | filter drop at code 0 (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.201 | 1.181 | 0.886 | 279 | 348 | 452 | 332 | 39.40 / 84.52 / 165.02 | 3.87 | 19.20 |
| ss_hot | 0.875 | 0.859 | 0.590 | -6 | 517 | 200 | 467 | 43.30 / 93.10 / 180.66 | 2.08 | 16.02 |
| ss_cold | 1.164 | 1.142 | 0.867 | 221 | 97 | 378 | 121 | 35.41 / 74.91 / 143.86 | 7.14 | 21.44 |
| ff_cold | 1.461 | 1.440 | 1.128 | 521 | 274 | 667 | 272 | 36.84 / 79.55 / 155.19 | 4.75 | 20.93 |

The hysteresis loop is centred on the tap, so the hysteresis code moves the assert level at low
threshold codes: at tt the code-0 assert level is 35.23 mV at hysteresis code 0, 39.40 at code 4
and 42.28 at code 7 (the datasheet gives them at every corner).

Squarer transfer at tt, from the spec run on 3743bc1 (the squarer and filter are unchanged
since): the settled drop of `filt` below `zero` is 4.68 mV at
19.2 mV peak differential at the pins, 14.84 at 34.6, 26.25 at 46.2, 81.64 at 81.7, 249.6 at
144.2, 420.1 at 195.6 and 512.8 at 258.7 mV (the diode from `zero` to `sq` limits it there). The
code-0 tap is 15.33 mV below `zero` and the code-15 tap 310.4 mV below it.

The sd_burst, idd and powerup benches drive 1.5 times the code-8 assert level of the levels run
at tt on commit 5968b0c (84.48 mV at the pins); quiet_mc, supply_step and release_mc drive 1.5
times its code-0 level (39.34 mV). The source's EMF is the pin amplitude times 1.0401 (the 50 ohm
source against the input's 0.42 pF and 1.34 kohm a phase). The spec run's levels are within
0.2 % of those. release_mc drives twice the code-0 level.

### Behavioural model (spec run's model_agree; figures from the model unless marked chain)

The model (`model/euclos_model/model.py`) takes its parameters from that corner's block runs: the
taps at the tap buffer's output (string, buffer and bias block at DC, from the squarer's
replica), the squarer into its filter load (settled drop at ten amplitudes, fitted to
d0 + Vc (I0(A/Ax) - 1) up to the code-15 point), the filter's step response (tau), and the
comparator's static loop at hysteresis code 4 (extracted, the bias block as a fixture). Its
assert level is the amplitude whose drop reaches the tap plus the upper threshold; the chain's is
the bisected whole-chain burst (comparator extracted, SD into an inv_2).

| corner | model assert code 0 / 8 / 15 (mV) | chain, code 8 (mV) | err (dB, model over chain) | tau (ns) | conversion gain (1/V) | upper threshold / offset, hysteresis code 4 (mV) |
|---|---|---|---|---|---|---|
| tt | 39.96 / 84.63 / 160.39 | 84.53 | +0.010 | 21.81 | 12.14 | 4.17 / -0.23 |
| ss_hot | 43.93 / 92.63 / 175.55 | 91.87 | +0.072 | 28.96 | 9.23 | 3.88 / -0.27 |
| ss_cold | 36.00 / 74.96 / 141.59 | 74.82 | +0.016 | 20.66 | 14.54 | 4.71 / -0.03 |
| ff_cold | 37.64 / 79.84 / 151.26 | 79.60 | +0.026 | 15.93 | 14.39 | 4.36 / -0.21 |

The model's ripple is the noise of `filt` against `vthf` from .noise (0.46-0.55 mV rms over the
four corners, an estimate): noise that the squarer's shared tail puts on `sq` and `zero` alike
reaches both comparator inputs and is left out.

### Recorded runs (outside CI)

Each record names its run and the design it ran on. The crossings, the margin and late-release
records and the code-4 release attempt ran on this step's circuit; the release record and the
records listed after it ran on earlier designs and are not rerun.

- `records/crossings.md` (`make crossings` on this step's design): the chain's shortest benches,
  the tap buffer's loop and the power-on hold's benches at four crossings of process, supply,
  temperature and passives beyond the four signed-off corners. Every row is met there but
  filter_at_lowest at ff_hot_lv (14.26 mV against 15), which stands in `signoff/pending`
  (records/filter_at_lowest_crossing/analysis.md).
- `records/margin.md` (`make margin-record` on 06349a2, this step's design): the code-0 rest
  margin over 300 mismatch samples at ss_hot (mean 14.31 mV, sigma 4.04 mV) and ss_cold (14.57
  and 4.17 mV).
- `records/late_release.md` (`make late-release` on 06349a2, after the margin record): the share
  of parts whose SD is still set 250 ns after a burst, for hysteresis codes 0-7 at threshold codes
  0, 1 and 2 at ss_hot and ss_cold, from the margin's distribution and the model's release
  threshold at each code, with the chain's own shift and the comparator's spread. Against 100 ppm,
  no allowed hysteresis code qualifies at threshold codes 0 and 1 once the shift and the
  comparator's spread are counted; at threshold code 2, codes 2 to 5 qualify at both corners. Its
  check against the release record pairs this design's margins with a record taken before the tap
  buffer's resize.
- `records/release_mismatch_c4/attempt_4.md`: the code-4 release at ss_hot and ss_cold with the
  wider tap buffer pair and the burst at twice the code-0 level, 30 samples each: none late, the
  latest release 224.3 ns (ss_hot) and 218.0 ns (ss_cold), on b5b7901.
- `records/ci_cost.md` (`records/ci_cost.py`): the CPU time of each bench in the CI run named
  there, beside 1730f4a's.
- `records/release_mc.md` (`make release-record`): the release after a burst at 1.5 times the
  threshold code's typical level under 30 mismatch samples, hysteresis codes 7 down to 0 in one
  transient, at ss_hot and ss_cold, threshold code 0, on 2c960bc (before the tap buffer's resize):
  no sample stayed set at hysteresis codes 0-3 at either corner, sample 25 cleared 11 ns (ss_hot)
  and 8 ns (ss_cold) late at code 4, and 3 of 30 stayed set at codes 6 and 7.
- `records/release_sweep.md` (`make release-sweep` on 2c960bc): release time against burst
  amplitude, 40-240 mV at threshold codes 0 and 15, tt and ss_hot: at most 190.9 ns (tt) and
  236.0 ns (ss_hot), at 240 mV and threshold code 0.
- `records/slow_ramps.md` (`make slow-ramps` on 2c960bc): the whole chain, comparator extracted,
  on slow amplitude ramps through the assert and deassert levels at ss_hot and ff_cold, threshold
  codes 8 and 0, hysteresis codes 0-2 (D9): one rise and one fall in all 12 runs.
- `records/hyst_kit_widths.md`: cmp_hyst and hyst at ss_hot and ff_cold with the bias resistors at
  the generic width, at 1.41 um, and with the DAC on the Vgs/R copy (B9).
- `records/model_hist.md` and `records/model_hist.png` (`make model-hist`, 6100dc1): the
  behavioural model's assert and deassert levels from slow ramps at the four corners.
- `records/mismatch.md` (`make mismatch-record`, 6100dc1): the code-0 and code-8 assert levels
  over the 30 fixed mismatch seeds (D3): sigma 5.21 mV (1.18 dB) at code 0 and 4.37 mV (0.45 dB)
  at code 8.
- `records/zero_sigma.md` (`make zero-sigma`, 6100dc1): the zero level's sigma at the filter, by
  device: 3.90 mV, two thirds of it the squarer's input pair M1/M2.

### Known margins

- Release at the lowest threshold codes under mismatch: the zero level's sigma (about 4.5 mV of
  rest margin sigma at every corner) is a third of the code-0 rest margin (about 14.6 mV mean at
  ss_hot and ss_cold). Every release row is met in 30 samples at tt, ss_hot and ss_cold, but 30
  samples bound a late-release share only near a few per cent. records/late_release.md gives the
  share of each code pair against 100 ppm: at hysteresis code 4, threshold code 0, it is
  0.7 to 1.7 % at ss_hot, by what it counts. A part can be worse than late: where its rest margin
  lies below the comparator's lower threshold, SD never clears after the signal is lost. At
  threshold code 0 this fails every hysteresis code, 2 and 3 included (the datasheet's table of
  hysteresis codes at the lowest threshold codes gives threshold codes 0 to 2).
- Hysteresis codes 0 and 1 are not for use: the model makes SD chatter on slow noisy crossings at
  both (docs/failures.md item 57).
- Supply current: 155.9 uA at tt against 160 uA; the four-copy replica costs ~50 uA of it and the
  tap buffer 5 uA.
- Headroom at the hot corners: the filter's tail is near triode at the code-15 point when `zero`
  sits low (ss_hot, and 10 mV into it at the ss_hot_rlow crossing). The square-law error stays
  under 0.5 dB there.
- The lowest assert level puts 14.26 mV on the filter at the ff_hot_lv crossing, under 15 mV
  (`signoff/pending`, records/filter_at_lowest_crossing/analysis.md).
- Release after the largest input: deassert_max is the closest row to its limit at ss_hot.
- Power-up: the hold's supply trip is 1.44 V at ss_cold on the 1 ms ramp (1.455 V mean, sigma
  8.7 mV, at most 1.476 V over 30 mismatch samples on the 50 us ramp), 0.14 V below the lowest
  supply (runs on dc7c499's design). At the lowest supplies of a ramp (below ~0.55 V at ss_hot,
  ~0.87 V at ss_cold), before the comparator has its tail current, SD can follow the supply (at
  most 0.52 V at ss_hot); it never crosses half the final supply, which the power-up rows count.
  The trip was simulated with iref ramping with vdd; with iref present before the supply it sits
  somewhat higher (not simulated).
- The comparator's kickback lands on the tap buffer's output (Co 0.60 pF through Rz), which
  restores it within about half the filter's time constant. The slow-ramp record on 2c960bc, with
  the half-size buffer, gave one rise and one fall in all 12 runs (D9); it was not rerun with the
  resized buffer.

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
  `make slow-ramps`, `make release-record`, `make release-sweep`, `make margin-record`,
  `make late-release`: the recorded runs; each rewrites its committed table in `records/` and
  names the commit it ran on. `make margin-record` took 39 CPU-minutes (600 runs, on 06349a2)
  and `make late-release`, which needs it first, about 19 (its cmp_offset runs 13.7, its model
  bench about 5 in an earlier run).
- `make flow`: the decoder's gate netlist through the kit's stock OpenROAD flow (sky130hd), its
  run folder under `build/flow` (`flow/logic_flow.sh`; about 45 s).
- `make signoff-all` then `make datasheet`: both configurations' sign-off runs, then
  `docs/datasheet.md` and its plots from them and from a cin run of its own (`docs/datasheet.py`).

`bash .ci/run` is what CI runs. It installs what is missing, runs `make test`, prints
`signoff/pending`, runs `signoff run` on each configuration in `signoff/`, and ends with the cost
of each bench (`records/ci_cost.py`) and the CPU time of the whole run. Each deck and command
bench writes its simulators' CPU time into its run folder (`euclos_model/cpu.py`); filter_loop,
idd, deassert_max and the logic benches write none and are costed by wall time.

The CI run on a clean clone of commit 853103e (CI=true, an empty HOME, `../shared` beside it)
took 33.8 minutes and 162.5 CPU-minutes on this 8-core machine, which other runs shared
throughout, and ended SIGNOFF PASS for both configurations, exit 0. The CI run of 1730f4a, run
the same way on the same machine and also shared with other runs, took 63.5 minutes and 340.6
CPU-minutes, so this step's benches cost 48 % of that (records/ci_cost.md, bench by bench). The
longest single run is hyst at ff_cold, 6.6 CPU-minutes (8.8 minutes of wall time on the shared
machine), against about 15 CPU-minutes for each hyst run of 1730f4a. A 2-core machine would take
about 80 minutes (an estimate from the CPU time, not run). A second CI run, on a clean clone of
9d772c9 (the same design and benches; HOME set empty) with nothing else on the machine, took
21.4 minutes and 141.9 CPU-minutes (the shell's `times`) and ended SIGNOFF PASS for both
configurations; its longest single run took 6.3 minutes.

## Sign-off

The project needs `signoff`, the machine's sign-off command (`signoff help`). It runs the
benches at the four corners and with fixed-seed mismatch, runs DRC, LVS and extraction on the
drawn comparator, and holds each figure to the locked limits in `signoff/euclos.limits.toml` and
`signoff/comparator.limits.toml`. Its last line is the verdict, and **only SIGNOFF PASS is
signed off**. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The
chain is not signed off yet: the rows in `signoff/pending` are open.

## Files

- `design/`: the leaf cells as hand-written SPICE (`squarer`, `gmc_filter`, `tap_buffer`, `bias`,
  `comparator`), with the reason for each size beside the device. Every res_high_po is at one of
  the kit's widths under that width's own model (tests/test_schematics.py checks it).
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
  comparator), the locked limits' copies (the squarer's and the string's wait for their layouts),
  and `pending`.
- `docs/`:
  - `failures.md`: each design failure met, with its cause and fix.
  - `comparator_layout.png`: the comparator's layout (made by `make layout-png`).
  - `datasheet.md` and its plots, typed out by `datasheet.py` from the sign-off runs.
- `doc/design_review.rst`: the review table: every finding of the design reviews with its failing
  case, severity, fix and the test or run that covers it.
