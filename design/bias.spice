* EUCLOS bias block

.subckt bias vdd vss iref nb ncgm id_sq is_str is_dum hold nh

* ---- reference diode: 10 x unit on iref (10 uA, 1 uA per unit, Vgs ~ 0.6 V at tt) ----
* Separate instances (no m=): each is one unit, the same as every mirror output unit.
XMR0 iref nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR1 iref nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 iref nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 iref nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4 iref nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR5 iref nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR6 iref nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR7 iref nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR8 iref nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR9 iref nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the diode's drain-gate strap: metal 1, ~0.25 ohm (joins the iref and nb pins)
RSTRAP iref nb sky130_fd_pr__res_generic_m1 w=0.5 l=1

* ---- Is sinks: 8 units (is_str) and 2 units (is_dum), matched (interleave in layout), each
* ---- group under a cascode ----
* Units are copies of the Vgs/R cell's diode units (W = 8, L = 2, ~0.95 uA each). W = 8 rather
* than 2: four times the area halves their Vt spread, which reached the zero level through RL
* (a quarter of its variance with W = 2, records/zero_sigma.md); VDS ~ 0.4 V still holds them
* saturated (Vdsat ~ 0.1 V).
* The cascode holds the units' drains at ~0.38 V whatever the pin voltage (is_str 0.5-1.2 V,
* is_dum 0.9-1.4 V): without it the L=2 units differ by ~6% over that VDS difference (met in
* bias_op: 1.97 against 2.10 uA), i.e. ~4 mV of zero-level error through RL.
* is_str: 8 units (4 x Is = 7.57 uA): the string hangs from `zero`, whose replica is four copies
* of the squarer pair on RL/4, so the string carries four times the dummy's Is for each RL' copy
* to carry I0 + Is as RL does; each string segment is four parallel strands (R/4). Eight
* units also halve the sink's own relative spread. is_dum stays 2 units: the ratio is 4:1 of
* one unit, so the dummy tracks over corners.
XMS0 cs nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS1 cs nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS2 cs nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS3 cs nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS4 cs nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS5 cs nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS6 cs nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMS7 cs nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD0 cd nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD1 cd nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascodes: W/L = 4 (Vgs ~ 0.1 V below the unit's at 2 uA), L=1 for their own output resistance
* XCS: W = 16 at 4 x Is, the same density as XCD (so the same Vgs, and the same unit VDS)
XCS is_str vc cs vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCD is_dum vc cd vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate: 1 uA (a pfet copy below) into one long narrow diode, W/L = 1/28, whose Vgs
* exceeds the cascodes' by ~0.4 V: the units' drains sit at ~0.4 V (unit current within ~3% of
* the diode's, the same for both pins) and the pins work down to ~0.5 V.
XMC vc vc vss vss sky130_fd_pr__nfet_01v8 L=14 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- pid: 2 units of nb sink from a pfet diode (1 uA copies for vc and the start-up detectors);
* ---- Id source: four copies of the constant-gm cell's pfet (same W, L as XP2) into the squarer's tail diode ----
XMI0 pid nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1 pid nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet_01v8_lvt L=4 (Vsg ~ 0.7 V): with pfet_01v8 (Vsg 1.32 V at ss_cold) the sinking units sat
* at VDS = 0.3 V and Id fell 5%; L=4 keeps the VSD difference (diode ~0.7 V, out ~1.0-1.3 V)
* to ~1-2% of current.
* XPO0..XPO3 sit on pg, not pid: Id = 4 x I_c (n*UT*ln(K)/R) makes I0 follow T/R (see the top).
* Four copies (~3.6 uA at tt) set the squarer's tail, which a common-mode step at the inputs
* does not reach (it moves the tail's source node instead).
XPI0 pid pid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI1 pid pid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO0 id_sq pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO1 id_sq pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO2 id_sq pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO3 id_sq pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA for the cascode gate diode
XPC vc pid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- constant-gm cell (weak-inversion beta multiplier), I_c ~ 0.9 uA per branch at tt ----
* M1: the preamp input device's 1/5 (L=1, W=16; the pair is L=1, W=80 at 5 uA): same density.
* Body tied to source (isolated p-well), as the pair.
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* M2: K = 8 copies of M1, sources on R, bodies on their source (one isolated p-well).
XM2a pg ng ns ns sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2b pg ng ns ns sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2c pg ng ns ns sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2d pg ng ns ns sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2e pg ng ns ns sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2f pg ng ns ns sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2g pg ng ns ns sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2h pg ng ns ns sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* R: sets gm1 = m*ln(K)/R; the hysteresis step is 2*Iu/gm1 = 2*Iu*R/(m*ln K), so R is chosen for
* 2.0 mV per code at tt with Iu ~ 0.115 uA: 4 x 24.8 kohm at the kit width 1.41 um, whose own model
* is what extraction gives (l = 106.7, the value that w = 1, l = 77 had under the generic model).
XR1 ns nr1 vss sky130_fd_pr__res_high_po_1p41 l=106.7
XR2 nr1 nr2 vss sky130_fd_pr__res_high_po_1p41 l=106.7
XR3 nr2 nr3 vss sky130_fd_pr__res_high_po_1p41 l=106.7
XR4 nr3 vss vss sky130_fd_pr__res_high_po_1p41 l=106.7
* pfet_01v8_lvt mirror, L=4 (VSD differs by ~0.7 V between the branches), Vsg ~ 0.6 V keeps
* M2's drain at ~1 V even at 1.62 V.
XP1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output copy of I_c into the tail-unit diode (cascoded, below)
XP3 ncgm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The tail-unit diode runs at the tail's mid-range VDS: its drain is held at ~0.35-0.45 V by a
* cascode (a wide-swing cascode reference), not at its own Vgs (0.54 V).
* The preamp tail's VDS spans ~0.1-0.8 V over the input range and the units' current moves ~6%/V
* with VDS (L=4): referred to the middle, the tail (so gm1 and the loop) moves ~+-3%, not -6..-10%.
XMT nt ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTC ncgm vcg nt vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* its gate vcg: a copy of I_c into a long narrow diode (as vc, but from the cell itself, so the
* tail diode works whether or not iref is there; with vc, a cell running without iref left
* ncgm floating up to 0.95 V)
XP4 vcg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCG vcg vcg vss vss sky130_fd_pr__nfet_01v8 L=14 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* start-up (D8), always in circuit: a detector node su is pulled up by 1 uA from the iref-fed
* pfet mirror (pid) and pulled down by 4 tail units on ncgm (~4 uA once the cell runs). With the
* cell off (ncgm = 0) su rises to vdd and MSU pours current from the pfet gate pg into M1's gate
* ng; once the cell carries its current su falls to ~0 V and MSU is off (Vgs = -v(ng)).
* (A first version gated MSU from nb directly: at ss_cold and ff_cold it cut itself off at
* v(ng) ~ 0.2 V, before M1 conducted, and the cell stayed at zero current.)
XSUP su pid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSD0 su ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSD1 su ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSD2 su ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSD3 su ncgm vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMSU pg su ng vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Vgs/R cell: Is = Vgs(MV1)/RV (self-biased) ----
* MV1 (two W = 8, L = 2 units, the sinks' unit) takes the pfet copy PV1 of the current in RV;
* the lvt follower MV2 puts MV1's Vgs across RV (its source is nvr, MV1's gate), so the loop
* settles where I*RV = Vgs(MV1 at I): 1.99 uA at tt. The taps go as Vgs*Rtap/RV (resistor
* corners cancel), falling with temperature as Vgs. The loop (MV1 gain at vx, MV2 follower)
* is compensated by CV on vx (2.89 pF). MV2 is lvt (Vgs ~ 0.5 V) so vx ~ 1.1 V leaves PV1
* saturated at 1.62 V.
XMV1a vx nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMV1b vx nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMV2 vp vx nvr nvr sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RV: 4 x 68.6 kohm at 1.41 um (l = 297, the generic w = 1, l = 215 value), the width of R, so
* that the ratio R/RV holds over the resistor corners
XRV1 nvr vr1 vss sky130_fd_pr__res_high_po_1p41 l=297
XRV2 vr1 vr2 vss sky130_fd_pr__res_high_po_1p41 l=297
XRV3 vr2 vr3 vss sky130_fd_pr__res_high_po_1p41 l=297
XRV4 vr3 vss vss sky130_fd_pr__res_high_po_1p41 l=297
XPV1 vx vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPV2 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCV vx vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* hysteresis DAC gate nh: a copy of PV2 (the cell's I = Vgs/RV) into two nb units, so each unit
* carries ~1 uA at tt, as on nb. The step 2*Iu/gm1 with gm1 = m*ln(K)/R then goes as Vgs*R/RV:
* the resistors cancel, as they do in the taps, and the step follows the taps over corners.
XPH nh vp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=7.1 nf=1 ad=2.059 as=2.059 pd=14.78 ps=14.78
XMH0 nh nh vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1 nh nh vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_nh nh vss 5f
* CV = 2.89 pF: with the string's eight sink units the gates on nvr grew by six units; at
* 1.46 pF the loop rang after the powerup ramp at ff_cold (strbot swung 0.1-1.3 V)
* start-up, as the constant-gm cell's: sv is pulled up by 1 uA from pid and pulled down by four
* MV1 units (~4 uA once the cell runs); with the cell off, sv rises and MSV lifts vx from vp,
* turning MV2 on; running, sv sits at ~12 mV and MSV is off (vr_start bench).
XSUV sv pid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSV0 sv nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSV1 sv nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSV2 sv nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSV3 sv nvr vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSV vp sv vx vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_vx vx vss 1f
Cw_vp vp vss 1f
Cw_nvr nvr vss 1f
Cw_sv sv vss 1f

* ---- estimated wire loads ----
Cw_ng ng vss 1f
Cw_su su vss 1f
Cw_nt nt vss 1f
Cw_vcg vcg vss 1f
Cw_pg pg vss 1f
Cw_ns ns vss 1f
Cw_pid pid vss 1f
Cw_vc vc vss 1f
Cw_cs cs vss 1f
Cw_cd cd vss 1f
Cw_nb nb vss 5f
Cw_ncgm ncgm vss 5f
Cw_idsq id_sq vss 5f
Cw_isstr is_str vss 5f
Cw_isdum is_dum vss 5f
* ---- power-on hold: `hold` is high while vdd is below the detector's trip or either start-up
* ---- detector (su, sv) is high, and for the timer's run after all three have cleared ----
* A supply ramp slower than a few us outlasts any timer started by the ramp itself, and until the
* Vgs/R cell runs the string carries no current, so vth sits at zero, above filt (docs/failures.md).
* Runs below: powerup_slow, powerup_1ms and powerup with the bias block's nodes written out, on an
* uncommitted tree on top of 7bad3e4; the bench's iref ramps with vdd.
* supply detector: a two-diode stack (lvt over regular nfet) whose bottom diode is copied twice into
* det against 3/8 uA from pid, so det falls once vdd passes the stack's two Vgs at 3/16 uA. Both
* diodes run near their zero-temperature-coefficient density, so the trip moves with process more
* than with temperature: 1.31 (tt), 1.35 (ss_hot), 1.44 (ss_cold), 1.28 V (ff_cold) on the 1 ms
* ramp, 1.19-1.40 V at the crossings; at ss_cold over 30 mismatch samples 1.455 V mean, sigma
* 8.7 mV, at most 1.476 V (powerup_slow). sv clears 0.12 V or more below it there.
* L = 16 on the regular nfets: at L = 20 the ss models stall the transient's first step.
XDT vdd vdd dm dm sky130_fd_pr__nfet_01v8_lvt L=18 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB dm dm vss vss sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDM0 det dm vss vss sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDM1 det dm vss vss sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDP det pid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* timer reset: any request empties Ct
XRD tmr det vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRU tmr su vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRV tmr sv vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* timer: 1/4 uA from pid into Ct = 0.6 pF (17.3 um square). hold falls 2.1-2.5 us after the last
* request clears on the 1 us ramp (powerup), 2.7-2.8 us on the 50 us ramp and 3.3-5.0 us on the
* 1 ms ramp, where iref is still ~70 % of its final value.
XTC tmr pid vdd vdd sky130_fd_pr__pfet_01v8_lvt L=16 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCt tmr vss sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
* output: hold follows vdd from the lvt pfet's Vgs up while Ct is empty
XHP hold tmr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN hold tmr vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Settled, the stack and det draw 1.0 uA at tt (idd with and without this section: 158.49 and
* 157.49 uA); tmr sits at vdd and the other devices are off.
Cw_dm dm vss 1f
Cw_det det vss 1f
Cw_tmr tmr vss 1f
Cwhold hold vss 5f
.ends bias
