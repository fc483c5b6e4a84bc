# CI cost per bench

From the CI run on 853103e: bash .ci/run in a clean clone with ../shared beside it, CI=true and an empty HOME, 33.8 minutes on this 8-core machine, which other runs (the end of the earlier run, a crossings record, then a margin record on three cores) shared throughout, written by records/ci_cost.py. The earlier run sampled beside it is the CI run on 1730f4a, run the same way on the same machine in 63.5 minutes while other runs shared it, its processes sampled once a second by an earlier form of records/cpu_sample.py (this run's, five times a second).

A run's CPU time is that of its simulator, read from /proc by the deck as it ends
(euclos_model/cpu.py), or for a command bench its own and its simulators'. A run that
writes none is costed by its wall time, from signoff's start of the run to the last file
that it wrote, which also holds its post script and any wait for a core. Not counted:
`make test`, the netlists, DRC, LVS and extraction, and the builds of the fault copies.
A fault's rerun of its row has a line of its own.

| configuration | bench | runs | runs with CPU time | cost (CPU-min) | wall (min) | longest run (min) | sampled (CPU-min) | earlier run, sampled (CPU-min) |
|---|---|---|---|---|---|---|---|---|
| euclos | hyst | 4 | 4 | 23.4 | 32.5 | 8.8 | 23.4 | 62.5 |
| euclos | release_mc | 60 | 60 | 21.8 | 29.5 | 0.7 | 21.8 | 29.4 |
| euclos | model_agree | 4 | 4 | 16.5 | 19.7 | 5.1 | 16.3 | 31.0 |
| euclos | levels | 4 | 4 | 15.5 | 25.5 | 6.6 | 15.5 | 19.8 |
| euclos | quiet_mc | 30 | 30 | 13.0 | 14.8 | 0.9 | 13.0 | 63.4 |
| euclos | deassert_max | 4 | 0 | 10.4 | 10.4 | 2.9 | 8.5 | 8.7 |
| euclos | sd_burst_own | 4 | 4 | 9.6 | 12.8 | 3.5 | 9.5 | 10.4 |
| euclos | cmp_offset | 30 | 30 | 7.4 | 10.4 | 0.5 | 7.4 | 20.1 |
| euclos | model_chatter | 4 | 4 | 6.7 | 7.4 | 2.2 | 3.9 | 3.4 |
| comparator | cmp_hyst (fault hyst_pair_drains_swapped) | 4 | 4 | 4.6 | 8.3 | 2.2 | 4.6 | 2.7 |
| comparator | cmp_hyst | 4 | 4 | 4.1 | 7.8 | 2.1 | 4.1 | 17.6 |
| euclos | sd_burst | 4 | 4 | 3.3 | 11.0 | 3.1 | 6.4 | 6.8 |
| euclos | powerup_1ms | 4 | 4 | 3.2 | 4.4 | 1.3 | 3.2 | 14.7 |
| euclos | powerup_slow | 4 | 4 | 3.1 | 4.5 | 1.3 | 3.1 | 9.4 |
| euclos | levels (fault replica_load_long) | 1 | 1 | 3.0 | 3.0 | 3.0 | 3.0 | 4.1 |
| euclos | powerup | 4 | 4 | 2.8 | 2.8 | 0.7 | 2.8 | 10.6 |
| euclos | supply_step | 4 | 4 | 2.5 | 3.3 | 0.9 | 2.5 | 6.8 |
| euclos | cgm_start | 4 | 4 | 1.9 | 2.6 | 0.7 | 1.9 | 1.8 |
| euclos | vr_start | 4 | 4 | 1.9 | 2.3 | 0.6 | 1.9 | 1.9 |
| euclos | cgm_start (fault startup_switch_open) | 4 | 4 | 1.6 | 1.6 | 0.4 | 1.6 | 1.9 |
| euclos | logic_flow | 1 | 0 | 1.4 | 1.4 | 1.4 | - | - |
| euclos | tap_buffer_loop | 4 | 4 | 1.0 | 1.4 | 0.5 | 1.0 | - |
| euclos | cm_step | 4 | 4 | 0.9 | 1.3 | 0.4 | 0.9 | 7.6 |
| euclos | idd | 1 | 0 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 |
| euclos | filter_loop (fault filter_cf_quarter) | 4 | 0 | 0.1 | 0.1 | 0.0 | 0.1 | 0.0 |
| euclos | filter_loop | 4 | 0 | 0.1 | 0.1 | 0.0 | 0.1 | 0.0 |
| euclos | logic_sim | 1 | 0 | 0.0 | 0.0 | 0.0 | - | - |
| euclos | logic_sim (fault thr_low_bits_crossed) | 1 | 0 | 0.0 | 0.0 | 0.0 | - | - |
| all | total | 205 | 189 | 160.3 | 219.4 | 8.8 | 156.8 | 335.1 |

This run's CPU time sampled from /proc: 156.8 CPU-minutes under the benches' run folders and 4.6 elsewhere (make test, the builds, DRC, LVS, extraction, signoff and the command benches' Python).

The earlier run's CPU time sampled from /proc: 335.1 CPU-minutes under the benches' run folders and 2.6 elsewhere (make test, the builds, DRC, LVS, extraction, signoff and the command benches' Python).

Whole run, user and system time from /usr/bin/time: 162.5 CPU-minutes, against 340.6 for the earlier run (48 %).

16 of 205 runs wrote no CPU time and are costed by wall time.
