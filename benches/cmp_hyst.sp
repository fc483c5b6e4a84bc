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
* Codes 1-7 take the slow rate only within 0.5 mV of each trip that the code below foretells (its
* trip moved out by half a 2 mV step), and 1 mV/us elsewhere, at least 2.5 us of slow ramp ahead
* of each trip. A trip outside those stretches sends that code back to the whole slow ramp. At
* ss_cold the 48 trips moved by 6 uV at most against the whole ramp (step_dev_mv 0.2110 against
* 0.2097 mV on 1730f4a), in a quarter of the CPU time.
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
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n 143u 0 50n
if time[length(time) - 1] lt 142.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
let e = v(cm) - v(ninn)
meas tran tu_0_0 when v(out)=v(hv) rise=1
meas tran td_0_0 when v(out)=v(hv) fall=1
meas tran up_0_0 find e at=tu_0_0
meas tran dn_0_0 find e at=td_0_0
print up_0_0
print dn_0_0
let up_trip = up_0_0
let dn_trip = dn_0_0
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0045 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.009 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=0
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=0
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0045 $t_6 -0.0045 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_0_1 when v(out)=v(hv) rise=1
meas tran td_0_1 when v(out)=v(hv) fall=1
let in_window = (tu_0_1 ge $t_1g) & (tu_0_1 le $t_2) & (td_0_1 ge $t_3g) & (td_0_1 le $t_4)
if in_window
  echo windowed ramp at common mode 0, code 1
else
  echo whole ramp at common mode 0, code 1: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0045 3e-6 -0.0045 93e-6 0.0045 183e-6 -0.0045 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 183u 0 50n
  if time[length(time) - 1] lt 182.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_0_1 when v(out)=v(hv) rise=1
meas tran td_0_1 when v(out)=v(hv) fall=1
meas tran up_0_1 find e at=tu_0_1
meas tran dn_0_1 find e at=td_0_1
print up_0_1
print dn_0_1
let up_trip = up_0_1
let dn_trip = dn_0_1
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0055 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.011 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=0
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=0
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0055 $t_6 -0.0055 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_0_2 when v(out)=v(hv) rise=1
meas tran td_0_2 when v(out)=v(hv) fall=1
let in_window = (tu_0_2 ge $t_1g) & (tu_0_2 le $t_2) & (td_0_2 ge $t_3g) & (td_0_2 le $t_4)
if in_window
  echo windowed ramp at common mode 0, code 2
else
  echo whole ramp at common mode 0, code 2: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0055 3e-6 -0.0055 113e-6 0.0055 223e-6 -0.0055 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 223u 0 50n
  if time[length(time) - 1] lt 222.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_0_2 when v(out)=v(hv) rise=1
meas tran td_0_2 when v(out)=v(hv) fall=1
meas tran up_0_2 find e at=tu_0_2
meas tran dn_0_2 find e at=td_0_2
print up_0_2
print dn_0_2
let up_trip = up_0_2
let dn_trip = dn_0_2
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0065 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.013 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=0
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=0
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0065 $t_6 -0.0065 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_0_3 when v(out)=v(hv) rise=1
meas tran td_0_3 when v(out)=v(hv) fall=1
let in_window = (tu_0_3 ge $t_1g) & (tu_0_3 le $t_2) & (td_0_3 ge $t_3g) & (td_0_3 le $t_4)
if in_window
  echo windowed ramp at common mode 0, code 3
else
  echo whole ramp at common mode 0, code 3: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0065 3e-6 -0.0065 133e-6 0.0065 263e-6 -0.0065 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 263u 0 50n
  if time[length(time) - 1] lt 262.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_0_3 when v(out)=v(hv) rise=1
