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
# Two-input gates and inverters only: the decoder is static in every analog bench, but ngspice
# evaluates each of its transistors at every time step of a 500 MHz burst. Four-input gates gave
# 32 cells of 356 transistors; this set gives 48 cells of 216, and cut a whole-chain run by a third.
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow* -dont_use sky130_fd_sc_hd__*_0 \
    -dont_use sky130_fd_sc_hd__*4* -dont_use sky130_fd_sc_hd__*3* \
    -dont_use sky130_fd_sc_hd__*o2* -dont_use sky130_fd_sc_hd__*a2*
setundef -zero
opt_clean -purge
check -assert
tee -o build/rtl/thr_decoder.stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec build/rtl/thr_decoder.v
