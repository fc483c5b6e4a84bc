* cgm_start: the constant-gm cell's start-up with vdd and iref already steady (second review of
* the plan, case 3). The whole EUCLOS chain at threshold code 0, hysteresis code 4, no input. The
* operating point is solved with the cell held in its zero-current state (.ic on its nodes,
* without uic), then the cell is released at t = 0 and only its start-up circuit can lift it.
* ncgm is the gate of the comparator preamp's tail units, so it tracks the tail current.
* Prints cgm_err_mv (ncgm after 5 us against its normal operating point) and cgm_start_ns (time
* to come within 5 mV of it); a cell left at zero current fails the second measure.
.include ../design/euclos.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Vthr3 thr3 0 0
Vhyst0 hyst0 0 0
Vhyst1 hyst1 0 0
Vhyst2 hyst2 0 {vdd}
Vin0 sp 0 0.9
Rsp sp inp 50
Rsn sp inn 50
Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2
* zero-current state of the beta multiplier: no gate drive on its nfets, pfet gates at vdd
.ic v(xdut.xbias.ng)=0 v(xdut.xbias.ns)=0 v(xdut.xbias.pg)={vdd} v(xdut.ncgm)=0 v(xdut.xbias.su)=0
.control
op
let ncgm_op = v(xdut.ncgm)
let near = ncgm_op - 5e-3
set nearv = "$&near"
set opv = "$&ncgm_op"
tran 2n 5u
meas tran ncgm_start find v(xdut.ncgm) at=4n
meas tran ncgm_end find v(xdut.ncgm) at=5u
meas tran t_near when v(xdut.ncgm)=$nearv rise=1
let cgm_err_mv = abs(ncgm_end - $opv) * 1e3
let cgm_start_ns = t_near * 1e9
print cgm_err_mv
print cgm_start_ns
.endc
.end
