# Design failures met

Each entry: what failed, where it was seen (bench and corner, or a standalone block run), its
cause and its fix. Block runs were made in scratch folders outside the repository with the kit's
models at the named corner; bench runs through `signoff sim` or `signoff run`.

## Squarer and filter (first cut, block runs)

1. **Settled drop read up to 60 % high, still drifting at 1 us.** Cause: with Rb = 48 kohm the
   trapezoidal charge error on the AC-coupled gates (it grows with the step squared) acted as a
   false DC gate current of ~20 nA, moving the gates by ~1 mV. Fix: Rb ~ 5 kohm (high-pass still
   at 9.5 MHz), and time steps that the truncation-error control sets (see item 15).
2. **Coupling of 0.93 not reached.** nfet_01v8 gate capacitance is ~3.5 fF/um2 in moderate
   inversion, so 100 um2 (D4) against Cc = 3 pF (the input-capacitance budget) gives 0.87. Not
   fixed: the conversion is held by the operating point instead (D5 figures in the README).
3. **False operating point in the filter.** The pw2dn diode standing for the isolated p-well's
   junction took its area in um2 where the model scales by 1e12: ~15 uA of reverse current into
   the tail. Fix: the junction is a 0.14 pF wire-load estimate until the filter is drawn.
4. **`.meas ac ... vdb()` ran no analysis** in ngspice 45 without an explicit `.save`. Fix:
   `.save v(filt) v(is_dum)` in the filter_loop bench.
5. **Follower offset of -2.9 to +3 mV over corners** with an L = 2 lvt pair (finite five-transistor
   gain). Fix: pair L = 4, mirror L = 3: -1.0 to +1.95 mV.
6. **Slow mirror pole**: a W = 40, L = 4 pfet_01v8_lvt mirror sat near the unity-gain frequency
   (72 ns step time at ss_hot). Fix: W = 24, L = 3 (63 ns, phase margin 71-75 deg).

## Bias and comparator (first cut, block runs)

7. **Is sinks 6 % apart between 0.5 and 1.2 V** (plain L = 2 units): ~4 mV of zero-level error
   through RL. Fix: both sinks cascoded on one gate; now within 0.1 %, 2.7 % under 2 uA (the
   string generator takes the simulated 1.945 uA).
8. **id_sq fell 5 % at ss_cold**: the pfet_01v8 mirror left its nfet units at VDS = 0.3 V. Fix:
   pfet_01v8_lvt mirror.
9. **DAC unit 1.48x off and +-12 % over corners** as one W = 2, L = 16 device. Fix: eight W = 2,
   L = 2 units in series, within 1 % at every corner.
10. **Comparator delay 77 ns**: the preamp output rested 0.33 V from its trip and also carried a
    load-copy gate. Fix: ~300 kohm res_high_po between the load nodes and a small replica-biased
    stage 2: 19-23 ns.
11. **Offset sigma 2.3 mV** with W = 4, L = 1 loads (pfet_01v8_lvt mismatch is large). Fix: W = 16,
    L = 2 loads: 1.35 mV in the block run, 1.58 mV in the cmp_offset bench (30 samples, tt).
12. **Hysteresis step 10 % high at 0.65 V input** (ss_cold): the L = 2 tail units' current moved
    10-12 %/V. Fix: L = 4 tail units and a cascoded tail diode.
13. **Constant-gm cell stuck at zero current at ss_cold and ff_cold**: the first start-up switch,
    gated from nb, shut itself off before M1 conducted. Fix: a detector node (1 uA up, four tail
    units down) drives the switch; released from zero current the cell reaches its operating point
    at every corner (cgm_start bench).
14. **ncgm floated to 0.95 V without iref**: the tail diode's cascode was gated from the iref path.
    Fix: that cascode has its own gate, fed from the cell. (pfet_01v8 also has no model above
    L = 20: the long pull-up is two L = 20 devices in series.)

## Whole chain (benches)

15. **A whole-chain run took 10.5 minutes** (sd_burst at tt, 1.7 us): a fixed 20 ps step, and the
    decoder's 356 transistors evaluated at every step (77 % of the time, measured by running the
    same deck with the decoder's outputs held by sources). Fixes: the decoder is mapped to two-input
    cells (216 transistors), and the chain benches give tstep = 0.37 ns with no tmax, so that the
    truncation-error control sets the step: 31 s, with SD's edges within 0.1 ns of the 20 ps run.
    A tstep of 1 ns was tried first and missed the burst entirely (its samples fell on the sine's
    zeros: SD never rose). The settled drop with the chosen step is 2.8 % under a 5 ps run, against
    8 % over with the fixed 20 ps step.
16. **A `.meas ... param=` figure failed in every deck with a control section**: ngspice evaluates
    the dot measures a second time, where param measures fail. Fix: SD timing figures come from
    the SD waveform, in benches/edges.py; decks with a control section measure in it.
17. **All 16 tap drops read alike** in the first levels run: `reset` drops what `alter` changed.
    Fix: the reset comes before the code loop.
18. **SD rose with no signal on a 100 mV supply step in 10 ns** (supply_step, tt), as the second
    review of the plan predicted: Cv returned to `zero` (the review's suggested fix, already in the
    first cut) still left vth 30 mV behind filt, because `zero` itself settles through RL' in about
    20 ns while filt jumps with vdd through Cf. Fix: Cv returned to vdd, as Cf is; the step then
    moves filt - vth from 12.6 mV to 3.9 mV at worst, and SD stays low. The same change cured a
    false SD 130 ns after the powerup ramp (powerup, tt), where vth lagged filt the same way.
19. **SD stuck high after the signal is lost, at hysteresis code 7, threshold code 0, in 2 of 30
    mismatch samples** (quiet_mc, tt), as the second review predicted: the code-0 tap sits 12.9 mV
    below zero, the code-7 lower threshold 8.2 mV above it, and the zero level's mismatch sigma at
    the filter is 4.9 mV. Not fixed: it needs ~27 mV at the code-0 assert point, or half the
    mismatch, and the squarer's conversion at the 3 pF coupling budget gives 17 mV (attempt 1 of 3;
    listed in signoff/pending).

