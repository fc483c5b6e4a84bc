* sd_burst: the whole EUCLOS chain at threshold code 8 and hysteresis code 4. A 500 MHz
* differential burst at 1.5 times the typical assert level of code 8, through 50 ohm per phase
* with 1 ns envelope edges, 0.5 us on then 1 us off; SD loads a sky130_fd_sc_hd__inv_2.
* It writes the SD waveform; benches/edges.py then prints t_assert_ns (burst start to SD rise),
* t_deassert_ns (burst end to SD fall) and edges (SD transitions over the whole run: one rise and
* one fall expected). arms is the pin amplitude (rms of v(inp) - v(inn)) during the burst.
.include ../design/euclos.spice
.param vdd=1.8
* The typical assert level of code 8 at the pins (mV peak differential): the levels run at tt
* named in the README. emf_per_pin: source EMF over pin amplitude, from the same run.
.param a_c8_mv=84.48
.param emf_per_pin=1.0401
.param amp={1.5*a_c8_mv*1e-3*emf_per_pin}
.param t_on=200n t_off=700n
Vdd vdd 0 {vdd}
Iref vdd iref 10u
* threshold code 8 (thr3 high), hysteresis code 4 (hyst2 high)
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Vthr3 thr3 0 {vdd}
Vhyst0 hyst0 0 0
Vhyst1 hyst1 0 0
Vhyst2 hyst2 0 {vdd}
* Differential sine burst: envelope with 1 ns edges, 0.9 V common mode, 50 ohm per phase.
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
.tran 0.37n 1.7u
.meas tran arms rms par('v(inp)-v(inn)') from=400n to=700n
.control
run
wrdata sd_wave.txt v(sd)
* for the datasheet's burst plot (docs/datasheet.py): the replica level, the selected tap and the
* filter output beside SD
wrdata chain_wave.txt v(xdut.zero) v(xdut.vthf) v(xdut.filt) v(sd)
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
