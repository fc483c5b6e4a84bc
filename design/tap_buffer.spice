* tap_buffer: unity-gain follower for the selected tap
*
* The tap reaches the comparator through this follower so that both comparator inputs pass through
* the same kind of follower: filt through the filter, vthf through this cell. The 5T follower has a
* systematic offset of up to ~3 mV (sq - filt at rest, +2.9 mV at ss_cold, -1.2 mV at ss_hot,
* release_mc probes on 4bec939) that moves with out - dg over the corners; here it reaches vth too.
* It is half of the filter at the same current density and the same devices' lengths, so its
* offset is the filter's, at half its current.
.subckt tap_buffer vdd vss in out nb hold
XM1 dg in tail tail sky130_fd_pr__nfet_01v8_lvt L=4 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* input (+), the filter's XM1 at half width: the same density at half the tail
XM2 out out tail tail sky130_fd_pr__nfet_01v8_lvt L=4 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* input (-), tied to out
XM3 dg dg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* mirror diode, the filter's XM3 at half width (the same Vsg, so the same out - dg)
XM4 out dg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* mirror output
XT1 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail unit 1 of 5 (bias block unit, 1 uA each)
XT2 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCo out vdd sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
* Co = 0.42 pF to vdd, so vthf takes a supply step as filt does (on Cf to vdd); a quarter of Cf,
* so vthf follows a move of zero (the tap with it) within half the filter's time constant
XHB out hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-on hold, as the string's XHD on vth: Co to vdd starts vthf at the supply, above filt (SD
* high), until the tail is biased; the hold ties vthf to vss instead
*
* Estimate until drawn: the pair's isolated p-well at half the filter's (plain C).
Cpw tail vdd 0.07p
* estimated wire loads until drawn (plain C, 1 fF per short internal net)
Cwdg dg vss 1f
Cwtl tail vss 1f
.ends tap_buffer
