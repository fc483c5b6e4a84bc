* EUCLOS comparator with programmable internal hysteresis (hand-written; the 56 DAC unit lines
* are a regular array).
*
* What it does: out = high when v(inp) > v(inn), with a hysteresis loop of 2*Ih/gm1 centred on
* the balance point, Ih = code * Iu set by the static pins hyst[2:0] (code 0 = no hysteresis).
*   Stage 1: differential preamp. nfet_01v8_lvt input pair, body tied to source (isolated
*     p-well), in weak inversion at the constant-gm cell's density, so gm1 = 5*ln(K)/R (bias
*     block); tail = 10 tail units on ncgm (~10 uA). pfet_01v8_lvt current-mirror load, diode on
*     the inp side (d1), output on the inn side (d2).
*   Stage 2: common-source pfet_01v8_lvt, two copies of the load device (the same Vsg as the
*     load at balance, so twice its current = the 10-unit sink on ncgm: no systematic offset).
*   Stage 3: inverter to `out`; a second inverter makes outb for the hysteresis pair.
*   Hysteresis: nfet pair, gates on out and outb (CMOS levels), drains on d1 (gate out) and d2
*     (gate outb): with out high, Ih is drawn from the diode side, the mirror pushes it into d2
*     and the inn side must out-draw it: the lower trip is at -Ih/gm1; with out low, Ih loads d2:
*     the upper trip is at +Ih/gm1. Loop = 2*Ih/gm1 (positive feedback in the preamp load).
*   DAC: 1, 2, 4 unit sinks switched into the hysteresis pair's tail by hyst0..2. A unit is 8
*     nb units (nfet_01v8 W=2 L=2) in series: a W=2 L=16 composite at 1/8 of a unit mirror's
*     current (Iu ~ 0.115 uA), exact by construction across corners (a single L=16 device was
*     1.48x off and moved +-12% over corners). Step = 2*Iu/gm1 ~ 2 mV, proportional to R.
*   Power-up (D2): with stage 2 starved (no ncgm), nothing pulls s2 down, the stage-2 pfet
*     holds it high, out is low ("no signal").
*
* Ports: vdd vss inp inn hyst0 hyst1 hyst2 nb ncgm out
*   inp, inn : inputs, 0.5 V (ss_cold bottom; see report) to zero + 50 mV
*   hyst0..2 : static CMOS code pins, LSB first
*   nb       : unit nfet mirror gate (bias block), for the DAC units
*   ncgm     : tail-unit gate from the constant-gm cell (bias block), 1 uA per unit
*   out      : CMOS output, drives one sky130_fd_sc_hd__inv_2 gate
* Operating point, tt: see the report (/work/runs/helper_b/cmp_op.sp).
* Wire loads: estimated, 1 fF on each internal net, 5 fF on `out` (inter-block net it drives),
* plain C elements until drawn.

.subckt comparator vdd vss inp inn hyst0 hyst1 hyst2 nb ncgm out

* ---- stage 1: input pair, 4 x W=20 L=1 per side (W*L = 80 um^2: sigma(Vt) ~ 0.6 mV per side)
* at 5 uA per side = 0.0625 uA/sq, the density of the bias cell's M1 (W=16 at 1 uA/...);
* split into 4 for a common-centroid ABBA x 2 layout.
XMA0 d1 inp t t sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA1 d1 inp t t sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA2 d1 inp t t sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA3 d1 inp t t sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB0 d2 inn t t sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB1 d2 inn t t sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB2 d2 inn t t sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMB3 d2 inn t t sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail: 10 tail units (W=8 L=2, 1 uA each in the bias cell's diode), Vdsat ~ 0.1 V
XT0 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT1 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT3 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT4 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT5 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT6 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT7 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT8 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT9 t ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load: pfet_01v8_lvt mirror (low |Vt| keeps d1, d2 high enough for the top of the input range)
XL1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L={LL} W={WL} nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L={LL} W={WL} nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- stage 2: two copies of the load device, gate on d2; sink 10 tail units (10 uA)
XP2a s2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L={LL} W={WL} nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2b s2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt L={LL} W={WL} nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK0 s2 ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK1 s2 ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK2 s2 ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK3 s2 ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK4 s2 ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK5 s2 ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK6 s2 ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK7 s2 ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK8 s2 ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XK9 s2 ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- stage 3: inverter to out; outb for the hysteresis pair
XI1n out s2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1p out s2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2n outb out vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2p outb out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- hysteresis pair: switches steering Ih (small: W=1 L=0.5, ~0.3 fF of gate-drain coupling)
XH1 d1 out th vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 d2 outb th vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DAC bit switches (hyst pins high = on)
XS0 th hyst0 u0 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1 th hyst1 u1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 th hyst2 u2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* ---- estimated wire loads
Cw_t t vss 1f
Cw_d1 d1 vss 1f
Cw_d2 d2 vss 1f
Cw_s2 s2 vss 1f
Cw_outb outb vss 1f
Cw_th th vss 1f
Cw_out out vss 5f
.ends comparator
