* supply_step: the whole EUCLOS chain at threshold code 0, hysteresis code 4, with 100 mV supply
* steps in 10 ns, both ways, kept inside 1.62-1.98 V (down first where the corner's supply allows,
* else up first), the input common mode following vdd. First with no input (SD must not rise:
* false_sd), then with a burst at 1.5 times the typical code-0 assert level (SD must not fall
* while the burst lasts: lost_sd).
.include ../design/euclos.spice
.param vdd=1.8
.param dv={vdd-0.1 >= 1.62 ? -0.1 : 0.1}
.param a_c0_mv=39.34
.param emf_per_pin=1.0401
.param amp={1.5*a_c0_mv*1e-3*emf_per_pin}
* tq: the first pair of steps, with no input; tb: the burst, with the second pair 0.6 us and
* 1.2 us into it. Each run moves the other's past its end.
.param tq=1u tb=10
Vdd vdd_b 0 PWL(0 {vdd} {tb+0.6u} {vdd} {tb+0.61u} {vdd+dv} {tb+1.2u} {vdd+dv} {tb+1.21u} {vdd})
Vstep vdd vdd_b PWL(0 0 {tq} 0 {tq+10n} {dv} {tq+0.6u} {dv} {tq+0.61u} 0)
Iref vdd iref 10u
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Vthr3 thr3 0 0
Vhyst0 hyst0 0 0
Vhyst1 hyst1 0 0
Vhyst2 hyst2 0 {vdd}
* The input common mode is vdd - 0.9 V and steps with vdd, as a resistor-loaded post-amplifier
* output on the same supply would.
Venv env 0 PWL(0 0 {tb} 0 {tb+1n} 1 {tb+1.8u} 1 {tb+1.801u} 0)
Bp srcp 0 V = v(vdd) - 0.9 + 0.5*amp*v(env)*sin(2*pi*500e6*time)
Bn srcn 0 V = v(vdd) - 0.9 - 0.5*amp*v(env)*sin(2*pi*500e6*time)
Rsp srcp inp 50
Rsn srcn inn 50
Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2
.control
* no input: 2.4 us from the operating point, steps at 1 us and 1.6 us, up to 5 ns a step
save sd
tran 5n 2.4u
wrdata sd_wave.txt v(sd)

* the burst from 2.4 us, started from the operating point and written on after the quiet run.
* The quiet run's last step is 0.8 us before the burst, so both start from the rest state.
* Time step: tstep 0.37 ns sets the largest step (ngspice takes tmax = tstep) at 5.4 points a
* carrier period, not a divisor of it, so that truncation-error control sees the sine and
* refines the step in the burst. Against a fixed 20 ps step at tt, SD rose and fell within
* 0.1 ns of the same times (docs/failures.md).
alterparam tq=10
alterparam tb=0
reset
* reset drops the save list
save sd
tran 0.37n 1.9u
let t_seq = time + 2.4u
setscale t_seq
set appendwrite
wrdata sd_wave.txt v(sd)
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