meas tran td_0_3 when v(out)=v(hv) fall=1
meas tran up_0_3 find e at=tu_0_3
meas tran dn_0_3 find e at=td_0_3
print up_0_3
print dn_0_3
let up_trip = up_0_3
let dn_trip = dn_0_3
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0075 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.015 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=0
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=1
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0075 $t_6 -0.0075 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_0_4 when v(out)=v(hv) rise=1
meas tran td_0_4 when v(out)=v(hv) fall=1
let in_window = (tu_0_4 ge $t_1g) & (tu_0_4 le $t_2) & (td_0_4 ge $t_3g) & (td_0_4 le $t_4)
if in_window
  echo windowed ramp at common mode 0, code 4
else
  echo whole ramp at common mode 0, code 4: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0075 3e-6 -0.0075 153e-6 0.0075 303e-6 -0.0075 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 303u 0 50n
  if time[length(time) - 1] lt 302.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_0_4 when v(out)=v(hv) rise=1
meas tran td_0_4 when v(out)=v(hv) fall=1
meas tran up_0_4 find e at=tu_0_4
meas tran dn_0_4 find e at=td_0_4
print up_0_4
print dn_0_4
let up_trip = up_0_4
let dn_trip = dn_0_4
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0085 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.017 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=0
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=1
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0085 $t_6 -0.0085 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_0_5 when v(out)=v(hv) rise=1
meas tran td_0_5 when v(out)=v(hv) fall=1
let in_window = (tu_0_5 ge $t_1g) & (tu_0_5 le $t_2) & (td_0_5 ge $t_3g) & (td_0_5 le $t_4)
if in_window
  echo windowed ramp at common mode 0, code 5
else
  echo whole ramp at common mode 0, code 5: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0085 3e-6 -0.0085 173e-6 0.0085 343e-6 -0.0085 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 343u 0 50n
  if time[length(time) - 1] lt 342.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_0_5 when v(out)=v(hv) rise=1
meas tran td_0_5 when v(out)=v(hv) fall=1
meas tran up_0_5 find e at=tu_0_5
meas tran dn_0_5 find e at=td_0_5
print up_0_5
print dn_0_5
let up_trip = up_0_5
let dn_trip = dn_0_5
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0095 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.019 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=0
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=1
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0095 $t_6 -0.0095 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_0_6 when v(out)=v(hv) rise=1
meas tran td_0_6 when v(out)=v(hv) fall=1
let in_window = (tu_0_6 ge $t_1g) & (tu_0_6 le $t_2) & (td_0_6 ge $t_3g) & (td_0_6 le $t_4)
if in_window
  echo windowed ramp at common mode 0, code 6
else
  echo whole ramp at common mode 0, code 6: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0095 3e-6 -0.0095 193e-6 0.0095 383e-6 -0.0095 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 383u 0 50n
  if time[length(time) - 1] lt 382.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_0_6 when v(out)=v(hv) rise=1
meas tran td_0_6 when v(out)=v(hv) fall=1
meas tran up_0_6 find e at=tu_0_6
meas tran dn_0_6 find e at=td_0_6
print up_0_6
print dn_0_6
let up_trip = up_0_6
let dn_trip = dn_0_6
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0105 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.021 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=0
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=1
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0105 $t_6 -0.0105 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_0_7 when v(out)=v(hv) rise=1
meas tran td_0_7 when v(out)=v(hv) fall=1
let in_window = (tu_0_7 ge $t_1g) & (tu_0_7 le $t_2) & (td_0_7 ge $t_3g) & (td_0_7 le $t_4)
if in_window
  echo windowed ramp at common mode 0, code 7
else
  echo whole ramp at common mode 0, code 7: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0105 3e-6 -0.0105 213e-6 0.0105 423e-6 -0.0105 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 423u 0 50n
  if time[length(time) - 1] lt 422.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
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
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n 143u 0 50n
if time[length(time) - 1] lt 142.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
let e = v(cm) - v(ninn)
meas tran tu_1_0 when v(out)=v(hv) rise=1
meas tran td_1_0 when v(out)=v(hv) fall=1
meas tran up_1_0 find e at=tu_1_0
meas tran dn_1_0 find e at=td_1_0
print up_1_0
print dn_1_0
let up_trip = up_1_0
let dn_trip = dn_1_0
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0045 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.009 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=1
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=0
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0045 $t_6 -0.0045 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_1_1 when v(out)=v(hv) rise=1
meas tran td_1_1 when v(out)=v(hv) fall=1
let in_window = (tu_1_1 ge $t_1g) & (tu_1_1 le $t_2) & (td_1_1 ge $t_3g) & (td_1_1 le $t_4)
if in_window
  echo windowed ramp at common mode 1, code 1
