* EUCLOS tap_buffer_loop: phase margin of the tap buffer's unity-gain loop at taps 0 and 15
*
* Two copies of the chain at rest, one at threshold code 0 and one at code 15, each with its own
* bias block, squarer (inputs idle on 50 ohm), filter, decoder, string, tap buffer and comparator
* (hysteresis code 4, SD into an inv_2). The comparator on vthf is the buffer's load.
* The buffer's loop (vthf -> fb) is broken as filter_loop breaks the filter's: Lbrk (1 GH) closes
* it at DC, Cbrk (1 F) drives fb from a -1 V AC source, so T = v(vthf), and the phase margin is
* acos(-Re T) where |T| = 1, negative where Im T > 0 there (arg T below -180 deg). A loop that
* never crosses unity fails its measures.

Vdd vdd 0 {vdd}

* threshold code 0 on copy 0, code 15 on copy 15; hysteresis code 4 on both
Vlo lo 0 0
Vhi hi 0 {vdd}

* copy 0
Iref0 vdd iref0 10u
Xbias0 vdd 0 iref0 nb0 ncgm0 vb0 strbot0 sq0 hold0 nh0 bias
Rinp0 inp0 0 50
Rinn0 inn0 0 50
Xsq0 vdd 0 inp0 inn0 vb0 sq0 zero0 squarer
Xfilt0 vdd 0 sq0 filt0 nb0 filt0 gmc_filter
Xdec0 vdd 0 lo lo lo lo s0_0 s0_1 s0_2 s0_3 s0_4 s0_5 s0_6 s0_7 s0_8 s0_9 s0_10 s0_11 s0_12 s0_13 s0_14 s0_15
+ n0_0 n0_1 n0_2 n0_3 n0_4 n0_5 n0_6 n0_7 n0_8 n0_9 n0_10 n0_11 n0_12 n0_13 n0_14 n0_15 thr_decoder
Xstr0 vdd 0 zero0 strbot0 vth0 s0_0 s0_1 s0_2 s0_3 s0_4 s0_5 s0_6 s0_7 s0_8 s0_9 s0_10 s0_11 s0_12 s0_13 s0_14 s0_15
+ n0_0 n0_1 n0_2 n0_3 n0_4 n0_5 n0_6 n0_7 n0_8 n0_9 n0_10 n0_11 n0_12 n0_13 n0_14 n0_15 hold0 thr_string
Xbuf0 vdd 0 vth0 vthf0 nb0 hold0 fb0 tap_buffer
Lbrk0 vthf0 fb0 1G
Cbrk0 fb0 tst0 1
Vtst0 tst0 0 dc 0 ac 1 180
Xcmp0 vdd 0 vthf0 filt0 lo lo hi nh0 ncgm0 sd0 comparator
Xload0 sd0 0 0 vdd vdd sdb0 sky130_fd_sc_hd__inv_2

* copy 15
Iref15 vdd iref15 10u
Xbias15 vdd 0 iref15 nb15 ncgm15 vb15 strbot15 sq15 hold15 nh15 bias
Rinp15 inp15 0 50
Rinn15 inn15 0 50
Xsq15 vdd 0 inp15 inn15 vb15 sq15 zero15 squarer
Xfilt15 vdd 0 sq15 filt15 nb15 filt15 gmc_filter
Xdec15 vdd 0 hi hi hi hi s15_0 s15_1 s15_2 s15_3 s15_4 s15_5 s15_6 s15_7 s15_8 s15_9 s15_10 s15_11 s15_12 s15_13 s15_14 s15_15
+ n15_0 n15_1 n15_2 n15_3 n15_4 n15_5 n15_6 n15_7 n15_8 n15_9 n15_10 n15_11 n15_12 n15_13 n15_14 n15_15 thr_decoder
Xstr15 vdd 0 zero15 strbot15 vth15 s15_0 s15_1 s15_2 s15_3 s15_4 s15_5 s15_6 s15_7 s15_8 s15_9 s15_10 s15_11 s15_12 s15_13 s15_14 s15_15
+ n15_0 n15_1 n15_2 n15_3 n15_4 n15_5 n15_6 n15_7 n15_8 n15_9 n15_10 n15_11 n15_12 n15_13 n15_14 n15_15 hold15 thr_string
Xbuf15 vdd 0 vth15 vthf15 nb15 hold15 fb15 tap_buffer
Lbrk15 vthf15 fb15 1G
Cbrk15 fb15 tst15 1
Vtst15 tst15 0 dc 0 ac 1 180
Xcmp15 vdd 0 vthf15 filt15 lo lo hi nh15 ncgm15 sd15 comparator
Xload15 sd15 0 0 vdd vdd sdb15 sky130_fd_sc_hd__inv_2

