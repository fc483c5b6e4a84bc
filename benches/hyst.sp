* hyst: the comparator's hysteresis at its input, in its place in the chain (typed out by
* benches/make_hyst.py; rerun it rather than editing). Up/down ramps at 0.01 mV/ns at
* hysteresis codes 0-7, at the tap levels of threshold codes 0, 8 and 15. Prints the loop
* width at each pair of codes (loop_THR_HYST_mv); benches/hyst_steps.py then prints
* step_min_mv / step_max_mv, the smallest and largest widening of the loop per code step,
* and mean_step_min_mv / mean_step_max_mv, the widening from code 0 to 7 over seven steps.
.include ../design/euclos.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Iref vdd iref 10u
* code pins: logic levels from the supply, set by the bit sources (0 or 1) that the runs alter
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vh0 h0 0 0
Vh1 h1 0 0
Vh2 h2 0 0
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
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=0
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=0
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
meas tran tr_0_0 when v(sd)=v(hv) rise=1
meas tran tf_0_0 when v(sd)=v(hv) fall=1
meas tran up_0_0 find e at=tr_0_0
meas tran dn_0_0 find e at=tf_0_0
let loop_0_0_mv = (up_0_0 - dn_0_0) * 1e3
let mid_0_0_mv = (up_0_0 + dn_0_0) / 2 * 1e3
print loop_0_0_mv
destroy all
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=0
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
meas tran tr_0_1 when v(sd)=v(hv) rise=1
meas tran tf_0_1 when v(sd)=v(hv) fall=1
meas tran up_0_1 find e at=tr_0_1
meas tran dn_0_1 find e at=tf_0_1
let loop_0_1_mv = (up_0_1 - dn_0_1) * 1e3
let mid_0_1_mv = (up_0_1 + dn_0_1) / 2 * 1e3
print loop_0_1_mv
destroy all
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=0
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
meas tran tr_0_2 when v(sd)=v(hv) rise=1
meas tran tf_0_2 when v(sd)=v(hv) fall=1
meas tran up_0_2 find e at=tr_0_2
meas tran dn_0_2 find e at=tf_0_2
let loop_0_2_mv = (up_0_2 - dn_0_2) * 1e3
let mid_0_2_mv = (up_0_2 + dn_0_2) / 2 * 1e3
print loop_0_2_mv
destroy all
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=0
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
meas tran tr_0_3 when v(sd)=v(hv) rise=1
meas tran tf_0_3 when v(sd)=v(hv) fall=1
meas tran up_0_3 find e at=tr_0_3
meas tran dn_0_3 find e at=tf_0_3
let loop_0_3_mv = (up_0_3 - dn_0_3) * 1e3
let mid_0_3_mv = (up_0_3 + dn_0_3) / 2 * 1e3
print loop_0_3_mv
destroy all
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=1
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
meas tran tr_0_4 when v(sd)=v(hv) rise=1
meas tran tf_0_4 when v(sd)=v(hv) fall=1
meas tran up_0_4 find e at=tr_0_4
meas tran dn_0_4 find e at=tf_0_4
let loop_0_4_mv = (up_0_4 - dn_0_4) * 1e3
let mid_0_4_mv = (up_0_4 + dn_0_4) / 2 * 1e3
print loop_0_4_mv
destroy all
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=1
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
meas tran tr_0_5 when v(sd)=v(hv) rise=1
meas tran tf_0_5 when v(sd)=v(hv) fall=1
meas tran up_0_5 find e at=tr_0_5
meas tran dn_0_5 find e at=tf_0_5
let loop_0_5_mv = (up_0_5 - dn_0_5) * 1e3
let mid_0_5_mv = (up_0_5 + dn_0_5) / 2 * 1e3
print loop_0_5_mv
destroy all
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=1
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
meas tran tr_0_6 when v(sd)=v(hv) rise=1
meas tran tf_0_6 when v(sd)=v(hv) fall=1
meas tran up_0_6 find e at=tr_0_6
meas tran dn_0_6 find e at=tf_0_6
let loop_0_6_mv = (up_0_6 - dn_0_6) * 1e3
let mid_0_6_mv = (up_0_6 + dn_0_6) / 2 * 1e3
print loop_0_6_mv
destroy all
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=1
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
meas tran tr_0_7 when v(sd)=v(hv) rise=1
meas tran tf_0_7 when v(sd)=v(hv) fall=1
meas tran up_0_7 find e at=tr_0_7
meas tran dn_0_7 find e at=tf_0_7
let loop_0_7_mv = (up_0_7 - dn_0_7) * 1e3
let mid_0_7_mv = (up_0_7 + dn_0_7) / 2 * 1e3
print loop_0_7_mv
destroy all
alter vt0 dc=0
alter vt1 dc=0
alter vt2 dc=0
alter vt3 dc=1
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=0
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
meas tran tr_8_0 when v(sd)=v(hv) rise=1
meas tran tf_8_0 when v(sd)=v(hv) fall=1
meas tran up_8_0 find e at=tr_8_0
meas tran dn_8_0 find e at=tf_8_0
let loop_8_0_mv = (up_8_0 - dn_8_0) * 1e3
let mid_8_0_mv = (up_8_0 + dn_8_0) / 2 * 1e3
print loop_8_0_mv
destroy all
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=0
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
meas tran tr_8_1 when v(sd)=v(hv) rise=1
meas tran tf_8_1 when v(sd)=v(hv) fall=1
meas tran up_8_1 find e at=tr_8_1
meas tran dn_8_1 find e at=tf_8_1
let loop_8_1_mv = (up_8_1 - dn_8_1) * 1e3
let mid_8_1_mv = (up_8_1 + dn_8_1) / 2 * 1e3
print loop_8_1_mv
destroy all
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=0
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
meas tran tr_8_2 when v(sd)=v(hv) rise=1
meas tran tf_8_2 when v(sd)=v(hv) fall=1
meas tran up_8_2 find e at=tr_8_2
meas tran dn_8_2 find e at=tf_8_2
let loop_8_2_mv = (up_8_2 - dn_8_2) * 1e3
let mid_8_2_mv = (up_8_2 + dn_8_2) / 2 * 1e3
print loop_8_2_mv
destroy all
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=0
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
meas tran tr_8_3 when v(sd)=v(hv) rise=1
meas tran tf_8_3 when v(sd)=v(hv) fall=1
meas tran up_8_3 find e at=tr_8_3
meas tran dn_8_3 find e at=tf_8_3
let loop_8_3_mv = (up_8_3 - dn_8_3) * 1e3
let mid_8_3_mv = (up_8_3 + dn_8_3) / 2 * 1e3
print loop_8_3_mv
destroy all
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=1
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
print loop_8_4_mv
destroy all
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=1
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
meas tran tr_8_5 when v(sd)=v(hv) rise=1
meas tran tf_8_5 when v(sd)=v(hv) fall=1
meas tran up_8_5 find e at=tr_8_5
meas tran dn_8_5 find e at=tf_8_5
let loop_8_5_mv = (up_8_5 - dn_8_5) * 1e3
let mid_8_5_mv = (up_8_5 + dn_8_5) / 2 * 1e3
print loop_8_5_mv
destroy all
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=1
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
meas tran tr_8_6 when v(sd)=v(hv) rise=1
meas tran tf_8_6 when v(sd)=v(hv) fall=1
meas tran up_8_6 find e at=tr_8_6
meas tran dn_8_6 find e at=tf_8_6
let loop_8_6_mv = (up_8_6 - dn_8_6) * 1e3
let mid_8_6_mv = (up_8_6 + dn_8_6) / 2 * 1e3
print loop_8_6_mv
destroy all
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=1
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
meas tran tr_8_7 when v(sd)=v(hv) rise=1
meas tran tf_8_7 when v(sd)=v(hv) fall=1
meas tran up_8_7 find e at=tr_8_7
meas tran dn_8_7 find e at=tf_8_7
let loop_8_7_mv = (up_8_7 - dn_8_7) * 1e3
let mid_8_7_mv = (up_8_7 + dn_8_7) / 2 * 1e3
print loop_8_7_mv
destroy all
alter vt0 dc=1
alter vt1 dc=1
alter vt2 dc=1
alter vt3 dc=1
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=0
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
meas tran tr_15_0 when v(sd)=v(hv) rise=1
meas tran tf_15_0 when v(sd)=v(hv) fall=1
meas tran up_15_0 find e at=tr_15_0
meas tran dn_15_0 find e at=tf_15_0
let loop_15_0_mv = (up_15_0 - dn_15_0) * 1e3
let mid_15_0_mv = (up_15_0 + dn_15_0) / 2 * 1e3
print loop_15_0_mv
destroy all
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=0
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
meas tran tr_15_1 when v(sd)=v(hv) rise=1
meas tran tf_15_1 when v(sd)=v(hv) fall=1
meas tran up_15_1 find e at=tr_15_1
meas tran dn_15_1 find e at=tf_15_1
let loop_15_1_mv = (up_15_1 - dn_15_1) * 1e3
let mid_15_1_mv = (up_15_1 + dn_15_1) / 2 * 1e3
print loop_15_1_mv
destroy all
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=0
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
meas tran tr_15_2 when v(sd)=v(hv) rise=1
meas tran tf_15_2 when v(sd)=v(hv) fall=1
meas tran up_15_2 find e at=tr_15_2
meas tran dn_15_2 find e at=tf_15_2
let loop_15_2_mv = (up_15_2 - dn_15_2) * 1e3
let mid_15_2_mv = (up_15_2 + dn_15_2) / 2 * 1e3
print loop_15_2_mv
destroy all
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=0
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
meas tran tr_15_3 when v(sd)=v(hv) rise=1
meas tran tf_15_3 when v(sd)=v(hv) fall=1
meas tran up_15_3 find e at=tr_15_3
meas tran dn_15_3 find e at=tf_15_3
let loop_15_3_mv = (up_15_3 - dn_15_3) * 1e3
let mid_15_3_mv = (up_15_3 + dn_15_3) / 2 * 1e3
print loop_15_3_mv
destroy all
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=1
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
meas tran tr_15_4 when v(sd)=v(hv) rise=1
meas tran tf_15_4 when v(sd)=v(hv) fall=1
meas tran up_15_4 find e at=tr_15_4
meas tran dn_15_4 find e at=tf_15_4
let loop_15_4_mv = (up_15_4 - dn_15_4) * 1e3
let mid_15_4_mv = (up_15_4 + dn_15_4) / 2 * 1e3
print loop_15_4_mv
destroy all
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=1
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
meas tran tr_15_5 when v(sd)=v(hv) rise=1
meas tran tf_15_5 when v(sd)=v(hv) fall=1
meas tran up_15_5 find e at=tr_15_5
meas tran dn_15_5 find e at=tf_15_5
let loop_15_5_mv = (up_15_5 - dn_15_5) * 1e3
let mid_15_5_mv = (up_15_5 + dn_15_5) / 2 * 1e3
print loop_15_5_mv
destroy all
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=1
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
meas tran tr_15_6 when v(sd)=v(hv) rise=1
meas tran tf_15_6 when v(sd)=v(hv) fall=1
meas tran up_15_6 find e at=tr_15_6
meas tran dn_15_6 find e at=tf_15_6
let loop_15_6_mv = (up_15_6 - dn_15_6) * 1e3
let mid_15_6_mv = (up_15_6 + dn_15_6) / 2 * 1e3
print loop_15_6_mv
destroy all
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=1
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
meas tran tr_15_7 when v(sd)=v(hv) rise=1
meas tran tf_15_7 when v(sd)=v(hv) fall=1
meas tran up_15_7 find e at=tr_15_7
meas tran dn_15_7 find e at=tf_15_7
let loop_15_7_mv = (up_15_7 - dn_15_7) * 1e3
let mid_15_7_mv = (up_15_7 + dn_15_7) / 2 * 1e3
print loop_15_7_mv
destroy all
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
