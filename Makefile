# llano-window
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_CELLS := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

.PHONY: all logic generated convert test unit signoff design clean

all: logic generated

# LOGIC
logic: build/logic/adc_ctrl.sp build/logic/adc_ctrl.vvp

build/logic/adc_ctrl.sp: rtl/adc_ctrl.sv tools/synth.tcl tools/logic_spice.tcl
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) OUT=build/logic/adc_ctrl yosys -q -c tools/synth.tcl
	tclsh tools/logic_spice.tcl build/logic/adc_ctrl.json $(KIT_CELLS) $@

# The ramps run the RTL through d_cosim, with the kit's clock gate model.
build/logic/adc_ctrl.vvp: rtl/adc_ctrl.sv benches/cosim_wrapper.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ benches/cosim_wrapper.sv rtl/adc_ctrl.sv \
	  $(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v $(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
	  > build/logic/iverilog.log 2>&1 || { cat build/logic/iverilog.log; exit 1; }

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

# DESIGN BENCHES
design: all
	for bench in ladder switch kickback memory sampling clocks; do \
	  signoff sim benches/design.toml $$bench --corner $(CORNER) || exit 1; done

clean:
	rm -rf build
