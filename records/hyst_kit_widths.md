# Hysteresis step with the bias resistors at a kit width

The hysteresis step is 2·Iu/gm1, and gm1 = m·ln(K)/R comes from the constant-gm cell. When the
bias block's resistors moved from w = 1 um under the generic res_high_po model to the kit width
1.41 um under its own model, the static loop (`cmp_hyst`, the comparator alone and extracted) and
the chain's loop through the real string (`hyst`) were rerun at ss_hot and ff_cold before anything
else changed. Each run is `signoff sim CONFIG BENCH --corner ...` on the commit named.

| design | run | cmp_step_dev ss_hot / ff_cold (mV) | hyst step min-max ss_hot (mV) | hyst step min-max ff_cold (mV) |
|---|---|---|---|---|
| R at w = 1 um, generic model; DAC unit a copy of iref | 7583e50 | 0.541 / 0.435 | 2.460-2.541 | 1.509-1.631 |
| R at 1.41 um, its own model, same value at tt; DAC unit a copy of iref | 7bad3e4 | 0.499 / 0.470 | 2.416-2.508 | 1.483-1.607 |
| R at 1.41 um; DAC unit a copy of Vgs/RV (bias pin nh) | 9774f9a | 0.163 / 0.123 | 1.831-1.905 | 1.997-2.144 |

With the DAC unit a copy of iref, the step goes as R's absolute value: the spread between the two
corners was 1.63, against the 1.86 that the window of 1.4 to 2.6 mV holds. A wider body (5.73 um)
would only have moved the corner spread from 15.0 % to 14.1 %, at about 10,000 um² for 100 kohm.
The DAC unit now carries a copy of the Vgs/R cell's current, so the step goes as Vgs·R/RV: both
resistors are at 1.41 um, their corners cancel, and the step follows Vgs, as the taps do.

A first copy at the full width of the cell's pfet (W = 8 um, uncommitted) gave steps of
2.05-2.49 mV over the four corners (cmp_step_dev 0.11-0.49 mV). At W = 7.1 um (commit 9774f9a) the
four corners read:

| corner | cmp_step_dev (mV) | cmp_hyst steps (mV) | hyst step min / max (mV) | hyst mean step min / max (mV) |
|---|---|---|---|---|
| tt | 0.044 | 1.956-2.023 | 1.942 / 2.029 | 1.957 / 2.011 |
| ss_hot | 0.163 | 1.837-1.896 | 1.831 / 1.905 | 1.840 / 1.887 |
| ss_cold | 0.215 | 2.122-2.215 | 2.118 / 2.217 | 2.131 / 2.196 |
| ff_cold | 0.123 | 2.037-2.123 | 1.997 / 2.144 | 2.030 / 2.099 |

The `hyst` runs of this table simulate the string at w = 1 um under the generic model; the string
moved to 1.41 um in the next commit with the same tap voltages at tt.
