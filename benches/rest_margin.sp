* rest_margin: filt above the code-0 tap with no input, one mismatch sample a run
.include ../design/euclos.spice
.param vdd=1.8
.param mc_mm_switch=1

* The run starts from the operating point, where the power-on hold is already released (tmr at
* vdd with Ct open), so no power-up is simulated. With no input nothing moves after it: the
* window only confirms that the operating point is the settled rest state.
.param tend=60n

Vdd vdd 0 {vdd}
Iref vdd iref 10u

* threshold code 0, hysteresis code 4 (as in release_mc)
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Vthr3 thr3 0 0
Vhyst0 hyst0 0 0
Vhyst1 hyst1 0 0
Vhyst2 hyst2 0 {vdd}

* quiet inputs through 50 ohm a phase
Vsp srcp 0 0.9
Vsn srcn 0 0.9
Rsp srcp inp 50
Rsn srcn inn 50

Xdut vdd 0 inp inn iref thr0 thr1 thr2 thr3 hyst0 hyst1 hyst2 sd euclos
Xload sd 0 0 vdd vdd sdb sky130_fd_sc_hd__inv_2

.tran 0.37n {tend}

.control
save v(xdut.filt) v(xdut.vthf) v(xdut.hold)
run

* margin over two halves of the window
let dm = v(xdut.filt) - v(xdut.vthf)
meas tran first avg dm from=0 to=30n
meas tran second avg dm from=30n to=60n
meas tran hold_max max v(xdut.hold) from=0 to=60n
let margin_mv = second * 1e3
let drift_mv = (second - first) * 1e3
let hold_mv = hold_max * 1e3
print drift_mv hold_mv

* Print the margin only from a settled rest with the hold released, so that a run that is not
* at rest leaves the row without its figure and fails.
if abs(drift_mv) < 0.01
  if hold_mv < 50
    print margin_mv
  else
    echo "rest_margin: the power-on hold is not released at the operating point"
  end
else
  echo "rest_margin: the margin moves over the window, not a settled rest"
end
.endc
.end
