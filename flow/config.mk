# cadrung_logic on sky130hd

export DESIGN_NAME = cadrung_logic
export DESIGN_NICKNAME = cadrung_logic
export PLATFORM = sky130hd

# Place the netlist that the transistor benches simulate
# The flow starts from the project's own Yosys netlist, so the routed block holds the same gates.
export VERILOG_FILES = $(CADRUNG_ROOT)/rtl/cadrung_logic.sv
export SYNTH_NETLIST_FILES = $(CADRUNG_ROOT)/build/logic/cadrung_logic.v
export SDC_FILE = $(CADRUNG_ROOT)/flow/cadrung_logic.sdc
export CADRUNG_SDC = $(SDC_FILE)

# Time the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Leave the ports unbuffered
# Every cell the flow adds leaks in power-down, and the ports see only the shifters' inputs and DVDD sources.
export DONT_BUFFER_PORTS = 1

# Floorplan
# The die is set by hand, because a utilisation figure gives a core narrower than one met4 strap pitch.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.35

# Repair after the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CADRUNG_ROOT)/flow/post_cts.tcl

# Pad the tie cell before each legalisation
export PRE_DETAIL_PLACE_TCL = $(CADRUNG_ROOT)/flow/pad_tie.tcl
export PRE_CTS_TCL = $(CADRUNG_ROOT)/flow/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CADRUNG_ROOT)/flow/pad_tie.tcl
export PRE_FILLCELL_TCL = $(CADRUNG_ROOT)/flow/pad_tie.tcl
