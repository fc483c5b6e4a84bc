# release_mismatch_c7, attempt 1: the first cut

Row: SD still high 250 ns after a code-0 burst is removed, hysteresis code 7, each of 30 mismatch
samples (quiet_mc, tt, the configuration's fixed seeds).

Design: the first cut of the whole chain (squarer pair and replica W*L = 100 um2, L = 0.5 um;
I0 13 uA; Is a fixed copy of iref; Is sink units W = 2).

Run: `signoff sim signoff/euclos.toml quiet_mc --corner tt --samples 30` on commit 568f5f4 (the
README's spec run of the first cut).

Figure: 2 of 30 samples stuck (450 ns past the 250 ns); code 4 cleared in all 30.

Analysis: the code-0 tap sat 12.9 mV below `zero` and the code-7 lower threshold 8.2 mV above it;
the zero level's sigma at the filter was 4.9 mV, so the margin was ~1 sigma. The ratio of the
code-0 drop to that sigma is set by the squarer devices' area, gm/Id and input coupling, not by
RL*I0 (docs/failures.md, items 19 and 24).
