* squarer -- EUCLOS pseudo-differential common-source squarer (hand-written)
*
* What it does: the two input phases reach the gates of M1 and M2 through Cc; the gates sit at
* the replica bias vb through Rb. M1 and M2 share one drain load RL, so the fundamental cancels
* at sq and the even-order (square-law) part of their current remains: a signal of A mV peak
* differential raises the summed current by dI ~ I0*(gm/Id)^2*(k*A/2)^2/4 (k = Cc coupling) and
* pulls sq below zero by dV = RL*dI. M4a..M4h are four copies of the M1/M2 pair with their gates
* at vb (no signal); on RL' (four copies of RL) they set the reference level `zero` that the
* threshold string hangs from.
* M3, a diode fed with Id by the bias block, sets vb, and so I0 = 2 x (200/104) x Id x 1.17 (the
* 1.17 is the DIBL of M1/M2 at Vds = 1.2 V against M3 at 0.49 V) = 15.8 uA at Id = 3.52 uA.
* Id is four copies of the bias block's constant-gm current (n*UT*ln(K)/R), so I0 goes as T/R and
* the conversion as (RL/R)/(n*UT): see the bias block for the level law this sets.
*
* Ports:
*   vdd, vss  supply
*   inp, inn  input phases (50-ohm driven, AC-coupled here)
*   vb        M3 diode node; the bias block SOURCES Id (3.52 uA at tt) into it
*   sq        summed drain node of M1+M2 on RL; the bias block SINKS a dummy Is (1.89 uA) from it
*   zero      RL' node of the replica M4a..M4h; the threshold string and its 4 x Is hang from it
*             (RL and each of the four RL' copies carry I0 + Is)
*
* Operating point, tt (1.8 V, 27 C), Id = Is = 2 uA, gmc_filter on sq (block runs
* with the kit's tt models outside the repository: operating point, AC coupling, burst table):
*   vb = 0.484 V; I0 = 13.0 uA in M1+M2 (6.52 uA each), the same in the replica pair (then one copy);
*   M1: gm = 157 uS, gm/Id = 24.1 /V (the kit's weak-inversion ceiling is ~27 /V): IC ~ 0.13;
*   sq = zero = 1.309 V; RL*I0 = 0.43 V; M1 Vds - Vdsat = 1.27 V idle, 0.92 V at the lowest sq
*   of a 165 mV burst (0.52 V at ss_cold).
*   Coupling v(gate)/v(inp) = 0.87 at 500 MHz (gate 0.35 pF + Rb + wiring against Cc = 3 pF).
*   dV = zero - sq (settled average, 500 MHz, 50-ohm source EMF A pk diff): 15.9 mV at 39 mV,
*   316 mV at 165 mV; law error at 165 mV +0.23 dB input-referred. sq pole 12.9 MHz
*   (RL || ro = 30 kohm on ~0.4 pF incl. the filter input).
*   The conversion follows dV ~ RL*I0*(k*gm/Id)^2*A^2/16 less ~8 % for ro: it scales with RL*I0.
*
* Sizes:
.subckt squarer vdd vss inp inn vb sq zero
XCc1 inp g1 sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
* Cc = 2.99 pF, the input-capacitance budget (<= 3 pF); 1/(w*Cc) = 106 ohm at 500 MHz
XCc2 inn g2 sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5
* matched copy of XCc1
XRb1 vb g1 vss sky130_fd_pr__res_high_po w=1 l=15
* Rb ~ 5.0 kohm: high-pass 9.5 MHz, far below 500 MHz; small so that the gate's DC level
* settles in Rb*(Cc+Cg) = 17 ns after a burst edge and a tiny gate charge error stays tiny
XRb2 vb g2 vss sky130_fd_pr__res_high_po w=1 l=15
* matched copy of XRb1
XM1 sq g1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
* W*L = 100 um^2 for the zero-level match (D4); L = 0.5 (minimum allowed) for the most gm/Id
* at this area; 6.6 uA gives IC ~ 0.13: law error +0.3 dB at 165 mV; two fingers, shared drain
* (halves the sq junction area: sq pole 14 MHz instead of 12 MHz)
XM2 sq g2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
* matched copy of XM1 (other phase)
XM3 vb vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=104 nf=2 ad=15.08 as=30.16 pd=104.58 ps=209.16
* diode replica: W = 104 with Id = 3.52 uA (was W = 52 at 1.76 uA: the same density, so the same vb
* and I0, at half the impedance on vb, L1) gives I0 = 15.8 uA at tt (RL*I0 = 0.52 V; the code-0
* drop at the filter is 18.5 mV at tt, above the ~16.6 mV that resistor and temperature corners
* need for filter_at_lowest); 7.90 uA in M1 at gm/Id = 23.9 /V (tt, whole-chain operating point)
* Replica: four copies of the M1/M2 pair (XM4a..XM4h) on four copies of RL (XRLp0..XRLp3), all
* at M1's current density, Vds and RL drop, so `zero` tracks sq at no signal as one copy did. The
* replica's Vt error reaches `zero` as RL'*gm*dVt; four copies in parallel have 4x gm on RL'/4
* (the same gain) and average four draws: their share of the zero level's variance is a quarter
* (37 % of it with one copy, make zero-sigma on 64f47f4; 13 % with four, records/zero_sigma.md on
* 6100dc1's design). Cost: 3 x I0 = 47 uA more supply, free of the
* 3 pF input budget (the replica's gates sit on vb, not on the input). The string's Is is four
* times the dummy's on sq (the bias block), so each RL' copy carries I0 + Is as RL does.
XM4a zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
* copy of XM1 at common mode (replica unit 1 of 4)
XM4b zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
* copy of XM2 at common mode (replica unit 1 of 4)
XM4c zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
* copy of XM1 at common mode (replica unit 2 of 4)
XM4d zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
* copy of XM2 at common mode (replica unit 2 of 4)
XM4e zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
* copy of XM1 at common mode (replica unit 3 of 4)
XM4f zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
* copy of XM2 at common mode (replica unit 3 of 4)
XM4g zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
* copy of XM1 at common mode (replica unit 4 of 4)
XM4h zero vb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=2 ad=29 as=58 pd=200.58 ps=401.16
* copy of XM2 at common mode (replica unit 4 of 4)
XRL vdd sq vss sky130_fd_pr__res_high_po w=2 l=200
* RL = 32.7 kohm: RL*I0 = 0.43 V (D5); w = 2 um for the RL/RL' match (D4)
XRLp0 vdd zero vss sky130_fd_pr__res_high_po w=2 l=200
* RL', four matched copies of RL in parallel (RL/4 = 8.2 kohm) for the four replica units
XRLp1 vdd zero vss sky130_fd_pr__res_high_po w=2 l=200
* RL' copy 2 of 4
XRLp2 vdd zero vss sky130_fd_pr__res_high_po w=2 l=200
* RL' copy 3 of 4
XRLp3 vdd zero vss sky130_fd_pr__res_high_po w=2 l=200
* RL' copy 4 of 4
*
* estimated wire loads until drawn (plain C, 1 fF per short internal net)
Cwg1 g1 vss 1f
Cwg2 g2 vss 1f
.ends squarer
