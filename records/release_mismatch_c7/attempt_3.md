# release_mismatch_c7, attempt 3: the replica as four copies of the squarer pair

Row: as in attempt 1.

Design (commit c4ce12a, reverted in a9ff78b): the replica as four copies of the M1/M2 pair
(XM4a..XM4h) on four copies of RL, all at M1's density, with the string carrying 4 x Is so that
each RL' copy carries I0 + Is; 3 x I0 + 3 x Is more supply, no input capacitance.

Runs: `signoff sim signoff/euclos.toml quiet_mc --corner tt --samples 30`, idd, sd_burst, levels
and powerup on commits c4ce12a and 854c90b; `make zero-sigma` on c4ce12a (commit d40c448).

Figures: 1 of 30 stuck (7.6 ns past the 250 ns), code 4 clears in all 30; margin sigma 3.31 mV;
zero-level sigma 3.90 mV; idd 150.8 uA at tt (limit 160). But startup_quiet, a locked row, broke
at ss_cold and ff_cold (false SD after the power-up ramp), so the design was reverted.

Analysis: even at sigma 3.31 mV the release holds at 2.0 sigma, ~2 % a sample; a 3-sigma hold
needs sigma <= 2.2 mV or a code-0 margin >= 18.1 mV. Two thirds of what is left is M1/M2, bounded
by the 3 pF coupling budget; eight replica copies would cost ~110 uA more, over the 160 uA limit.
A next attempt needs vb held against the inputs' common-mode ramp at power-up first
(docs/failures.md, item 24). Best figure: 1 of 30 (reverted design); on the committed design,
8 of 30.
