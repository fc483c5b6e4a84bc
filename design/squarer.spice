* EUCLOS squarer
.subckt squarer vdd vss inp inn vb sq zero

* input coupling
XCc1 inp g1 sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
* Cc = 2.99 pF
XCc2 inn g2 sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
XRb1 vb g1 vss sky130_fd_pr__res_high_po_1p41 l=21.6
* Rb = 5.25 kohm, the value of the w = 1, l = 15 body it replaces
XRb2 vb g2 vss sky130_fd_pr__res_high_po_1p41 l=21.6

* signal pair, drains summed on RL
XM1 sq g1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
* W*L = 100 um^2 for the zero level's match; minimum L for the most gm/Id at that area; two
* fingers on a shared drain to halve the sq junction
XM2 sq g2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XRL vdd sq vss sky130_fd_pr__res_high_po_2p85 l=285.55
* RL = 32.67 kohm, the value of the w = 2, l = 200 body it replaces; its own 2.85 um body puts
* about 61 fF on sq (32 fF at w = 2), counted in the sq pole

* bias diode at the pair's density
XM3 vb vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=104 nf=2 ad=15.08 as=30.16 pd=104.58 ps=209.16

* replica: four copies of the pair on four copies of RL
* Four copies on RL/4 have the gain of one and average four draws, so their share of the zero
* level's variance is a quarter of one copy's, at 3 x I0 more supply.
XM4a zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4b zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4c zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4d zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4e zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4f zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4g zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XM4h zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
XRLp0 vdd zero vss sky130_fd_pr__res_high_po_2p85 l=285.55
XRLp1 vdd zero vss sky130_fd_pr__res_high_po_2p85 l=285.55
XRLp2 vdd zero vss sky130_fd_pr__res_high_po_2p85 l=285.55
XRLp3 vdd zero vss sky130_fd_pr__res_high_po_2p85 l=285.55

* estimated wire loads until drawn
Cwg1 g1 vss 1f
Cwg2 g2 vss 1f
.ends squarer
