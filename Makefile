# PAVIC build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
export PDK_ROOT PDK

BUILD := build
NETLIST := $(BUILD)/netlist
LEAVES := pavic_rows pavic_platedrv pavic_header pavic_core
LAYOUT := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SCRATCH_HOME := $(abspath $(BUILD)/xschem_home)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout extracted stimuli check-stimuli unit signoff pending test codes device-drive transfer-corners plots clean

all: netlists rtl layout extracted

netlists: $(LEAVES:%=$(NETLIST)/%.spice)

# Netlist one schematic with a scratch HOME, because xschem keeps its own settings there
$(NETLIST)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p $(NETLIST) $(SCRATCH_HOME)/.xschem
	HOME=$(SCRATCH_HOME) xschem -n -q -x --rcfile xschem/xschemrc -o $(NETLIST) $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))

layout: $(DRAWN:%=$(LAYOUT)/%.gds)

# Draw one block in Magic, in a clean folder of its own because Magic reloads any .mag it finds there
$(LAYOUT)/%.gds: layout/%.tcl
	@rm -rf $(LAYOUT)/$* && mkdir -p $(LAYOUT)/$*
	cd $(LAYOUT)/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) $(abspath $@) > $*.log 2>&1 \
	    || { tail -20 $(LAYOUT)/$*/$*.log; exit 1; }
	@test -s $@ || { echo "no layout written for $*"; exit 1; }
	@tail -1 $(LAYOUT)/$*/$*.log

# Extract the header with signoff and merge its identical switch fingers, for the column benches
# whose run time the header's 251 separate fingers would otherwise set
extracted: $(BUILD)/extracted/pavic_header_merged.spice

$(BUILD)/extracted/pavic_header_merged.spice: $(LAYOUT)/pavic_header.gds $(NETLIST)/pavic_header.spice benches/merge_parallel.py
	signoff extract signoff/pavic_header.toml pavic_header
	$(PYTHON) benches/merge_parallel.py $(BUILD)/extracted/pavic_header.spice $@

# Rewrite the committed bench stimuli
stimuli:
	$(PYTHON) benches/stimulus.py

# Check that the committed stimuli are what the generator writes
check-stimuli:
	@rm -rf $(BUILD)/stimuli && mkdir -p $(BUILD)/stimuli
	@cp -r tests/cases $(BUILD)/stimuli/committed
	$(PYTHON) benches/stimulus.py
	@diff -r $(BUILD)/stimuli/committed tests/cases && echo "stimuli: committed files match the generator"

unit:
	$(PYTHON) -m pytest -v tests

# Run every configuration whole, then show what is still open
signoff: all
	@for config in $(CONFIGS); do echo "signoff: $$config"; signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all check-stimuli unit signoff pending

# Drive of one nfet and one pfet at 1.8 V and 27 C, at tt and the two skewed corners
device-drive:
	@for corner in tt sf fs; do signoff sim signoff/pavic.toml device_drive --corner $$corner --at temp=27 | head -1; done

# Run every count at every corner for the datasheet's transfer plot, one corner at a time (about 25 CPU-min)
transfer-corners: all
	@rm -rf $(BUILD)/transfer_corners && mkdir -p $(BUILD)/transfer_corners
	@for corner in tt ss ff sf fs; do \
	    signoff sim signoff/pavic.toml transfer --corner $$corner | head -1; \
	    cp $(BUILD)/signoff/pavic.sim.transfer/spec/transfer/$$corner/post.log $(BUILD)/transfer_corners/$$corner.log || exit 1; \
	done

# Redraw the datasheet's plots (needs matplotlib)
# The mismatch, power-down and power plots read a whole signoff run of signoff/pavic.toml in SIGNOFF_RUN,
# which RUN_LABEL must name, and the transfer plot reads make transfer-corners, which TRANSFER_LABEL names.
SIGNOFF_RUN ?= $(BUILD)/signoff/pavic
plots: all
	@test -n "$(RUN_LABEL)" && test -n "$(TRANSFER_LABEL)" || { echo "plots: give RUN_LABEL and TRANSFER_LABEL"; exit 1; }
	signoff sim signoff/pavic.toml waveform --corner tt
	$(PYTHON) benches/plot.py conversion $(BUILD)/signoff/pavic.sim.waveform/spec/waveform/tt/waveform.dat doc/conversion_tt.png \
	    --label "signoff sim of the waveform bench at tt, commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d), extracted core"
	$(PYTHON) benches/plot.py transfer $(BUILD)/transfer_corners doc/transfer.png --label "$(TRANSFER_LABEL)"
	$(PYTHON) benches/plot.py mismatch $(SIGNOFF_RUN)/spec/values.csv doc/mismatch.png --label "$(RUN_LABEL)"
	$(PYTHON) benches/plot.py powerdown $(SIGNOFF_RUN)/spec/values.csv doc/powerdown.png --label "$(RUN_LABEL)"
	$(PYTHON) benches/plot.py power $(SIGNOFF_RUN)/spec/power/tt/power.dat doc/power.png --label "$(RUN_LABEL)" \
	    --sequencer "i(vsequencer)"
	$(PYTHON) benches/plot_layout.py $(LAYOUT)/pavic_core.gds doc/core_layout.png \
	    --label "make layout at commit $$(git rev-parse --short HEAD)"

# One conversion run at tt, printing its codes
codes: all
	signoff sim signoff/pavic.toml convert --corner tt
	@grep "^measure: count" $(BUILD)/signoff/pavic.sim.convert/spec/convert/tt/post.log

clean:
	rm -rf $(BUILD)

include logic.mk