## Chain bias laws (corner step)

Runs: `signoff sim signoff/euclos.toml BENCH --corner C -j 1` on commit 1519686 (the design of
commits 0bd11db and 2c73c03), one bench at one corner a run; mismatch with `--samples 30` and the
configuration's own fixed seeds.

20. **Assert level 1.371 times its typical value at ss_hot, code 0** (levels, first cut). Cause: the
    weak-inversion conversion goes as RL*I0/(n*UT)^2, against taps that were fixed copies of iref
    (Is*R); the resistors cancelled but T did not. Fix: the squarer's Id is two copies of the
    constant-gm current (n*UT*ln(K)/R), so I0 goes as T/R and the conversion as (RL/R)/(n*UT);
    Is comes from a self-biased Vgs/R cell, so the taps go as Vgs*(Rtap/RV). The level goes as
    sqrt(Vgs*n*UT): code-0 drift 1.201 up (ss_hot) and 1.205 down (ss_cold); code 8 1.132 / 1.161;
    code 15 1.143 / 1.153 (levels at the four corners).
21. **Code-0 drop 13.8 mV at ff_cold** (filter_at_lowest, first cut): tap and upper threshold both
    went as R. Fix: the same laws take R out of the taps, and I0 rose from 13.0 to 15.8 uA (M3
    W = 52 on Id = 1.76 uA) so the code-0 drop is 18.9 mV at tt; 18.6-19.0 mV at the four corners.
22. **SD set 172.5 ns after the burst at ss_hot** (sd_burst and powerup, first cut): the burst was
    only 1.13 times the level there, and tau was 58 ns. Fix: the tracking above (the burst is 1.32
    times the ss_hot level now) and a filter tail of 8 units (tau ~38 ns at ss_hot, unity-gain
    4.17 MHz, phase margin 71 deg): 94.8 ns at ss_hot, 67.9 ns at tt. Its cost: the filter tail's
    headroom at the code-15 point at ss_hot fell from 114 to 40 mV (still saturated), and the
    phase margin at ff_cold from 71.0 to 66.3 deg.
23. **A self-biased Vgs/R cell can rest at zero current.** Shown started: vr_start releases it from
    its zero-current state with vdd and iref steady; nvr is within 0.0004 mV of its operating point
    2 us after the release at the four corners (rows vr_startup_settled, vr_startup_time), and
    powerup gives false_sd = 0 and t_assert 53-95 ns at the four corners.
