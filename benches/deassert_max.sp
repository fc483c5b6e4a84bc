* deassert_max: release after the largest input, whole EUCLOS chain
.include ../design/euclos.spice
.param vdd=1.8
.param a_mv=240
* source EMF over pin amplitude: 14 mV of EMF gave 13.46 mV at the pins (levels at tt, the
* squarer with the 1 kohm Rb)
.param emf_per_pin=1.0401
.param amp={a_mv*1e-3*emf_per_pin}
.param t_on0=0.2u t_off0=0.7u t_code=2.2u t_on15=2.7u t_off15=3.2u t_end=4.2u
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* threshold code 0, then 15 from t_code (the pins switched while idle)
Vthr0 thr0 0 PWL(0 0 {t_code} 0 {t_code+1n} {vdd})
Vthr1 thr1 0 PWL(0 0 {t_code} 0 {t_code+1n} {vdd})
Vthr2 thr2 0 PWL(0 0 {t_code} 0 {t_code+1n} {vdd})
Vthr3 thr3 0 PWL(0 0 {t_code} 0 {t_code+1n} {vdd})

* hysteresis code 4
Vhyst0 hyst0 0 0
Vhyst1 hyst1 0 0
Vhyst2 hyst2 0 {vdd}

* one 500 MHz burst at each code, 1 ns envelope edges, 0.9 V common mode, 50 ohm per phase
Venv env 0 PWL(0 0 {t_on0} 0 {t_on0+1n} 1 {t_off0} 1 {t_off0+1n} 0 {t_on15} 0 {t_on15+1n} 1 {t_off15} 1 {t_off15+1n} 0)
Bp srcp 0 V = 0.9 + 0.5*amp*v(env)*sin(2*pi*500e6*time)
Bn srcn 0 V = 0.9 - 0.5*amp*v(env)*sin(2*pi*500e6*time)
Rsp srcp inp 50
Rsn srcn inn 50
Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2

* tstep 0.37 ns, as in sd_burst, so that the step control resolves the sine in the bursts
.tran 0.37n {t_end}
.meas tran a_pins rms par('v(inp)-v(inn)') from={t_on0+100n} to={t_off0}
.meas tran a_pins_mv param='a_pins*sqrt(2)*1e3'
.meas tran set_c0 when v(sd)={vdd/2} rise=1 from={t_on0} to={t_off0}
.meas tran clear_c0 when v(sd)={vdd/2} fall=1 from={t_off0} to={t_code}
.meas tran set_c15 when v(sd)={vdd/2} rise=1 from={t_on15} to={t_off15}
.meas tran clear_c15 when v(sd)={vdd/2} fall=1 from={t_off15} to={t_end}
.meas tran t_assert_c0_ns param='(set_c0-t_on0)*1e9'
.meas tran t_deassert_c0_ns param='(clear_c0-t_off0)*1e9'
.meas tran t_assert_c15_ns param='(set_c15-t_on15)*1e9'
.meas tran t_deassert_c15_ns param='(clear_c15-t_off15)*1e9'
.meas tran t_deassert_ns param='max(t_deassert_c0_ns, t_deassert_c15_ns)'
.end
