* quiet_mc: the whole EUCLOS chain under mismatch (one sample a run; the row draws 30), threshold
* code 0. First 3 us with no input at hysteresis code 4: SD must stay low (sd_high_ns = 0), and
* margin_mv is how far filt rests above the selected tap. Then the release cases: a burst at 1.5
* times the typical code-0 assert level sets SD and is removed; SD must clear. Once at hysteresis
* code 4, then (the pins switched while idle) at code 7, where the loop is widest (stuck_c4_ns,
* stuck_c7_ns: time SD is still high from 250 ns after the burst's end; bursts_set: bursts that set SD).
.include ../design/euclos.spice
.param vdd=1.8
.param mc_mm_switch=1
.param a_c0_mv=39.34
.param emf_per_pin=1.0401
.param amp={1.5*a_c0_mv*1e-3*emf_per_pin}
.param t1=3.0u t1e=3.3u t2=4.0u t2e=4.3u tend=5.0u
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Vthr3 thr3 0 0
* hysteresis code 4 until 3.7 us, then 7 (logic edges of 1 ns while no signal is present)
Vhyst0 hyst0 0 PWL(0 0 3.7u 0 3.701u {vdd})
Vhyst1 hyst1 0 PWL(0 0 3.7u 0 3.701u {vdd})
Vhyst2 hyst2 0 {vdd}
Venv env 0 PWL(0 0 {t1} 0 {t1+1n} 1 {t1e} 1 {t1e+1n} 0 {t2} 0 {t2+1n} 1 {t2e} 1 {t2e+1n} 0)
Bp srcp 0 V = 0.9 + 0.5*amp*v(env)*sin(2*pi*500e6*time)
Bn srcn 0 V = 0.9 - 0.5*amp*v(env)*sin(2*pi*500e6*time)
Rsp srcp inp 50
Rsn srcn inn 50
Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2
* Time step: tstep 0.37 ns sets the largest step (ngspice takes tmax = tstep) at 5.4 points a
* carrier period, not a divisor of it, so that truncation-error control sees the sine and
* refines the step in the bursts, and takes long steps between them. Against a fixed 20 ps
* step at tt, SD rose and fell within 0.1 ns of the same times (docs/failures.md).
.tran 0.37n 5.0u
.control
run
let dm = v(xdut.filt) - v(xdut.vthf)
meas tran marg avg dm from=1u to=3u
let margin_mv = marg * 1e3
print margin_mv
wrdata sd_wave.txt v(sd)
.endc
.end
