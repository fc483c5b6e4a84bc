* powerup_slow: the whole EUCLOS chain from every node at 0 V (uic); vdd and iref ramp up in 50 us,
* 5 us with no input, then the sd_burst burst (threshold code 8, hysteresis code 4).
* It writes the SD waveform; benches/edges.py prints false_sd (SD rises before the burst) and
* t_assert_ns (burst start to SD rise).
.include ../design/euclos.spice
.param vdd=1.8
.param a_c8_mv=84.48
.param emf_per_pin=1.0401
.param amp={1.5*a_c8_mv*1e-3*emf_per_pin}
.param t_ramp=50u
.param t_on=55u t_off=55.5u
Vdd vdd 0 PWL(0 0 {t_ramp} {vdd})
Iref vdd iref PWL(0 0 {t_ramp} 10u)
* code pins follow the supply, as logic driven from the same rail would
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Ethr3 thr3 0 vdd 0 1
Vhyst0 hyst0 0 0
Vhyst1 hyst1 0 0
Ehyst2 hyst2 0 vdd 0 1
Venv env 0 PWL(0 0 {t_on} 0 {t_on+1n} 1 {t_off} 1 {t_off+1n} 0)
Bp srcp 0 V = 0.9*v(vdd)/{vdd} + 0.5*amp*v(env)*sin(2*pi*500e6*time)
Bn srcn 0 V = 0.9*v(vdd)/{vdd} - 0.5*amp*v(env)*sin(2*pi*500e6*time)
Rsp srcp inp 50
Rsn srcn inn 50
Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2
* Time step: up to 50 ns on the ramp, where nothing moves faster than the supply. From 10 ns
* before the burst, Vtick puts a breakpoint every 0.37 ns (not a divisor of the carrier period),
* so that no step can jump over the sine; with a 10 ns limit alone truncation-error control
* stepped across whole periods and the burst never set SD at ss_hot. Against a 0.37 ns limit
* over the whole run, SD rose within 0.15 ns of the same time at tt and ss_hot (docs/failures.md).
* The run ends 300 ns into the burst: nothing after SD's rise is read.
Vtick tick 0 PWL(0 0 0.37n 0) r=0 td={t_on-10n}
.tran 0.37n {t_on+0.3u} 0 50n uic
.control
save sd
run
wrdata sd_wave.txt v(sd)
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
