Design review: cases that held
==============================

Cases of the second review of the plan that a simulation showed to hold for the plan as it stood.
Each names the bench that showed it and what was done; docs/review.md has the whole review table.

R1. SD stuck high after loss of signal
--------------------------------------

At threshold code 0 the selected tap sits only a little further below ``zero`` than the lower
threshold of the widest hysteresis loop reaches. Under mismatch the filter can rest low enough
that SD, once set by a burst, never clears. The no-input bench alone never sets SD first, so it
could not see this. Shown by ``quiet_mc`` (burst, then removal, at hysteresis codes 4 and 7, 30
samples at tt): 2 of 30 samples stayed set at code 7; all cleared at code 4. Open: it needs about
27 mV at the code-0 assert point or half the zero-level mismatch; listed in ``signoff/pending``.
Three attempts on the zero level's sigma followed (docs/failures.md, items 24 and 27): the best,
a four-copy squarer replica, left 1 of 30 stuck but broke the quiet power-up at ss_cold and
ff_cold and was reverted. With the comparator drawn, 8 of 30 stay set at code 7 and 1 of 30 at
code 4; the code-7 row is marked out of reach.

R2. Supply step raises SD with no signal
----------------------------------------

``filt`` jumps with vdd through Cf, while the taps follow vdd only through the resistors. Shown by
``supply_step`` at tt: a 100 mV fall in 10 ns raised SD for 50 ns. Returning Cv to ``zero`` was
not enough, because ``zero`` itself settles through RL'. Fixed by returning Cv to vdd, as Cf is;
the same change removed a false SD after the power-up ramp.

R3. A supply ramp hides a dead start-up circuit
-----------------------------------------------

The constant-gm cell has a zero-current state. With its start-up switch disconnected, the power-up
bench still passed, because the ramp itself kicked the cell into its working state. The
``cgm_start`` bench releases the cell from the zero-current state with vdd and iref steady and
reads the preamp tail's gate; it reads 0.53 V off with the switch disconnected. That slip is kept
as a planted fault.