else
  echo whole ramp at common mode 1, code 1: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0045 3e-6 -0.0045 93e-6 0.0045 183e-6 -0.0045 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 183u 0 50n
  if time[length(time) - 1] lt 182.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_1_1 when v(out)=v(hv) rise=1
meas tran td_1_1 when v(out)=v(hv) fall=1
meas tran up_1_1 find e at=tu_1_1
meas tran dn_1_1 find e at=td_1_1
print up_1_1
print dn_1_1
let up_trip = up_1_1
let dn_trip = dn_1_1
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0055 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.011 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=1
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=0
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0055 $t_6 -0.0055 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_1_2 when v(out)=v(hv) rise=1
meas tran td_1_2 when v(out)=v(hv) fall=1
let in_window = (tu_1_2 ge $t_1g) & (tu_1_2 le $t_2) & (td_1_2 ge $t_3g) & (td_1_2 le $t_4)
if in_window
  echo windowed ramp at common mode 1, code 2
else
  echo whole ramp at common mode 1, code 2: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0055 3e-6 -0.0055 113e-6 0.0055 223e-6 -0.0055 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 223u 0 50n
  if time[length(time) - 1] lt 222.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_1_2 when v(out)=v(hv) rise=1
meas tran td_1_2 when v(out)=v(hv) fall=1
meas tran up_1_2 find e at=tu_1_2
meas tran dn_1_2 find e at=td_1_2
print up_1_2
print dn_1_2
let up_trip = up_1_2
let dn_trip = dn_1_2
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0065 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.013 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=1
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=0
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0065 $t_6 -0.0065 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_1_3 when v(out)=v(hv) rise=1
meas tran td_1_3 when v(out)=v(hv) fall=1
let in_window = (tu_1_3 ge $t_1g) & (tu_1_3 le $t_2) & (td_1_3 ge $t_3g) & (td_1_3 le $t_4)
if in_window
  echo windowed ramp at common mode 1, code 3
else
  echo whole ramp at common mode 1, code 3: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0065 3e-6 -0.0065 133e-6 0.0065 263e-6 -0.0065 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 263u 0 50n
  if time[length(time) - 1] lt 262.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_1_3 when v(out)=v(hv) rise=1
meas tran td_1_3 when v(out)=v(hv) fall=1
meas tran up_1_3 find e at=tu_1_3
meas tran dn_1_3 find e at=td_1_3
print up_1_3
print dn_1_3
let up_trip = up_1_3
let dn_trip = dn_1_3
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0075 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.015 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=1
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=1
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0075 $t_6 -0.0075 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_1_4 when v(out)=v(hv) rise=1
meas tran td_1_4 when v(out)=v(hv) fall=1
let in_window = (tu_1_4 ge $t_1g) & (tu_1_4 le $t_2) & (td_1_4 ge $t_3g) & (td_1_4 le $t_4)
if in_window
  echo windowed ramp at common mode 1, code 4
else
  echo whole ramp at common mode 1, code 4: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0075 3e-6 -0.0075 153e-6 0.0075 303e-6 -0.0075 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 303u 0 50n
  if time[length(time) - 1] lt 302.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_1_4 when v(out)=v(hv) rise=1
