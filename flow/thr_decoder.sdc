# Timing constraints of the threshold decoder in the stock OpenROAD flow (flow/config.mk).
# The decoder is static logic with no clock: thr[3:0] comes from a register of the host's
# configuration logic and sel/sel_n drive the threshold string's transmission gates. A virtual
# clock stands for that register's clock, so every thr -> sel/sel_n path is timed against a
# budget and a slack is finite (an unconstrained path would report INF, which logic_flow fails).
current_design thr_decoder

# 100 MHz host register clock; no port carries it (virtual).
set period 10.0
create_clock -name vclk -period $period

# Inputs: 20 % of the period for the host register's latest clock-to-out and its wire to the
# pins, 5 % for its earliest; driven by a two-times buffer of the same library.
set_input_delay -clock vclk -max [expr {0.2 * $period}] [all_inputs]
set_input_delay -clock vclk -min [expr {0.05 * $period}] [all_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Outputs: 20 % of the period kept for the tap switches to turn over before the next edge; no
# hold requirement outside (the taps take any width).
set_output_delay -clock vclk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock vclk -min 0.0 [all_outputs]
# Load of each sel/sel_n: one gate of a tap's transmission gate (lvt, W = 1 um, L = 0.5 um,
# about 5 fF of gate and overlap, design/thr_string.spice) and about 5 fF of wire to the string.
set_load 0.010 [all_outputs]

# 5 % derate, early and late, on cell and net delays.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
