* cm_step: input common-mode steps through the whole EUCLOS chain, no signal
.include ../design/euclos.spice
.param vdd=1.8
.param vcm=0.9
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

* common mode: +20 mV in 10 ns at 1 us, -20 mV in 10 ns at 3 us, +10 mV in 1 ns at 5 us
Vcm src 0 PWL(0 {vcm} 1u {vcm} 1.01u {vcm+0.02} 3u {vcm+0.02} 3.01u {vcm} 5u {vcm} 5.001u {vcm+0.01})
Rsp src inp 50
Rsn src inn 50
Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2

* Time step: up to 5 ns. There is no carrier here, and the steps' edges are breakpoints of the
* PWL source, so truncation-error control follows the chain's response to them.
.tran 0.5n 7u 0 5n
.control
save sd xdut.filt xdut.vthf
run

* filt above the buffered code-0 tap: at rest, and its lowest over the steps
let margin = (v(xdut.filt) - v(xdut.vthf)) * 1e3
meas tran margin_rest_mv avg margin from=0.5u to=1u
meas tran margin_low_mv min margin from=1u to=7u
wrdata sd_wave.txt v(sd)
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