meas tran td_1_4 when v(out)=v(hv) fall=1
meas tran up_1_4 find e at=tu_1_4
meas tran dn_1_4 find e at=td_1_4
print up_1_4
print dn_1_4
let up_trip = up_1_4
let dn_trip = dn_1_4
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0085 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.017 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=1
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=1
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0085 $t_6 -0.0085 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_1_5 when v(out)=v(hv) rise=1
meas tran td_1_5 when v(out)=v(hv) fall=1
let in_window = (tu_1_5 ge $t_1g) & (tu_1_5 le $t_2) & (td_1_5 ge $t_3g) & (td_1_5 le $t_4)
if in_window
  echo windowed ramp at common mode 1, code 5
else
  echo whole ramp at common mode 1, code 5: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0085 3e-6 -0.0085 173e-6 0.0085 343e-6 -0.0085 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 343u 0 50n
  if time[length(time) - 1] lt 342.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_1_5 when v(out)=v(hv) rise=1
meas tran td_1_5 when v(out)=v(hv) fall=1
meas tran up_1_5 find e at=tu_1_5
meas tran dn_1_5 find e at=td_1_5
print up_1_5
print dn_1_5
let up_trip = up_1_5
let dn_trip = dn_1_5
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0095 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.019 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=1
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=1
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0095 $t_6 -0.0095 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_1_6 when v(out)=v(hv) rise=1
meas tran td_1_6 when v(out)=v(hv) fall=1
let in_window = (tu_1_6 ge $t_1g) & (tu_1_6 le $t_2) & (td_1_6 ge $t_3g) & (td_1_6 le $t_4)
if in_window
  echo windowed ramp at common mode 1, code 6
else
  echo whole ramp at common mode 1, code 6: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0095 3e-6 -0.0095 193e-6 0.0095 383e-6 -0.0095 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 383u 0 50n
  if time[length(time) - 1] lt 382.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_1_6 when v(out)=v(hv) rise=1
meas tran td_1_6 when v(out)=v(hv) fall=1
meas tran up_1_6 find e at=tu_1_6
meas tran dn_1_6 find e at=td_1_6
print up_1_6
print dn_1_6
let up_trip = up_1_6
let dn_trip = dn_1_6
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0105 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.021 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=1
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=1
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0105 $t_6 -0.0105 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_1_7 when v(out)=v(hv) rise=1
meas tran td_1_7 when v(out)=v(hv) fall=1
let in_window = (tu_1_7 ge $t_1g) & (tu_1_7 le $t_2) & (td_1_7 ge $t_3g) & (td_1_7 le $t_4)
if in_window
  echo windowed ramp at common mode 1, code 7
else
  echo whole ramp at common mode 1, code 7: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0105 3e-6 -0.0105 213e-6 0.0105 423e-6 -0.0105 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 423u 0 50n
  if time[length(time) - 1] lt 422.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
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
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n 143u 0 50n
if time[length(time) - 1] lt 142.999e-6
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
let e = v(cm) - v(ninn)
meas tran tu_2_0 when v(out)=v(hv) rise=1
meas tran td_2_0 when v(out)=v(hv) fall=1
meas tran up_2_0 find e at=tu_2_0
meas tran dn_2_0 find e at=td_2_0
print up_2_0
print dn_2_0
let up_trip = up_2_0
let dn_trip = dn_2_0
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0045 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.009 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=2
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=0
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0045 $t_6 -0.0045 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_2_1 when v(out)=v(hv) rise=1
meas tran td_2_1 when v(out)=v(hv) fall=1
let in_window = (tu_2_1 ge $t_1g) & (tu_2_1 le $t_2) & (td_2_1 ge $t_3g) & (td_2_1 le $t_4)
if in_window
  echo windowed ramp at common mode 2, code 1
else
  echo whole ramp at common mode 2, code 1: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0045 3e-6 -0.0045 93e-6 0.0045 183e-6 -0.0045 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 183u 0 50n
  if time[length(time) - 1] lt 182.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_2_1 when v(out)=v(hv) rise=1
