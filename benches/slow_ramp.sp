* slow_ramp: the whole EUCLOS chain on a slow amplitude ramp (design review D9: vth is a
* high-impedance node beside the switching comparator, so kickback could make SD chatter on a slow
* crossing). A 500 MHz differential signal through 50 ohm per phase, SD loading a
* sky130_fd_sc_hd__inv_2, the comparator extracted as in every chain bench. The amplitude starts
* at 0.94 of the code's assert level, ramps slowly up to 1.04 of it (through the assert level),
* then slowly down to 0.93 (through the deassert level). A sound chain gives one rise and one fall.
* Parameters (signoff sim --at): thr, hyst: the codes; a_mv: the code's assert level at this
* corner at hysteresis code 4 (levels bench, spec run), pin amplitude in mV peak differential; the
* ramp's fractions are of a_mv, so one ramp serves every corner. The hysteresis codes 0-2 put the
* assert level at 0.97-0.99 of a_mv and the deassert level at 0.96-0.99 at threshold code 8. At
* codes 0-3 the loop is a larger part of a smaller drop (design review L2: ~0.26 dB a hysteresis
* code at code 0), so the ramp runs from 0.78 up to 1.02 and down to 0.65 of a_mv: the assert
* level near 0.85-0.95, the deassert level near 0.77-0.89.
* Rate: tau of the filter is 38 ns at ss_hot (its slowest corner, gmc_filter). At code 8 the drop
* at assert is ~88 mV, so the filter's output moves by 2 x 88 mV x 0.10 = 18 mV over the 8.8 us up
* ramp: ~2 mV/us, a lag tau x rate ~0.08 mV (a twenty-fifth of one 2 mV hysteresis step), and
* ~1 us (26 tau) to cross one step. The down ramp is as slow (0.11 over 9.6 us). At code 0 the
* drop is ~19 mV and the filter moves ~1.0 mV/us up and ~1.4 mV/us down.
* It writes SD and the pin amplitude (apin, mV peak differential: the envelope times the source's
* EMF, times the pin-over-EMF rms ratio measured over the ramps); benches/ramp_levels.py prints the
* edges and the amplitude at SD's rise and fall. ramp_nodes.txt holds vth, filt and zero.
.include ../design/euclos.spice
.param vdd=1.8
.param thr=8 hyst=0
.param a_mv=84.42
* source EMF over pin amplitude at tt (levels run, as in sd_burst); measured again in each run
.param emf_per_pin=1.0401
.param f0={thr < 4 ? 0.78 : 0.94} f1={thr < 4 ? 1.02 : 1.04} f2={thr < 4 ? 0.65 : 0.93}
.param t_start=150n t_hold=700n t_up=8.8u t_dn=9.6u
.param t_end={t_hold+t_up+t_dn}
Vdd vdd 0 {vdd}
Iref vdd iref 10u
* code pins from thr and hyst (bit k = floor(code/2^k) mod 2)
Vthr0 thr0 0 {vdd*(thr-2*floor(thr/2))}
Vthr1 thr1 0 {vdd*(floor(thr/2)-2*floor(thr/4))}
Vthr2 thr2 0 {vdd*(floor(thr/4)-2*floor(thr/8))}
Vthr3 thr3 0 {vdd*floor(thr/8)}
Vhyst0 hyst0 0 {vdd*(hyst-2*floor(hyst/2))}
Vhyst1 hyst1 0 {vdd*(floor(hyst/2)-2*floor(hyst/4))}
Vhyst2 hyst2 0 {vdd*floor(hyst/4)}
* Envelope in fractions of a_mv: up to f0 in t_start (soft, so that zero's step at a burst edge,
* design review L1, is small), held until t_hold (filter and zero settled), then the two ramps.
Venv env 0 PWL(0 0 {t_start} {f0} {t_hold} {f0} {t_hold+t_up} {f1} {t_end} {f2})
* EMF amplitude in mV peak differential (as a voltage, for the record)
Bemf emf 0 V = a_mv*emf_per_pin*v(env)
Bp srcp 0 V = 0.9 + 0.5e-3*v(emf)*sin(2*pi*500e6*time)
Bn srcn 0 V = 0.9 - 0.5e-3*v(emf)*sin(2*pi*500e6*time)
Rsp srcp inp 50
Rsn srcn inn 50
Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2
* Time step as in sd_burst: tstep 0.37 ns (5.4 points a carrier period, not a divisor of it).
.tran 0.37n {t_end}
* the ramps' start, for the control block's window
Vmark tmark 0 {t_hold}
.control
run
* pin over EMF: rms of both on the same time points, over the ramps
let t0 = v(tmark)[0]
let din = v(inp) - v(inn)
let demf = v(srcp) - v(srcn)
meas tran prms rms din from=$&t0
meas tran erms rms demf from=$&t0
let pin_per_emf = prms / erms
print pin_per_emf
* the codes as applied, for the record
let thr_code = (v(thr0)[0] + 2*v(thr1)[0] + 4*v(thr2)[0] + 8*v(thr3)[0]) / v(vdd)[0]
let hyst_code = (v(hyst0)[0] + 2*v(hyst1)[0] + 4*v(hyst2)[0]) / v(vdd)[0]
print thr_code hyst_code
let apin = v(emf) * pin_per_emf
wrdata ramp_wave.txt v(sd) apin
* the comparator's inputs and the string's top, for reading a crossing (not used by the post)
wrdata ramp_nodes.txt v(xdut.vthf) v(xdut.filt) v(xdut.zero)
.endc
.end
