# release_mismatch_c7, attempt 4: the four-copy replica again, behind a power-on hold

Row: as in attempt 1.

Design: attempt 3's replica (four copies of the M1/M2 pair on four RL copies, the string at
4 x Is in four-strand segments, the Vgs/R cell's CV 2.89 pF), now with a power-on hold: a timer
in the bias block (2 pF discharged by one 1 uA unit) ties vth to vss for ~2-3 us after the supply
ramp, so the power-up disturbance of vb that broke startup_quiet in attempt 3 can no longer
raise SD (docs/failures.md items 33 and 34). Then, for release_mismatch_c4: the comparator's
fixed half unit of hysteresis current, Cv back to 1 pF, vb stiffer (Id 3.52 uA into a W = 104
diode) and a ten-unit filter tail (items 35-37).

Runs: `signoff sim signoff/euclos.toml quiet_mc --corner tt --samples 30` on c1ee675 (hold and
replica) and on 9669f68 (the design as committed); powerup at the four corners on c1ee675.

Figures: on c1ee675, 1 of 30 stuck (sample 3, 450 ns), margin sigma 4.15 mV; powerup false_sd 0
at the four corners. On 9669f68: 3 of 30 stuck (450 ns each), release_mismatch_c4 met in 30 of
30, margin mean 14.16 mV, sigma 4.23 mV, quiet_margin +1.47 mV.

Analysis: as attempt 3. The release at code 7 needs the rest margin above the code-7 lower
threshold (~7.3 mV, half the code-7 loop with the half unit, cmp_hyst at tt): (14.16 - 7.3) /
4.23 = 1.6 sigma, ~5 % a sample, ~1.6 of 30 expected; 1 and 3 of 30 are draws of the
same rate (each netlist change redraws every device). A 3-sigma hold needs a sigma near 2.3 mV,
which only the input pair's area could give, and that is bounded by the 3 pF input budget (item
24's costs). Best figure: 1 of 30 (c1ee675); on the committed design, 3 of 30.