* estimated inter-block wire loads, as in the top level (plain C, 5 fF each)
Cwsq0 sq0 0 5f
Cwzero0 zero0 0 5f
Cwfilt0 filt0 0 5f
Cwvth0 vth0 0 5f
Cwvthf0 vthf0 0 5f
Cwvb0 vb0 0 5f
Cwnb0 nb0 0 5f
Cwncgm0 ncgm0 0 5f
Cwbot0 strbot0 0 5f
Cwsq15 sq15 0 5f
Cwzero15 zero15 0 5f
Cwfilt15 filt15 0 5f
Cwvth15 vth15 0 5f
Cwvthf15 vthf15 0 5f
Cwvb15 vb15 0 5f
Cwnb15 nb15 0 5f
Cwncgm15 ncgm15 0 5f
Cwbot15 strbot15 0 5f

.save v(sq0) v(vthf0) v(vthf15) v(vth0) v(vth15) v(filt0) v(filt15) v(sd0) v(sd15)

.control
op

* operating point: SD low, filt above vthf (the rest state), the buffer's offset and the filter's
let sd_tap0 = v(sd0)
let sd_tap15 = v(sd15)
let vth_tap0 = v(vth0)
let vth_tap15 = v(vth15)
let offset_tap0_mv = (v(vthf0) - v(vth0))*1e3
let offset_tap15_mv = (v(vthf15) - v(vth15))*1e3
let rest_tap0_mv = (v(filt0) - v(vthf0))*1e3
let filter_offset_mv = (v(filt0) - v(sq0))*1e3
print sd_tap0 sd_tap15 vth_tap0 vth_tap15 offset_tap0_mv offset_tap15_mv filter_offset_mv rest_tap0_mv

ac dec 50 1k 1G

* loop gain of each copy
meas ac dc_gain_tap0_db find vdb(vthf0) at=1k
meas ac ugf_tap0 when vdb(vthf0)=0
meas ac re_tap0 find vr(vthf0) when vdb(vthf0)=0
meas ac im_tap0 find vi(vthf0) when vdb(vthf0)=0
meas ac dc_gain_tap15_db find vdb(vthf15) at=1k
meas ac ugf_tap15 when vdb(vthf15)=0
meas ac re_tap15 find vr(vthf15) when vdb(vthf15)=0
meas ac im_tap15 find vi(vthf15) when vdb(vthf15)=0
let ugf_tap0_mhz = ugf_tap0*1e-6
let ugf_tap15_mhz = ugf_tap15*1e-6

* acos(-re) written with atan, as nutmeg has no acos: 2 atan(sqrt(1 - re^2)/(1 - re))
let pm_tap0_deg = -im_tap0/abs(im_tap0)*2*atan(sqrt(1 - re_tap0^2)/(1 - re_tap0))*180/pi
let pm_tap15_deg = -im_tap15/abs(im_tap15)*2*atan(sqrt(1 - re_tap15^2)/(1 - re_tap15))*180/pi
print ugf_tap0_mhz pm_tap0_deg ugf_tap15_mhz pm_tap15_deg
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
