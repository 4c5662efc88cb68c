# llano-window
PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
LIBERTY := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_CELLS := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_VERILOG := $(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v $(KIT)/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

.PHONY: all logic replay generated convert speed split test unit logic_test logic_reset signoff ramps design clean

all: logic replay generated

# LOGIC
logic: build/logic/adc_ctrl.sp

build/logic/adc_ctrl.sp: rtl/adc_ctrl.sv tools/synth.tcl tools/logic_spice.tcl
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) OUT=build/logic/adc_ctrl yosys -q -c tools/synth.tcl
	tclsh tools/logic_spice.tcl build/logic/adc_ctrl.json $(KIT_CELLS) $@

# The RTL with its replay bench, compiled by Icarus Verilog, for the benches that run the core
# alone (benches/record_replay.sp, tools/replay.tcl). The kit's clock gate model needs
# -gspecify; its timing checks only warn, so the messages go to a log.
replay: build/logic/replay.vvp

build/logic/replay.vvp: benches/logic_replay.sv rtl/adc_ctrl.sv
	mkdir -p build/logic
	iverilog -g2012 -gspecify -s logic_replay -o $@ benches/logic_replay.sv rtl/adc_ctrl.sv $(KIT_VERILOG) 2>build/logic/replay.log || { cat build/logic/replay.log; exit 1; }

# GENERATED NETLISTS
# Committed beside their scripts; the test target checks that they are current.
generated: cells/trees.sp benches/logic_pins.sp benches/convert_input.sp benches/convert_staircase_input.sp benches/pdrelease_input.sp benches/small_input.sp benches/quick_input.sp benches/convert_low_hot_input.sp benches/release_input.sp

cells/trees.sp: tools/trees.tcl
	tclsh tools/trees.tcl > $@

benches/logic_pins.sp: tools/logic_pins.tcl build/logic/adc_ctrl.sp
	tclsh tools/logic_pins.tcl build/logic/adc_ctrl.json $(LIBERTY) > $@

benches/convert_input.sp: tools/levels.tcl
	tclsh tools/levels.tcl held > $@

benches/convert_staircase_input.sp: tools/levels.tcl
	tclsh tools/levels.tcl staircase > $@

benches/pdrelease_input.sp: tools/levels.tcl
	tclsh tools/levels.tcl pdrelease > $@

benches/small_input.sp: tools/levels.tcl
	tclsh tools/levels.tcl small > $@

benches/quick_input.sp: tools/levels.tcl
	tclsh tools/levels.tcl short > $@

benches/convert_low_hot_input.sp: tools/levels.tcl
	tclsh tools/levels.tcl low_hot > $@

benches/release_input.sp: tools/levels.tcl
	tclsh tools/levels.tcl release > $@

# MAIN JOB
# A short conversion run at one corner, printed as a table; the full staircase is the convert
# bench of signoff/adc.toml.
convert: all
	signoff sim benches/design.toml quick --corner $(CORNER)
	tclsh tools/convert.tcl build/signoff/design.sim.quick/spec/quick/$(CORNER)/conversions.txt

# SPEED
# Ten conversions at typical, with the kit-cell logic and in the core-alone form
speed: all
	signoff sim benches/design.toml speed_cells --corner typical
	signoff sim benches/design.toml speed_core --corner typical

# POWER BY BLOCK
# Copies of the power bench (typical) and the pdcurrent bench (fast) with a supply for each
# block, in build/split (tools/split_power.py)
split: all
	python3 tools/split_power.py build/split
	cd build/split && $(MAKE) -s all && signoff sim benches/split.toml power_split --corner typical && signoff sim benches/split.toml pdcurrent_split --corner fast

# TESTS
test: all unit signoff

unit: logic replay
	tclsh tools/trees.tcl | diff -q - cells/trees.sp
	tclsh tools/logic_pins.tcl build/logic/adc_ctrl.json $(LIBERTY) | diff -q - benches/logic_pins.sp
	tclsh tools/levels.tcl held | diff -q - benches/convert_input.sp
	tclsh tools/levels.tcl staircase | diff -q - benches/convert_staircase_input.sp
	tclsh tools/levels.tcl pdrelease | diff -q - benches/pdrelease_input.sp
	tclsh tools/levels.tcl small | diff -q - benches/small_input.sp
	tclsh tools/levels.tcl short | diff -q - benches/quick_input.sp
	tclsh tools/levels.tcl low_hot | diff -q - benches/convert_low_hot_input.sp
	tclsh tools/levels.tcl release | diff -q - benches/release_input.sp
	tclsh tests/post_test.tcl
	tclsh tests/stress_test.tcl
	$(MAKE) logic_test

# The forcing rule and VALID, on the RTL and on the synthesised kit-cell netlist. The kit's
# models make Icarus warn about their timing checks, so its messages go to a log.
logic_test: logic
	mkdir -p build/test
	iverilog -g2012 -gspecify -o build/test/logic_rtl tests/logic_test.sv rtl/adc_ctrl.sv $(KIT_VERILOG) 2>build/test/rtl.log || { cat build/test/rtl.log; exit 1; }
	vvp -n build/test/logic_rtl
	iverilog -g2012 -gspecify -o build/test/logic_cells tests/logic_test.sv build/logic/adc_ctrl.v $(KIT_VERILOG) 2>build/test/cells.log || { cat build/test/cells.log; exit 1; }
	vvp -n build/test/logic_cells

# The reset test of the sign-off: the kit-cell netlist only, printing unknown_outputs
logic_reset: logic
	mkdir -p build/test
	iverilog -g2012 -gspecify -o build/test/logic_cells tests/logic_test.sv build/logic/adc_ctrl.v $(KIT_VERILOG) 2>build/test/cells.log || { cat build/test/cells.log; exit 1; }
	vvp -n build/test/logic_cells

signoff:
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# RAMPS
# The sign-off simulates the ramps at typical only; this runs them at any corner.
ramps: all
	signoff sim benches/ramps.toml wide_corner --corner $(CORNER)
	signoff sim benches/ramps.toml narrow_corner --corner $(CORNER)

# DESIGN BENCHES
design: all
	for bench in ladder switch kickback memory sampling clocks release_table; do \
	  signoff sim benches/design.toml $$bench --corner $(CORNER) || exit 1; done

clean:
	rm -rf build
