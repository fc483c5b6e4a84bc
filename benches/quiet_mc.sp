* quiet_mc: the whole EUCLOS chain under mismatch (one sample a run; the row draws 30), threshold
* code 0. First 3 us with no input at hysteresis code 4: SD must stay low (sd_high_ns = 0), and
* margin_mv is how far filt rests above the selected tap. Then the release cases: a burst at 1.5
* times the typical code-0 assert level sets SD and is removed; SD must clear. Once at hysteresis
* code 4, then (the pins switched while idle) at code 7, where the loop is widest (stuck_c4_ns,
* stuck_c7_ns: time SD is still high from 250 ns after the burst's end, over 400 ns after the code-4
* burst and 100 ns after the code-7 burst, where the run ends; bursts_set: bursts that set SD).
.include ../design/euclos.spice
.param vdd=1.8
.param mc_mm_switch=1
.param a_c0_mv=39.34
.param emf_per_pin=1.0401
.param amp={1.5*a_c0_mv*1e-3*emf_per_pin}
* tb: start of the first burst. The quiet run puts it past its end.
.param tb=1
.param t1={tb} t1e={tb+0.3u} t2={tb+1.0u} t2e={tb+1.3u}
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Vthr3 thr3 0 0
* hysteresis code 4 until 0.7 us after the first burst's start, then 7 (logic edges of 1 ns while
* no signal is present)
Vhyst0 hyst0 0 PWL(0 0 {tb+0.7u} 0 {tb+0.701u} {vdd})
Vhyst1 hyst1 0 PWL(0 0 {tb+0.7u} 0 {tb+0.701u} {vdd})
Vhyst2 hyst2 0 {vdd}
Venv env 0 PWL(0 0 {t1} 0 {t1+1n} 1 {t1e} 1 {t1e+1n} 0 {t2} 0 {t2+1n} 1 {t2e} 1 {t2e+1n} 0)
Bp srcp 0 V = 0.9 + 0.5*amp*v(env)*sin(2*pi*500e6*time)
Bn srcn 0 V = 0.9 - 0.5*amp*v(env)*sin(2*pi*500e6*time)
Rsp srcp inp 50
Rsn srcn inn 50
Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2
.control
* quiet: 3 us from the operating point with no input, 10 ns steps
save sd xdut.filt xdut.vthf
tran 10n 3u
let dm = v(xdut.filt) - v(xdut.vthf)
meas tran marg avg dm from=1u to=3u
let margin_mv = marg * 1e3
print margin_mv
wrdata sd_wave.txt v(sd)

* bursts: from the same operating point, written on after the quiet run (t + 3 us)
* Both runs start from the rest state, so the second is the quiet run's continuation, without
* the 3 us of 0.37 ns steps that the sine needs only in the bursts.
* Time step: tstep 0.37 ns sets the largest step (ngspice takes tmax = tstep) at 5.4 points a
* carrier period, not a divisor of it, so that truncation-error control sees the sine and
* refines the step in the bursts. Against a fixed 20 ps step at tt, SD rose and fell within
* 0.1 ns of the same times (docs/failures.md).
alterparam tb=0
reset
* reset drops the save list
save sd
tran 0.37n 1.65u
let t_seq = time + 3u
setscale t_seq
set appendwrite
wrdata sd_wave.txt v(sd)
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
