# CI cost per bench

From the CI run of 1730f4a in a clean clone (bash .ci/run, /tmp/cibase), written by records/ci_cost.py.

A run's CPU time is that of its simulator, read from /proc by the deck as it ends
(euclos_model/cpu.py), or for a command bench its own and its simulators'. A run that
writes none is costed by its wall time, from signoff's start of the run to the last file
that it wrote, which also holds its post script and any wait for a core. Not counted:
`make test`, the netlists, DRC, LVS and extraction, and the builds of the fault copies.
A fault's rerun of its row has a line of its own.

| configuration | bench | runs | runs with CPU time | cost (CPU-min) | wall (min) | longest run (min) |
|---|---|---|---|---|---|---|
| euclos | quiet_mc | 30 | 0 | 234.6 | 234.6 | 9.4 |
| euclos | hyst | 4 | 0 | 158.5 | 158.5 | 40.0 |
| euclos | release_mc | 60 | 0 | 119.0 | 119.0 | 2.2 |
| euclos | model_agree | 4 | 0 | 108.9 | 108.9 | 27.9 |
| euclos | cmp_offset | 30 | 0 | 55.0 | 55.0 | 2.7 |
| euclos | powerup | 4 | 0 | 50.8 | 50.8 | 13.2 |
| euclos | powerup_1ms | 4 | 0 | 48.4 | 48.4 | 12.3 |
| euclos | sd_burst_own | 4 | 0 | 41.7 | 41.7 | 10.8 |
| euclos | levels | 4 | 0 | 41.5 | 41.5 | 10.9 |
| euclos | powerup_slow | 4 | 0 | 35.7 | 35.7 | 9.1 |
| euclos | supply_step | 4 | 0 | 27.5 | 27.5 | 7.0 |
| euclos | deassert_max | 4 | 0 | 25.8 | 25.8 | 6.7 |
| euclos | cm_step | 4 | 0 | 24.9 | 24.9 | 6.5 |
| comparator | cmp_hyst | 4 | 0 | 21.6 | 21.6 | 5.5 |
| euclos | model_chatter | 4 | 0 | 20.3 | 20.3 | 5.4 |
| euclos | sd_burst | 4 | 0 | 11.6 | 11.6 | 3.2 |
| euclos | cgm_start | 4 | 0 | 6.5 | 6.5 | 1.8 |
| euclos | vr_start | 4 | 0 | 5.3 | 5.3 | 1.8 |
| euclos | levels (fault replica_load_long) | 1 | 0 | 5.1 | 5.1 | 5.1 |
| comparator | cmp_hyst (fault hyst_pair_drains_swapped) | 4 | 0 | 4.3 | 4.3 | 1.1 |
| euclos | logic_flow | 1 | 0 | 4.2 | 4.2 | 4.2 |
| euclos | cgm_start (fault startup_switch_open) | 4 | 0 | 2.2 | 2.2 | 0.6 |
| euclos | idd | 1 | 0 | 1.6 | 1.6 | 1.6 |
| euclos | filter_loop | 4 | 0 | 0.1 | 0.1 | 0.0 |
| euclos | filter_loop (fault filter_cf_quarter) | 4 | 0 | 0.0 | 0.0 | 0.0 |
| euclos | logic_sim | 1 | 0 | 0.0 | 0.0 | 0.0 |
| euclos | logic_sim (fault thr_low_bits_crossed) | 1 | 0 | 0.0 | 0.0 | 0.0 |
| all | total | 201 | 0 | 1054.8 | 1054.8 | 40.0 |

201 of 201 runs wrote no CPU time and are costed by wall time.

That run predates the CPU record, so every figure above is wall time, taken while the 8-core
machine carried 13 to 16 runnable processes: /usr/bin/time gave the whole CI run 2:22:20 and
24,609 CPU-seconds (410 CPU-minutes), against 1,055 minutes of run time above. hyst (its
40-minute limit) and model_agree (its 30-minute limit) ran out of time at every corner, so their
lines hold the runs up to that point and the chain's verdict was SIGNOFF FAIL.