meas tran td_2_1 when v(out)=v(hv) fall=1
meas tran up_2_1 find e at=tu_2_1
meas tran dn_2_1 find e at=td_2_1
print up_2_1
print dn_2_1
let up_trip = up_2_1
let dn_trip = dn_2_1
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0055 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.011 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=2
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=0
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0055 $t_6 -0.0055 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_2_2 when v(out)=v(hv) rise=1
meas tran td_2_2 when v(out)=v(hv) fall=1
let in_window = (tu_2_2 ge $t_1g) & (tu_2_2 le $t_2) & (td_2_2 ge $t_3g) & (td_2_2 le $t_4)
if in_window
  echo windowed ramp at common mode 2, code 2
else
  echo whole ramp at common mode 2, code 2: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0055 3e-6 -0.0055 113e-6 0.0055 223e-6 -0.0055 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 223u 0 50n
  if time[length(time) - 1] lt 222.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_2_2 when v(out)=v(hv) rise=1
meas tran td_2_2 when v(out)=v(hv) fall=1
meas tran up_2_2 find e at=tu_2_2
meas tran dn_2_2 find e at=td_2_2
print up_2_2
print dn_2_2
let up_trip = up_2_2
let dn_trip = dn_2_2
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0065 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.013 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=2
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=0
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0065 $t_6 -0.0065 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_2_3 when v(out)=v(hv) rise=1
meas tran td_2_3 when v(out)=v(hv) fall=1
let in_window = (tu_2_3 ge $t_1g) & (tu_2_3 le $t_2) & (td_2_3 ge $t_3g) & (td_2_3 le $t_4)
if in_window
  echo windowed ramp at common mode 2, code 3
else
  echo whole ramp at common mode 2, code 3: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0065 3e-6 -0.0065 133e-6 0.0065 263e-6 -0.0065 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 263u 0 50n
  if time[length(time) - 1] lt 262.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_2_3 when v(out)=v(hv) rise=1
meas tran td_2_3 when v(out)=v(hv) fall=1
meas tran up_2_3 find e at=tu_2_3
meas tran dn_2_3 find e at=td_2_3
print up_2_3
print dn_2_3
let up_trip = up_2_3
let dn_trip = dn_2_3
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0075 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.015 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=2
alter vh0 dc=0
alter vh1 dc=0
alter vh2 dc=1
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0075 $t_6 -0.0075 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_2_4 when v(out)=v(hv) rise=1
meas tran td_2_4 when v(out)=v(hv) fall=1
let in_window = (tu_2_4 ge $t_1g) & (tu_2_4 le $t_2) & (td_2_4 ge $t_3g) & (td_2_4 le $t_4)
if in_window
  echo windowed ramp at common mode 2, code 4
else
  echo whole ramp at common mode 2, code 4: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0075 3e-6 -0.0075 153e-6 0.0075 303e-6 -0.0075 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 303u 0 50n
  if time[length(time) - 1] lt 302.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_2_4 when v(out)=v(hv) rise=1
meas tran td_2_4 when v(out)=v(hv) fall=1
meas tran up_2_4 find e at=tu_2_4
meas tran dn_2_4 find e at=td_2_4
print up_2_4
print dn_2_4
let up_trip = up_2_4
let dn_trip = dn_2_4
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0085 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.017 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=2
alter vh0 dc=1
alter vh1 dc=0
alter vh2 dc=1
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0085 $t_6 -0.0085 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_2_5 when v(out)=v(hv) rise=1
meas tran td_2_5 when v(out)=v(hv) fall=1
let in_window = (tu_2_5 ge $t_1g) & (tu_2_5 le $t_2) & (td_2_5 ge $t_3g) & (td_2_5 le $t_4)
if in_window
  echo windowed ramp at common mode 2, code 5
else
  echo whole ramp at common mode 2, code 5: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0085 3e-6 -0.0085 173e-6 0.0085 343e-6 -0.0085 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 343u 0 50n
  if time[length(time) - 1] lt 342.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_2_5 when v(out)=v(hv) rise=1
