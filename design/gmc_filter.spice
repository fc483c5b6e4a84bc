* gmc_filter -- EUCLOS first-order gm-C averaging filter (hand-written)
*
* What it does: a five-transistor OTA wired as a unity-gain follower (the top ties fb to out)
* with Cf from out to vdd. It averages the squarer's sq into filt with tau = Cf/gm1. Cf returns
* to vdd (D2): unpowered, out starts at vdd, above `zero`, i.e. "no signal".
* Tail of 10 units (10 uA): tau 21.8 ns at tt and 29.0 ns at ss_hot (model_agree's fit), for the
* assert time at hot (L5); the mirror pole moves up with the current, so the phase margin holds:
* 64.1-69.8 deg at the four corners (filter_loop; both in the spec run on commit 3743bc1).
* Input pair: nfet_01v8_lvt, each with its body tied to its source (the common tail) in an
* isolated p-well over deep n-well (D1, D6), so no body effect: the pair works from ~0.55 V up
* to zero + 50 mV at every corner. Load: pfet_01v8_lvt mirror (D1). Tail: ten bias-block unit
* devices on nb (10 x 1 uA). Ten, not eight: the release after a burst ends on the filter's own
* approach to its rest level, and a mismatch sample whose rest margin sits 0.4 mV over the code-4
* lower threshold cleared 250.3 ns after the burst on eight (quiet_mc, tt, sample 1).
*
* Ports:
*   vdd, vss  supply
*   in        non-inverting input (diode side), = sq
*   out       output, = filt; Cf to vdd inside
*   nb        gate of the bias block's nfet unit mirror (unit nfet_01v8 L=2 W=2, 1 uA)
*   fb        inverting input; the top ties it to out (unity gain). It is a port so that the
*             filter_loop bench can break the loop there (L to out, C to an AC source).
*
* The follower has a systematic offset sq - filt at rest of +0.23 mV at tt, -1.19 mV at ss_hot,
* +2.93 mV at ss_cold and +0.80 mV at ff_cold (release_mc probes on 4bec939): about 8.5 mV per
* volt of out - dg, and dg sits 0.34 V below zero at ss_cold. The tap buffer, half of this
* follower, puts the same offset on the tap (docs/failures.md item 41).
*
* Sizes:
.subckt gmc_filter vdd vss in out nb fb
XM1 dg in tail tail sky130_fd_pr__nfet_01v8_lvt L=4 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* input (+), moderate inversion at 5 uA: gm ~ 78 uS (Cf over the fitted tau at tt) sets tau; L = 4 for gain (gm/gds
* ~ 200: the follower's systematic error is (gds1 + gds4)/gm per volt away from balance);
* W*L = 60 um^2 >= 40 for offset (5.46 mV*um -> 0.7 mV per device)
XM2 out fb tail tail sky130_fd_pr__nfet_01v8_lvt L=4 W=15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* input (-), matched copy of XM1
XM3 dg dg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* mirror diode: W/L = 8 for Vsg ~ 0.54 V at 2 uA (more at 5 uA), so dg sits near zero at tt (the follower balances
* where out = dg) and the input device on this side stays saturated up to zero + 50 mV at every
* corner (pfet_01v8 would put dg near 0.75 V, D1); L = 3 for gm/gds ~ 200 while the mirror pole
* stays above the unity-gain frequency (phase margin 64.1-69.8 deg, filter_loop, spec run)
XM4 out dg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* mirror output, matched copy of XM3
XT9 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail unit 9 of 10 (bias block unit, 1 uA each): tail 10 uA -> slew 10 uA / 1.7 pF = 5.9 V/us
XT10 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail unit 10
XT1 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail unit 1
XT2 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail unit 2
XT3 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail unit 3
XT4 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail unit 4
XT5 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail unit 5
XT6 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail unit 6
XT7 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail unit 7
XT8 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail unit 8
XCf out vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29
* Cf = 1.70 pF: tau = Cf/gm, 21.8 ns at tt and 29.0 ns at ss_hot (model_agree's fit in the spec
* run on 3743bc1), returned to vdd (D2)
*
* Estimate until drawn: isolated p-well (the pair's body = tail) to deep n-well (at vdd),
* ~270 um^2 and 70 um of edge at 0.38 fF/um^2 and 0.37 fF/um: 0.13 pF, rounded up (plain C).
Cpw tail vdd 0.14p
* estimated wire loads until drawn (plain C, 1 fF per short internal net)
Cwdg dg vss 1f
Cwtl tail vss 1f
.ends gmc_filter
