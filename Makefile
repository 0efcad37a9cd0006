# Deltacharge headstage build

PYTHON ?= python3
BUILD := build

.PHONY: all gmid sequencer lvs layout layout-plot test signoff results check frames noise-plot crossings crossing-runs clean FORCE

all: gmid sequencer lvs layout

gmid: $(BUILD)/gmid/pfet_01v8_lvt_tt.csv

$(BUILD)/gmid/pfet_01v8_lvt_tt.csv: deltacharge/gmid.py deltacharge/kit.py
	$(PYTHON) -m deltacharge.gmid --out $(BUILD)/gmid

# Place and route the sequencer with the kit's stock OpenROAD flow
SEQUENCER_FLOW := $(BUILD)/sequencer/flow
SEQUENCER_WORK = $(abspath $(SEQUENCER_FLOW))
SEQUENCER_RESULTS := $(SEQUENCER_FLOW)/results/sky130hd/sequencer/base
SEQUENCER_SOURCES := rtl/sequencer.sv flow/sequencer/config.mk flow/sequencer/constraint.sdc
SEQUENCER_ORFS = cd $(SEQUENCER_WORK) && TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(abspath flow/sequencer/config.mk) WORK_HOME=$(SEQUENCER_WORK) NUM_CORES=2
SEQUENCER_PORTS := clk rst_n gain10 range1p rst_int rst_post gain range trk_i trk_f valid

.PHONY: sequencer-timing

sequencer: $(BUILD)/sequencer/sequencer.spice

# Start the flow afresh, because ORFS does not track its configuration
$(SEQUENCER_RESULTS)/6_final.v: $(SEQUENCER_SOURCES)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(SEQUENCER_FLOW)
	mkdir -p $(SEQUENCER_FLOW)
	$(SEQUENCER_ORFS) finish > $(SEQUENCER_WORK)/flow.log 2>&1 \
		|| { tail -n 40 $(SEQUENCER_WORK)/flow.log; exit 1; }

# Simulate the routed gates; the benches drive clk through 1 kohm, so it must see one clock buffer
$(BUILD)/sequencer/sequencer.spice: $(SEQUENCER_RESULTS)/6_final.v deltacharge/netlist.py
	$(PYTHON) -m deltacharge.netlist $< --ports "$(SEQUENCER_PORTS)" --single-load clk -o $@

# Time the routed sequencer at both corners on every call, which takes seconds
sequencer-timing: $(SEQUENCER_RESULTS)/6_final.v
	rm -f $(SEQUENCER_FLOW)/timing.rpt
	$(SEQUENCER_ORFS) TIMING_REPORT=$(SEQUENCER_WORK)/timing.rpt \
		run RUN_SCRIPT=$(abspath flow/sequencer/timing.tcl) RUN_LOG_NAME_STEM=timing \
		> $(SEQUENCER_WORK)/timing.log 2>&1 || { tail -n 40 $(SEQUENCER_WORK)/timing.log; exit 1; }

# Join the core's schematic with its children for LVS
lvs: $(BUILD)/lvs/integrator_core.spice

$(BUILD)/lvs/integrator_core.spice: cells/ota_fc.spice cells/tswitch.spice cells/range_switch.spice cells/integrator_core.spice
	mkdir -p $(BUILD)/lvs
	cat $^ > $@

# Draw the core from the kit's generated devices
LAYOUT := layout/devices.py layout/rows.py layout/ota_fc.py layout/tswitch.py layout/range_switch.py \
	layout/integrator_core.py

layout: $(BUILD)/gds/integrator_core.gds

$(BUILD)/gds/integrator_core.gds: $(LAYOUT)
	$(PYTHON) -m layout.integrator_core $@

layout-plot: layout
	$(PYTHON) -m layout.plot $(BUILD)/gds/integrator_core.gds integrator_core doc/integrator_core_layout.png

test: all
	$(PYTHON) -m pytest -q tests

# Start every long channel bench at once
# signoff starts benches in the order of their rows, one for each core. recovery's row is the
# project's own and comes last, so it started 14 minutes in and set the run time. Sixteen runs
# share the cores instead, and each simulation takes about 600 MB.
SIGNOFF_JOBS ?= 16

signoff: all
	signoff run signoff/integrator_core.toml
	signoff run -j $(SIGNOFF_JOBS) signoff/headstage.toml

# Rewrite the tables of results in the README and the datasheet from the last sign-off
results:
	$(PYTHON) -m deltacharge.results

check: test signoff

frames: all
	signoff sim signoff/headstage.toml frames --corner tt
	$(PYTHON) -m deltacharge.cds build/signoff/headstage.sim.frames/spec/frames/tt/frames.csv
	$(PYTHON) -m deltacharge.plot frames build/signoff/headstage.sim.frames/spec/frames/tt doc/frames_tt.png

