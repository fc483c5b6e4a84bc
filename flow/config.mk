# The threshold decoder through OpenROAD-flow-scripts' stock flow (sky130hd), run by
# flow/logic_flow.sh: make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow finish.
# It starts from the project's own gate netlist (build/rtl/thr_decoder.v, made by rtl/synth.tcl),
# the one that design/gates_to_spice.py types into SPICE for every chain bench, so that the routed
# gates are the simulated ones; flow/flow_report.py checks that the flow added or resized none.
EUCLOS_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
EUCLOS_ROOT := $(patsubst %/,%,$(dir $(EUCLOS_FLOW)))

export DESIGN_NAME = thr_decoder
export PLATFORM    = sky130hd

# Synthesis skipped: the gate netlist that the chain simulates (ORFS copies it to 1_2_yosys.v).
export SYNTH_NETLIST_FILES = $(EUCLOS_ROOT)/build/rtl/thr_decoder.v
export SDC_FILE            = $(EUCLOS_FLOW)/thr_decoder.sdc

# Slow and fast Liberty, so that the flow times (and would repair) both ends, as sign-off does:
# the kit's nearest views to the IP's 1.62-1.98 V, -40 to 125 C (it has none at 125 C).
SC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# 48 two-input gates (about 300 um2): a 60 x 60 um die gives the 36 pins room on its edges and
# holds one VDD and one VSS strap of the kit's met4/met5 grid (27 um pitch).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# The tap switches are driven straight from the decoder's cells in every bench: a port buffer
# would route a different netlist from the simulated one. The ports' loads are 10 fF (SDC).
export DONT_BUFFER_PORTS = 1

# Worst slack at each corner, setup and hold, from the flow's last session (after extraction).
export POST_FINAL_REPORT_TCL = $(EUCLOS_FLOW)/corner_slack.tcl
