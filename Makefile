# Burst driver build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
BUILD := build
SEQUENCER := $(BUILD)/sequencer
SEQUENCER_RTL := rtl/burst_cells.sv rtl/burst_sequencer.sv

.PHONY: all sequencer logic saves layout core_netlist model test plots crossings disturb sweeps reltol package-sweep gate-cost wiring-cost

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
saves: $(BUILD)/save/drive.spice $(BUILD)/save/wake_rf.spice $(BUILD)/save/wake_rf_hi.spice $(BUILD)/save/request.spice $(BUILD)/save/burst.spice $(BUILD)/save/rerequest.spice $(BUILD)/save/rail.spice

# The node lists name the merged core's own nodes (its inner gates among them), as the benches simulate it.
# The drive bench also saves the bottom devices' currents, and the drive and wake benches the swing loop's devices.
# The core's devices sit behind its drain wiring, so the drain ports that the measures read are named.
CORE := $(BUILD)/layout/pa_core_merged.spice
LOOP := xdut.xbias.int,xdut.xbias.xmf4,xdut.xbias.xmb

$(BUILD)/save/drive.spice: bench/drive.sp $(wildcard circuit/*.spice) measure/savelist.py measure/stress.py measure/stack.py measure/loop.py $(CORE)
	$(PYTHON) -m measure.savelist $< $@ --cells $(CORE) --stack xdut.dp,xdut.dn --loop $(LOOP)

$(BUILD)/save/wake_rf.spice: bench/wake_rf.sp $(wildcard circuit/*.spice) measure/savelist.py measure/stress.py measure/loop.py $(CORE)
	$(PYTHON) -m measure.savelist $< $@ --cells $(CORE) --nodes xdut.dp,xdut.dn --loop $(LOOP)

$(BUILD)/save/wake_rf_hi.spice: bench/wake_rf_hi.sp $(wildcard circuit/*.spice) measure/savelist.py measure/stress.py measure/loop.py $(CORE)
	$(PYTHON) -m measure.savelist $< $@ --cells $(CORE) --nodes xdut.dp,xdut.dn --loop $(LOOP)

$(BUILD)/save/request.spice: bench/request.sp $(wildcard circuit/*.spice) measure/savelist.py measure/stress.py measure/loop.py $(CORE)
	$(PYTHON) -m measure.savelist $< $@ --cells $(CORE) --nodes xdut.dp,xdut.dn --loop $(LOOP)

$(BUILD)/save/burst_disturb.spice: bench/burst_disturb.sp $(wildcard circuit/*.spice) measure/savelist.py measure/stress.py $(BUILD)/extracted/cells.done $(CORE)
	$(PYTHON) -m measure.savelist $< $@ --cells $(BUILD)/extracted/sky130_fd_sc_hd__*.spice $(CORE) --nodes xdut.dp,xdut.dn

$(BUILD)/save/burst.spice: bench/burst.sp $(wildcard circuit/*.spice) measure/savelist.py measure/stress.py $(BUILD)/extracted/cells.done $(CORE)
	$(PYTHON) -m measure.savelist $< $@ --cells $(BUILD)/extracted/sky130_fd_sc_hd__*.spice $(CORE) --nodes xdut.dp,xdut.dn

$(BUILD)/save/rerequest.spice: bench/rerequest.sp $(wildcard circuit/*.spice) measure/savelist.py measure/stress.py $(BUILD)/extracted/cells.done $(CORE)
	$(PYTHON) -m measure.savelist $< $@ --cells $(BUILD)/extracted/sky130_fd_sc_hd__*.spice $(CORE) --nodes xdut.dp,xdut.dn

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

# Resistance extractions of the gate, ground and drain nets, once in the kit's typical values and once with
# each layer raised and once lowered by 10%, from which the merge splits each net's resistance by layer.
# Magic returns 0 after a Tcl error, so each run's netlist is removed first and its absence fails the target.
WIRING := $(BUILD)/layout/wiring
KIT_RES := $(PDK_ROOT)/sky130A/libs.tech/combined/continuous

$(WIRING)/steps.txt: layout/wiring_tech.py layout/merge_fingers.py
	@mkdir -p $(WIRING)
	$(PYTHON) layout/wiring_tech.py $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech $(WIRING)

$(WIRING)/done: $(BUILD)/layout/pa_core.gds layout/wiring.tcl $(WIRING)/steps.txt
	@rm -f $@
	@for tech in "" $(WIRING)/*.tech; do \
		run=$$(basename $${tech:-typical} .tech); \
		rm -f $(WIRING)/$$run/pa_core_wiring.spice; \
		echo "extracting the wiring ($$run)"; \
		WIRING_TECH=$$tech WIRING_DIR=$(WIRING)/$$run WIRING_GDS=$(BUILD)/layout/pa_core.gds \
			magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/wiring.tcl < /dev/null > $(WIRING)/$$run.log 2>&1 \
			|| { cat $(WIRING)/$$run.log; exit 1; }; \
		test -s $(WIRING)/$$run/pa_core_wiring.spice || { cat $(WIRING)/$$run.log; echo "magic wrote no $(WIRING)/$$run/pa_core_wiring.spice"; exit 1; }; \
	done
	touch $@

# Stop at 32 fingers a device, as in the schematic's units. The kit's body resistors (rbodymod 1) do not
# scale with nf, so one device of 128 fingers gives 0.08 dB less in the core bench than the separate fingers.
$(BUILD)/layout/pa_core_merged.spice: $(BUILD)/layout/magic/pa_core.spice $(WIRING)/done layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py --most-fingers 32 --wiring $(WIRING) \
		--corners $(KIT_RES)/parameters_res_high.spice $(KIT_RES)/parameters_res_low.spice $< $@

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
	$(PYTHON) doc/plots.py signoff --revision $$(git rev-parse --short HEAD)
	$(PYTHON) doc/plots.py sweeps --revision $$(git rev-parse --short HEAD)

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

# Quiet and drive benches with 0.5, 1 and 2 nH bond wires (half on VSS) at tt and ff_cold, outside CI
PACKAGE_WIRES := 0p5n 1n 2n
PACKAGE_BENCHES := quiet drive
PACKAGE_CORNERS := tt ff_cold

# Every run goes ahead, and the target fails at the end if any row was missed or any run could not be measured.
package-sweep: all
	$(PYTHON) sweeps/package_decks.py --out $(BUILD)/package_sweep
	@failed=""; for wire in $(PACKAGE_WIRES); do for bench in $(PACKAGE_BENCHES); do for corner in $(PACKAGE_CORNERS); do \
		run=$${bench}_$$wire; log=$(BUILD)/package_sweep/$$run-$$corner.log; \
		echo "running $$run at $$corner"; \
		signoff sim sweeps/package.toml $$run --corner $$corner --samples 0 --out $(BUILD)/package_sweep/$$run-$$corner > $$log 2>&1 \
			|| failed="$$failed $$run/$$corner"; \
		grep -h "^$$run $$corner\|^row " $$log || echo "$$run $$corner: no figures"; \
	done; done; done; \
	if [ -n "$$failed" ]; then echo "package sweep missed or failed at:$$failed"; exit 1; fi; \
	echo "package sweep: every row met"

# Drive at ss_hot on the merged core with its gate resistance and with every gate resistor at 1 uohm, outside CI.
# The shorted copy keeps every node, so the bench's node list serves both.
NO_GATE_R := $(BUILD)/gate_cost/pa_core_merged_no_gate_r.spice

gate-cost: all
	@mkdir -p $(BUILD)/gate_cost
	sed -E 's/^(R(wire_[A-Za-z0-9_]+|X[0-9]+_gate) [^ ]+ [^ ]+) .*/\1 1e-6/' $(CORE) > $(NO_GATE_R)
	@test $$(grep -cE '^R(wire_|X[0-9]+_gate).* 1e-6$$' $(NO_GATE_R)) -gt 0 || { echo "gate-cost: no gate resistor in $(CORE)"; exit 1; }
	signoff sim signoff/burst_driver.toml drive --corner ss_hot --samples 0 --out $(BUILD)/gate_cost/with > $(BUILD)/gate_cost/with.log 2>&1
	signoff sim -D core_netlist=$(NO_GATE_R) signoff/burst_driver.toml drive --corner ss_hot --samples 0 --out $(BUILD)/gate_cost/without > $(BUILD)/gate_cost/without.log 2>&1
	@for run in with without; do echo "$$run gate resistance:"; grep -hE "^(pout_dbm|pae_pct) = " $(BUILD)/gate_cost/$$run/spec/drive/ss_hot/post.log \
		|| { echo "gate-cost: the run $$run printed no figures"; exit 1; }; done

# Drive at ss_hot on the merged core with its ground and drain wiring and with those resistors at 1 uohm, outside CI
NO_WIRING_R := $(BUILD)/wiring_cost/pa_core_merged_no_wiring_r.spice

wiring-cost: all
	@mkdir -p $(BUILD)/wiring_cost
	sed -E 's/^(Rsd_[A-Za-z0-9_]+ [^ ]+ [^ ]+) .*/\1 1e-6/' $(CORE) > $(NO_WIRING_R)
	@test $$(grep -cE '^Rsd_.* 1e-6$$' $(NO_WIRING_R)) -gt 0 || { echo "wiring-cost: no ground or drain resistor in $(CORE)"; exit 1; }
	signoff sim signoff/burst_driver.toml drive --corner ss_hot --samples 0 --out $(BUILD)/wiring_cost/with > $(BUILD)/wiring_cost/with.log 2>&1
	signoff sim -D core_netlist=$(NO_WIRING_R) signoff/burst_driver.toml drive --corner ss_hot --samples 0 --out $(BUILD)/wiring_cost/without > $(BUILD)/wiring_cost/without.log 2>&1
	@for run in with without; do echo "$$run ground and drain wiring:"; grep -hE "^(pout_dbm|pae_pct) = " $(BUILD)/wiring_cost/$$run/spec/drive/ss_hot/post.log \
		|| { echo "wiring-cost: the run $$run printed no figures"; exit 1; }; done