noise-plot: all
	signoff sim signoff/headstage.toml noise --corner tt
	$(PYTHON) -m deltacharge.plot noise build/signoff/headstage.sim.noise/spec/noise/tt doc/noise_spectra_tt.png

# Crossings of the specification's ranges, outside CI
CROSSING_CONFIG := crossings/crossings.toml
CROSSING_DIR := $(BUILD)/crossings
CROSSING_JOBS ?= 2
CROSSINGS := ss_cold_high_supply ss_hot_low_supply ff_hot_low_supply ff_cold_high_supply \
	ss_cold_low_passives ff_hot_high_passives
VCMD_ENDS := r6 ff_hot_vcmd_low ff_low_supply_vcmd_low ss_cold_vcmd_high ff_low_supply_vcmd_high
CROSSING_BENCHES := integrator_loop postamp_loop buffer_loop startup offset leakage noise ota_gain
# ff_hot_low_supply has the smallest C_F and the lowest amplifier gain at the ends of vint
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(addprefix $(bench)/,$(CROSSINGS))) \
	linearity/ff_hot_low_supply $(addprefix linearity/,$(VCMD_ENDS)) $(addprefix ota_gain/,$(VCMD_ENDS))

crossings: all
	$(MAKE) -j$(CROSSING_JOBS) --no-print-directory crossing-runs
	$(PYTHON) -m deltacharge.crossings $(CROSSING_DIR) $(CROSSING_RUNS) -o doc/crossings_table.rst

crossing-runs: $(addprefix $(CROSSING_DIR)/,$(addsuffix /status,$(CROSSING_RUNS)))

# Record each run's exit status, so that a failed bench stays in the table
$(CROSSING_DIR)/%/status: FORCE
	@mkdir -p $(@D)
	@echo "signoff sim $(CROSSING_CONFIG) $(patsubst %/,%,$(dir $*)) --corner $(notdir $*)"
	@signoff sim -j 1 --out $(@D)/run --corner $(notdir $*) $(CROSSING_CONFIG) $(patsubst %/,%,$(dir $*)) \
		> $(@D)/sim.log 2>&1; echo $$? > $@

FORCE:

# Supply ripple at 6.25 kHz in one frame against the same frame without it, outside CI
.PHONY: supply-transient
supply-transient: all
	signoff sim -j 1 --out $(BUILD)/supply_transient --corner tt $(CROSSING_CONFIG) supply_ripple

# Transient check of the noise estimate, eight seeds at two corners, outside CI
NOISE_TRANSIENT_DIR := $(BUILD)/noise_transient

.PHONY: noise-transient
noise-transient: lvs layout
	$(PYTHON) -m deltacharge.transient_noise run --out $(NOISE_TRANSIENT_DIR) --jobs 4
	$(PYTHON) -m deltacharge.transient_noise compare --out $(NOISE_TRANSIENT_DIR) > $(NOISE_TRANSIENT_DIR)/result.txt; \
		status=$$?; cat $(NOISE_TRANSIENT_DIR)/result.txt; exit $$status

clean:
	rm -rf $(BUILD)

# Model records, outside CI
# The model bench runs two simulations of its own, so it takes one corner at a time.
MODEL_RECORDS := $(BUILD)/model_records
MODEL_CORNERS := tt,ss_cold,ff_hot
MODEL_SIM := signoff sim --corner $(MODEL_CORNERS)
MODEL_RUN := $(MODEL_SIM) -j 1 --out $(MODEL_RECORDS)/model signoff/headstage.toml model
MODEL_NOISE_RUN := $(MODEL_SIM) -j 2 --out $(MODEL_RECORDS)/noise signoff/headstage.toml noise
MODEL_NOISE_1PF_RUN := $(MODEL_SIM) -j 2 --out $(MODEL_RECORDS)/noise_1pf signoff/headstage.toml noise_1pf
MODEL_LINEARITY_RUN := $(MODEL_SIM) -j 2 --out $(MODEL_RECORDS)/linearity signoff/headstage.toml linearity

.PHONY: model-records model-record-files

model-records: all
	$(MODEL_RUN)
	$(MODEL_NOISE_RUN)
	$(MODEL_NOISE_1PF_RUN)
	$(MODEL_LINEARITY_RUN)
	$(MAKE) --no-print-directory model-record-files

# Write the record from the runs above
model-record-files:
	$(PYTHON) -m deltacharge.model_records $(MODEL_RECORDS) --out doc --corners $(MODEL_CORNERS) \
		--command "make model-records" --command "$(MODEL_RUN)" --command "$(MODEL_NOISE_RUN)" \
		--command "$(MODEL_NOISE_1PF_RUN)" --command "$(MODEL_LINEARITY_RUN)"