meas tran td_2_5 when v(out)=v(hv) fall=1
meas tran up_2_5 find e at=tu_2_5
meas tran dn_2_5 find e at=td_2_5
print up_2_5
print dn_2_5
let up_trip = up_2_5
let dn_trip = dn_2_5
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0095 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.019 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=2
alter vh0 dc=0
alter vh1 dc=1
alter vh2 dc=1
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0095 $t_6 -0.0095 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_2_6 when v(out)=v(hv) rise=1
meas tran td_2_6 when v(out)=v(hv) fall=1
let in_window = (tu_2_6 ge $t_1g) & (tu_2_6 le $t_2) & (td_2_6 ge $t_3g) & (td_2_6 le $t_4)
if in_window
  echo windowed ramp at common mode 2, code 6
else
  echo whole ramp at common mode 2, code 6: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0095 3e-6 -0.0095 193e-6 0.0095 383e-6 -0.0095 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 383u 0 50n
  if time[length(time) - 1] lt 382.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
end
let e = v(cm) - v(ninn)
meas tran tu_2_6 when v(out)=v(hv) rise=1
meas tran td_2_6 when v(out)=v(hv) fall=1
meas tran up_2_6 find e at=tu_2_6
meas tran dn_2_6 find e at=td_2_6
print up_2_6
print dn_2_6
let up_trip = up_2_6
let dn_trip = dn_2_6
let up_x = up_trip + 0.001
set up_x = "$&up_x"
let dn_x = dn_trip - 0.001
set dn_x = "$&dn_x"
let e_0 = dn_x - 0.001
set e_0 = "$&e_0"
let e_1 = up_x - 0.0005
set e_1 = "$&e_1"
let e_2 = up_x + 0.0005
set e_2 = "$&e_2"
let e_3 = dn_x + 0.0005
set e_3 = "$&e_3"
let e_4 = dn_x - 0.0005
set e_4 = "$&e_4"
let t_1 = 3e-6 + (e_1 - e_0) / 1000
set t_1 = "$&t_1"
let t_2 = t_1 + 1e-05
set t_2 = "$&t_2"
let t_3 = t_2 + (e_2 - e_3) / 1000
set t_3 = "$&t_3"
let t_4 = t_3 + 1e-05
set t_4 = "$&t_4"
let t_5 = t_4 + (0.0105 - e_4) / 1000
set t_5 = "$&t_5"
let t_6 = t_5 + 0.021 / 1000
set t_6 = "$&t_6"
let t_1g = t_1 + 2.5e-06
set t_1g = "$&t_1g"
let t_3g = t_3 + 2.5e-06
set t_3g = "$&t_3g"
let t_6s = t_6 - 1e-9
set t_6s = "$&t_6s"
destroy all
delete all
alter vsel dc=2
alter vh0 dc=1
alter vh1 dc=1
alter vh2 dc=1
alter @ve[pwl] = [ 0 $e_0 3e-6 $e_0 $t_1 $e_1 $t_2 $e_2 $t_3 $e_3 $t_4 $e_4 $t_5 0.0105 $t_6 -0.0105 ]
save out hv cm ninn
stop when v(out) > v(hv)
tran 50n $t_6 0 50n
if time[length(time) - 1] lt $t_6s
  delete all
  stop when v(out) < v(hv)
  resume
end
delete all
meas tran tu_2_7 when v(out)=v(hv) rise=1
meas tran td_2_7 when v(out)=v(hv) fall=1
let in_window = (tu_2_7 ge $t_1g) & (tu_2_7 le $t_2) & (td_2_7 ge $t_3g) & (td_2_7 le $t_4)
if in_window
  echo windowed ramp at common mode 2, code 7
else
  echo whole ramp at common mode 2, code 7: a trip fell outside its window
  destroy all
  alter @ve[pwl] = [ 0 -0.0105 3e-6 -0.0105 213e-6 0.0105 423e-6 -0.0105 ]
  save out hv cm ninn
  stop when v(out) > v(hv)
  tran 50n 423u 0 50n
  if time[length(time) - 1] lt 422.999e-6
    delete all
    stop when v(out) < v(hv)
    resume
  end
  delete all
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
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
