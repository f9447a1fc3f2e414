# PAVIC sequencer flow configuration

export DESIGN_NAME = pavic_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PAVIC_ROOT)/rtl/pavic_seq.sv
export SDC_FILE = $(PAVIC_FLOW)/pavic_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
# The trial loop leaves ctl and cmp a few picoseconds, so repair aims past zero
export SETUP_SLACK_MARGIN = 0.05

# Register cells
# Only ctl resets to 1. Its set flops (dfstp) are slower from clock to output than reset flops (dfrtp), but
# they need no inverter before D and have a shorter setup time, which shortens the trial loop through cmp.
export DONT_USE_CELLS = sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbb*

# Ports
# The column's own kit buffers follow every output, so the flow adds none, which saves about 0.2 ns.
export DONT_BUFFER_PORTS = 1

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Clock network
# The clock port drives the free-running registers and the two clock gates of the RTL, and no tree is built.
export PRE_CTS_TCL = $(PAVIC_FLOW)/pavic_seq_cts.tcl
