PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIGS := $(wildcard signoff/lawful_rail*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# yosys-abc hangs with a long TMPDIR
export TMPDIR := /tmp

.PHONY: all logic demo test measure-tests signoff clean

all: logic

logic: build/logic/bod_debounce.spice

build/logic/bod_debounce.json: rtl/bod_debounce.sv flow/synth.tcl
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -c flow/synth.tcl -- build/logic

build/logic/bod_debounce.spice: build/logic/bod_debounce.json flow/spice_netlist.tcl $(KIT_CELLS)
	tclsh flow/spice_netlist.tcl $< $(KIT_CELLS) $@

demo: all
	signoff sim signoff/lawful_rail.toml function --corner tt
	@grep -h "mode at" build/signoff/lawful_rail.sim.function/spec/function/tt/run.log

measure-tests: all
	tclsh tests/run_measure.tcl

signoff: all
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: measure-tests signoff

clean:
	rm -rf build
