PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(wildcard signoff/lawful_rail*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# yosys-abc hangs with a long TMPDIR
export TMPDIR := /tmp

.PHONY: all logic demo test measure-tests model-tests flow-tests plots-tests noise-tests signoff clean blocks crossings rules-tests rules pending

all: logic layout

logic: build/logic/bod_debounce.spice build/logic/bod_debounce_digital.spice

build/logic/bod_debounce.json: rtl/bod_debounce.sv flow/synth.tcl
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c flow/synth.tcl -- build/logic

build/logic/bod_debounce.spice: build/logic/bod_debounce.json flow/spice_netlist.tcl flow/yosys_netlist.tcl $(KIT_CELLS)
	tclsh flow/spice_netlist.tcl $< $(KIT_CELLS) $@

build/logic/bod_debounce_digital.spice: build/logic/bod_debounce.json flow/digital_netlist.tcl flow/yosys_netlist.tcl $(KIT_CELLS) $(KIT_LIBERTY)
	tclsh flow/digital_netlist.tcl $< $(KIT_CELLS) $(KIT_LIBERTY) $@

demo: all
	signoff sim signoff/lawful_rail.toml function --corner tt
	@grep -h "mode at" build/signoff/lawful_rail.sim.function/spec/function/tt/run.log

measure-tests: all
	tclsh tests/run_measure.tcl

model-tests:
	tclsh tests/test_model_figures.tcl
	tclsh tests/cases/model/run_model_tests.tcl

flow-tests:
	tclsh tests/flow/test_report.tcl

noise-tests:
	tclsh tests/test_noise_band.tcl

plots-tests:
	tclsh doc/plots/test_plots.tcl build/plot_tests

# both configurations at once, since the core's DRC and LVS run on one thread
signoff: all
	@mkdir -p build/logs
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/logs/$$name.log 2>&1 & \
	    eval "pid_$$name=$$!"; \
	done; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    eval "wait \$$pid_$$name" || status=1; \
	    echo "== signoff run $$config"; \
	    cat build/logs/$$name.log; \
	done; \
	exit $$status

# every open item, whatever the run below finds
pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pending measure-tests model-tests flow-tests plots-tests noise-tests rules-tests rules signoff

# block benches, outside CI; each writes its record, failures too
BLOCK_CONFIG := benches/blocks.toml
BLOCK_BENCHES := shifter_levels shifter_detector shifter_power_sequence divider_static divider_step \
    divider_collapse divider_kickback comparator_decision comparator_deadzone comparator_evaluation \
    range_sweep rail_sag range_ramp vrst_detector vref_detector release_select
CROSSING_BENCHES := shifter_levels divider_step comparator_decision range_sweep rail_sag vrst_detector \
    vref_detector
CROSSING_CORNERS := cold_high,hot_low,slow_mos_fast_passives,fast_mos_slow_passives
BLOCK_CORES ?= 2

define block_record
	@mkdir -p build/records
	@status=0; \
	{ echo "signoff sim $(BLOCK_CONFIG) $(1) --corner $(2) -j $(BLOCK_CORES)"; date -u; \
	  echo "circuits as simulated (cksum):"; cksum circuits/*.spice; } > $(3); \
	signoff sim $(BLOCK_CONFIG) $(1) --corner $(2) -j $(BLOCK_CORES) --out build/signoff/blocks.$(4) \
	    >> $(3) 2>&1 || status=$$?; \
	cat build/signoff/blocks.$(4)/spec/table.md >> $(3) 2>/dev/null || echo "no table written" >> $(3); \
	date -u >> $(3); echo "exit status $$status" >> $(3); \
	cat $(3); exit $$status
endef

blocks:
	$(call block_record,$(BLOCK_BENCHES),tt,build/records/blocks.txt,tt)

crossings:
	$(call block_record,$(CROSSING_BENCHES),$(CROSSING_CORNERS),build/records/crossings.txt,crossings)

PYTHON_EXE ?= python3

rules-tests:
	$(PYTHON_EXE) tests/rules/test_rules.py

rules: build/layout/bod_core.gds layout/rules.py
	$(PYTHON_EXE) layout/rules.py build/layout/bod_core.gds bod_core

clean:
	rm -rf build

.PHONY: layout layout-plot
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/bod_core.gds

build/layout/bod_core.gds: layout/bod_core.tcl
	mkdir -p build/layout
	LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/bod_core.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	test -s $@

layout-plot: build/layout/bod_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/bod_core.gds doc/bod_core_layout.png

# real-number model records, outside CI; each writes its record, failures too. The parameters are
# those that the model bench measures at tt.
MODEL_ARGS ?= build/model/params_tt.args
MODEL_RECORDS ?= build/records
MODEL_IMAGES ?= build/model_records

build/model/params_tt.args:
	mkdir -p build/model
	signoff sim signoff/lawful_rail.toml model --corner tt --out build/signoff/model.tt
	cp build/signoff/model.tt/spec/model/tt/params.args $@

define model_record
	@mkdir -p $(MODEL_RECORDS) $(MODEL_IMAGES)
	@status=0; record=$(MODEL_RECORDS)/model_$(1).txt; image=$(MODEL_IMAGES)/$(1).vvp; \
	{ echo "iverilog -g2012 -o $$image tb/bod_model_$(1).sv model/bod_monitor_model.sv rtl/bod_debounce.sv"; \
	  echo "vvp -n $$image \$$(cat $(MODEL_ARGS))"; date -u; \
	  echo "sources as simulated (cksum):"; \
	  cksum tb/bod_model_$(1).sv model/bod_monitor_model.sv rtl/bod_debounce.sv; \
	  echo "model parameters ($(MODEL_ARGS)):"; } > $$record 2>&1; \
	cat $(MODEL_ARGS) >> $$record 2>&1 || status=$$?; \
	if [ $$status -eq 0 ]; then \
	    iverilog -g2012 -o $$image tb/bod_model_$(1).sv model/bod_monitor_model.sv rtl/bod_debounce.sv \
	        >> $$record 2>&1 || status=$$?; \
	fi; \
	if [ $$status -eq 0 ]; then \
	    vvp -n $$image $$(cat $(MODEL_ARGS)) >> $$record 2>&1 || status=$$?; \
	fi; \
	date -u >> $$record; echo "exit status $$status" >> $$record; \
	cat $$record; exit $$status
endef

.PHONY: model-ramp model-phases model-ripple

model-ramp: $(MODEL_ARGS)
	$(call model_record,ramp)

model-phases: $(MODEL_ARGS)
	$(call model_record,phases)

model-ripple: $(MODEL_ARGS)
	$(call model_record,ripple)

.PHONY: noise curves response-record power-record decision-record plots

# benches at tt whose figure lines go into a record, failures too
CURVE_CONFIG := benches/curves.toml
RECORD_CORES ?= 2

define figure_record
	@mkdir -p build/records
	@status=0; \
	{ echo "signoff sim $(1) $(2) --corner tt -j $(RECORD_CORES)"; date -u; \
	  echo "circuits as simulated (cksum):"; cksum circuits/*.spice; } > $(4); \
	signoff sim $(1) $(2) --corner tt -j $(RECORD_CORES) --out build/signoff/records.$(3) \
	    >> $(4) 2>&1 || status=$$?; \
	for bench in $(2); do \
	    echo "figures of $$bench:"; \
	    grep -E '^[a-z_0-9]+ = [^ ]+$$' build/signoff/records.$(3)/spec/$$bench/tt/run.log \
	        || { echo "no figures"; status=1; }; \
	done >> $(4); \
	date -u >> $(4); echo "exit status $$status" >> $(4); \
	cat $(4); exit $$status
endef

# the comparator's noise estimate and the divider's noise check, then the noise band
noise:
	$(call figure_record,$(BLOCK_CONFIG),noise_comparator noise_divider,noise,build/records/noise.txt)
	tclsh benches/noise_band.tcl build/records/noise.txt | tee build/records/noise_band.txt

# the datasheet's curves
response-record: all
	$(call figure_record,$(CURVE_CONFIG),response_waves,response,build/records/response.txt)
	cp build/signoff/records.response/spec/response_waves/tt/response_waves.txt build/records/response_waves.txt

power-record: all
	$(call figure_record,$(CURVE_CONFIG),power_curve33 power_curve18,power,build/records/power_curve.txt)

decision-record: all
	$(call figure_record,$(CURVE_CONFIG),decision_curve,decision,build/records/decision_curve.txt)

curves: response-record power-record decision-record

# PNGs from the records; the trip plot reads a sign-off run's values.csv
TRIP_VALUES ?= build/signoff/lawful_rail/spec/values.csv

plots:
	tclsh doc/plots/response.tcl build/records/response.txt build/records/response_waves.txt doc/plots/response.png
	tclsh doc/plots/power.tcl build/records/power_curve.txt doc/plots/power.png
	tclsh doc/plots/decision.tcl build/records/decision_curve.txt doc/plots/decision.png
	tclsh doc/plots/trip_spread.tcl $(TRIP_VALUES) doc/plots/trip_spread.png
