* tap_buffer: unity-gain follower for the selected tap
.subckt tap_buffer vdd vss in out nb hold fb
XM1 dg in tail tail sky130_fd_pr__nfet_01v8_lvt L=4 W=22.5 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
* input (+): the filter's L = 4 at 1.5 times its width and half its current. The pair's area sets
* most of the cell's random offset: 1.27 mV sigma over 30 samples at tt (tap_buffer_loop), where
* W = 7.5 gave about 1.8 mV in a block run. Its Vgs does not enter the systematic offset. Wider
* pairs cost phase margin at ff_cold, tap 15 (W = 30 left about 61 deg in the sizing runs).
XM2 out fb tail tail sky130_fd_pr__nfet_01v8_lvt L=4 W=22.5 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
* input (-), matched copy of XM1; the top ties fb to out, and tap_buffer_loop breaks the loop there
XM3 dg dg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* mirror diode, the filter's XM3 at half width: the same density gives the same Vsg, so dg and
* out - dg, which set the follower's systematic offset, are the filter's. A longer mirror at the
* same density (L = 6) put the offset 0.6 mV off the filter's at ss_cold and lowered its pole.
XM4 out dg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* mirror output
XT1 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail unit 1 of 5 (bias block unit, 1 uA each)
XT2 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCo co vdd sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
* Co = 0.60 pF to vdd, so vthf takes a supply step as filt does on Cf to vdd. The comparator's
* input adds about 0.25 pF on out, lossy at tap 15, where the half-size cell on 0.42 pF alone kept
* 53 deg at ff_cold. More Co alone costs deassert_max (0.84 pF: 251.8 ns at ss_hot).
XRz out co vss sky130_fd_pr__res_high_po_0p35 l=24
* Rz (24.8 kohm at tt) puts a zero near the unity-gain frequency against the mirror pole. A
* larger Rz loses margin again (about 37 kohm: 61 deg at ff_cold, tap 15, in the sizing runs),
* because the comparator's input on out forms a pole with it.
XHB out hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-on hold, as the string's XHD on vth: Co to vdd starts vthf at the supply, above filt (SD
* high), until the tail is biased; the hold ties vthf to vss instead
*
* Estimate until drawn: the pair's isolated p-well at 1.5 times the filter's (plain C).
Cpw tail vdd 0.2p
* estimated wire loads until drawn (plain C, 1 fF per short internal net)
Cwdg dg vss 1f
Cwtl tail vss 1f
Cwco co vss 1f
.ends tap_buffer
