# Deltacharge headstage build

PYTHON ?= python3
BUILD := build

.PHONY: all gmid sequencer lvs layout layout-plot test signoff check frames clean

all: gmid sequencer lvs layout

gmid: $(BUILD)/gmid/pfet_01v8_lvt_tt.csv

$(BUILD)/gmid/pfet_01v8_lvt_tt.csv: deltacharge/gmid.py deltacharge/kit.py
	$(PYTHON) -m deltacharge.gmid --out $(BUILD)/gmid

sequencer: $(BUILD)/sequencer/sequencer.spice

$(BUILD)/sequencer/sequencer_synth.v: rtl/sequencer.sv synth/sequencer.ys
	mkdir -p $(BUILD)/sequencer
	TMPDIR=/tmp yosys -q -l $(BUILD)/sequencer/yosys.log -s synth/sequencer.ys

$(BUILD)/sequencer/sequencer.spice: $(BUILD)/sequencer/sequencer_synth.v deltacharge/netlist.py
	$(PYTHON) -m deltacharge.netlist $< -o $@

# Join the core's schematic with its children for LVS
lvs: $(BUILD)/lvs/integrator_core.spice

$(BUILD)/lvs/integrator_core.spice: cells/ota_fc.spice cells/tswitch.spice cells/integrator_core.spice
	mkdir -p $(BUILD)/lvs
	cat $^ > $@

# Draw the core from the kit's generated devices
LAYOUT := layout/devices.py layout/ota_fc.py layout/tswitch.py layout/integrator_core.py

layout: $(BUILD)/gds/integrator_core.gds

$(BUILD)/gds/integrator_core.gds: $(LAYOUT)
	$(PYTHON) -m layout.integrator_core $@

layout-plot: layout
	$(PYTHON) -m layout.plot $(BUILD)/gds/integrator_core.gds integrator_core doc/integrator_core_layout.png

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/integrator_core.toml
	signoff run signoff/headstage.toml

check: test signoff

frames: all
	signoff sim signoff/headstage.toml frames --corner tt
	$(PYTHON) -m deltacharge.cds build/signoff/headstage.sim.frames/spec/frames/tt/frames.csv
	$(PYTHON) -m deltacharge.plot build/signoff/headstage.sim.frames/spec/frames/tt doc/frames_tt.png

clean:
	rm -rf $(BUILD)
