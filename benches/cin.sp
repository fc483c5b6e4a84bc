* cin: input capacitance per phase at 500 MHz, and the sq pole
.include ../design/euclos.spice
.param vdd=1.8
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* threshold code 0
Vthr0 thr0 0 0
Vthr1 thr1 0 0
Vthr2 thr2 0 0
Vthr3 thr3 0 0

* the squarer with its bias, its filter load and the string on zero, as in the top level
Xbias vdd 0 iref nb ncgm vb strbot sq hold nh bias
Vp inp 0 DC 0.9 AC 0.5
Vn inn 0 DC 0.9 AC 0.5 180
Xsq vdd 0 inp inn vb sq zero squarer
Xfilt vdd 0 sq filt nb filt gmc_filter
Xdec vdd 0 thr0 thr1 thr2 thr3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 thr_decoder
Xstr vdd 0 zero strbot vth sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10 seln11 seln12 seln13 seln14 seln15 hold thr_string
Cw_sq sq 0 5f
Cw_zero zero 0 5f

* test current into sq for its pole
Isq 0 sq DC 0 AC 0

.control
ac dec 50 1e5 2e9

* input admittance of one phase: C and parallel R
let yin = -i(vp)/v(inp)
let cin = imag(yin)/(2*pi*frequency)*1e12
let rin = 1/real(yin)
meas ac cin_pf find cin at=500e6
meas ac rin_ohm find rin at=500e6

* sq pole: the impedance at sq with the inputs at rest
alter vp acmag=0
alter vn acmag=0
alter isq acmag=1
ac dec 50 1e5 2e9
let zsq = mag(v(sq))*1e-3
meas ac rsq_kohm find zsq at=1e5
let zrel = zsq/rsq_kohm
let mhz = frequency*1e-6
meas ac sq_pole_mhz find mhz when zrel=0.7071
shell $ROOT/build/venv/bin/python -m euclos_model.cpu
.endc
.end