24. **SD stuck high after the code-0 burst at hysteresis code 7, mismatch** (release_mismatch_c7,
    quiet_mc, tt, 30 samples). Attempt 1 (first cut): 2 of 30. The margin at rest is the code-0 tap
    less the filter's rest offset; release at code 7 needs it above the code-7 lower threshold
    (8.2 mV). The zero level's sigma (records/zero_sigma.md) is 85 % the squarer pairs M1/M2
    against the replicas M4a/M4b, whose error is input-referred as ~4*n*UT*dVt, so the ratio of
    the drop to the sigma is set by their area, gm/Id and the input coupling, not by RL*I0 (L7).
    Costs of the options: M1/M2 larger: four times the area takes their gate from 0.35 to 1.4 pF
    against Cc = 3 pF (the input-capacitance budget): coupling 0.87 -> 0.68, conversion x0.61,
    sigma x0.5: the ratio gains only x1.2. More gm/Id: 23.9 /V against the kit's ~27 /V ceiling,
    +13 % at most. More RL*I0: every 10 % lowers the code-15 point at ss_hot by ~90 mV (zero by
    ~60 mV, the retuned code-15 tap by ~35 mV), where the filter tail has 40 mV left. Replicas M4 larger: free of the input budget but they need the
    same current density, so four times the area costs 3*I0 = 47 uA more (attempt 3).
    Attempt 2 (committed, commit 1519686): Is sink units W = 8 (sigma of the sinks halved, their
    share 25 % -> 8 %) and I0 15.8 uA (code-0 tap 12.9 -> 14.9 mV); zero sigma 4.61 mV, margin
    with no mismatch 14.75 mV: 7 of 30 samples stuck at code 7 (450 ns each), code 4 clears in
    all 30; quiet_mc margin sigma 4.99 mV. The samples are a new draw (the design's devices
    changed), so 2 and 7 of 30 are both estimates of the same ~10 % per sample (1.35 sigma).
    Attempt 3 (tried, reverted in commit a9ff78b): the replica as four copies of the M1/M2 pair
    (XM4a..XM4h) on four copies of RL (RL/4), all at M1's density and Vds, with the string
    carrying 4 x Is (eight sink units under a W = 16 cascode; is_dum unchanged, a 4:1 ratio of one
    unit) so that each RL' copy carries I0 + Is as RL does: the replica's share of the variance
    falls four-fold, free of the input budget, for 3 x I0 + 3 x Is more supply. zero, sq and vb
    stay where they were (operating points of the whole chain at the four corners, no mismatch,
    on 64f47f4 and c4ce12a: equal within 0.02 mV). Figures, design of commit c4ce12a (segments
    w = 4, Cv 1 pF) unless said:
    - quiet_mc, tt, 30 samples (the configuration's seeds): stuck_c7 1 of 30 (sample 2, rest
      margin 7.68 mV, SD high 7.6 ns past the 250 ns), stuck_c4 0 of 30, sd_high 0, set_c4 and
      set_c7 30 of 30; margin mean 14.86 mV, sigma 3.31 mV (4.99 mV in attempt 2), mean - 3
      sigma 4.92 mV. A new draw again (the netlist changed).
    - make zero-sigma (commit d40c448 records it, on c4ce12a): 3.90 mV (4.61), margin with no
      mismatch 14.77 mV; M1/M2 66 % of the variance, the eight replica devices 13 %, the filter
      13 %, the sinks 4 %, resistors 3 %.
    - idd, tt: 150.8 uA (98.2 uA on 64f47f4; limit 160).
    - sd_burst, ss_hot: t_assert 112.2 ns, t_deassert 87.5 ns, edges 2 (116.1 / 92.2 ns on
      64f47f4; the 94.8 ns of item 22 is of 1519686's comparator); tt: 79.5 / 80.7 ns (82.1 /
      86.6 ns on 64f47f4).
    - levels, ss_hot: filter_at_lowest 18.65 mV, square_law_range 0.093 dB, step_spacing
      0.088 dB, span 12.04 dB, code-0 level 47.27 mV (1.205 times tt's 39.21 mV), filter tail
      at the code-15 point 37.1 mV: the w = 4 segments sat 0.8 % further from zero than w = 1 at
      ss_hot (-0.8 % at ff_cold). Commit 854c90b made each segment four parallel w = 1 strands
      instead (taps within 0.2 mV of the single string's at the four corners, operating points).
    - powerup, tt: false_sd 1 (SD high 1.253-1.419 us): with R/4 on 1 pF, vth followed zero four
      times faster than before while sq and filt recovered. 854c90b's Cv of 4 pF cured tt
      (false_sd 0, t_assert 80.1 ns) and ss_hot (0, 112.0 ns), not ss_cold (false_sd 1, SD high
      0.897-0.986 us) nor ff_cold (1, 0.769-0.797 us, and t_assert 118.5 ns: the Vgs/R cell,
      with six more sink units on nvr, rang; strbot swung 0.1-1.3 V). supply_step, tt: false_sd
      0, sd_set 1, lost_sd_ns 0; sd_burst ss_hot 112.0 / 86.6 ns, tt 80.2 / 80.9 ns.
    - Tried on top, uncommitted, powerup at ss_cold and ff_cold: tap gates W = 4 (the whole
      string four single strands): still 1 and 1; with the Vgs/R cell's CV at 2.89 pF: ff_cold
      t_assert 63.3 ns (the ringing gone), false_sd still 1 (ss_cold 2); with Id and M3 doubled
      (vb twice as stiff): still 1 and 1. 64f47f4 gives 0 at ss_cold (t_assert 71.9 ns), ff_cold
      (64.7 ns) and tt (82.1 ns).
    Why powerup broke (waveforms of the powerup deck at ss_cold, 64f47f4 against 854c90b): the
    input common mode ramps with vdd and pours ~2.5 uA a side through Cc and Rb into vb, whose
    diode carries 1.76 uA; vb overshoots by 0.06-0.1 V, I0 rises up to twenty-fold, and zero and
    sq fall to near 0 V for ~0.5 us, leaving filt (on Cf, the OTA weak) and vth (on Cv) 0.1-0.5 V
    apart. On 64f47f4 this comes at 0.8 us (vdd 1.30 V), before the comparator can drive SD (SD
    reached 0.45 V at vdd 1.46 V: a narrow escape, a latent hazard of the design as it stands);
    the replicas' 2.1 pF more gate on vb delay it to 0.85-0.95 us (vdd 1.38-1.54 V), where SD
    rises. startup_quiet is a locked row, so the design change was reverted.
    Why the row stays out of reach: the best figure is 1 of 30 at sigma 3.31 mV, on a design that
    breaks startup_quiet. Even there the release needs the rest margin above the code-7 lower
    threshold (8.2 mV): (14.86 - 8.2)/3.31 = 2.0 sigma, ~2 % a sample, ~0.7 of 30 expected; a
    3-sigma hold needs sigma <= 2.2 mV or a code-0 margin >= 18.1 mV. Two thirds of what is left
    is M1/M2, bounded by the 3 pF coupling budget (item 24's costs: their area gains at most
    x1.26 on their own share at the k^2*sqrt(area) optimum, gate ~ Cc/3, and costs conversion
    that only more RL*I0 restores, against the 40 mV tail headroom at ss_hot); eight replica
    copies would cost ~110 uA more, over the 160 uA limit. What a next attempt needs first is
    vb held against the input's common-mode ramp at power-up (a fix of its own, worth having for
    the hazard above), then the four-copy replica with CV = 2.89 pF in the Vgs/R cell.

## Comparator: hysteresis, offset and layout (corner and layout step)

Runs: `signoff sim signoff/comparator.toml cmp_hyst --corner C -j 1` (the comparator alone,
extracted, static loop) and `signoff run signoff/euclos.toml -j 6` (the chain, comparator
extracted), both on commit 64f47f4, unless an item names another.

25. **The first hysteresis step was short in the static loop too** (L14). With the hyst bench's
    10 mV/us ramp replaced by a static loop (cmp_hyst: 0.1 mV/us, the output's state carried), the
    comparator with XH1 gated by `out` gave loops of 0.05, 1.84, 3.84 and 5.84 mV at codes 0-3
    (tt, an uncommitted state of this step): a first step of 1.79 mV, then 2.0. Cause: the pair's
    common source `th` follows the gate of whichever switch is on. Gated by `out`, `th` began to
    fall as soon as `out` left vdd, and the charge of th's capacitance (the DAC stacks) stood in
    for part of Ih for that moment, so the loop regenerated early on the falling trip. It cut every
    loop but code 0's (no Ih) by the same ~0.2 mV, so only the first step showed it. Fix: a third
    inverter `hh` (out's polarity, after `outb`) gates XH1, so both switches move only once `out`
    has crossed. Static loop now: first step 1.89-1.94 mV at tt (1.94-1.99 mV at half the ramp
    rate, where the code-0 loop reads zero), the other steps 1.96-2.03 mV;
    step_dev_mv 0.112 (tt), 0.539 (ss_hot), 0.352 (ss_cold), 0.495 mV (ff_cold) against 0.6.
    What is left is the corners' spread, not the first step: the DAC unit is a fixed copy of
    iref while gm1 follows the constant-gm cell's 1/R, so the step goes as R (2.41-2.54 mV at
    ss_hot, res high; 1.50-1.62 mV at ff_cold, res low). In the chain the hyst rows are met at
    the four corners: step 1.449 mV smallest (ff_cold), 2.556 mV largest (ss_hot).
26. **The offset row's margin rested on one seed set** (L13). The first cut's Pelgrom estimate was
    1.48 mV (pair 4 x W = 20 per side, 0.86 mV; loads W = 16 L = 2 referred to the input, 1.2 mV)
    against the 2 mV limit, and another seed set read 2.07 mV. Fix: pair 4 x W = 40, L = 1 per
    side (0.61 mV), loads W = 24, L = 3 (0.76 mV referred): an estimate of 0.97 mV, with room for
    the kit's current-factor terms. cmp_offset: 1.164 mV (30 samples, tt, extracted; it was 1.58 mV
    on the first cut's schematic and 1.50 mV extracted). Cost: ~0.8 pF more on d1 and a slower
    preamp: sd_burst t_assert at ss_hot 116.1 ns (it was 94.8 ns with the first cut's comparator
    extracted; the limit is 150 ns), and the drawn block grew from 3425 to 5133 um2.
27. **release_mismatch_c4 missed in 1 of 30 samples** (quiet_mc, tt, the spec run on commit
    64f47f4: SD high 72 ns past the 250 ns in sample 17; 8 of 30 at hysteresis code 7). It was met
    in all 30 before the comparator's pair and loads grew (item 26). The zero level's mismatch is
    the same as attempt 2's (records/zero_sigma.md: 4.61 mV); the comparator's own devices changed,
    so the fixed seeds gave every device a new draw. Cause as in item 24: release at code 4 needs
    the rest margin above the code-4 lower threshold (about half the code-4 loop, ~4 mV); the
    spec run's margin is 13.80 mV mean with a sigma of 4.99 mV over the 30 samples, so
    (13.80 - 4)/4.99 = 2.0 sigma, ~2.5 % a sample, ~0.75 of 30 expected: one of 30 is an expected
    count. Not fixed; its fix is item 24's (listed in signoff/pending).

Runs for item 32: `signoff sim signoff/comparator.toml cmp_hyst --corner C -j 3` (the
comparator alone, extracted, static loop) on commit c946447; before it, tt on ae99f40.

32. **Code 0 did not regenerate** (loop ~0.15 mV; the static loop 0.055 mV, cmp_hyst, tt,
    ae99f40): SD chattered on slow crossings at hysteresis code 0 (records/slow_ramps.md, item
    30). Fix: a fixed half unit on th (8 series nfet_01v8 W=1 L=2 on nb, through XSH, an always-on
    copy of the bit switches); loop at code 0 0.89-0.92 mV (cmp_hyst, tt, c946447), 0.70-1.17 mV
    over the four corners. The steps are unchanged (it adds to every code): step_dev_mv 0.046
    (tt, 0.112 before), 0.543 (ss_hot), 0.363 (ss_cold), 0.441 mV (ff_cold).

## Model, records and flow (the model, flow and datasheet step)

28. **cmp_hyst took about an hour a corner under the hysteresis fault.** With the pair's drains
    swapped the comparator has no positive feedback and chatters at its trip for as long as the
    ramp stays near it: the first faults run had done 6 of the 24 ramps in 13 minutes at tt.
    Fix: each ramp halts at the output's first rise (`stop when`) and ends at its first fall, so
    a chattering comparator reads a loop of about zero in two minutes (commit 2d87806; the fault
    is caught at 2.00-2.19 mV against 0.6 in the comparator run).
29. **The model's transfer fit was skewed at ss_cold** by the squarer's bend-over above the
    chain's working range (739 mV of drop at 237 mV of input). Fix: the fit stops at the first
    point past the code-15 tap plus the upper threshold, with two more points inside the range
    (commit d44c28e); model_agree's error is then 0.007-0.016 dB at the four corners.
30. **SD chatters once on a slow crossing at hysteresis code 0** (records/slow_ramps.md, make
    slow-ramps on ec0c04b: one extra 2.6-4.8 ns pulse in 3 of 4 runs at ss_hot and ff_cold).
    Cause: with a loop of ~0.15 mV the comparator does not regenerate, SD crosses mid-rail in
    160-172 ns and a 0.1 mV disturbance on vth and filt flips it back. Codes 1 and 2 give one
    rise and one fall in all 8 runs. Fixed by item 32's half unit (item 38).
31. **The model's noisy ramps give 8 extra SD transitions in 1,000 at ff_cold, threshold code 0,
    hysteresis code 2** (model_chatter, stretch row no_chatter_hyst2): the code-2 loop there is
    3.12 mV against 0.56 mV rms of estimated filter noise (from .noise, mostly 1/f); 0 at the
    other corners and codes. With plain tau-correlated noise of the same rms an earlier tt run
    gave 2 at code 0, so the figure rests on the noise estimate's shape. Fixed by item 32's half
    unit, which widens every loop by ~half a step (item 38).

## Power-up hold, replica and release (the release and power-up step)

Runs: `signoff sim signoff/euclos.toml BENCH --corner C` (the chain, comparator extracted), on the
commit that each item names; probe decks are the run's own deck with more nodes written out.

33. **The latent power-up hazard of item 24 has two causes, not one.** The powerup deck at ss_cold
    on ae99f40, with vb, the constant-gm cell's pg and its start-up node su written out, and once
    more with the input common mode held at 0.9 V: (a) the common-mode ramp through Cc and Rb
    lifts vb to 0.588 V at 0.8 us (0.546 V with the common mode held); (b) the constant-gm
    start-up: su stays high from 0.6 to 1.3 us, until ncgm has charged the tail gates, and MSU ties
    pg to ng, so vdd - pg is 1.02 V against 0.79 V settled and Id into vb is overdriven: vb sits
    at 0.63 V from 1.0 to 1.3 us even with the common mode held (0.564 V settled). I0 rises about
    ten-fold and zero and sq fall near 0 V from 0.9 to 1.4 us; SD reached 0.45 V at 0.9 us.
34. **A first power-on hold, filt tied to vdd, did not hold SD low.** A timer (2 pF discharged by
    one 1 uA bias unit) drove a switch from filt to vdd in the filter, with the four-copy replica
    of item 24's attempt 3 back in: powerup still gave false_sd 1 at tt, ss_cold and ff_cold
    (ss_cold: SD high 0.906-1.041 us). With filt at the rail the comparator's inn is out of its
    input range (zero + 50 mV at most): with the tail partly on, both stage-2 pfets were near off
    and s2 floated at 0.62-0.70 V. Fix: the hold ties vth to vss instead (XHD in the string, the
    timer in the bias block, port `hold`), so the comparator sees inp far below inn whatever
    filt does; vth comes back to its tap from below once the timer has run (~2-3 us). powerup on
    c1ee675: false_sd 0 at the four corners, t_assert 80.1 (tt), 112.0 (ss_hot), 70.7 (ss_cold),
    63.7 ns (ff_cold).
35. **release_mismatch_c4 still missed with the four-copy replica and the hold** (quiet_mc, tt,
    30 samples, c1ee675, Cv 4 pF, no half unit): 1 of 30 (sample 3: rest margin 5.08 mV, SD fell
    365 ns after the burst); release_mismatch_c7 1 of 30; quiet_margin +3.28 mV (sigma 4.15 mV);
    idd 150.8 uA (tt). Sample 3's slow tail was vth: zero - vth fell 2.1 mV in the burst and came
    back over ~150 ns (Cv 4 pF through the tap gate, ~120 ns). The same sample with Cv 1 pF:
    315 ns. Cv 4 pF had been chosen for the power-up recovery, which the hold now covers: Cv went
    back to 1 pF.
36. **With the half unit merged, release_mismatch_c4 missed by 1.3 ns** (quiet_mc, tt, 30
    samples, a77f4a4 with Cv 1 pF and vb stiffer, Id 3.52 uA into a W = 104 diode: the tree that
    was committed, with item 37's change, as 9669f68): 1 of 30 (sample 1: rest margin 5.69 mV, SD
    fell 250.3 ns after the burst, where filt - vth was still 0.5 mV short of its rest value);
    release_mismatch_c7 3 of 30; quiet_margin +1.61 mV. The half unit puts ~0.45 mV more on the
    code-4 lower threshold, and the last ~100 ns of the release is the filter's own approach.
37. **Fix: a filter tail of ten units** (8 before): tau ~15 % shorter, filter_loop phase margin
    67.5 (tt), 69.9 (ss_hot), 69.1 (ss_cold), 64.7 deg (ff_cold) on 9669f68's tree. quiet_mc on
    9669f68: release_mismatch_c4 met in 30 of 30, release_mismatch_c7 3 of 30, quiet_margin
    +1.47 mV (sigma 4.23 mV), sd_high 0. A new draw of every device again (the netlist changed):
    the figures are of these 30 samples. By item 27's budget the code-4 release still holds at
    only ~2.3 sigma a sample ((14.16 - 4.4) / 4.23, the code-4 lower threshold ~4.4 mV with the
    half unit): ~1 % a sample, ~0.3 of 30 expected, so another draw may hold one sample.
38. **Code 0's slow-crossing pulse and the model's code-2 chatter, with the half unit** (item
    32): `make slow-ramps` on 6100dc1 (records/slow_ramps.md): one rise and one fall in all 12
    runs, hysteresis codes 0, 1 and 2 at ss_hot and ff_cold, threshold codes 8 and 0, the
    code-0 loop 0.05-0.44 dB there. `make model-hist` on 6100dc1 (records/model_hist.md): no
    extra SD transition in 1,000 crossings at any corner or threshold code; the code-2 loop at
    ff_cold is 3.86 mV against 0.52 mV rms of estimated filter noise (3.12 against 0.56 before).

## The repairs step: kit widths, supply figure, release at hot and cold

Runs of items 40 and 41: `signoff sim signoff/euclos.toml BENCH --corner C --samples 30` on the tree of 4bec939 (the
design of 7bad3e4); probes are a run's own deck with a longer transient and more nodes written.

39. **At the kit width, the hysteresis step still followed the constant-gm resistor's corners.**
    With R moved to 1.41 um under its own model at the same value at tt, the steps were
    2.416-2.508 mV at ss_hot and 1.483-1.607 mV at ff_cold (`hyst`), cmp_step_dev 0.499 and
    0.470 mV (`cmp_hyst`, both on 7bad3e4): a corner spread of 1.63 in a window that holds 1.86,
    because the DAC unit was a fixed copy of iref and gm1 goes as 1/R. A wider body buys little
    (14.1 % at 5.73 um against 15.0 %). Fix: the DAC units take their gate from a copy of the
    Vgs/R cell's current (bias pin `nh`), so the step goes as Vgs·R/RV and the resistor corners
    cancel: 1.831-2.217 mV at the four corners (`hyst`), cmp_step_dev 0.044-0.215 mV
    (`cmp_hyst`, 9774f9a; records/hyst_kit_widths.md).
40. **The idd bench counted iref twice.** `Iref vdd iref` draws its 10 uA through Vdd, and the
    deck added 10 uA to -i(Vdd) again, so idd_ua read 155.1 uA (the spec run). Fix: idd_ua is
    -i(Vdd) alone, 147.49 uA at tt (idle 144.53 uA; signoff sim on 17bef08).
41. **SD stays set after a code-0 burst at ss_cold in 5 of 30 samples, hysteresis code 4**
    (release_mc, release_mismatch_c4_cold; 1 of 30 at ss_hot, 0 at tt and ff_cold). Three are
    stuck: samples 1, 8 and 14 (rest margins 1.92, 7.12 and 4.53 mV) still had SD high 3 us after
    the burst, with filt - vth back at its rest value within 0.01 mV. Two are late: samples 7
    and 20 (5.22 and 7.71 mV) cleared 331 and 266 ns after the burst, where filt - vth was still
    0.3 mV short of rest, so their margins sit within about 0.3 mV of their own lower thresholds.
    Sample 1 at ss_hot (6.64 mV) is late in the same way (305 ns). `zero` dips about 1.2 mV after
    the burst and recovers in ~600 ns, but vth follows it, so the dip itself is common to both
    comparator inputs. Cause: the mean rest margin at ss_cold is 10.84 mV against 14.6-14.9 mV at
    the other corners (sigma 3.9-4.7 mV everywhere), because the filter's follower has a
    systematic offset of +2.93 mV there (sq - filt at rest without mismatch; +0.23 mV at tt,
    -1.19 mV at ss_hot, +0.80 mV at ff_cold). It is about 8.5 mV per volt of out - dg, and dg is
    0.34 V below `zero` at ss_cold (the lvt mirror's Vsg is 0.80 V at -40 C). With the comparator
    shown vth 2.93 mV lower (a probe copy, not a design) only sample 1 stays set at ss_cold.
    Fix: vth reaches the comparator through a copy of the filter's follower (Xrep in
    design/euclos.spice, 10 uA more), so that its systematic offset and its settling reach both
    inputs. On 213e53b: release_mc kept no sample set at ss_cold or ss_hot (30 each). First shown
    on the tree of 84dd443 with design/euclos.spice so patched: release_mc kept no sample set at tt, ss_hot, ss_cold or ff_cold (30 each), the
    margin that the comparator sees was 13.65-15.89 mV in the mean (sigma 3.71-4.49 mV), and idd
    read 157.45 uA at tt.

## Power-on hold on slow supply ramps (the repairs step)

Runs: `signoff sim signoff/euclos.toml BENCH --corner C` (the chain, comparator extracted) on an
uncommitted tree on top of 7bad3e4 (items 42 and 43: 7bad3e4's design with the new bench; items 44
and 45: the new hold as it was being sized); the design that came out is dc7c499's. Probes are the
run's own deck with the bias block's nodes written out.

42. **A 50 us supply ramp never fired the power-on hold.** powerup_slow on 7bad3e4's design:
    false_sd 1 at tt, ss_cold and ff_cold. Ch lifted `hold` to 0.09-0.11 V only (it needs a
    ramp faster than 1 uA / 2 pF), and SD was above half the final supply from 25.0 to 30.0 us at
    tt (vdd 0.90-1.08 V) and from 37.7 to 40.2 us at ss_cold (1.22-1.30 V). Each time the Vgs/R
    cell had not started yet (its detector sv high up to 1.08 V at tt, 1.32 V at ss_cold), so the
    string carried no current and vth sat at zero, above filt. Fix: a level-sensing hold. A
    two-diode supply detector and the start-up detectors su and sv empty the timer's capacitor,
    and `hold` falls a timer's run (2-5 us) after all three have cleared. powerup_slow and
    powerup_1ms on dc7c499's design: false_sd 0 and t_assert 56.7-103.2 ns at the four corners
    and the four crossings; hold released at 1.20-1.45 V on the 1 ms ramp.
43. **The 50 us deck's burst never set SD at ss_hot** with a 10 ns step limit and nothing else.
    After the breakpoint at the burst's start the step grew back to 10 ns, five carrier periods,
    and truncation-error control saw the sampled sine as constant. Fix: a 0 V source with a
    breakpoint every 0.37 ns from 10 ns before the burst. With a breakpoint every 1 ns SD still
    rose 3.5 ns (tt) and 8.2 ns (ss_hot) later than with a 0.37 ns limit over the whole run
    (72.86 and 103.37 ns, 6.5 CPU-minutes a run); every 0.5 or 0.37 ns it rose within 0.15 ns of
    it. The ramp's own waveforms with the 10 ns limit matched the fine run's within 0.01 us.
44. **The new detector stalled the transient at ss_cold** ("timestep too small", at the first
    step): its regular nfets at L = 20, W = 0.42 under the ss models; each other device alone
    ran. Fix: L = 16.
45. **A 1:1 detector copy put the release too near the lowest supply**: det fell at 1.530 V at
    ss_cold on the 50 us ramp (1.401 V at tt, 1.474 V at ss_hot), and at 1.24-1.38 V with the
    stack at 1/8 uA. The diodes' current at the trip sets how far above their zero-temperature
    point they run. Fix: 3/8 uA from pid against two copies, 3/16 uA in the stack: 1.32 (tt),
    1.36 (ss_hot), 1.45 (ss_cold), 1.29 V (ff_cold) on the 50 us ramp.
## Common-mode steps and the release after strong signals (the repairs step)

Runs: `signoff sim signoff/euclos.toml BENCH --corner C` (the chain, comparator extracted) on the
commit that each item names. Probe decks are the bench's own deck with more nodes written out,
run on a copy of the tree that the item names.

46. **An input common-mode step raised SD with no signal** (B1). cm_step at tt on 5fed6d4: one SD
    rise, filt - vth from 15.04 mV at rest to -13.58 mV on the +20 mV step in 10 ns. The pair's
    gates took the step through Cc at once, and vb and the replica's gates only through Rb
    (5.25 kohm): the gates stood up to 9.5 mV above vb and sq fell 65 mV below zero (probe of
    cm_step). Once the charge had spread, every gate sat up to 6 mV high for ~250 ns, and sq
    (pole ~11 ns) with filt, and zero (~19 ns) with vth, follow that common move at different
    speeds. Rb of 1 kohm alone
    (probe copies of 5fed6d4) cut the first part but still lost the margin at ss_cold (filt -
    vth -6.1 mV, SD rose).
47. **With the input common mode at vdd - 0.9 V, supply_step failed**: on 5fed6d4 at tt,
    false_sd 1 and lost_sd 260.9 ns. The 100 mV step in 10 ns lifted the gates 41 mV above vb and
    vb 25 mV, so sq fell 650 mV and zero 250 mV, and filt stayed below vth on the way back (probe
    of supply_step at tt). Attempts on probe copies of 5fed6d4: Rb 500 ohm with 20 pF on vb and
    0.25 pF on sq (met at tt; at ss_cold filt - vth -18.5 mV and SD rose); Rb 1 kohm with 1 pF on
    zero (-32.8 mV at ss_cold, SD rose); Rb 1 kohm and 500 ohm over a 3.5 kohm resistor under a
    shared source (-6.9 and -1.8 mV at ss_cold against about -5.2 mV where SD rises: a resistor
    tail holds the current against a step only in the ratio of the step to its own drop). Fix (0ad3584): the pair and the replica on one tail of 23 copies of the Id diode,
    with the ten devices' bodies on the shared source, so a common-mode step moves the source and
    not the current, and Rb 1 kohm so that the replica's gates follow the pair's within a
    nanosecond. On 8c1ca3e cm_step and supply_step are met at the four corners; cm_step's lowest
    filt - vth is 9.0 mV at ss_cold (11.2 mV at rest). quiet_mc at tt with 30 samples on the
    same commit: SD never high with no input, margin sigma 4.17 mV (mean less 3 sigma 2.13 mV),
    release_mismatch_c4 met in 30 of 30 and release_mismatch_c7 missed in 1 (9.1 ns).
48. **SD cleared late after a 240 mV burst** (B3). deassert_max at code 0 on 5fed6d4: 266 ns at
    tt and 307 ns at ss_cold (the 1.0099 EMF of the other benches); at ss_hot the filter slewed
    back from sq's floor of 0.37 V with its own tail out of saturation. The tail of item 47
    brought it to 204 ns (tt), 241 (ss_hot) and 267 ns (ss_cold): it moves a fifth of zero - sq
    onto zero, so the floor is higher, but vth then has to follow zero back down. Fix: a diode
    from zero to sq (nfet_01v8_lvt, W = 10, L = 0.5, its body on sq) that conducts beyond the
    code-15 drop. Its Vt falls with temperature, so its width is a compromise: W = 20 gave 239 ns
    at ss_cold and a square-law error of 0.70 dB at ss_hot, W = 4 gave 248 ns and 0.28 dB. On
    8c1ca3e at W = 10: 187.6 (tt), 230.3 (ss_hot), 243.1 (ss_cold), 152.5 ns (ff_cold), and the
    square-law error 0.29-0.40 dB over the four corners (levels).
49. **Open: the zero level at ss_hot is 60 mV lower.** The tail copies Id into I0 at one ratio
    (4.6 at tt and at ss_hot), where the old diode M3 gave 4.48 at tt and 4.25 at ss_hot,
    because the pair's DIBL against M3 fell with the 1.62 V supply. zero at ss_hot is 0.875 V
    against 0.935 V on 5fed6d4, and with the present string the filter's tail is 39 mV into
    triode at the code-15 point (levels headroom_filter_low_mv at ss_hot, 8c1ca3e; +7.6 mV on
    5fed6d4). The taps regenerated from the tail's transfer (code 15 at ~0.32 V in place of 0.36 V
    at tt) give back about 30 mV of it (an estimate).

## The tap buffer (the repairs step)

Runs: the first spec run of this step (`make signoff-all` on 1bbf7c2), then `signoff sim
signoff/euclos.toml BENCH --corner C` on the tree committed as 3743bc1.

50. **The tap buffer on 0.84 pF to vdd raised SD at power-up and slowed the release after a
    240 mV burst.** The first spec run: startup_quiet 1 at ss_cold, because Co to vdd starts vthf
    at the supply, above filt, until the buffer's tail is biased; deassert_max 251.8 ns at ss_hot
    (230.3 ns before the buffer, item 48). Fix: the power-on hold ties vthf to vss too (XHB), and
    Co is 0.42 pF, so vthf follows zero within half the filter's time constant: startup_quiet 0
    at the four corners, deassert_max 156.6-236.0 ns, supply_step and cm_step met at the four
    corners.
51. **The model's ripple counted noise that reaches both comparator inputs.** The same spec run:
    no_chatter_hyst2 (a stretch row) gave 62 extra transitions at ss_hot, threshold code 0: the
    .noise at filt alone was 0.90 mV rms there (0.48-0.58 mV before), because the squarer's
    shared tail puts its noise on sq and zero alike. The comparator sees filt against vthf: the
    noise of v(filt, vthf) is 0.47 mV rms at ss_hot and 0.53 mV at ff_cold, and the model makes no
    extra transition at either.
52. **One late release at ss_hot and at ss_cold.** release_mc with the half-size buffer and the
    squarer's tail: sample 25 (rest margins 6.16 and 6.09 mV) clears 10.9 ns (ss_hot) and 8.7 ns
    (ss_cold) into the window that starts 250 ns after the code-0 burst; with a full-size copy of
    the follower on the older squarer no sample was late (item 41). Sample 13 at ss_hot (rest
    margin 28.5 mV) is not set by the burst at 1.5 times the typical code-0 level. Not fixed: the
    three rows are in `signoff/pending`.

## The tap buffer's loop, the code-0 margin and chatter

Runs: `signoff sim signoff/euclos.toml BENCH --corner C` on the trees named in each item; the
late-release and margin records are `make late-release` and `make margin-record`.

53. **The tap buffer's loop was under 60 deg with the comparator on its output.** tap_buffer_loop
    on the half-size cell, with only the fb port added, read 58.1 deg at tap 0 and 53.4 deg at
    tap 15 at ff_cold, and 56.1 deg at tap 15 at tt. The extracted comparator puts about 0.25 pF
    on vthf, and at tap 15 it adds phase lag too. Co alone would cost deassert_max (item 50). Fix
    (b5b7901): Co 0.60 pF through Rz (24.8 kohm at tt), whose zero sits near the unity-gain
    frequency. The loop reads 67.3-86.1 deg over the four corners at both taps, and deassert_max
    236.6 ns at ss_hot.
54. **Area in the buffer pair's length or in its mirror cost phase margin or offset tracking.**
    Sizing runs: a pair at L = 8 fell to 44 deg at ff_cold, tap 0, and a mirror at L = 6 put the
    buffer's systematic offset 0.6 mV off the filter's at ss_cold. Fix: the area goes into the
    pair's width alone (W = 22.5, L = 4), and the mirror stays the filter's at half width. The
    random offset is 1.27 mV sigma at tt (30 samples, tap_buffer_loop), against about 1.8 mV for
    the half-size pair.
55. **filter_loop's code-15 copy found a second operating point.** With sq held at the tap through
    a 1 GH inductor, the operating point had zero at 5 mV (DC gain -23 dB, no crossing). Fix: the
    squarer rests, and a source drives the filter's input at tap 15 less 4 mV (filt 0.888 V at
    tt, against the levels bench's 0.886 V code-15 point).
56. **The release_mc burst did not set every sample at ss_hot.** Sample 13 (+3.5 sigma) was not set
    at 1.5 times the typical code-0 level. Fix: a burst at twice that level (78.7 mV at the pins).
    On b5b7901, 30 of 30 samples are set at ss_hot and at ss_cold and none is late; sample 25
    clears 224.3 ns (ss_hot) and 218.0 ns (ss_cold) after the burst
    (records/release_mismatch_c4/attempt_4.md).
57. **Hysteresis codes 0 and 1 chatter in the model.** model_chatter at every hysteresis code (on
    6228e4e and 7c826c2) gave 10,296-16,246 extra SD transitions in 1,000 crossings at code 0 and
    2-112 at code 1 over the four corners, and none at codes 2 to 7. The code-0 loop (0.82-0.89 mV)
    and the code-1 loop (2.73-3.03 mV) are too narrow for 0.43-0.53 mV rms of ripple. Fix: codes 0
    and 1 are withdrawn from the allowed uses. The comparator's fixed loop is kept, because a wider
    one would raise every release threshold. With the resized tap buffer (the CI run on 853103e)
    the ripple is 0.46-0.55 mV rms and codes 0 and 1 give 14,230-19,670 and 0-240 extra
    transitions; chatter_hyst2 to chatter_hyst7 hold 0 at the four corners.
58. **Thirty samples could not bound the late-release rate.** rest_margin with 300 samples (on
    06349a2) gave a mean of 14.31 mV and a sigma of 4.04 mV at ss_hot, 14.57 and 4.17 mV at
    ss_cold. Against the release thresholds, with the chain's shift and the comparator's spread
    counted, no allowed hysteresis code keeps late releases under 100 ppm at threshold codes 0 or
    1, and at threshold code 2 codes 2 to 5 do (records/late_release.md). Not fixed in the circuit:
    the mean would need to reach about 23 mV or the sigma fall to about 2.4 mV, and two thirds of
    the sigma is the squarer's input pair.
59. **The model's release threshold read low.** The first-order model put the code-4 threshold at
    4.39 mV (ss_hot) and 4.73 mV (ss_cold), yet sample 25 (6.16 and 6.09 mV) cleared 11 and 8 ns
    late in the release record. The chain recovers more slowly than the filter alone (about 47 ns
    against 29 ns at ss_hot), and the comparator is slow on that approach. Each part's comparator
    also moves its own threshold (sigma 1.08-1.15 mV). Fix: the late-release bench bisects the
    chain's own release with no mismatch (+1.15 mV at ss_hot, +0.76 mV at ss_cold over the model),
    and the record adds that shift and the comparator's sigma.

## CI's cost

Runs: `signoff run` and `signoff sim` on the commits named, on an 8-core machine shared with
other runs.

60. **Shorter hysteresis ramps moved the loop they measure.** hyst at tt ran with each code's ramp
    turned 4 mV past the trips of the code below, in place of the whole ±20 mV triangle, and with a
    10 ns step. Loops came out up to 0.176 mV narrower (threshold code 0, hysteresis code 3: 7.625
    against 7.802 mV on 1730f4a), and loop centres moved by up to 0.085 mV. At 0.01 mV/ns the
    comparator still carries the 20 mV overdrive it started from, so the span is part of what the
    bench measures. Fix: the ramps keep their span and end at SD's first fall.
61. **A 0.37 ns step limit reads SD's edges 1.4-1.6 ns off at ss_hot.** On sd_burst's deck at
    ss_hot, SD was set 103.46 ns after the burst's start with a 0.37 ns limit, 104.90 ns with a
    breakpoint every 0.37 ns, and 104.91 ns with a 0.12 ns limit; it cleared 94.42, 92.78 and
    92.79 ns after the burst's end. The decks' note (within 0.1 ns of a 20 ps step) had been
    checked at tt only. Fix: powerup takes the breakpoints, as powerup_slow and powerup_1ms do, and
    startup_assert at ss_hot is 104.74 ns against 103.05 ns before. sd_burst and the other burst
    decks keep the 0.37 ns limit, whose error is about 1 % of the 150 ns and 250 ns limits.
62. **The levels transfer is not settled 300 ns into each burst.** With a second window at ss_hot,
    the drop averaged over 300-500 ns differs from the 500-700 ns one by up to 0.37 mV (327.10
    against 327.47 mV at the 200 mV point). Kept: the transfer runs stay 700 ns long.
63. **Saving only the vectors it reads broke sd_burst's measure of the input amplitude.** ngspice
    stopped with `no such vector as 'v(pa_00)'` at every corner: `par('v(inp)-v(inn)')` in a .meas
    line becomes a node of ngspice's own, which a save list leaves out. Fix: sd_burst saves every
    vector again (7607d56), rerun at the four corners with 1730f4a's figures.
64. **sd_burst_own stopped on the CPU record line of sd_burst's deck.** ngspice reported `ROOT: no
    such variable`, because sd_burst_own types the deck out itself and only signoff fills in
    `$ROOT`. Fix: burst_own leaves `shell` lines out, and its test checks that no `$ROOT` is left
    (f641587).
65. **The hysteresis ramps' 2 ns step was twice the resolution they need.** hyst at ss_hot with a
    4 ns largest step in place of 2 ns: every one of the 24 loops within 0.096 mV of the 2 ns run,
    whose loops scatter by as much from code to code (step_min_mv 1.763 and 1.824, step_max_mv
    1.971 and 1.911 mV), for 376 against 698 CPU-seconds. Fix: hyst and cmp_offset take 4 ns.
66. **The lowest assert level puts under 15 mV on the filter at the fast, hot, low-supply
    crossing.** The levels bench at ff_hot_lv gave 13.99 mV on 1730f4a and 14.26 mV on this step's
    design (make crossings). filt rests 3.33 mV above zero there (the follower's systematic offset),
    and the tap buffer moves vthf up by as much, so the drop below zero at the assert point falls
    by the offset. Not fixed: the case stands in `signoff/pending`
    (records/filter_at_lowest_crossing/analysis.md).
