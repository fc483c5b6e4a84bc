# Review table

Each finding of the design review of the architecture plan (D1-D10), each case of the second
review of the plan (R1-R3; the cases that held are written up in doc/design_review.rst), and each
finding of the review of the first landing and of the plan of the corner, layout and model steps
(L1-L14), with the test or run that shows it handled, or "later" with the part of the work that
will. Figures name the run that made them: "spec run" and "comparator run" are the README's
(`signoff run` on each configuration; the chain with the comparator extracted), "crossings" is
records/crossings.md (`make crossings`), and a commit named alone is a `signoff sim` run of the
named bench on that commit.

| id | finding (short) | handled by | shown by |
|---|---|---|---|
| D1 | `zero` above the OTA and comparator input range with pfet_01v8 loads | pfet_01v8_lvt loads in the filter OTA and the preamp, and for stage 2; nfet_01v8_lvt pairs with body tied to source | levels prints each pair's headroom (Vds - Vdsat of the diode-side input device at zero + 50 mV) at every corner; sd_burst edges = 2 at every corner (spec run, README) |
| D2 | SD rises at every power-up | Cf from filt to vdd; the starved stage 2 is held at "no signal" by a long pull-up (comparator XPU); Cv also returned to vdd (R2); a power-on hold: the bias block ties vth to vss (thr_string XHD) while the supply is below its detector's trip (1.19-1.48 V), while either start-up detector is high, and for a 2-5 us timer after, since the string carries no current until the Vgs/R cell runs, and the input's common-mode ramp and the constant-gm start-up disturb vb and collapse zero and sq for ~0.5 us (docs/failures.md items 33, 34 and 39) | powerup from every node at 0 V: false_sd = 0 and t_assert 56.3-103.0 ns at the four corners (spec run); powerup_slow and powerup_1ms (50 us and 1 ms ramps): false_sd = 0 and t_assert 56.7-103.2 ns at the four corners (runs on the design of dc7c499) |
| D3 | No bench runs the chain with mismatch | quiet_mc: the whole chain, code 0, 30 fixed-seed samples; the levels bench under mismatch as a record | quiet_mismatch (SD low in each of 30 samples) and the quiet_margin stretch row, +1.47 mV (spec run); records/mismatch.md (`make mismatch-record` on 6100dc1's design): the code-0 and code-8 assert levels over the 30 seeds, sigma 5.21 mV (1.18 dB) and 4.37 mV (0.45 dB) |
| D4 | A filter-level sigma under 1 mV is out of reach | squarer devices W*L = 100 um2, L = 0.5 um; RL/RL' w = 2 um; the replica as four copies of the pair; the zero level's sigma by device in records/zero_sigma.md | zero-level sigma 3.90 mV at the filter, two thirds of it M1/M2 (records/zero_sigma.md, on 6100dc1's design); quiet_mc margin sigma 4.23 mV at tt (30 samples, spec run) against the plan's ~4 mV |
| D5 | 18 mV at the lowest level not reachable with RL*I0 = 0.33 V | first cut RL*I0 = 0.43 V, I0 = 13 uA; now I0 15.8 uA from the constant-gm cell; coupling 0.87 (0.93 not reached, docs/failures.md item 2) | filter_at_lowest 19.29 mV, assert level 39.52 mV at code 0, square-law error 0.29 dB at tt (spec run) |
| D6 | Holding the assert level over temperature pushes the code-15 point out of range | partial tracking: the squarer's Id from the constant-gm cell (I0 ~ T/R) and Is from a Vgs/R cell (taps ~ Vgs), so the level goes as sqrt(Vgs*n*UT); input pairs that work from ~0.55 V | spec run: drift goals 1.204 / 1.204 (code 0), 1.133 / 1.161 (code 8), 1.147 / 1.153 (code 15) up / down; code-15 point 0.624 V at ss_hot with the filter tail 24 mV from triode, 96 mV for the filter input device at ss_cold (README, Levels) |
| D7 | A tracking branch set by iref*R makes assert level and hysteresis follow R | the taps' current is Vgs/RV and I0 goes as 1/R, so the resistors cancel in the level (Rtap/RV, RL/R); the DAC unit stays a fixed copy of iref, so the hysteresis step goes as R | crossings (records/crossings.md, on 6100dc1's design): every binding row met at ff_hot_lv, ss_cold_hv, ff_cold_rhigh and ss_hot_rlow, drift 0.826-1.257, hyst steps 1.82-2.19 mV, cmp_step_dev at most 0.16 mV |
| D8 | The hysteresis step breaks 2 +- 0.6 mV with a fixed-iref tail | preamp pair in weak/moderate inversion on a constant-gm tail (K = 8, res_high_po), DAC unit a fixed copy of iref (8 nb units in series) | hyst step_min / step_max 1.509-2.541 mV and the mean-step rows at every corner (spec run); cmp_step_dev 0.047-0.541 mV, static loop, comparator alone and extracted (comparator run); the planted hysteresis fault is caught by cmp_step_dev (L11); start-up: cgm_start (R3) and powerup |
| D9 | Kickback on the high-impedance vth can make SD chatter on a slow crossing | Cv = 1 pF cap_mim_m3_1 on vth (returned to vdd, R2); TGs of lvt devices, L = 0.5; a fixed half unit of hysteresis current on th, so that hysteresis code 0 regenerates (design/comparator.spice, DAC; docs/failures.md items 30, 32 and 38) | hyst and cmp_offset drive vth through the real decoder, string and taps; records/slow_ramps.md (make slow-ramps on 6100dc1): the whole chain, comparator extracted, ramps at ~1-2 mV/us at the filter (at least 34 tau a 2 mV step) at ss_hot and ff_cold, threshold codes 8 and 0: one rise and one fall at hysteresis codes 0, 1 and 2 in all 12 runs (before the half unit, code 0 gave an extra 2.6-4.8 ns pulse in 3 of 4 runs, make slow-ramps on ec0c04b) |
| D10 | The flow's slack rows would time nothing on an unclocked decoder | flow/logic_flow.sh: the simulated gate netlist through the kit's stock OpenROAD flow (sky130hd) with slow and fast Liberty and KLayout DRC; flow/thr_decoder.sdc sets a 10 ns virtual clock, input and output delays, a buf_2 driver and 10 fF of tap gate and wire on each output, and a 5 % early and late derate; flow/flow_report.py fails on a missing report, an unread line, no constrained path or an infinite slack, a missing derate, or a routed netlist that is not the simulated one (tests/test_flow_report.py) | logic_flow on commit 2d3f454: 0 violations, worst slack 1.007 ns slow and 0.686 ns fast (both hold; setup 4.78 and 5.60 ns); with the port delays taken out of the SDC (not committed) the script failed on an infinite slack |
| R1 | SD can stay high for ever after the signal is lost (code 0, hysteresis code 7, mismatch) | quiet_mc sets SD with a burst and removes it, at hysteresis codes 4 and 7, in each of 30 samples (rows release_mismatch_c4/c7, release_set_c4/c7); attempts on the zero level's sigma and the release (docs/failures.md items 19, 24, 27, 33-37) | held: code 4 clears in 30 of 30 and 3 of 30 stay set at code 7 (spec run); release_mismatch_c7 out of reach after four attempts (best 1 of 30), listed in signoff/pending |
| R2 | A supply dip raises SD with no signal | Cv returned to vdd (returning it to `zero`, as suggested, was not enough) | held, fixed: supply_step (steps both ways, with and without signal) rows supply_step_quiet/set/hold met at every corner; powerup (spec run) |
| R3 | The supply ramp can start the constant-gm cell by itself and hide a dead start-up | cgm_start: the cell released from its zero-current state with vdd and iref steady, rows cgm_startup_settled and cgm_startup_time at every corner; planted fault startup_switch_open | held: with the start-up switch's source left open, powerup still passed at tt (t_assert 89 ns) while cgm_start read 528 mV off at tt (first cut, commit 568f5f4); the fault, its patch following the bias block, is caught by signoff (spec run) |
| L1 | `zero` moves with every burst edge (through vb) | kept common-mode with `sq`: both hang from vb through copies of the same device; vb's impedance halved (Id 3.52 uA into a W = 104 diode, the same I0); the faster filter follows `sq` sooner | sd_burst edges = 2 and supply_step rows met at the four corners (spec run); the datasheet's plot of `zero`, `vth` and `filt` in an SD burst at tt (docs/datasheet_burst.png, from the spec run's sd_burst) |
| L2 | The hysteresis code moves the assert level | stated: the loop is centred on the tap, so the drop at assert is the tap plus the upper threshold; the levels bench measures the upper threshold at hysteresis codes 0 and 7 too | levels at the four corners: code-0 assert level 35.30 / 39.52 / 42.46 mV at hysteresis codes 0 / 4 / 7 at tt (spec run); the datasheet's table of codes 0, 8 and 15 at hysteresis codes 0, 4 and 7 at every corner (docs/datasheet.md) |
| L3 | Project files named the tracker's tickets rather than the project's parts | signoff/pending, docs/review.md and every other file in the project's own terms (the step or part) | a case-insensitive `git grep` of the tracked files of the spec run's commit for the tracker's word for a ticket: no match |
| L4 | The hyst bench measures a dynamic loop | cmp_hyst: the comparator alone, static loop (0.1 mV/us, the output's state carried), codes 0-7 at three common modes across the tap range | halving the ramp rate moved the loops at codes 1-7 by 0.014 mV at most and took the code-0 loop from 0.055 mV to zero (cmp_hyst, tt, commit 64f47f4, docs/failures.md item 25); the first step was then redesigned (L14) |
| L5 | The assert time at hot sits near its limit | tracking (L6) and a filter tail of 10 units (tau 28.8 ns at ss_hot in the model's fit) | sd_burst t_assert 103.1 ns at ss_hot, 72.5 ns at tt; powerup t_assert 103.0 ns at ss_hot (spec run); filter_loop phase margin 64.7-69.9 deg (spec run) |
| L6 | The assert level drifts with temperature as T | I0 from the constant-gm cell, Is from a Vgs/R cell (D6) | spec run: code-0 drift 1.204 up (ss_hot), 1.204 down (ss_cold) |
| L7 | The zero level's sigma is the size of the code-0 margins | devices named in records/zero_sigma.md (make zero-sigma); Is sink units W = 8; the replica as four copies of the squarer's pair (its share a quarter), behind the power-on hold that its first try lacked; options costed and four attempts in docs/failures.md items 24 and 33-37 and records/release_mismatch_c7/ | quiet_mc, 30 samples, tt (spec run): code 4 clears in 30 of 30, 3 of 30 stay set at code 7; margin sigma 4.23 mV, quiet_margin +1.47 mV; release_mismatch_c7 out of reach, listed in signoff/pending |
| L8 | The code-0 drop at ff_cold falls with the resistors | taps Vgs*(Rtap/RV) (R cancels); I0 15.8 uA for an 18.8 mV code-0 drop at tt | filter_at_lowest 19.12-19.29 mV at the four corners (spec run) |
| L9 | A kind-analog configuration fails every row whose bench holds a listed cell with no layout | signoff/comparator.toml lists the comparator alone as its cell (layout and schematic); the cmp_hyst deck includes the bias block's netlist as a fixture, fed from the 10 uA reference | comparator run: drc, lvs, pex and cmp_step_dev at the four corners pass, SIGNOFF PASS |
| L10 | Extraction renumbers devices | the levels bench takes headroom from node voltages of the comparator and the bias block's replicas, not device names | levels at the four corners with the comparator extracted (spec run): headroom figures printed at every corner (README, Levels) |
| L11 | A schematic-only fault patch no longer reaches an extracted block | tests/faults/hyst_pair_drains_swapped.patch makes the same slip in layout/comparator.tcl and design/comparator.spice (LVS still matches) and is aimed at cmp_step_dev in comparator.toml; the schematic-only entry left signoff/euclos.toml | comparator run: caught by cmp_step_dev, 2.00-2.21 mV at the four corners; the layout fault pair_d2_strap_open (the B-side drain strap's via left out) caught by lvs |
| L12 | model_agreement can pass by construction | model_agree: the model from block runs only (taps at DC, the squarer into its filter load, the filter's step response, the comparator's static loop extracted with the bias block as a fixture), against the whole chain with the comparator extracted, its code-8 burst bisected to 0.05 dB with SD into an inv_2; planted fault filter_cf_quarter (Cf at a quarter) moves the model's tau | model_agree: err 0.016 (tt), 0.007 (ss_hot), 0.013 (ss_cold), 0.007 dB (ff_cold) (spec run); with the Cf fault the model's tau fell from 25.4 to 8.1 ns at tt (a run on a patched copy of commit 1e9817a) and filter_phase_margin failed at every corner (spec run: 50.1-55.8 deg); tests/test_model.py (a perturbed parameter gives its err_db) |
| L13 | The offset row's margin rests on its seeds | pair 4 x W = 40, L = 1 per side and loads W = 24, L = 3: a Pelgrom estimate of 0.97 mV (Vt terms) against the first cut's 1.48 mV and the 2 mV limit (design/comparator.spice) | cmp_offset 1.20 mV, 30 samples, tt, comparator extracted (spec run); 1.50 mV on the first cut extracted (docs/failures.md item 26) |
| L14 | The first hysteresis step is short in a static loop too | XH1 gated by a third inverter hh, after outb: both switches move once out has crossed (design/comparator.spice, stage 3); a fixed half unit on th, so that code 0 regenerates (docs/failures.md item 32) | cmp_hyst static loop, tt: steps 1.95-2.02 mV (commit c946447); cmp_step_dev 0.047-0.541 mV at the four corners (comparator run) |
