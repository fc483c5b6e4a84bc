# release_mismatch_c7, attempt 2: Is sink units W = 8 and I0 15.8 uA

Row: as in attempt 1.

Design (commit 1519686, the chain bias laws): Is sink units W = 8 (the sinks' sigma halved, their
share of the zero level's variance 25 % -> 8 %) and I0 15.8 uA (code-0 tap 12.9 -> 14.9 mV).

Runs: `signoff sim signoff/euclos.toml quiet_mc --corner tt --samples 30` on commit 1519686;
`make zero-sigma` (records/zero_sigma.md).

Figures: 7 of 30 stuck (450 ns each); code 4 cleared in all 30; margin sigma 4.99 mV; zero-level
sigma 4.61 mV against a 14.75 mV margin with no mismatch. With the comparator's pair and loads
grown for its offset (commit 64f47f4, a new draw of every device), the spec run gives 8 of 30
at code 7 and 1 of 30 at code 4.

Analysis: 85 % of the zero level's variance is the squarer pairs M1/M2 against the replicas
M4a/M4b; 2 and 7 of 30 are estimates of the same ~10 % a sample (1.35 sigma) (docs/failures.md,
item 24).
