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
Vdd vdd 0 PWL(0 {vdd} 1u {vdd} 1.01u {vdd+dv} 1.6u {vdd+dv} 1.61u {vdd} 3.0u {vdd} 3.01u {vdd+dv} 3.6u {vdd+dv} 3.61u {vdd})
Iref vdd iref 10u
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Vthr3 thr3 0 0
Vhyst0 hyst0 0 0
Vhyst1 hyst1 0 0
Vhyst2 hyst2 0 {vdd}
* the burst: 2.4 us to 4.2 us, over the second pair of steps
* The input common mode is vdd - 0.9 V and steps with vdd, as a resistor-loaded post-amplifier
* output on the same supply would.
Venv env 0 PWL(0 0 2.4u 0 2.401u 1 4.2u 1 4.201u 0)
Bp srcp 0 V = v(vdd) - 0.9 + 0.5*amp*v(env)*sin(2*pi*500e6*time)
Bn srcn 0 V = v(vdd) - 0.9 - 0.5*amp*v(env)*sin(2*pi*500e6*time)
Rsp srcp inp 50
Rsn srcn inn 50
Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2
* Time step: tstep 0.37 ns sets the largest step (ngspice takes tmax = tstep) at 5.4 points a
* carrier period, not a divisor of it, so that truncation-error control sees the sine and
* refines the step in the bursts, and takes long steps between them. Against a fixed 20 ps
* step at tt, SD rose and fell within 0.1 ns of the same times (docs/failures.md).
.tran 0.37n 4.3u
.control
run
wrdata sd_wave.txt v(sd)
.endc
.end
