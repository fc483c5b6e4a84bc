* powerup: the whole EUCLOS chain from every node at 0 V (uic). vdd and iref ramp up in 1 us,
* 5 us with no input, then the sd_burst burst (threshold code 8, hysteresis code 4).
* It writes the SD waveform; benches/edges.py prints false_sd (SD rises before the burst) and
* t_assert_ns (burst start to SD rise).
.include ../design/euclos.spice
.param vdd=1.8
.param a_c8_mv=84.48
.param emf_per_pin=1.0401
.param amp={1.5*a_c8_mv*1e-3*emf_per_pin}
.param t_on=6u t_off=6.5u
Vdd vdd 0 PWL(0 0 1u {vdd})
Iref vdd iref PWL(0 0 1u 10u)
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
* Time step: up to 10 ns over the ramp and the idle 5 us, where truncation-error control alone
* sets it. From 10 ns before the burst, Vtick puts a breakpoint every 0.37 ns (not a divisor of
* the carrier period), so that no step can jump over the sine, as in powerup_slow. The steps
* that the ticks leave are finer than the 0.37 ns limit that this deck used before: on sd_burst's
* deck at ss_hot, ticks and a 0.12 ns limit both put SD's rise at 104.9 ns after the burst's
* start, and a 0.37 ns limit at 103.5 ns (docs/failures.md).
* The run ends 300 ns into the burst: nothing after SD's rise is read.
Vtick tick 0 PWL(0 0 0.37n 0) r=0 td={t_on-10n}
.tran 0.37n {t_on+0.3u} 0 10n uic
.control
save sd
run
wrdata sd_wave.txt v(sd)
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
