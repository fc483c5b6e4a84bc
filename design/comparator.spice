* EUCLOS comparator with programmable internal hysteresis (hand-written SPICE; the 64 DAC unit
* lines, 56 of the bit stacks and 8 of the fixed half unit, are a regular array, typed out by
* design/comparator_dac.py and pasted in).
*
* What it does: out = high when v(inp) > v(inn), with a hysteresis loop of 2*Ih/gm1 centred on
* the balance point; Ih ~ (code + 1/2) * Iu, code = hyst[2:0] (static pins; code 0 = the fixed
* half unit alone, a loop of about half a step, so that the comparator still regenerates).
*   Stage 1: differential preamp. nfet_01v8_lvt input pair, body tied to source (isolated
*     p-well), in weak/moderate inversion (IC ~ 0.25) at the density of the bias block's
*     constant-gm device M1, so gm1 = 5*gm(M1) ~ ln(K)*5/R; tail = 10 tail units on ncgm
*     (~9 uA at tt). pfet_01v8_lvt mirror load, diode on the inp side (d1), output d2 (inn
*     side); a ~330 kohm res_high_po between d1 and d2 limits the gain (~25) and d2's excursion.
*   Stage 2: common-source pfet_01v8_lvt on d2 whose nfet sink mirrors an identical replica pfet
*     on d1, so the stage trips exactly at d2 = d1, the preamp's balance (~3 uA per branch).
*   Stage 3: inverter to `out`; a second inverter makes outb, a third hh (out's polarity), for
*     the hysteresis pair.
*   Hysteresis: nfet pair, gates on hh and outb (CMOS levels), drains on d1 (gate hh) and d2
*     (gate outb). With out high, Ih is drawn from the diode side, the mirror copies it into d2
*     and the inn side must out-draw it: the lower trip is at -Ih/gm1. With out low, Ih loads d2:
*     the upper trip is at +Ih/gm1. Loop = 2*Ih/gm1 (positive feedback in the preamp load).
*   DAC: 1, 2, 4 unit sinks switched into the hysteresis pair's tail by hyst0..2. A unit is 8
*     nb units (nfet_01v8 W=2 L=2) in series: a W=2 L=16 composite at 1/8 of a unit mirror's
*     current (Iu ~ 0.115 uA at every corner; a single W=2 L=16 device was 1.48x off and moved
*     +-12% over corners). Iu is a copy of the bias block's Vgs/RV (its pin nb is wired to the
*     bias block's nh) and gm1 ~ 1/R, so step = 2*Iu/gm1 ~ Vgs*R/RV: the resistors cancel.
*     A fixed half unit (8 in series, W=1 L=2) is always on into th through XSH (gate on vdd, a
*     copy of the bit switches): with no Ih at code 0 the static loop was 0.055 mV (cmp_hyst,
*     signoff sim signoff/comparator.toml, tt, on commit ae99f40), too little for the comparator
*     to regenerate, and SD chattered on slow crossings at hysteresis code 0. The half unit
*     gives code 0 a loop of about half a step (0.42-0.46 of one: W=1 is narrow), 0.89-0.92 mV
*     at tt and 0.70-1.17 mV over the four corners, and adds the same to every code, so the
*     steps stay 2*Iu/gm1 (cmp_hyst at tt, ss_hot, ss_cold, ff_cold, on commit c946447).
*   Power-up (D2): with the preamp and stage 2 starved (ncgm = 0), XPU holds s2 high and out
*     rests low ("no signal").
*
* Ports: vdd vss inp inn hyst0 hyst1 hyst2 nb ncgm out   (no extra bias pins)
*   inp, inn : inputs; work from zero + 50 mV down to ~0.65 V at ss_cold (see the report)
*   hyst0..2 : static CMOS code pins, LSB first
*   nb       : DAC unit gate, wired to the bias block's nh (~1 uA per W=2 L=2 unit at tt)
*   ncgm     : tail-unit gate from the constant-gm cell (bias block), ~0.9 uA per unit at tt
*   out      : CMOS output, drives one sky130_fd_sc_hd__inv_2 gate
* Operating point, tt (inputs 1.12 V, the cmp_hyst fixture, block run outside the repository):
*   tail 9.1 uA, pair 4.55 uA/side at gm/Id 25.8, load Vsg 0.61 V (gm/Id 10.7), stage 2 ~3.3 uA
*   per branch. Static loop, comparator alone and extracted (cmp_hyst bench, signoff sim
*   signoff/comparator.toml cmp_hyst --corner C): see docs/failures.md and the report's table;
*   code steps 1.84-2.22 mV over the four corners with the DAC on the bias block's nh (cmp_hyst
*   on the tree that moved it there); 1.5-2.6 mV before, when Iu was a fixed copy of iref.
* Wire loads: none here. The block is drawn (layout/comparator.tcl); its extracted netlist, with
* the wiring capacitance, stands in for this one wherever the layout key is set.

