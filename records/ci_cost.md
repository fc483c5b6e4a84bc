# CI cost per bench

From the spec runs of this branch on 6f9d406 (signoff run, euclos -j 4, comparator -j 2), written by records/ci_cost.py. The earlier run beside it is the CI run of 1730f4a (bash .ci/run in a clean clone).

A run's CPU time is that of its simulator, read from /proc by the deck as it ends
(euclos_model/cpu.py), or for a command bench its own and its simulators'. A run that
writes none is costed by its wall time, from signoff's start of the run to the last file
that it wrote, which also holds its post script and any wait for a core. Not counted:
`make test`, the netlists, DRC, LVS and extraction, and the builds of the fault copies.
A fault's rerun of its row has a line of its own.

| configuration | bench | runs | runs with CPU time | cost (CPU-min) | wall (min) | longest run (min) | earlier run's cost (CPU-min) |
|---|---|---|---|---|---|---|---|
| euclos | hyst | 4 | 4 | 54.6 | 121.7 | 33.2 | 158.5 |
| euclos | release_mc | 60 | 0 | 35.8 | 35.8 | 0.9 | 119.0 |
| euclos | quiet_mc | 30 | 30 | 25.0 | 49.1 | 1.9 | 234.6 |
| euclos | model_agree | 4 | 4 | 21.9 | 35.8 | 9.6 | 108.9 |
| euclos | levels | 4 | 4 | 21.9 | 38.0 | 9.9 | 41.5 |
| euclos | cmp_offset | 30 | 30 | 19.3 | 39.1 | 1.7 | 55.0 |
| euclos | sd_burst_own | 4 | 4 | 12.6 | 23.9 | 6.4 | 41.7 |
| euclos | deassert_max | 4 | 0 | 10.9 | 10.9 | 2.9 | 25.8 |
| euclos | model_chatter | 4 | 0 | 9.0 | 9.0 | 2.3 | 20.3 |
| comparator | cmp_hyst (fault hyst_pair_drains_swapped) | 4 | 4 | 6.5 | 25.6 | 11.0 | 4.3 |
| comparator | cmp_hyst | 4 | 4 | 5.9 | 17.8 | 4.8 | 21.6 |
| euclos | levels (fault replica_load_long) | 1 | 1 | 4.2 | 4.2 | 4.2 | 5.1 |
| euclos | powerup | 4 | 4 | 4.1 | 5.6 | 1.4 | 50.8 |
| euclos | sd_burst | 4 | 4 | 4.0 | 14.0 | 3.9 | 11.6 |
| euclos | powerup_1ms | 4 | 4 | 4.0 | 4.1 | 1.1 | 48.4 |
| euclos | powerup_slow | 4 | 4 | 3.6 | 3.6 | 1.1 | 35.7 |
| euclos | supply_step | 4 | 4 | 2.8 | 2.8 | 0.7 | 27.5 |
| euclos | logic_flow | 1 | 0 | 2.3 | 2.3 | 2.3 | 4.2 |
| euclos | cm_step | 4 | 4 | 1.2 | 1.2 | 0.3 | 24.9 |
| euclos | cgm_start | 4 | 4 | 0.9 | 0.9 | 0.3 | 6.5 |
| euclos | idd | 1 | 0 | 0.9 | 0.9 | 0.9 | 1.6 |
| euclos | vr_start | 4 | 4 | 0.9 | 0.9 | 0.2 | 5.3 |
| euclos | cgm_start (fault startup_switch_open) | 4 | 4 | 0.8 | 1.4 | 0.5 | 2.2 |
| euclos | filter_loop (fault filter_cf_quarter) | 4 | 0 | 0.1 | 0.1 | 0.0 | 0.0 |
| euclos | filter_loop | 4 | 0 | 0.1 | 0.1 | 0.0 | 0.1 |
| euclos | logic_sim | 1 | 0 | 0.0 | 0.0 | 0.0 | 0.0 |
| euclos | logic_sim (fault thr_low_bits_crossed) | 1 | 0 | 0.0 | 0.0 | 0.0 | 0.0 |
| all | total | 201 | 121 | 253.3 | 448.6 | 33.2 | 1054.8 |

80 of 201 runs wrote no CPU time and are costed by wall time.

This run's cost is 24 % of the earlier run's.
201 runs of the earlier run are costed by wall time, which also holds their waits for a core: the ratio is a bound, not a measure.

Both runs shared the 8-core machine with other work (load 13 to 16), so wall time there is two to
three times CPU time. The earlier run predates the CPU record: /usr/bin/time gave the whole CI run
2:22:20 and 410 CPU-minutes, and hyst and model_agree ran out of their time limits at every
corner (SIGNOFF FAIL). The simulators' CPU time sampled from /proc once a second during both runs
(each run's last second is lost) is 409 CPU-minutes before and 248 after (61 %). In this run
sd_burst and sd_burst_own gave no figures (a save list and a `$ROOT` slip, docs/failures.md);
their lines are the runs of 6f9d406, and their reruns on f641587 cost 7.7 and 12.4 CPU-minutes
with the figures of 1730f4a.
