* idd: supply current of the whole EUCLOS chain with the hysteresis DAC at full code (7),
* threshold code 8: idle, then a 500 MHz burst at 1.5 times the typical code-8 assert level.
* Iref draws its 10 uA through Vdd and returns it through the IP to vss, so -i(Vdd) alone holds
* the IP's current and the reference's, each once. Taken from a transient (not .op).
* Prints idd_ua: the larger of the idle and burst averages.
.include ../design/euclos.spice
.param vdd=1.8
.param a_c8_mv=84.48
.param emf_per_pin=1.0401
.param amp={1.5*a_c8_mv*1e-3*emf_per_pin}
.param t_on=600n t_off=1000n
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Vthr3 thr3 0 {vdd}
Vhyst0 hyst0 0 {vdd}
Vhyst1 hyst1 0 {vdd}
Vhyst2 hyst2 0 {vdd}
Venv env 0 PWL(0 0 {t_on} 0 {t_on+1n} 1 {t_off} 1 {t_off+1n} 0)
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
.tran 0.37n 1u
.meas tran i_idle avg i(Vdd) from=300n to=600n
.meas tran i_burst avg i(Vdd) from=800n to=1000n
.meas tran idd_idle_ua param='-i_idle*1e6'
.meas tran idd_burst_ua param='-i_burst*1e6'
.meas tran idd_ua param='max(idd_idle_ua, idd_burst_ua)'

* operating point at rest, threshold code 8 (datasheet and design notes; no row)
.meas tran op_zero_v avg v(xdut.zero) from=300n to=600n
.meas tran op_vth_v avg v(xdut.vth) from=300n to=600n
.meas tran op_vthf_v avg v(xdut.vthf) from=300n to=600n
.meas tran op_filt_v avg v(xdut.filt) from=300n to=600n
.meas tran op_vb_v avg v(xdut.vb) from=300n to=600n
.meas tran op_nb_v avg v(xdut.nb) from=300n to=600n
.meas tran op_ncgm_v avg v(xdut.ncgm) from=300n to=600n
.meas tran op_nh_v avg v(xdut.nh) from=300n to=600n
.meas tran op_cgm_ng_v avg v(xdut.xbias.ng) from=300n to=600n
.meas tran op_cgm_ns_mv avg par('v(xdut.xbias.ns)*1e3') from=300n to=600n
.meas tran op_vr_nvr_v avg v(xdut.xbias.nvr) from=300n to=600n
.meas tran op_vr_vx_v avg v(xdut.xbias.vx) from=300n to=600n
.meas tran op_hold_mv avg par('v(xdut.hold)*1e3') from=300n to=600n
.end
