* EUCLOS filter_loop: phase margin of the gm-C filter's unity-gain loop (filter + bias + squarer)
*
* The loop (filt -> fb, the OTA's inverting input) is broken for AC only: Lbrk (1 GH) closes it
* at DC, so the operating point is the follower's own; Cbrk (1 F) drives fb from a test source
* of -1 V AC. Then the loop gain is T = -v(filt)/v(fb) = v(filt), its phase starts at 0 deg,
* and the phase margin is 180 deg + arg T at |T| = 1. At that point Re T = cos(arg T), so
* pm_deg = acos(-Re T), negative where Im T > 0 there (arg T below -180 deg). If |T| never
* crosses 1, the first measure fails and so does pm_deg.
* The filter input is the real squarer's sq at its no-signal level (inputs idle on 50 ohm),
* with the bias block's Id into vb and its two Is sinks (dummy from sq, string from zero).
* The threshold string is left out (is_str sinks straight from zero); the comparator's input
* gate on filt is left out (tens of fF against Cf = 1.7 pF).
* A second copy (nets ending in 15) runs the same loop at the code-15 assert point and prints
* pm_c15_deg. Its squarer rests, with the string hanging from zero and tap 15 selected, and an
* ideal source drives the filter's input at that tap less 4 mV, about the comparator's upper
* threshold at hysteresis code 4 (1.9-7.2 mV over the corners), so filt sits where SD rises at
* threshold code 15. The tap buffer is left out, as its offset tracks the filter's. Holding sq
* itself there through an inductor found a second operating point with zero at 0 V.
* Ideal sources: the supply, the 10 uA references, the select levels and the code-15 input.

Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xbias vdd 0 iref nb ncgm id_sq is_str is_dum hold nh bias

* squarer: vb = id_sq, sq = is_dum, zero = is_str
Rinp inp 0 50
Rinn inn 0 50
Xsq vdd 0 inp inn id_sq is_dum is_str squarer

* filter: in = sq (is_dum), out = filt, inverting input fb
Xfilt vdd 0 is_dum filt nb fb gmc_filter
Lbrk filt fb 1G
Cbrk fb tst 1
Vtst tst 0 dc 0 ac 1 180

* code-15 copy: the string's tap 15 selected, sq held below it
Iref15 vdd iref15 10u
Xbias15 vdd 0 iref15 nb15 ncgm15 id_sq15 is_str15 is_dum15 hold15 nh15 bias
Rinp15 inp15 0 50
Rinn15 inn15 0 50
Xsq15 vdd 0 inp15 inn15 id_sq15 is_dum15 zero15 squarer
Vlo lo 0 0
Vhi hi 0 {vdd}
Xstr15 vdd 0 zero15 is_str15 vth15 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo hold15 thr_string
.param uth=4m
Bin15 in15 0 V = v(vth15) - {uth}
Xfilt15 vdd 0 in15 filt15 nb15 fb15 gmc_filter
Lbrk15 filt15 fb15 1G
Cbrk15 fb15 tst15 1
Vtst15 tst15 0 dc 0 ac 1 180

* estimated inter-block wire loads (plain C, 5 fF each)
Cw1 is_dum 0 5f
Cw2 is_str 0 5f
Cw3 id_sq 0 5f
Cw4 filt 0 5f
Cw5 nb 0 5f
Cw15_1 is_dum15 0 5f
Cw15_2 is_str15 0 5f
Cw15_3 id_sq15 0 5f
Cw15_4 filt15 0 5f
Cw15_5 nb15 0 5f
Cw15_6 zero15 0 5f
Cw15_7 vth15 0 5f

* the measures below read vdb()/vr(): save their nodes explicitly (ngspice cannot auto-save vdb())
.save v(filt) v(is_dum) v(filt15) v(vth15) v(in15)
.ac dec 50 1k 1G
.meas ac dc_gain_db find vdb(filt) at=1k
.meas ac ugf when vdb(filt)=0
.meas ac ugf_mhz param='ugf*1e-6'
.meas ac re_t find vr(filt) when vdb(filt)=0
.meas ac im_t find vi(filt) when vdb(filt)=0
.meas ac pm_deg param='-im_t/abs(im_t)*acos(-re_t)*180/3.141592653589793'
.meas ac dc_gain_c15_db find vdb(filt15) at=1k
.meas ac ugf_c15 when vdb(filt15)=0
.meas ac ugf_c15_mhz param='ugf_c15*1e-6'
.meas ac re_t_c15 find vr(filt15) when vdb(filt15)=0
.meas ac im_t_c15 find vi(filt15) when vdb(filt15)=0
.meas ac pm_c15_deg param='-im_t_c15/abs(im_t_c15)*acos(-re_t_c15)*180/3.141592653589793'
.end
