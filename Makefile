# Burst driver build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
BUILD := build
SEQUENCER := $(BUILD)/sequencer
SEQUENCER_RTL := rtl/burst_cells.sv rtl/burst_sequencer.sv

.PHONY: all sequencer logic saves layout core_netlist model test plots crossings disturb sweeps reltol

all: sequencer layout core_netlist saves model

# Burst sequencer
sequencer: $(BUILD)/burst_sequencer.spice

$(SEQUENCER)/burst_sequencer.json: $(SEQUENCER_RTL) rtl/synth.tcl
	@mkdir -p $(SEQUENCER)
	@echo "synthesising the burst sequencer"
	TMPDIR=/tmp SEQUENCER_BUILD=$(SEQUENCER) yosys -q -l $(SEQUENCER)/synth.log -c rtl/synth.tcl
	@grep -E "cells$$|Chip area" $(SEQUENCER)/stat.txt

$(BUILD)/burst_sequencer.spice: $(SEQUENCER)/burst_sequencer.json rtl/to_spice.py
	$(PYTHON) rtl/to_spice.py $< $@

# Sequencer testbench in Icarus, as the logic bench runs it
logic:
	rtl/logic_bench.sh

# Node lists for the stress measure
saves: $(BUILD)/save/drive.spice $(BUILD)/save/wake_rf.spice $(BUILD)/save/burst.spice $(BUILD)/save/rail.spice

