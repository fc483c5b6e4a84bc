* cmp_offset: the comparator's input offset under mismatch (one sample a run; the row draws
* 30), in its place in the chain as in the hyst bench (typed out by benches/make_hyst.py).
* Threshold code 8, hysteresis code 4: one down/up ramp at 0.01 mV/ns about the tap; the
* offset is the mean of the upper and lower thresholds in vthf - filt, in mV.
.param mc_mm_switch=1
.include ../design/euclos.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Iref vdd iref 10u
* code pins: logic levels from the supply, set by the bit sources (0 or 1) that the runs alter
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 1
Vh0 h0 0 0
Vh1 h1 0 0
Vh2 h2 0 1
Ethr0 thr0 0 t0 0 {vdd}
Ethr1 thr1 0 t1 0 {vdd}
Ethr2 thr2 0 t2 0 {vdd}
Ethr3 thr3 0 t3 0 {vdd}
Ehyst0 hyst0 0 h0 0 {vdd}
Ehyst1 hyst1 0 h1 0 {vdd}
Ehyst2 hyst2 0 h2 0 {vdd}
Xbias vdd 0 iref nb ncgm vb strbot sq hold nh bias
* the squarer at rest gives zero (its inputs held at common mode through 50 ohm)
Vin0 sp 0 0.9
Rsp sp inp 50
Rsn sp inn 50
Xsq vdd 0 inp inn vb sq zero squarer
Xdec vdd 0 thr0 thr1 thr2 thr3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 thr_decoder
Xstr vdd 0 zero strbot vth sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 hold thr_string
* the stimulus in place of the squarer output: the buffered tap level plus a triangle, through 10 kohm
Vtri tri 0 PWL(0 20m 300n 20m 4300n -20m 8300n 20m)
Bfin fdrv 0 V = v(vthf) + v(tri)
Rfin fdrv fin 10k
Xfilt vdd 0 fin filt nb filt gmc_filter
Xbuf vdd 0 vth vthf nb hold vthf tap_buffer
Xcmp vdd 0 vthf filt hyst0 hyst1 hyst2 nh ncgm sd comparator
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2
* half the supply: the logic threshold at which SD is read
Ehalf hv 0 vdd 0 0.5
.control
save sd vthf filt hv
save sd vthf filt hv
stop when v(sd) > v(hv)
tran 1n 8300n 0 4n
if time[length(time) - 1] lt 8.299999e-06
  delete all
  stop when v(sd) < v(hv)
  resume
end
delete all
let e = v(vthf) - v(filt)
meas tran tr_8_4 when v(sd)=v(hv) rise=1
meas tran tf_8_4 when v(sd)=v(hv) fall=1
meas tran up_8_4 find e at=tr_8_4
meas tran dn_8_4 find e at=tf_8_4
let loop_8_4_mv = (up_8_4 - dn_8_4) * 1e3
let mid_8_4_mv = (up_8_4 + dn_8_4) / 2 * 1e3
let offset_mv = mid_8_4_mv
let loop_mv = loop_8_4_mv
print offset_mv
print loop_mv
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
