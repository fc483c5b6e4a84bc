# Synthesis of the threshold decoder rtl/thr_decoder.sv to sky130_fd_sc_hd cells.
# Run from the repository root (Makefile target build/rtl/thr_decoder.v):
#   TMPDIR=/tmp TERM=xterm yosys -c rtl/synth.tcl
# Liberty: the kit's tt corner (tt_025C_1v80). Each sel/sel_n output drives one
# transmission-gate gate (~5 fF) plus ~5 fF of wire, which a _1 cell drives in well
# under 1 ns, so abc's own choice of cells is kept and no buffers are inserted.
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/rtl
read_liberty -lib $lib
read_slang rtl/thr_decoder.sv
synth -top thr_decoder -flatten
abc -liberty $lib
setundef -zero
opt_clean -purge
check -assert
tee -o build/rtl/thr_decoder.stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec build/rtl/thr_decoder.v
