* EUCLOS bias block (hand-written).
*
* What it does
*   - Takes the 10 uA bench reference current into an nfet diode of 10 unit devices; its gate is
*     `nb`, the unit-mirror gate voltage used by the filter OTA tail (4 units) and by the
*     comparator's hysteresis DAC (series stacks of units).
*   - Copies it into the squarer: `id_sq` SOURCES Id = 2 uA (pfet mirror) into the diode replica
*     node vb (0.45-0.6 V); `is_str` and `is_dum` SINK Is = 2 uA each (two matched nb copies,
*     one from the bottom of the threshold string, one from sq).
*   - Makes `ncgm`, the gate voltage of the comparator preamp's tail, from a constant-gm cell:
*     a weak-inversion beta multiplier of nfet_01v8_lvt (the SAME device, length and current
*     density as the preamp input pair, body tied to source), K = 8, res_high_po R. In weak
*     inversion I_c*R = n*UT*ln(K) and gm(M1) = I_c/(n*UT) = ln(K)/R, so a pair device m = 5
*     times M1 at the same density has gm1 = m*ln(K)/R, whatever the temperature and process.
*     I_c (1 uA) is copied by a pfet_01v8_lvt into an nfet_01v8 diode (the tail unit): ncgm.
*     The comparator's tail and stage-2 sink are each 10 of these units (10 uA).
*   - Start-up (D8): MSU, always in the circuit, pulls the cell's pfet gate down into M1's
*     gate while the cell carries no current; it needs iref (its gate is nb) and cuts itself
*     off once the cell runs (Vgs = nb - v(ng) ~ 0.25 V below its threshold).
*
* Ports: vdd vss iref nb ncgm id_sq is_str is_dum
*   iref   : 10 uA from the bench into the IP (the nb diode's drain)
*   nb     : unit nfet mirror gate. UNIT = sky130_fd_pr__nfet_01v8 L=2 W=2 at 1 uA (the contract
*            default, kept)
*   ncgm   : comparator tail-unit gate. TAIL UNIT = sky130_fd_pr__nfet_01v8 L=2 W=8 at 1 uA
*            (W/L = 4: Vdsat ~ 0.1 V, so the preamp tail keeps its current down to a 0.5 V
*            input common mode)
*   id_sq  : sourced 2 uA (pfet_01v8, L=4)
*   is_str, is_dum : matched sunk 2 uA each (2 nb units each)
*   No extra pins: the comparator takes its DAC unit from nb and its stage-2 sink from ncgm.
*
* Operating point, tt (1.8 V, 27 C), from /work/runs/helper_b/bias_op.sp:
*   see the helper report; v(nb) ~ 0.6 V, I_c ~ 1 uA, v(ncgm) ~ 0.5 V.
* Supply current: iref 10 + cgm cell 2 x I_c + ncgm diode I_c + id_sq (2 diode + 2 out)
*   = 17 uA from vdd, plus the 4 uA of Is that the squarer's resistors carry into is_str/is_dum.
*
* Wire loads: estimated, 1 fF on each internal net and 5 fF on each inter-block net this block
* drives (plain C elements, until drawn).

.subckt bias vdd vss iref nb ncgm id_sq is_str is_dum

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

* ---- Is sinks: 2 units each, matched (interleave in layout), each under a cascode ----
* The cascode holds the units' drains at ~0.25 V whatever the pin voltage (is_str 0.5-1.2 V,
* is_dum 0.9-1.4 V): without it the L=2 units differ by ~6% over that VDS difference (met in
* bias_op: 1.97 against 2.10 uA), i.e. ~4 mV of zero-level error through RL.
XMS0 cs nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 cs nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD0 cd nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 cd nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes: W/L = 4 (Vgs ~ 0.1 V below the unit's at 2 uA), L=1 for their own output resistance
XCS is_str vc cs vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCD is_dum vc cd vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode gate: 1 uA (a pfet copy below) into one long narrow diode, W/L = 1/28, whose Vgs
* exceeds the cascodes' by ~0.4 V: the units' drains sit at ~0.4 V (unit current within ~3% of
* the diode's, the same for both pins) and the pins work down to ~0.5 V.
XMC vc vc vss vss sky130_fd_pr__nfet_01v8 L=14 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- Id source: 2 units sink from a pfet diode, pfet copy sources into vb ----
XMI0 pid nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1 pid nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet_01v8 L=4: strong inversion (Vsg ~ 1.0 V) so its VSD difference (diode ~1 V, out
* ~1.2-1.35 V) costs little; output stays in saturation down to vdd - 1.2 V = 0.42 V > ... vb.
XPI0 pid pid vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPI1 pid pid vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO0 id_sq pid vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPO1 id_sq pid vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 uA for the cascode gate diode
XPC vc pid vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- constant-gm cell (weak-inversion beta multiplier), I_c ~ 1 uA per branch ----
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
* 2.0 mV per code at tt with Iu = 1/8 uA. res_high_po w=1, four segments (layout-friendly).
XR1 ns nr1 vss sky130_fd_pr__res_high_po w=1 l=66
XR2 nr1 nr2 vss sky130_fd_pr__res_high_po w=1 l=66
XR3 nr2 nr3 vss sky130_fd_pr__res_high_po w=1 l=66
XR4 nr3 vss vss sky130_fd_pr__res_high_po w=1 l=66
* pfet_01v8_lvt mirror, L=4 (VSD differs by ~0.7 V between the branches), Vsg ~ 0.6 V keeps
* M2's drain at ~1 V even at 1.62 V.
XP1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output copy of I_c into the tail-unit diode
XP3 ncgm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT ncgm ncgm vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* start-up: narrow and long so its leakage in the running state is negligible; with the cell
* off (v(ng) = 0, v(pg) = vdd) it pulls pg down into ng from nb.
XMSU pg nb ng vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- estimated wire loads ----
Cw_ng ng vss 1f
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
.ends bias
