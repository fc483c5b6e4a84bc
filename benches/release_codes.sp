* release_codes: SD's release under mismatch at hysteresis codes 7 down to 0, one threshold code
.include ../design/euclos.spice
.param vdd=1.8
.param mc_mm_switch=1

* thr: threshold code (0 to 3); a_mv: its typical assert level at the pins in mV (signoff sim --at;
* the default is code 0's from the levels bench at tt on 5968b0c)
.param thr=0
.param a_mv=39.34
.param emf_per_pin=1.0401
.param amp={1.5*a_mv*1e-3*emf_per_pin}

* Eight segments of 1.25 us, hysteresis code 7 first. Each code is set while the input is idle,
* 300 ns before its burst; its window runs from 250 to 650 ns after the burst's end, as in
* release_mc. The codes fall so that a code that leaves SD set hands on to a narrower loop.
.param seg=1.25u b0=300n b1=600n

Vdd vdd 0 {vdd}
Iref vdd iref 10u

* threshold code from thr (bit k = floor(thr/2^k) mod 2)
Vthr0 thr0 0 {vdd*(thr-2*floor(thr/2))}
Vthr1 thr1 0 {vdd*(floor(thr/2)-2*floor(thr/4))}
Vthr2 thr2 0 {vdd*(floor(thr/4)-2*floor(thr/8))}
Vthr3 thr3 0 {vdd*floor(thr/8)}

* hysteresis code 7 - k in segment k, 1 ns logic edges at the segment boundaries
Vhyst0 hyst0 0 PWL(0 {vdd} {seg} {vdd} {seg+1n} 0 {2*seg} 0 {2*seg+1n} {vdd} {3*seg} {vdd} {3*seg+1n} 0
+ {4*seg} 0 {4*seg+1n} {vdd} {5*seg} {vdd} {5*seg+1n} 0 {6*seg} 0 {6*seg+1n} {vdd} {7*seg} {vdd} {7*seg+1n} 0)
Vhyst1 hyst1 0 PWL(0 {vdd} {2*seg} {vdd} {2*seg+1n} 0 {4*seg} 0 {4*seg+1n} {vdd} {6*seg} {vdd} {6*seg+1n} 0)
Vhyst2 hyst2 0 PWL(0 {vdd} {4*seg} {vdd} {4*seg+1n} 0)

* one burst a segment through 50 ohm a phase, 1 ns envelope edges
Venv env 0 PWL(0 0
+ {b0} 0 {b0+1n} 1 {b1} 1 {b1+1n} 0
+ {seg+b0} 0 {seg+b0+1n} 1 {seg+b1} 1 {seg+b1+1n} 0
+ {2*seg+b0} 0 {2*seg+b0+1n} 1 {2*seg+b1} 1 {2*seg+b1+1n} 0
+ {3*seg+b0} 0 {3*seg+b0+1n} 1 {3*seg+b1} 1 {3*seg+b1+1n} 0
+ {4*seg+b0} 0 {4*seg+b0+1n} 1 {4*seg+b1} 1 {4*seg+b1+1n} 0
+ {5*seg+b0} 0 {5*seg+b0+1n} 1 {5*seg+b1} 1 {5*seg+b1+1n} 0
+ {6*seg+b0} 0 {6*seg+b0+1n} 1 {6*seg+b1} 1 {6*seg+b1+1n} 0
+ {7*seg+b0} 0 {7*seg+b0+1n} 1 {7*seg+b1} 1 {7*seg+b1+1n} 0)
Bp srcp 0 V = 0.9 + 0.5*amp*v(env)*sin(2*pi*500e6*time)
Bn srcn 0 V = 0.9 - 0.5*amp*v(env)*sin(2*pi*500e6*time)
Rsp srcp inp 50
Rsn srcn inn 50

Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2

* tstep 0.37 ns is the largest step, as in sd_burst and quiet_mc
.tran 0.37n 10u

.control
run
let dm = v(xdut.filt) - v(xdut.vthf)
meas tran rest_dm avg dm from=100n to=300n
let margin_mv = rest_dm * 1e3
print margin_mv
wrdata sd_wave.txt v(sd)
.endc
.end
