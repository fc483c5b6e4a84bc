# Review table

Each finding of the design review of the architecture plan (D1-D10), and each case of the second
review of the plan (R1-R3; the cases that held are written up in doc/design_review.rst), and the findings of the review of the first landing that the corner step handles (L1, L5-L8), with the
test or run that shows it handled, or "later" with the part of the work that will. Figures name
the run that made them; "CI run" is `.ci/run` on a clean clone of commit b0f7247, and "spec run"
is `signoff run signoff/euclos.toml --only faults,spec` on commit 568f5f4, both described in the
README.

| id | finding (short) | handled by | shown by |
|---|---|---|---|
| D1 | `zero` above the OTA and comparator input range with pfet_01v8 loads | pfet_01v8_lvt loads in the filter OTA and the preamp, and for stage 2; nfet_01v8_lvt pairs with body tied to source | levels prints each pair's headroom (Vds - Vdsat of the diode-side input device at zero + 50 mV) at every corner; sd_burst edges = 2 at every corner (CI run, README table) |
| D2 | SD rises at every power-up | Cf from filt to vdd; the starved stage 2 is held at "no signal" by a long pull-up (comparator XPU); Cv also returned to vdd (R2) | powerup from every node at 0 V: false_sd = 0, t_assert_ns at every corner (CI run) |
| D3 | No bench runs the chain with mismatch | quiet_mc: the whole chain, code 0, 30 fixed-seed samples | quiet_mismatch (SD low in each of 30 samples) and the quiet_margin stretch row (CI run); the recorded spread of the code-0 and code-8 assert levels is later (with the model's records) |
| D4 | A filter-level sigma under 1 mV is out of reach | squarer devices W*L = 100 um2, L = 0.5 um; RL/RL' w = 2 um | quiet_mc margin sigma 4.9 mV at tt (30 samples, run of `signoff sim ... quiet_mc --samples 30`, README) against the plan's ~4 mV |
| D5 | 18 mV at the lowest level not reachable with RL*I0 = 0.33 V | RL*I0 = 0.43 V, I0 = 13 uA, IC ~ 0.13; coupling 0.87 (0.93 not reached, docs/failures.md item 2) | levels at tt: filter_lo_mv, assert_c0_mv, law_error_db (README table) |
| D6 | Holding the assert level over temperature pushes the code-15 point out of range | partial tracking: the squarer's Id from the constant-gm cell (I0 ~ T/R) and Is from a Vgs/R cell (taps ~ Vgs), so the level goes as sqrt(Vgs*n*UT); input pairs that work from ~0.55 V | levels at the four corners (commit 1519686): drift goals 1.20/1.21 (code 0), 1.13/1.16 (code 8), 1.14/1.15 (code 15) up/down; code-15 point 0.62 V at ss_hot with the filter tail 40 mV from triode, 108 mV for the filter input device at ss_cold |
| D7 | A tracking branch set by iref*R makes assert level and hysteresis follow R | the taps' current is Vgs/RV and I0 goes as 1/R, so the resistors cancel in the level (Rtap/RV, RL/R); the DAC unit stays a fixed copy of iref | levels at the four corners (commit 1519686); hyst and levels at each crossing, recorded, are later (crossings) |
| D8 | The hysteresis step breaks 2 +- 0.6 mV with a fixed-iref tail | preamp pair in weak/moderate inversion on a constant-gm tail (K = 8, res_high_po), DAC unit a fixed copy of iref (8 nb units in series) | hyst step_min_mv / step_max_mv at every corner (CI run), and the mean step from code 0 to 7, rows hyst_mean_step_min/max, met at every corner (spec run); planted fault hyst_pair_drains_swapped caught by hyst_mean_step_min (spec run); start-up: cgm_start (R3) and powerup |
| D9 | Kickback on the high-impedance vth can make SD chatter on a slow crossing | Cv = 1 pF cap_mim_m3_1 on vth (returned to vdd, R2); TGs of lvt devices, L = 0.5 | hyst and cmp_offset drive vth through the real decoder, string and taps; the recorded whole-chain slow-ramp run at ss_hot and ff_cold is later (corner closure) |
| D10 | The flow's slack rows would time nothing on an unclocked decoder | later (the flow step: virtual-clock SDC, derate, a script that fails on INF or a missing slack) | later |
| R1 | SD can stay high for ever after the signal is lost (code 0, hysteresis code 7, mismatch) | quiet_mc sets SD with a burst and removes it, at hysteresis codes 4 and 7, in each of 30 samples (rows release_mismatch_c4/c7, release_set_c4/c7) | held: 7 of 30 samples stuck at code 7 (tt, attempt 2, commit 1519686); code 4 clears in all 30. Attempt 3 (four-copy replica) gave 1 of 30 but broke startup_quiet at ss_cold and ff_cold and was reverted. Still open, listed in signoff/pending (docs/failures.md items 19 and 24) |
| R2 | A supply dip raises SD with no signal | Cv returned to vdd (returning it to `zero`, as suggested, was not enough) | held, fixed: supply_step (steps both ways, with and without signal) rows supply_step_quiet/set/hold at every corner; powerup rerun (CI run) |
| R3 | The supply ramp can start the constant-gm cell by itself and hide a dead start-up | cgm_start: the cell released from its zero-current state with vdd and iref steady, rows cgm_startup_settled and cgm_startup_time at every corner; planted fault startup_switch_open | held: with the start-up switch's source left open, powerup still passed at tt (t_assert 89 ns) while cgm_start read 528 mV off at tt; the fault is caught by signoff (spec run) |
| L1 | `zero` moves with every burst edge (through vb) | kept common-mode with `sq`: both hang from vb through copies of the same device; the faster filter follows `sq` sooner | sd_burst edges = 2 and supply_step rows met at the four corners (commit 1519686) |
| L5 | The assert time at hot sits near its limit | tracking (L6) and a filter tail of 8 units: tau ~38 ns at ss_hot | sd_burst t_assert 94.8 ns at ss_hot, 67.9 ns at tt; powerup t_assert 94.8 ns at ss_hot; filter_loop phase margin 66.3-71.1 deg (commit 1519686) |
| L6 | The assert level drifts with temperature as T | I0 from the constant-gm cell, Is from a Vgs/R cell (D6) | levels at the four corners: code-0 drift 1.201 up (ss_hot), 1.205 down (ss_cold) (commit 1519686) |
| L7 | The zero level's sigma is the size of the code-0 margins | devices named in records/zero_sigma.md (make zero-sigma); Is sink units W = 8; options costed in docs/failures.md item 24 | quiet_mc, 30 samples, tt: 7 of 30 stuck at hysteresis code 7 (attempt 2, commit 1519686). Attempt 3, replica as four copies (commit c4ce12a): 1 of 30, margin sigma 3.31 mV, zero sigma 3.90 mV; reverted (startup_quiet at ss_cold and ff_cold, docs/failures.md item 24); open, listed in signoff/pending |
| L8 | The code-0 drop at ff_cold falls with the resistors | taps Vgs*(Rtap/RV) (R cancels); I0 15.8 uA for an 18.9 mV code-0 drop at tt | levels: filter_lo_mv 18.6-19.0 mV at the four corners (commit 1519686) |
