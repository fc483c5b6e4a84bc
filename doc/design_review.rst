Design review
=============

This table holds every finding of the design reviews of EUCLOS: the review of the architecture
plan (D1-D10), the second review of the plan (R1-R3), the review of the first landing and of the
plan of the corner, layout and model steps (L1-L14), the review of the specification as built
and of the plan beyond it (B1-B13), the review of the repairs as built (F1-F6), and a check of
the datasheet against its records (F7). Each row gives the failing case, its severity, the fix
(or the reason for none) and the test or run that covers it.

Severity is *high* where the case breaks SD (a false, stuck or missing edge) or a row of the
specification, *medium* where it takes away a margin or a check, and *low* where it is a matter of
record. The runs are named as in the README: the *spec run* is ``signoff run
signoff/euclos.toml`` and the *comparator run* ``signoff run signoff/comparator.toml``, both from
``make signoff-all`` or ``bash .ci/run`` (which runs both) on the commit that the README names.
A record is the committed table in ``records/`` that its make target writes, and "item N" is an
entry of ``docs/failures.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - D1
     - ``zero`` (~1.40 V at tt) sat above the OTA's and comparator's input range with pfet_01v8
       loads: the diode-side input device went into triode and SD idled high.
     - high
     - pfet_01v8_lvt loads in the filter OTA, the preamp and stage 2; nfet_01v8_lvt input pairs
       with the body tied to the source.
     - ``levels`` prints each pair's headroom at every corner (README, "Levels and headroom");
       ``sd_burst`` edges = 2 at every corner (spec run).
   * - D2
     - SD rose at every power-up: ``filt`` on Cf to vss started at 0 V while ``zero`` and the
       taps followed vdd.
     - high
     - Cf and Cv returned to vdd; stage 2 held at "no signal" while starved (comparator XPU); a
       power-on hold that ties ``vth`` to vss (bias block timer, string XHD), level-sensing since
       B2.
     - ``powerup`` from every node at 0 V: startup_quiet and startup_assert at every corner
       (spec run); ``powerup_slow`` (B2).
   * - D3
     - No bench ran the chain with mismatch, where the zero reference is set: at ~2.5 sigma SD
       would stick high with no input.
     - high
     - ``quiet_mc``: the whole chain at code 0 with 30 fixed-seed samples; the levels bench
       under mismatch as a record.
     - quiet_mismatch and the quiet_margin stretch row (spec run); records/mismatch.md
       (``make mismatch-record``).
   * - D4
     - A filter-level sigma under 1 mV needs ~1,100 um² a squarer device (80 pF of Cc).
     - medium
     - Budget restated from the devices: W·L = 100 um², L = 0.5 um; the replica as four copies
       of the pair; the zero level's sigma by device in records/zero_sigma.md.
     - records/zero_sigma.md (``make zero-sigma``); quiet_mc's margin sigma (spec run).
   * - D5
     - RL·I0 = 0.33 V gave 10-16 mV at 40 mV, short of the 15 mV filter row.
     - high
     - I0 15.8 uA from the constant-gm cell, RL·I0 0.52 V; coupling 0.87 (0.93 not reached,
       docs/failures.md item 2).
     - filter_at_lowest, assert_lowest and square_law_range at every corner (spec run).
   * - D6
     - Holding the assert level over temperature pushed the code-15 point below the input pairs'
       range at ss_cold.
     - high
     - Partial tracking (Id from the constant-gm cell, Is from a Vgs/R cell: the level goes as
       sqrt(Vgs·n·UT)); input pairs that work from ~0.55 V.
     - The drift goals at every corner and the levels bench's headroom figures (spec run).
   * - D7
     - A tracking branch set by iref·R made the assert level and the hysteresis follow R.
     - medium
     - The taps go as Vgs·Rtap/RV and I0 as 1/R, so the resistors cancel in the level; the
       hysteresis DAC now takes a copy of Vgs/RV too (B9).
     - records/crossings.md (``make crossings``, on 6100dc1's design, not rerun since): every
       binding row at the four crossings; the drift goals at every corner (spec run).
   * - D8
     - The hysteresis step broke 2 ± 0.6 mV with a fixed-iref tail at ss_hot.
     - high
     - Preamp pair in weak/moderate inversion on a constant-gm tail (gm1 = m·ln K/R); the DAC
       unit a copy of Vgs/RV since B9, so the step goes as Vgs·R/RV.
     - hyst_step_min/max and the mean-step rows at every corner (spec run); cmp_step_dev at
       every corner (comparator run); records/hyst_kit_widths.md.
   * - D9
     - Kickback on the high-impedance ``vth`` could make SD chatter on a slow crossing.
     - medium
     - Cv = 1 pF on ``vth``; lvt tap gates; a fixed half unit of hysteresis current, so that
       code 0 regenerates.
     - ``hyst`` and ``cmp_offset`` drive ``vth`` through the real taps; records/slow_ramps.md
       (``make slow-ramps``): one rise and one fall in every run.
   * - D10
     - The flow's slack rows would time nothing on an unclocked decoder.
     - medium
     - A virtual clock, port delays, the tap gates' load and a 5 % derate in flow/thr_decoder.sdc;
       flow/flow_report.py fails on an infinite or missing slack.
     - logic_routed, logic_slack_slow and logic_slack_fast (spec run).
   * - R1
     - SD could stay high for good after the signal is lost: code 0, hysteresis code 7, under
       mismatch.
     - high
     - ``quiet_mc`` sets SD with a burst and removes it at hysteresis codes 4 and 7 in each of 30
       samples; attempts on the zero level's sigma in docs/failures.md items 19, 24, 27 and
       33-37.
     - release_mismatch_c4 met (spec run); release_mismatch_c7 out of reach after four attempts
       (records/release_mismatch_c7/), listed in signoff/pending; at ss_hot and ss_cold: B5.
   * - R2
     - A supply dip raised SD with no signal (``filt`` jumped with vdd through Cf, the taps did
       not).
     - high
     - Cv returned to vdd (returning it to ``zero`` was not enough).
     - supply_step_quiet, supply_step_set and supply_step_hold at every corner (spec run), now
       with the input common mode following vdd (B1).
   * - R3
     - The supply ramp could start the constant-gm cell by itself and hide a dead start-up.
     - medium
     - ``cgm_start`` releases the cell from its zero-current state with vdd and iref steady;
       ``vr_start`` does the same for the Vgs/R cell.
     - cgm_startup_settled/time and vr_startup_settled/time at every corner; the planted fault
       startup_switch_open, caught by cgm_startup_settled (spec run).
   * - L1
     - ``zero`` moved 10-16 mV at every burst edge, settling over ~400 ns through vb.
     - low
     - Kept common-mode with ``sq``: both hang from the same gate bias, and since B1 the pair and
       its replica share one tail, so ``zero`` and ``sq`` move together.
     - sd_burst edges = 2 and the supply_step rows at every corner (spec run); the datasheet's
       burst plot of ``zero``, ``vth`` and ``filt``.
   * - L2
     - The hysteresis code moves the assert level (the loop is centred on the tap).
     - low
     - Stated: the datasheet gives the assert levels at hysteresis codes 0, 4 and 7.
     - The levels bench at every corner (spec run); the datasheet's level table.
   * - L3
     - Project files named the tracker's tickets rather than the project's parts.
     - low
     - Every file speaks of the step or the part.
     - A case-insensitive ``git grep`` of the tracked files for the tracker's word for a ticket.
   * - L4
     - The ``hyst`` bench measured a dynamic loop (a 10 mV/us ramp against a 19-23 ns delay).
     - medium
     - ``cmp_hyst``: the comparator alone, static loop at 0.1 mV/us with the output's state
       carried.
     - Halving the rate moved the loops at codes 1-7 by 0.014 mV at most (cmp_hyst, tt, commit
       64f47f4, docs/failures.md item 25).
   * - L5
     - The assert time at hot sat near its limit (172 ns at ss_hot on the first cut).
     - medium
     - Tracking (L6) and a filter tail of ten units.
     - sd_assert and startup_assert at every corner (spec run).
   * - L6
     - The assert level drifted with temperature as T (1.371 at ss_hot, code 0).
     - high
     - I0 from the constant-gm cell and Is from a Vgs/R cell (D6).
     - The drift goals (spec run).
   * - L7
     - The zero level's sigma was the size of the code-0 margins.
     - high
     - The devices named in records/zero_sigma.md; Is sink units W = 8; the replica as four
       copies of the pair behind the power-on hold; options costed in docs/failures.md items 24
       and 33-37.
     - quiet_mc (spec run); release_mismatch_c7 out of reach, in signoff/pending.
   * - L8
     - The code-0 drop at ff_cold fell with the resistors.
     - medium
     - Taps as Vgs·Rtap/RV (R cancels); I0 for a ~19 mV code-0 drop at tt.
     - filter_at_lowest at every corner (spec run).
   * - L9
     - A kind-analog configuration failed every row whose bench held a listed cell with no
       layout.
     - medium
     - signoff/comparator.toml lists the comparator alone; the cmp_hyst deck includes the bias
       block's netlist as a fixture.
     - Comparator run: drc, lvs, pex and cmp_step_dev, SIGNOFF PASS.
   * - L10
     - Extraction renumbers devices, so ``@m...`` probes of a drawn block fail.
     - medium
     - The levels bench takes headroom from node voltages of the comparator.
     - levels at every corner with the comparator extracted (spec run).
   * - L11
     - A schematic-only fault patch no longer reaches an extracted block.
     - medium
     - hyst_pair_drains_swapped makes the same slip in layout/comparator.tcl and
       design/comparator.spice, aimed at cmp_step_dev.
     - Comparator run: caught by cmp_step_dev; pair_d2_strap_open caught by lvs.
   * - L12
     - model_agreement could pass by construction.
     - medium
     - The model from block runs only, against the whole chain's bisected burst; the planted
       fault filter_cf_quarter moves the model's tau.
     - model_agreement at every corner; the fault caught by filter_phase_margin (spec run).
   * - L13
     - The offset row's margin rested on its seeds (2.07 mV on another seed set).
     - medium
     - Pair 4 x W = 40, L = 1 a side and loads W = 24, L = 3: 0.97 mV by a Pelgrom estimate.
     - offset_sigma, 30 samples at tt, comparator extracted (spec run).
   * - L14
     - The first hysteresis step was short in a static loop too.
     - medium
     - The hysteresis pair's switch after a third inverter; a fixed half unit on th.
     - cmp_step_dev at every corner (comparator run).
   * - B1
     - An input common-mode step raised SD with no signal: tt, code 0, hysteresis 4, +20 mV in
       10 ns took filt - vth from 14.60 to -11.66 mV. The pair's gates took the step through Cc,
       the replica's only through Rb and vb; a step of the supply moved the input common mode too.
     - high
     - The pair and its replica on one tail of Id units with their bodies on the shared source,
       so a common-mode step moves the source and not the current; Rb 1 kohm, so the replica's
       gates follow within a nanosecond (docs/failures.md items 46 and 47).
     - cm_step_quiet (+20 and -20 mV in 10 ns, +10 mV in 1 ns) and the supply_step rows with
       the input common mode at vdd - 0.9 V, at every corner (spec run).
   * - B2
     - A supply ramp slower than ~3.6 us never fired the power-on hold: on a 50 us ramp SD was
       high from 23.8 to 30.1 us at tt and from 37.7 to 40.2 us at ss_cold.
     - high
     - A level-sensing hold: a two-diode supply detector and the start-up detectors su and sv
       empty the timer's capacitor, and the hold falls 2-5 us after all three have cleared
       (items 42-45).
     - powerup_slow_quiet/assert (50 us ramp) and powerup_1ms_quiet/assert at every corner (spec
       run); the same benches at the four crossings (on dc7c499's design, item 42).
   * - B3
     - SD cleared late after a strong signal: 280.7 ns (hysteresis 4) and 315.9 ns (hysteresis
       7) after a 242.5 mV burst at ss_hot, code 0.
     - medium
     - The squarer's tail (a fifth of the drop moves onto zero) and a diode from zero to sq that
       conducts only beyond the code-15 drop, so square_law_range keeps its margin (item 48).
     - deassert_max (240 mV at threshold codes 0 and 15) at every corner (spec run);
       records/release_sweep.md (``make release-sweep``) and the datasheet's release plot.
   * - B4
     - Resistor widths that the kit does not draw or characterise: every res_high_po but the
       comparator's was at w = 1 or 2 um under the generic model.
     - high
     - Every res_high_po at a kit width under its own model: RL and RL' 2.85 um, Rb, the string,
       R and RV 1.41 um, the comparator's limiter 0.35 um; thr_taps refitted to the 1.41 um model
       and the taps regenerated with the present upper threshold.
     - tests/test_schematics.py fails on any other width or the generic model name; the level
       rows and drift goals at every corner (spec run).
   * - B5
     - The release under mismatch was seen at tt only; at ss_cold 6 of 30 samples (code 4) stayed
       set, at ss_hot 1.
     - high
     - Cause: the filter's follower has a systematic offset of up to +2.9 mV (ss_cold) that the
       tap did not see. The tap now reaches the comparator through a half-size copy of the
       follower (tap_buffer), so the offset reaches both inputs (item 41).
     - release_mismatch_c4_hot and release_mismatch_c4_cold, 30 samples each (spec run);
       records/release_mc.md (``make release-record``); records/late_release.md and the datasheet's
       table of hysteresis codes from it.
   * - B6
     - sd_burst drives the tt level at every corner, 1.32 to 1.74 times the corner's own level.
     - medium
     - The locked rows keep the typical level (I1); sd_burst_own finds the corner's own code-8
       level in each run and drives 1.5 times it.
     - sd_assert_own and sd_deassert_own at every corner (spec run).
   * - B7
     - The supply figure counted iref twice (155.1 uA read for ~145 uA).
     - low
     - idd reads -i(Vdd) alone (item 40).
     - supply_current (spec run).
   * - B8
     - Documents carried figures of earlier designs (the squarer's header, the filter's tail
       comments, the release counts in this table).
     - low
     - The squarer's header rewritten with its runs; the figures here and in the README from the
       spec run.
     - The README's results and this table name the spec run.
   * - B9
     - At a kit width the hysteresis step would pass its limit at ss_hot: it went as the
       constant-gm resistor's absolute value (corner spread 1.63 in a window of 1.86).
     - high
     - The DAC units take their gate from a copy of the Vgs/R cell's current (bias pin nh), so
       the step goes as Vgs*R/RV and the resistor corners cancel (item 39).
     - records/hyst_kit_widths.md (cmp_hyst and hyst at ss_hot and ff_cold before and after);
       cmp_step_dev (comparator run); hyst_step_min/max (spec run).
   * - B10
     - Half the squarer current on twice the load (a plan of the previous step) lowers zero and
       the code-15 point by ~70 mV.
     - medium
     - Dropped: the squarer keeps its current; the supply row is met once B7 is repaired.
     - Nothing to show: the plan was not built. The levels bench's headroom figures at every
       corner (spec run).
   * - B11
     - The same halving would put 125 fF of RL on sq and slow the release.
     - medium
     - Dropped with B10; RL's own capacitance at 2.85 um (43 fF) is counted in the sq pole.
     - cin prints the sq pole at every corner (spec run).
   * - B12
     - Drawing a block breaks the chain's benches and faults (a schematic-only fault patch, device
       probes, .ic on unlabelled nodes).
     - high
     - Not in this step: the step that draws the squarer and the string plants each chain fault
       in the layout script and the schematic alike and reads node voltages inside drawn blocks.
     - The squarer and string drawing step (its layouts and configurations are in
       signoff/pending).
   * - B13
     - A hysteresis mode in dB could leave SD set for good (release at tap 0, a 4-bit wrap).
     - high
     - Not in this step: the step that adds the mode in dB keeps the release tap at 1 or above,
       holds the comparator's loop in the mode at the lowest hysteresis code that the model
       shows free of chatter (code 2, F1), and adds release rows in it.
     - The step that adds the received-power monitor and the hysteresis mode in dB.
   * - F1
     - Hysteresis codes 0 and 1 chatter on slow noisy crossings in the model: 15,214 extra SD
       transitions in 1,000 crossings at code 0, ss_hot, threshold code 0, because the code-0
       loop (0.86-0.92 mV) is under twice the ripple's rms (0.43-0.53 mV, an estimate from
       .noise); 104 at code 1.
     - high
     - Codes 0 and 1 are taken out of the datasheet's allowed uses. The comparator's fixed loop is
       kept, because a wider one raises every release threshold (item 57). model_chatter runs
       every hysteresis code.
     - chatter_hyst2 to chatter_hyst7, 0 extra transitions at the four corners; the stretch rows
       chatter_hyst0 and chatter_hyst1 print 14,230-19,670 and 0-240 (model_chatter, spec run on
       853103e).
   * - F2
     - The tap buffer had no stability row. Its loop, broken at its inverting input with the
       extracted comparator on ``vthf``, read 58.1 deg at tap 0 and 53.4 deg at tap 15 at ff_cold.
     - medium
     - Co 0.60 pF through Rz (24.8 kohm at tt), the pair 1.5 times the filter's width at half its
       current, the mirror kept (items 53-55). Rows tap_buffer_phase_margin_tap0 and _tap15 and
       filter_phase_margin_c15, each at least 60 deg at every corner; deassert_max, sd_burst,
       supply_step, cm_step and startup rechecked.
     - tap_buffer_loop: 69.4-86.1 deg at tap 0 and 67.3-76.3 deg at tap 15; filter_loop at the
       code-15 point 73.0-78.7 deg; deassert_max 236.6 ns at worst (spec run on 853103e).
   * - F3
     - The hysteresis mode in dB as first planned misses its own row at threshold code 4 (3.04-3.07
       dB against 2.5 plus or minus 0.5 dB with N = 3), because the taps are cut for the code-4
       upper threshold.
     - medium
     - Not in this step: in the mode every tap sits deeper by the difference between the code-4
       upper threshold and that of the code the mode holds (code 2, F1), for example a short
       segment at the string's top that the mV mode bypasses, with the taps refitted.
     - The step that adds the received-power monitor and the hysteresis mode in dB (row
       db_hysteresis at the four corners).
   * - F4
     - CI's cost: on 1730f4a one CI run took 156 CPU-minutes on one machine and 498 on another,
       with four single hyst runs of about 19 minutes, before the next steps add theirs.
     - medium
     - Each run writes its CPU time (euclos_model/cpu.py). The benches give the same figures for
       less CPU: bursts run from the operating point, the power-up benches take long steps on the
       ramp, the hysteresis ramps end at their last trip with a 4 ns step (item 65), the release
       windows end 100 ns after they open, cmp_hyst ramps slowly only near the trips, model_agree
       brackets 0.2 dB about the model's level, and decks save only what they read (items 60-65).
     - records/ci_cost.md: the CI run on 853103e took 162.5 CPU-minutes against 340.6 for
       1730f4a's on the same machine (48 %); its longest run is hyst at ff_cold, 6.6 CPU-minutes.
       The cost table prints at the end of ``bash .ci/run``.
   * - F5
     - The hysteresis codes allowed at threshold code 0 rested on 0 late in 30 samples, which
       cannot bound a late-release rate near 1 %.
     - high
     - Not fixed in the circuit: the rest margin is set by the squarer pair's area, which the input
       load bounds. The margin's mean and sigma at ss_hot and ss_cold are stretch rows, the
       300-sample records give its distribution, and the late-release fraction of every code pair
       is computed against 100 ppm (items 58, 59).
     - rest_margin_mean and rest_margin_sigma (release_mc's rest window, spec run on 853103e:
       14.59 / 4.49 mV at ss_hot, 14.82 / 4.72 mV at ss_cold); records/margin.md (300 samples);
       records/late_release.md (make late-release).
   * - F6
     - At the fast, hot, low-supply crossing the lowest assert level put 13.99 mV on the filter,
       under the specification's 15 mV (14.26 mV on this step's design).
     - medium
     - Not mended: the followers' systematic offset at that crossing puts ``filt`` above ``zero``
       at rest, and the tap buffer carries the same offset onto ``vthf``, so the drop below
       ``zero`` at the assert point falls by it. The case stands in ``signoff/pending`` with its
       attempt.
     - records/crossings.md (make crossings on bdb0c89, this step's design);
       records/filter_at_lowest_crossing/analysis.md; item 66.
   * - F7
     - The datasheet allowed hysteresis codes 2 and 3 at threshold code 0 (30 samples, earlier
       design); a part whose rest margin lies below the lower threshold never clears SD.
     - high
     - Table from the late-release record (100 ppm).
     - records/late_release.md (06349a2).