# The drive bench also saves the bottom devices' currents, named as in the merged extraction that it simulates.
$(BUILD)/save/drive.spice: bench/drive.sp $(wildcard circuit/*.spice) measure/savelist.py measure/stress.py measure/stack.py $(BUILD)/layout/pa_core_merged.spice
	$(PYTHON) -m measure.savelist $< $@ --cells $(BUILD)/layout/pa_core_merged.spice --stack xdut.dp,xdut.dn

$(BUILD)/save/wake_rf.spice: bench/wake_rf.sp $(wildcard circuit/*.spice) measure/savelist.py measure/stress.py
	$(PYTHON) -m measure.savelist $< $@

$(BUILD)/save/burst_disturb.spice: bench/burst_disturb.sp $(wildcard circuit/*.spice) measure/savelist.py measure/stress.py $(BUILD)/extracted/cells.done
	$(PYTHON) -m measure.savelist $< $@ --cells $(BUILD)/extracted/sky130_fd_sc_hd__*.spice

$(BUILD)/save/burst.spice: bench/burst.sp $(wildcard circuit/*.spice) measure/savelist.py measure/stress.py $(BUILD)/extracted/cells.done
	$(PYTHON) -m measure.savelist $< $@ --cells $(BUILD)/extracted/sky130_fd_sc_hd__*.spice

$(BUILD)/save/rail.spice: bench/rail.sp $(wildcard circuit/*.spice) measure/savelist.py measure/stress.py $(BUILD)/extracted/cells.done
	$(PYTHON) -m measure.savelist $< $@ --cells $(BUILD)/extracted/sky130_fd_sc_hd__*.spice

# Extracted standard cells, which carry the junction areas that the kit's cell SPICE lacks
$(BUILD)/extracted/cells.done: $(BUILD)/burst_sequencer.spice signoff/burst_driver.toml
	signoff extract signoff/burst_driver.toml $$(grep -o 'sky130_fd_sc_hd__[a-z0-9_]*' $< | sort -u)
	touch $@

# Output stage layout, from the PDK's Magic generators
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/pa_core.gds

# Magic returns 0 after a Tcl error, so the GDS is removed first and its absence fails the target.
$(BUILD)/layout/pa_core.gds: layout/pa_core.tcl
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	@echo "drawing pa_core"
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pa_core.tcl < /dev/null > $(BUILD)/layout/pa_core.log 2>&1 \
		|| { cat $(BUILD)/layout/pa_core.log; rm -f $@; exit 1; }
	@test -s $@ || { cat $(BUILD)/layout/pa_core.log; echo "magic wrote no $@"; exit 1; }
	@grep -E "pa_core bounding box|DRC errors" $(BUILD)/layout/pa_core.log

# Extracted output stage with its fingers merged, which simulates about as fast as the schematic
core_netlist: $(BUILD)/layout/pa_core_merged.spice

# Clear the project's own netlist, which signoff extract would otherwise copy in place of Magic's
$(BUILD)/layout/magic/pa_core.spice: $(BUILD)/layout/pa_core.gds signoff/burst_driver.toml
	signoff extract -D core_netlist= --to $(BUILD)/layout/magic signoff/burst_driver.toml pa_core

# Stop at 32 fingers a device, as in the schematic's units. The kit's body resistors (rbodymod 1) do not
# scale with nf, so one device of 128 fingers gives 0.08 dB less in the core bench than the separate fingers.
$(BUILD)/layout/pa_core_merged.spice: $(BUILD)/layout/magic/pa_core.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py --most-fingers 32 $< $@

# Class-C output stage model
model: $(BUILD)/model/pa_class_c.osdi

$(BUILD)/model/pa_class_c.osdi: model/pa_class_c.va
	@mkdir -p $(BUILD)/model
	openvaf $< -o $@

# Tests of the project's own code
test: all
	$(PYTHON) -m pytest -v tests

# Datasheet plots, from the last signoff run and the last make sweeps (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py signoff
	$(PYTHON) doc/plots.py sweeps

# Runs outside CI, each bench's shortest run at the crossings of the specification's ranges
CROSSINGS := x_ss_cold_typical_passives x_ff_hot_low_supply x_ff_high_passives x_ss_low_passives
CROSSING_BENCHES := startup quiet drive rail

crossings: all
	@mkdir -p $(BUILD)/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
		signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 > $(BUILD)/crossings/$$bench-$$corner.log 2>&1; \
		grep -h "^$$bench $$corner" $(BUILD)/crossings/$$bench-$$corner.log || echo "$$bench $$corner: no figures"; \
	done; done

# Request dip and reset mid-burst at ff_cold, outside CI
disturb: all $(BUILD)/save/burst_disturb.spice
	signoff sim sweeps/disturb.toml disturb --corner ff_cold --samples 0

# Model over drive (-10 to +6 dBm) and supply (1.5 to 2.1 V) at every corner, outside CI
SWEEP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

# Every corner runs, and the target fails at the end if any corner missed a check or could not run.
sweeps: all
	@mkdir -p $(BUILD)/sweeps
	@failed=""; for corner in $(SWEEP_CORNERS); do \
		signoff sim sweeps/model.toml model_sweeps --corner $$corner --samples 0 > $(BUILD)/sweeps/model-$$corner.log 2>&1; \
		cp build/signoff/model.sim.model_sweeps/spec/model_sweeps/$$corner/command.log $(BUILD)/sweeps/model-$$corner.command.log \
			|| echo "$$corner: no command log"; \
		grep -h "^model_sweeps $$corner\|check \|failed" $(BUILD)/sweeps/model-$$corner.log $(BUILD)/sweeps/model-$$corner.command.log \
			|| echo "model_sweeps $$corner: no figures"; \
		grep -q "^model: done" $(BUILD)/sweeps/model-$$corner.command.log 2>/dev/null \
			&& ! grep -q "MISSES\|failed" $(BUILD)/sweeps/model-$$corner.command.log || failed="$$failed $$corner"; \
	done; \
	if [ -n "$$failed" ]; then echo "model sweeps missed or failed at:$$failed"; exit 1; fi

# Drive at ss_hot at the configured reltol and ten times tighter, outside CI
RELTOL_CONFIG := $(BUILD)/reltol/burst_driver_tight.toml

reltol: all
	@mkdir -p $(BUILD)/reltol
	sed 's/reltol=1e-3/reltol=1e-4/' signoff/burst_driver.toml > $(RELTOL_CONFIG)
	@grep -q 'reltol=1e-4' $(RELTOL_CONFIG) || { echo "reltol: signoff/burst_driver.toml holds no reltol=1e-3"; exit 1; }
	signoff sim signoff/burst_driver.toml drive --corner ss_hot --samples 0 --out $(BUILD)/reltol/loose > $(BUILD)/reltol/loose.log 2>&1
	signoff sim $(RELTOL_CONFIG) drive --corner ss_hot --samples 0 --out $(BUILD)/reltol/tight > $(BUILD)/reltol/tight.log 2>&1
	@for run in loose tight; do echo "$$run:"; grep -hE "^[a-z_]+ = " $(BUILD)/reltol/$$run/spec/drive/ss_hot/post.log \
		|| { echo "reltol: the $$run run printed no figures"; exit 1; }; done
