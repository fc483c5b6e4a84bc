* EUCLOS filter_loop: phase margin of the gm-C filter's unity-gain loop (filter + bias + squarer)
*
* The loop (filt -> fb, the OTA's inverting input) is broken for AC only: Lbrk (1 GH) closes it
* at DC, so the operating point is the follower's own; Cbrk (1 F) drives fb from a test source
* of -1 V AC. Then the loop gain is T = -v(filt)/v(fb) = v(filt), its phase starts at 0 deg,
* and the phase margin is 180 deg + arg T at |T| = 1. At that point Re T = cos(arg T), so
* pm_deg = acos(-Re T). If |T| never crosses 1, the first measure fails and so does pm_deg.
* The filter input is the real squarer's sq at its no-signal level (inputs idle on 50 ohm),
* with the bias block's Id into vb and its two Is sinks (dummy from sq, string from zero).
* The threshold string is left out (is_str sinks straight from zero); the comparator's input
* gate on filt is left out (tens of fF against Cf = 1.7 pF).
* Ideal sources: the supply and the 10 uA reference into iref only.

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

* estimated inter-block wire loads (plain C, 5 fF each)
Cw1 is_dum 0 5f
Cw2 is_str 0 5f
Cw3 id_sq 0 5f
Cw4 filt 0 5f
Cw5 nb 0 5f

* the measures below read vdb()/vr(): save their nodes explicitly (ngspice cannot auto-save vdb())
.save v(filt) v(is_dum)
.ac dec 50 1k 1G
.meas ac dc_gain_db find vdb(filt) at=1k
.meas ac ugf when vdb(filt)=0
.meas ac ugf_mhz param='ugf*1e-6'
.meas ac re_t find vr(filt) when vdb(filt)=0
.meas ac pm_deg param='acos(-re_t)*180/3.141592653589793'
.end
