# llano-window
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_CELLS := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

.PHONY: all logic generated convert test unit signoff ramps design clean

all: logic generated

# LOGIC
logic: build/logic/adc_ctrl.sp

build/logic/adc_ctrl.sp: rtl/adc_ctrl.sv tools/synth.tcl tools/logic_spice.tcl
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) OUT=build/logic/adc_ctrl yosys -q -c tools/synth.tcl
	tclsh tools/logic_spice.tcl build/logic/adc_ctrl.json $(KIT_CELLS) $@

# GENERATED NETLISTS
# Committed beside their scripts; the test target checks that they are current.
generated: cells/trees.sp benches/convert_input.sp

cells/trees.sp: tools/trees.tcl
	tclsh tools/trees.tcl > $@

benches/convert_input.sp: tools/levels.tcl
	tclsh tools/levels.tcl > $@

# MAIN JOB
convert: all
	signoff sim signoff/adc.toml convert --corner $(CORNER)

# TESTS
test: all unit signoff

unit:
	tclsh tools/trees.tcl | diff -q - cells/trees.sp
	tclsh tools/levels.tcl | diff -q - benches/convert_input.sp
	tclsh tests/post_test.tcl

signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# RAMPS
# Too long for CI on two cores; run at each corner and recorded in the README.
ramps: all
	signoff sim benches/ramps.toml wide --corner $(CORNER)
	signoff sim benches/ramps.toml narrow --corner $(CORNER)

# DESIGN BENCHES
design: all
	for bench in ladder switch kickback memory sampling clocks; do \
	  signoff sim benches/design.toml $$bench --corner $(CORNER) || exit 1; done

clean:
	rm -rf build
