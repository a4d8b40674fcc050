# squall-merge build and checks

CONFIG := signoff/squall.toml
CONTROLLER := build/rtl/sq_ctrl.vvp
LAYOUT := build/layout/sq_cdac.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all sim test signoff crossings offset-corners clean layout png

all: $(CONTROLLER) spice/sq_cdac.spice layout

# Compile the controller for ngspice's d_cosim (Icarus)
$(CONTROLLER): rtl/sq_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# Type the array netlist from its generator
spice/sq_cdac.spice: tools/gen_cdac.tcl
	tclsh tools/gen_cdac.tcl $@

# Draw the DAC array with Magic; a script error leaves no GDS, which fails the target
layout:
	rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sq_cdac.tcl </dev/null
	test -s $(LAYOUT)

# Picture of the drawn array for the documents
png: layout
	$(PYTHON_EXE) layout/sq_cdac_png.py $(LAYOUT) doc/sq_cdac.png

# Run the whole converter at the typical corner
sim: all
	signoff sim $(CONFIG) conversion --corner tt

# Run the project's own tests
test: all
	tclsh tests/all.tcl

# Runs at worst crossings, too long for CI; record each result in doc/design_review.rst
CROSSINGS := ss_cold_hv,ff_hot_lv,ff_cold_hv,ss_hot_plow,ff_hot_phigh
crossings: all
	signoff sim benches/crossings.toml msb_threshold --corner ss_hot --out build/signoff/crossings-msb
	signoff sim benches/crossings.toml sampling comparator comparator_memory dacdrv conversion --corner $(CROSSINGS) -j 3 --out build/signoff/crossings-blocks

# Offset over 30 draws at the two extreme corners, too long for CI; record the results
offset-corners: all
	signoff sim $(CONFIG) offset --corner ss_cold --samples 30 -j 4 --out build/signoff/offset-ss_cold
	signoff sim $(CONFIG) offset --corner ff_hot --samples 30 -j 4 --out build/signoff/offset-ff_hot

# Run the whole sign-off
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
