* cgm_start: the constant-gm cell's start-up with vdd and iref already steady (second review of
* the plan, case 3). The whole EUCLOS chain at threshold code 0, hysteresis code 4, no input. The
* operating point is solved with the cell held in its zero-current state (.ic on its nodes,
* without uic), then the cell is released at t = 0 and only its start-up circuit can lift it.
* ncgm is the gate of the comparator preamp's tail units, so it tracks the tail current.
* Prints cgm_err_2us_mv and cgm_err_mv: how far ncgm is from its normal operating point 2 us and
* 5 us after the release. A cell left at zero current reads ~0.5 V from it on both.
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
save xdut.ncgm
op
let ncgm_op = v(xdut.ncgm)
set opv = "$&ncgm_op"
tran 2n 5u
meas tran ncgm_2us find v(xdut.ncgm) at=2u
meas tran ncgm_end find v(xdut.ncgm) at=5u
let cgm_err_2us_mv = abs(ncgm_2us - $opv) * 1e3
let cgm_err_mv = abs(ncgm_end - $opv) * 1e3
print cgm_err_2us_mv
print cgm_err_mv
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
