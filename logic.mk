# PAVIC sequencer synthesis, cosimulation build, testbench and flow

BUILD ?= build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
RTL_BUILD := $(BUILD)/rtl
SEQ_LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
SEQ_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: rtl logic flow

rtl: $(RTL_BUILD)/pavic_seq_syn.v $(RTL_BUILD)/pavic_seq_cosim.vvp $(RTL_BUILD)/pavic_seq_syn.spice

# Synthesize to the kit's cells
# Yosys leaves the active-high reset on flops that the kit lacks, so dfflegalize is told which ones exist.
$(RTL_BUILD)/pavic_seq_syn.v: rtl/pavic_seq.sv logic.mk
	@mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/pavic_seq_syn.log -p "\
	    read_liberty -lib $(SEQ_LIBERTY); \
	    read_slang $<; \
	    synth -top pavic_seq -flatten; \
	    dfflegalize -cell \$$_DFF_P_ 01 -cell \$$_DFF_PN0_ 01 -cell \$$_DFF_PN1_ 01 -cell \$$_DFF_NN0_ 01; \
	    opt -purge; \
	    dfflibmap -liberty $(SEQ_LIBERTY) -dont_use *lpflow*; \
	    abc -liberty $(SEQ_LIBERTY) -dont_use *lpflow* -dont_use *probe*; \
	    opt_clean -purge; \
	    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    opt_clean; \
	    check -assert; \
	    tee -o $(RTL_BUILD)/pavic_seq_syn.stat stat -liberty $(SEQ_LIBERTY); \
	    write_verilog -noattr -noexpr $@"

# Compile the cosimulation wrapper on the kit's functional cell models
# Each flop's output moves 1 ps after its clock, so the registers behind a clock gate, whose clock is one
# gate later, sample their inputs from before the edge as they do in silicon (the flow times that hold).
$(RTL_BUILD)/pavic_seq_cosim.vvp: tb/pavic_seq_cosim.sv $(RTL_BUILD)/pavic_seq_syn.v
	iverilog -g2012 -s pavic_seq_cosim -DFUNCTIONAL -DUNIT_DELAY=#0.001 -o $@ $^ \
	    $(SEQ_CELLS)/primitives.v $(SEQ_CELLS)/sky130_fd_sc_hd.v

# Convert the netlist to a SPICE subcircuit of the kit's cells, for the power bench
$(RTL_BUILD)/pavic_seq_syn.spice: $(RTL_BUILD)/pavic_seq_syn.v benches/verilog_to_spice.py
	$(PYTHON) benches/verilog_to_spice.py $< $(SEQ_SPICE) $@

# Run the testbench on the RTL and on the netlist
logic: $(RTL_BUILD)/pavic_seq_syn.v
	bash tb/run_logic.sh $(RTL_BUILD)/pavic_seq_syn.v

# Run the sequencer through the stock OpenROAD flow and print its figures
flow:
	bash flow/run_flow.sh
