* EUCLOS squarer
.subckt squarer vdd vss inp inn id_sq sq zero

* input coupling
XCc1 inp g1 sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
* Cc = 2.99 pF against the 0.36 pF gate
XCc2 inn g2 sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
XRb1 vg g1 vss sky130_fd_pr__res_high_po_1p41 l=3.14
* Rb = 1.0 kohm, so the replica's gates on vg follow a common-mode step at the pair's gates
* within about a nanosecond (an estimate: Rb/2 on vg's share of the gate capacitance). Each
* phase then loads the source with 0.42 pF and 1.34 kohm at 500 MHz (cin at tt), and the
* source EMF is 1.040 times the pin amplitude (levels at tt), both on the uncommitted tree on
* top of 5fed6d4.
XRb2 vg g2 vss sky130_fd_pr__res_high_po_1p41 l=3.14

* signal pair on the shared source s
XM1 sq g1 s s sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
* W*L = 100 um^2 for the zero level's match; minimum L for the most gm/Id at that area; two
* fingers on a shared drain to halve the sq junction. The ten pair and replica devices sit in
* one isolated p-well tied to s, so a common-mode step moves gate, source and body together.
XM2 sq g2 s s sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XRL vdd sq vss sky130_fd_pr__res_high_po_2p85 l=285.55
* RL = 32.67 kohm, the value of the w = 2, l = 200 body it replaced (operating points of both
* under the sign-off tt models). Its own 2.85 um body puts 43 fF on sq (21 fF at w = 2, an AC
* deck on the resistor alone), counted in the sq pole: 14.2 MHz at tt (cin, uncommitted tree on
* top of 5fed6d4).

* replica: four copies of the pair on four copies of RL
* Four copies on RL/4 have the gain of one and average four draws, so their share of the zero
* level's variance is a quarter of one copy's.
XM4a zero vg s s sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4b zero vg s s sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4c zero vg s s sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4d zero vg s s sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4e zero vg s s sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4f zero vg s s sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4g zero vg s s sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4h zero vg s s sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XRLp0 vdd zero vss sky130_fd_pr__res_high_po_2p85 l=285.55
XRLp1 vdd zero vss sky130_fd_pr__res_high_po_2p85 l=285.55
XRLp2 vdd zero vss sky130_fd_pr__res_high_po_2p85 l=285.55
XRLp3 vdd zero vss sky130_fd_pr__res_high_po_2p85 l=285.55

* tail: 23 units from the Id diode
* One tail holds the sum of the pair's and the replica's current, so an input common-mode step
* that lifts every gate lifts s instead of the current. A signal then takes its rectified current
* from the replica: zero rises by a fifth of zero - sq and sq falls by four fifths, which the taps
* see as before. The diode is a little narrower than a unit: Id = 3.59 uA gives I0 = 16.4 uA in
* the pair and s = 0.28 V at tt (operating point of the levels bench's netlists, uncommitted tree
* on top of 5fed6d4).
XMTD id_sq id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=19.3 nf=1 ad=5.6 as=5.6 pd=39.18 ps=39.18
XMT0 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT1 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT4 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT5 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT6 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT7 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT8 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT9 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT10 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT11 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT12 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT13 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT14 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT15 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT16 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT17 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT18 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT19 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT20 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT21 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT22 s id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* gate bias: a quarter unit of Id through a pfet mirror into M3 and R3
* vg only has to keep s clear of the tail's saturation and the pair's drains; the tail sets the
* current. R3 makes vg a slow node (about 2 us), so a common-mode step is carried by s for that
* long and never reaches the tail's gate.
XMX px id_sq vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP px px vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO vg px vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 vg vg s3 vss sky130_fd_pr__nfet_01v8 L=0.5 W=22 nf=1 ad=6.38 as=6.38 pd=44.58 ps=44.58
XR3 s3 vss vss sky130_fd_pr__res_high_po_0p35 l=250

* excursion limit
XMC zero zero sq sq sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* A diode from zero to sq, in its own isolated p-well on sq, that conducts beyond the drop of
* the code-15 point and of a 160 mV input, so the filter has less to slew back after a 240 mV
* burst. Its onset falls with temperature as its Vt does, so its width is set on ss_hot, where
* the code-15 point lies deepest against it.

* estimated loads until drawn
* isolated p-well of the ten units to its deep n-well at vdd: about 3000 um^2
Cpw s vdd 1.2p
Cwg1 g1 vss 1f
Cwg2 g2 vss 1f
Cwvg vg vss 1f
Cws s vss 1f
Cwpx px vss 1f
Cws3 s3 vss 1f
.ends squarer
