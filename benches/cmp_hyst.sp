* cmp_hyst: the comparator's STATIC hysteresis loop, the comparator alone (extracted wherever its
* layout is set), at hysteresis codes 0 to 7 and three input common modes (typed out by
* benches/make_cmp_hyst.py; rerun it rather than editing).
* Fixture: the bias block's own netlist (xschem's, from make netlists), fed 10 uA into iref as in
* the chain; it makes nb (DAC units) and ncgm (tail units); its squarer and string outputs end on
* sources at their chain levels. Inputs through source resistances like the chain's: inp from the
* string tap (~50 kohm of string and transmission gate, Cv 1 pF), inn from the filter's follower
* output (a few kohm, Cf 1.7 pF to vdd).
* Method: e = v(inp) - v(inn) (the source's, ahead of the resistors) ramps at 0.1 mV/us from
* below the loop to above it and back; the output's state is carried, and at this rate the trips
* are those of the static loop (halving the rate moved the widths at codes 1-7 by 0.014 mV at most,
* and the code-0 loop from 0.055 mV to zero, at tt). Prints
* up_CM_K and dn_CM_K (V), the upper and lower trips in e at common mode CM (0: the code-0 point, 1: the middle, 2: the code-15 point) and code K;
* benches/cmp_hyst_steps.py then prints the loop widths and step_dev_mv.
* Each ramp halts at out's first rise (stop when), then runs on to out's first fall and ends
* there: the rest of the ramp holds no trip. A comparator with no positive feedback left chatters
* at its trip for as long as the ramp stays near it (with the hysteresis pair's drains swapped,
* a run without the halt had done 6 of the 24 ramps in 13 minutes at tt); halted at its first
* fall, its loop reads about zero, and that run takes 2 minutes.
.include ../build/xschem/bias.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Xbias vdd 0 iref nb ncgm id_sq is_str is_dum hold nh bias
Vsq id_sq 0 0.55
Vstr is_str 0 0.9
Vdum is_dum 0 0.9
* code pins (0 or vdd)
Vh0 h0 0 0
Vh1 h1 0 0
Vh2 h2 0 0
Eh0 hyst0 0 h0 0 {vdd}
Eh1 hyst1 0 h1 0 {vdd}
Eh2 hyst2 0 h2 0 {vdd}
* common mode: the corner told from vdd and temper (levels run, README), the point by vsel
Vsel sel 0 0
Btemp tk 0 V = temper
Bcm cm 0 V = v(vdd) > 1.9 ? (v(sel) < 0.5 ? 1.4397 : (v(sel) < 1.5 ? 1.2841 : 1.1284)) : (v(vdd) > 1.7 ? (v(sel) < 0.5 ? 1.1815 : (v(sel) < 1.5 ? 1.0339 : 0.8864)) : (v(tk) > 50 ? (v(sel) < 0.5 ? 0.8587 : (v(sel) < 1.5 ? 0.7245 : 0.5902)) : (v(sel) < 0.5 ? 1.1424 : (v(sel) < 1.5 ? 1.0048 : 0.8672))))
* inp = the tap level; inn = cm - e
Ve cm ninn PWL(0 0)
Rinp cm inp 50k
Rinn ninn inn 5k
Cinp inp vdd 1p
Cinn inn vdd 1.7p
Xcmp vdd 0 inp inn hyst0 hyst1 hyst2 nh ncgm out comparator
* out drives one inverter gate in the chain
Cout out 0 5f
Ehalf hv 0 vdd 0 0.5
.control
set noaskquit

alter vsel dc=0
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=0
alter @ve[pwl] = [ 0 -0.0035 3e-6 -0.0035 73e-6 0.0035 143e-6 -0.0035 ]
stop when v(out) > v(hv)
tran 50n 143u 0 50n
if time[length(time) - 1] lt 142.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_0_0 when v(out)=v(hv) rise=1
meas tran td_0_0 when v(out)=v(hv) fall=1
meas tran up_0_0 find e at=tu_0_0
meas tran dn_0_0 find e at=td_0_0
print up_0_0
print dn_0_0
destroy all
delete all
alter vsel dc=0
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=0
alter @ve[pwl] = [ 0 -0.0045 3e-6 -0.0045 93e-6 0.0045 183e-6 -0.0045 ]
stop when v(out) > v(hv)
tran 50n 183u 0 50n
if time[length(time) - 1] lt 182.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_0_1 when v(out)=v(hv) rise=1
meas tran td_0_1 when v(out)=v(hv) fall=1
meas tran up_0_1 find e at=tu_0_1
meas tran dn_0_1 find e at=td_0_1
print up_0_1
print dn_0_1
destroy all
delete all
alter vsel dc=0
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=0
alter @ve[pwl] = [ 0 -0.0055 3e-6 -0.0055 113e-6 0.0055 223e-6 -0.0055 ]
stop when v(out) > v(hv)
tran 50n 223u 0 50n
if time[length(time) - 1] lt 222.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_0_2 when v(out)=v(hv) rise=1
meas tran td_0_2 when v(out)=v(hv) fall=1
meas tran up_0_2 find e at=tu_0_2
meas tran dn_0_2 find e at=td_0_2
print up_0_2
print dn_0_2
destroy all
delete all
alter vsel dc=0
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=0
alter @ve[pwl] = [ 0 -0.0065 3e-6 -0.0065 133e-6 0.0065 263e-6 -0.0065 ]
stop when v(out) > v(hv)
tran 50n 263u 0 50n
if time[length(time) - 1] lt 262.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_0_3 when v(out)=v(hv) rise=1
meas tran td_0_3 when v(out)=v(hv) fall=1
meas tran up_0_3 find e at=tu_0_3
meas tran dn_0_3 find e at=td_0_3
print up_0_3
print dn_0_3
destroy all
delete all
alter vsel dc=0
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=1
alter @ve[pwl] = [ 0 -0.0075 3e-6 -0.0075 153e-6 0.0075 303e-6 -0.0075 ]
stop when v(out) > v(hv)
tran 50n 303u 0 50n
if time[length(time) - 1] lt 302.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_0_4 when v(out)=v(hv) rise=1
meas tran td_0_4 when v(out)=v(hv) fall=1
meas tran up_0_4 find e at=tu_0_4
meas tran dn_0_4 find e at=td_0_4
print up_0_4
print dn_0_4
destroy all
delete all
alter vsel dc=0
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=1
alter @ve[pwl] = [ 0 -0.0085 3e-6 -0.0085 173e-6 0.0085 343e-6 -0.0085 ]
stop when v(out) > v(hv)
tran 50n 343u 0 50n
if time[length(time) - 1] lt 342.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_0_5 when v(out)=v(hv) rise=1
meas tran td_0_5 when v(out)=v(hv) fall=1
meas tran up_0_5 find e at=tu_0_5
meas tran dn_0_5 find e at=td_0_5
print up_0_5
print dn_0_5
destroy all
delete all
alter vsel dc=0
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=1
alter @ve[pwl] = [ 0 -0.0095 3e-6 -0.0095 193e-6 0.0095 383e-6 -0.0095 ]
stop when v(out) > v(hv)
tran 50n 383u 0 50n
if time[length(time) - 1] lt 382.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_0_6 when v(out)=v(hv) rise=1
meas tran td_0_6 when v(out)=v(hv) fall=1
meas tran up_0_6 find e at=tu_0_6
meas tran dn_0_6 find e at=td_0_6
print up_0_6
print dn_0_6
destroy all
delete all
alter vsel dc=0
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=1
alter @ve[pwl] = [ 0 -0.0105 3e-6 -0.0105 213e-6 0.0105 423e-6 -0.0105 ]
stop when v(out) > v(hv)
tran 50n 423u 0 50n
if time[length(time) - 1] lt 422.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_0_7 when v(out)=v(hv) rise=1
meas tran td_0_7 when v(out)=v(hv) fall=1
meas tran up_0_7 find e at=tu_0_7
meas tran dn_0_7 find e at=td_0_7
print up_0_7
print dn_0_7
destroy all
delete all
alter vsel dc=1
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=0
alter @ve[pwl] = [ 0 -0.0035 3e-6 -0.0035 73e-6 0.0035 143e-6 -0.0035 ]
stop when v(out) > v(hv)
tran 50n 143u 0 50n
if time[length(time) - 1] lt 142.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_1_0 when v(out)=v(hv) rise=1
meas tran td_1_0 when v(out)=v(hv) fall=1
meas tran up_1_0 find e at=tu_1_0
meas tran dn_1_0 find e at=td_1_0
print up_1_0
print dn_1_0
destroy all
delete all
alter vsel dc=1
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=0
alter @ve[pwl] = [ 0 -0.0045 3e-6 -0.0045 93e-6 0.0045 183e-6 -0.0045 ]
stop when v(out) > v(hv)
tran 50n 183u 0 50n
if time[length(time) - 1] lt 182.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_1_1 when v(out)=v(hv) rise=1
meas tran td_1_1 when v(out)=v(hv) fall=1
meas tran up_1_1 find e at=tu_1_1
meas tran dn_1_1 find e at=td_1_1
print up_1_1
print dn_1_1
destroy all
delete all
alter vsel dc=1
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=0
alter @ve[pwl] = [ 0 -0.0055 3e-6 -0.0055 113e-6 0.0055 223e-6 -0.0055 ]
stop when v(out) > v(hv)
tran 50n 223u 0 50n
if time[length(time) - 1] lt 222.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_1_2 when v(out)=v(hv) rise=1
meas tran td_1_2 when v(out)=v(hv) fall=1
meas tran up_1_2 find e at=tu_1_2
meas tran dn_1_2 find e at=td_1_2
print up_1_2
print dn_1_2
destroy all
delete all
alter vsel dc=1
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=0
alter @ve[pwl] = [ 0 -0.0065 3e-6 -0.0065 133e-6 0.0065 263e-6 -0.0065 ]
stop when v(out) > v(hv)
tran 50n 263u 0 50n
if time[length(time) - 1] lt 262.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_1_3 when v(out)=v(hv) rise=1
meas tran td_1_3 when v(out)=v(hv) fall=1
meas tran up_1_3 find e at=tu_1_3
meas tran dn_1_3 find e at=td_1_3
print up_1_3
print dn_1_3
destroy all
delete all
alter vsel dc=1
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=1
alter @ve[pwl] = [ 0 -0.0075 3e-6 -0.0075 153e-6 0.0075 303e-6 -0.0075 ]
stop when v(out) > v(hv)
tran 50n 303u 0 50n
if time[length(time) - 1] lt 302.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_1_4 when v(out)=v(hv) rise=1
meas tran td_1_4 when v(out)=v(hv) fall=1
meas tran up_1_4 find e at=tu_1_4
meas tran dn_1_4 find e at=td_1_4
print up_1_4
print dn_1_4
destroy all
delete all
alter vsel dc=1
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=1
alter @ve[pwl] = [ 0 -0.0085 3e-6 -0.0085 173e-6 0.0085 343e-6 -0.0085 ]
stop when v(out) > v(hv)
tran 50n 343u 0 50n
if time[length(time) - 1] lt 342.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_1_5 when v(out)=v(hv) rise=1
meas tran td_1_5 when v(out)=v(hv) fall=1
meas tran up_1_5 find e at=tu_1_5
meas tran dn_1_5 find e at=td_1_5
print up_1_5
print dn_1_5
destroy all
delete all
alter vsel dc=1
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=1
alter @ve[pwl] = [ 0 -0.0095 3e-6 -0.0095 193e-6 0.0095 383e-6 -0.0095 ]
stop when v(out) > v(hv)
tran 50n 383u 0 50n
if time[length(time) - 1] lt 382.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_1_6 when v(out)=v(hv) rise=1
meas tran td_1_6 when v(out)=v(hv) fall=1
meas tran up_1_6 find e at=tu_1_6
meas tran dn_1_6 find e at=td_1_6
print up_1_6
print dn_1_6
destroy all
delete all
alter vsel dc=1
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=1
alter @ve[pwl] = [ 0 -0.0105 3e-6 -0.0105 213e-6 0.0105 423e-6 -0.0105 ]
stop when v(out) > v(hv)
tran 50n 423u 0 50n
if time[length(time) - 1] lt 422.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_1_7 when v(out)=v(hv) rise=1
meas tran td_1_7 when v(out)=v(hv) fall=1
meas tran up_1_7 find e at=tu_1_7
meas tran dn_1_7 find e at=td_1_7
print up_1_7
print dn_1_7
destroy all
delete all
alter vsel dc=2
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=0
alter @ve[pwl] = [ 0 -0.0035 3e-6 -0.0035 73e-6 0.0035 143e-6 -0.0035 ]
stop when v(out) > v(hv)
tran 50n 143u 0 50n
if time[length(time) - 1] lt 142.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_2_0 when v(out)=v(hv) rise=1
meas tran td_2_0 when v(out)=v(hv) fall=1
meas tran up_2_0 find e at=tu_2_0
meas tran dn_2_0 find e at=td_2_0
print up_2_0
print dn_2_0
destroy all
delete all
alter vsel dc=2
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=0
alter @ve[pwl] = [ 0 -0.0045 3e-6 -0.0045 93e-6 0.0045 183e-6 -0.0045 ]
stop when v(out) > v(hv)
tran 50n 183u 0 50n
if time[length(time) - 1] lt 182.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_2_1 when v(out)=v(hv) rise=1
meas tran td_2_1 when v(out)=v(hv) fall=1
meas tran up_2_1 find e at=tu_2_1
meas tran dn_2_1 find e at=td_2_1
print up_2_1
print dn_2_1
destroy all
delete all
alter vsel dc=2
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=0
alter @ve[pwl] = [ 0 -0.0055 3e-6 -0.0055 113e-6 0.0055 223e-6 -0.0055 ]
stop when v(out) > v(hv)
tran 50n 223u 0 50n
if time[length(time) - 1] lt 222.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_2_2 when v(out)=v(hv) rise=1
meas tran td_2_2 when v(out)=v(hv) fall=1
meas tran up_2_2 find e at=tu_2_2
meas tran dn_2_2 find e at=td_2_2
print up_2_2
print dn_2_2
destroy all
delete all
alter vsel dc=2
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=0
alter @ve[pwl] = [ 0 -0.0065 3e-6 -0.0065 133e-6 0.0065 263e-6 -0.0065 ]
stop when v(out) > v(hv)
tran 50n 263u 0 50n
if time[length(time) - 1] lt 262.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_2_3 when v(out)=v(hv) rise=1
meas tran td_2_3 when v(out)=v(hv) fall=1
meas tran up_2_3 find e at=tu_2_3
meas tran dn_2_3 find e at=td_2_3
print up_2_3
print dn_2_3
destroy all
delete all
alter vsel dc=2
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=1
alter @ve[pwl] = [ 0 -0.0075 3e-6 -0.0075 153e-6 0.0075 303e-6 -0.0075 ]
stop when v(out) > v(hv)
tran 50n 303u 0 50n
if time[length(time) - 1] lt 302.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_2_4 when v(out)=v(hv) rise=1
meas tran td_2_4 when v(out)=v(hv) fall=1
meas tran up_2_4 find e at=tu_2_4
meas tran dn_2_4 find e at=td_2_4
print up_2_4
print dn_2_4
destroy all
delete all
alter vsel dc=2
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=1
alter @ve[pwl] = [ 0 -0.0085 3e-6 -0.0085 173e-6 0.0085 343e-6 -0.0085 ]
stop when v(out) > v(hv)
tran 50n 343u 0 50n
if time[length(time) - 1] lt 342.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_2_5 when v(out)=v(hv) rise=1
meas tran td_2_5 when v(out)=v(hv) fall=1
meas tran up_2_5 find e at=tu_2_5
meas tran dn_2_5 find e at=td_2_5
print up_2_5
print dn_2_5
destroy all
delete all
alter vsel dc=2
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=1
alter @ve[pwl] = [ 0 -0.0095 3e-6 -0.0095 193e-6 0.0095 383e-6 -0.0095 ]
stop when v(out) > v(hv)
tran 50n 383u 0 50n
if time[length(time) - 1] lt 382.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_2_6 when v(out)=v(hv) rise=1
meas tran td_2_6 when v(out)=v(hv) fall=1
meas tran up_2_6 find e at=tu_2_6
meas tran dn_2_6 find e at=td_2_6
print up_2_6
print dn_2_6
destroy all
delete all
alter vsel dc=2
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=1
alter @ve[pwl] = [ 0 -0.0105 3e-6 -0.0105 213e-6 0.0105 423e-6 -0.0105 ]
stop when v(out) > v(hv)
tran 50n 423u 0 50n
if time[length(time) - 1] lt 422.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
let e = v(cm) - v(ninn)
meas tran tu_2_7 when v(out)=v(hv) rise=1
meas tran td_2_7 when v(out)=v(hv) fall=1
meas tran up_2_7 find e at=tu_2_7
meas tran dn_2_7 find e at=td_2_7
print up_2_7
print dn_2_7
destroy all
delete all
.endc
.end