.subckt comparator vdd vss inp inn hyst0 hyst1 hyst2 nb ncgm out

* ---- stage 1: input pair, 4 x W=40 L=1 per side (W*L = 160 um^2: sigma(Vt) = 5.46/sqrt(160)
* = 0.43 mV per side, 0.61 mV for the pair), at 5x the current of the bias cell's M1 (W=16 L=1)
* on 2x its width: gm/Id 25.8 against M1's 24.8 (moderate inversion, IC ~ 0.12), so gm1 still
* follows 5*gm(M1) over corners, ~4% higher: the hysteresis step is ~4% lower, which centres it
* between ff_cold (res low) and ss_hot (res high). Was W=20 (0.86 mV for the pair).
* Split into 4 per side for a common-centroid ABBA x 2 layout.
XMA0 d1 inp t t sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMA1 d1 inp t t sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMA2 d1 inp t t sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMA3 d1 inp t t sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB0 d2 inn t t sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB1 d2 inn t t sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB2 d2 inn t t sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMB3 d2 inn t t sky130_fd_pr__nfet_01v8_lvt L=1 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* tail: 10 tail units, copies of the bias cell's ncgm diode (W=16 L=4, Vdsat ~ 0.06 V). L=4:
* the units' current moves ~6%/V with VDS (12%/V at L=2), and the tail's VDS spans ~0.1-0.8 V
* over the input range; with L=2 the step rose 10% at a 0.65 V input at ss_cold.
XT0 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT1 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT2 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT3 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT4 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT5 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT6 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT7 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT8 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT9 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* load: pfet_01v8_lvt mirror, W=24 L=3 (72 um^2). Low |Vt| and W/L = 8 keep Vsg ~0.61 V at tt
* so the pair keeps its VDS up to zero + 50 mV (as with W=16 L=2); area for offset:
* sigma(Vt) = 10.9/sqrt(72) = 1.28 mV per device, x sqrt(2) x gm_p/gm1 (0.42) = 0.76 mV at the
* input (it was 1.2 mV with W=16 L=2: in strong inversion the referred load term goes as 1/L).
* Offset estimate (Pelgrom, Vt terms): sqrt(0.61^2 + 0.76^2) = 0.97 mV, against 1.48 mV before;
* the 2.0 mV limit leaves room for the kit's current-factor terms and seed-set spread (one seed
* set read 2.07 mV on the old sizes, 1.4x their estimate). The larger gates put ~0.8 pF on d1.
XL1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XL2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* gain limiter: res_high_po at the kit width 0.35 um between the load nodes, 4 x 82.9 kohm = 332 kohm
* under the width's own model (the layout draws it as 8 x 37 um). At the trip d2 = d1
* (stage 2 is matched to the load's Vsg) so it carries no current there and leaves the trip
* points and loop width alone; it cuts the preamp gain to gm1*(R||rout) ~ 25 and, above all, the
* resting excursion of d2 (0.33 V without it), which set most of the delay (77 ns -> ~17 ns).
XRC1 d1 rc1 vss sky130_fd_pr__res_high_po_0p35 l=74
XRC2 rc1 rc2 vss sky130_fd_pr__res_high_po_0p35 l=74
XRC3 rc2 rc3 vss sky130_fd_pr__res_high_po_0p35 l=74
XRC4 rc3 d2 vss sky130_fd_pr__res_high_po_0p35 l=74

* ---- stage 2: common-source pfet on d2, its sink set by a replica on d1 (matched Vsg) ----
* XP2a and its replica XP2r are the same small device (W=4 L=1: 18 fF of gate on d2 instead of
* the ~70 fF of a load copy); XP2r sees the load's Vsg on d1, so its current, mirrored 1:1 by
* XN2d/XK, equals XP2a's exactly when d2 = d1: the stage trips at the preamp's balance, whatever
* the corner (~4 uA each branch at tt). As d1 falls with a rising input the sink also grows
* (push-pull), which speeds the slow edge of s2. Their mismatch (sigma ~5.5 mV) is divided by
* the preamp gain (~25) at the input.
XP2a s2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2r n2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2d n2 n2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK s2 n2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* starved-stage pull-up (D2): with no tail current (ncgm = 0) this long pfet holds s2 high, so
* out rests low ("no signal"); running (ncgm ~0.54 V) it leaks ~45 nA (~1.5% of stage 2).
* (two L=20 in series: the kit's pfet_01v8 has no model above L=20)
XPUa s2 ncgm pu vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPUb pu ncgm vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- stage 3: inverter to out; outb and hh (a third inverter) for the hysteresis pair
* hh gates XH1 (it was out): the pair's common source th follows the gate of whichever switch is
* on. Gated by out, th began to fall with out as soon as out left vdd, and the charge of th's
* capacitance (the DAC stacks) took the place of part of Ih for that moment: the loop regenerated
* early on the falling trip, before stage 2 reached its threshold. That cut every loop by a
* fixed ~0.2 mV (0.05, 1.84, 3.84, 5.84 mV at codes 0-3: first step 1.79, then 2.0; cmp_hyst,
* tt, static). hh stays at vdd until outb has switched: first step 1.95-2.0 mV at tt.
XI1n out s2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1p out s2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2n outb out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2p outb out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3n hh outb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI3p hh outb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- hysteresis pair: switches steering Ih (small: W=1 L=0.5, ~0.3 fF of gate-drain coupling)
* (XH1 on hh, XH2 on outb: both switch only once out has crossed, see stage 3)
XH1 d1 hh th vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 d2 outb th vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DAC bit switches (hyst pins high = on)
XS0 th hyst0 u0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 th hyst1 u1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 th hyst2 u2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the fixed half unit's switch, always on (gate on vdd): a copy of XS0..2, so that the half
* unit's stack sees the same switch drop as the bit stacks (drawn with its gate on the vdd rail)
XSH th vdd uh vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 0, stack 0: 8 units in series on nb (one W=2 L=16 composite at 1/8 of a unit's current)
XU000 u0 nb u00_1 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU001 u00_1 nb u00_2 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU002 u00_2 nb u00_3 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU003 u00_3 nb u00_4 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU004 u00_4 nb u00_5 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU005 u00_5 nb u00_6 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU006 u00_6 nb u00_7 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU007 u00_7 nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1, stack 0: 8 units in series on nb (one W=2 L=16 composite at 1/8 of a unit's current)
XU100 u1 nb u10_1 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU101 u10_1 nb u10_2 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU102 u10_2 nb u10_3 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU103 u10_3 nb u10_4 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU104 u10_4 nb u10_5 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU105 u10_5 nb u10_6 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU106 u10_6 nb u10_7 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU107 u10_7 nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 1, stack 1: 8 units in series on nb (one W=2 L=16 composite at 1/8 of a unit's current)
XU110 u1 nb u11_1 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU111 u11_1 nb u11_2 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU112 u11_2 nb u11_3 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU113 u11_3 nb u11_4 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU114 u11_4 nb u11_5 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU115 u11_5 nb u11_6 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU116 u11_6 nb u11_7 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU117 u11_7 nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2, stack 0: 8 units in series on nb (one W=2 L=16 composite at 1/8 of a unit's current)
XU200 u2 nb u20_1 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU201 u20_1 nb u20_2 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU202 u20_2 nb u20_3 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU203 u20_3 nb u20_4 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU204 u20_4 nb u20_5 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU205 u20_5 nb u20_6 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU206 u20_6 nb u20_7 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU207 u20_7 nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2, stack 1: 8 units in series on nb (one W=2 L=16 composite at 1/8 of a unit's current)
XU210 u2 nb u21_1 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU211 u21_1 nb u21_2 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU212 u21_2 nb u21_3 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU213 u21_3 nb u21_4 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU214 u21_4 nb u21_5 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU215 u21_5 nb u21_6 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU216 u21_6 nb u21_7 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU217 u21_7 nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2, stack 2: 8 units in series on nb (one W=2 L=16 composite at 1/8 of a unit's current)
XU220 u2 nb u22_1 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU221 u22_1 nb u22_2 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU222 u22_2 nb u22_3 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU223 u22_3 nb u22_4 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU224 u22_4 nb u22_5 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU225 u22_5 nb u22_6 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU226 u22_6 nb u22_7 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU227 u22_7 nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2, stack 3: 8 units in series on nb (one W=2 L=16 composite at 1/8 of a unit's current)
XU230 u2 nb u23_1 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU231 u23_1 nb u23_2 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU232 u23_2 nb u23_3 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU233 u23_3 nb u23_4 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU234 u23_4 nb u23_5 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU235 u23_5 nb u23_6 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU236 u23_6 nb u23_7 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU237 u23_7 nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed half unit, always on: 8 in series on nb at half a unit's W (one W=1 L=16 composite),
* Ih = Iu/2 at code 0, so code 0 regenerates (loop ~half a step); it adds equally to every
* code, so the steps are unchanged. Same L and series count as a unit: it fits a DAC row.
XUH0 uh nb uh_1 vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH1 uh_1 nb uh_2 vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH2 uh_2 nb uh_3 vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH3 uh_3 nb uh_4 vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH4 uh_4 nb uh_5 vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH5 uh_5 nb uh_6 vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH6 uh_6 nb uh_7 vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH7 uh_7 nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends comparator
