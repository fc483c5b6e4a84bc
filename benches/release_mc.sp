* release_mc: SD's release after a code-0 burst under mismatch, hysteresis code 4
.include ../design/euclos.spice
.param vdd=1.8
.param mc_mm_switch=1

* burst level: twice the typical code-0 assert level at the pins (39.34 mV from the levels bench
* at tt on 5968b0c); emf_per_pin is the 50 ohm source's loss from the same run. At 1.5 times it
* a sample whose rest margin was +3.5 sigma (28.5 mV) was never set at ss_hot. The stronger burst
* pulls filt deeper, so the release it tests is the harder one.
.param a_c0_mv=39.34
.param emf_per_pin=1.0401
.param amp={2*a_c0_mv*1e-3*emf_per_pin}

* The run starts from the operating point, which is the rest state (the power-on hold is
* released there), so 100 ns of rest is enough. The window runs from 250 to 350 ns after the
* burst's end: a part that is still set 250 ns after it reads above 0 there, and the run ends.
.param t_on=100n t_off=400n tend=750n

Vdd vdd 0 {vdd}
Iref vdd iref 10u

* threshold code 0, hysteresis code 4
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Vthr3 thr3 0 0
Vhyst0 hyst0 0 0
Vhyst1 hyst1 0 0
Vhyst2 hyst2 0 {vdd}

* burst through 50 ohm a phase, 1 ns envelope edges
Venv env 0 PWL(0 0 {t_on} 0 {t_on+1n} 1 {t_off} 1 {t_off+1n} 0)
Bp srcp 0 V = 0.9 + 0.5*amp*v(env)*sin(2*pi*500e6*time)
Bn srcn 0 V = 0.9 - 0.5*amp*v(env)*sin(2*pi*500e6*time)
Rsp srcp inp 50
Rsn srcn inn 50

Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2

* tstep 0.37 ns is the largest step, as in sd_burst and quiet_mc
.tran 0.37n {tend}

.control
run

* rest margin, and how far filt - vth and zero are from rest at the window's end
let dm = v(xdut.filt) - v(xdut.vthf)
meas tran rest_dm avg dm from=50n to=100n
meas tran end_dm avg dm from=700n to=750n
meas tran rest_zero avg v(xdut.zero) from=50n to=100n
meas tran end_zero avg v(xdut.zero) from=700n to=750n
let margin_mv = rest_dm * 1e3
let end_margin_mv = end_dm * 1e3
let zero_end_mv = (end_zero - rest_zero) * 1e3
print margin_mv end_margin_mv zero_end_mv

wrdata sd_wave.txt v(sd)
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
