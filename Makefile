# squall-merge build and checks

CONFIG := signoff/squall.toml
CONTROLLER := build/rtl/sq_ctrl.vvp
LAYOUT := build/layout/sq_cdac.gds
COMPARATOR_LAYOUT := build/layout/sq_comparator.gds
CLKBUF_LAYOUT := build/layout/sq_clkbuf.gds
SAMPLER_LAYOUT := build/layout/sq_bootstrap.gds
DRIVER_CELLS := sq_dacdrv256 sq_dacdrv128 sq_dacdrv64 sq_dacdrv32 sq_dacdrv16 sq_dacdrv8 sq_dacdrv4 sq_dacdrv2
DRIVERS := $(DRIVER_CELLS:%=spice/%.spice)
DRIVER_LAYOUT := $(DRIVER_CELLS:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all sim test signoff crossings offset-corners model-draws sine clean layout png plots gnuplot

all: $(CONTROLLER) spice/sq_cdac.spice $(DRIVERS) layout

# Compile the controller for ngspice's d_cosim (Icarus)
$(CONTROLLER): rtl/sq_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# Type the array netlist from its generator
spice/sq_cdac.spice: tools/gen_cdac.tcl
	tclsh tools/gen_cdac.tcl $@

# Type the driver netlists, one a size, from their generator
$(DRIVERS) &: tools/gen_dacdrv.tcl
	tclsh tools/gen_dacdrv.tcl spice

# Draw the DAC array, the comparator, the clock buffer, the sampler and the drivers with Magic;
# a script error leaves no GDS, which fails the target
layout:
	rm -f $(LAYOUT) $(COMPARATOR_LAYOUT) $(CLKBUF_LAYOUT) $(SAMPLER_LAYOUT) $(DRIVER_LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sq_cdac.tcl </dev/null
	test -s $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sq_comparator.tcl </dev/null
	test -s $(COMPARATOR_LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sq_clkbuf.tcl </dev/null
	test -s $(CLKBUF_LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sq_bootstrap.tcl </dev/null
	test -s $(SAMPLER_LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sq_dacdrv.tcl </dev/null
	for gds in $(DRIVER_LAYOUT); do test -s $$gds || exit 1; done

# Pictures of the drawn blocks for the documents
png: layout
	$(PYTHON_EXE) layout/layout_png.py sq_cdac $(LAYOUT) doc/sq_cdac.png
	$(PYTHON_EXE) layout/layout_png.py sq_comparator $(COMPARATOR_LAYOUT) doc/sq_comparator.png
	$(PYTHON_EXE) layout/layout_png.py sq_clkbuf $(CLKBUF_LAYOUT) doc/sq_clkbuf.png
	$(PYTHON_EXE) layout/layout_png.py sq_bootstrap $(SAMPLER_LAYOUT) doc/sq_bootstrap.png
	$(PYTHON_EXE) layout/layout_png.py sq_dacdrv256 build/layout/sq_dacdrv256.gds doc/sq_dacdrv256.png

# Install gnuplot-nox from Debian when absent, for the plots and their tests
SUDO := $(shell [ "$$(id -u)" -eq 0 ] || echo sudo)
gnuplot:
	command -v gnuplot >/dev/null || $(SUDO) apt-get install -y -q gnuplot-nox || \
		{ $(SUDO) apt-get update -q && $(SUDO) apt-get install -y -q gnuplot-nox; }

# Datasheet plots and rows table from the last whole sign-off run
RUN := build/signoff/squall
plots: gnuplot
	tclsh tools/plots.tcl conversion doc/sq_code_error.png "signoff run $(CONFIG)" \
		"transistors with the extracted array" \
		$(foreach dir,$(sort $(wildcard $(RUN)/spec/conversion/*)),$(notdir $(dir))=$(dir)/conversion_report.txt)
	tclsh tools/plots.tcl linearity $(RUN)/spec/model/tt/model_dnl_inl.txt doc/sq_linearity.png \
		"signoff run $(CONFIG), tt" model
	tclsh tools/plots.tcl spectrum $(RUN)/spec/model/tt/model_spectrum.txt doc/sq_spectrum.png \
		"signoff run $(CONFIG), tt" model
	tclsh tools/datasheet_table.tcl $(RUN)/spec/values.csv $(CONFIG) doc/datasheet_rows.rst

# Run the whole converter at the typical corner
sim: all
	signoff sim $(CONFIG) conversion --corner tt

# Run the project's own tests
test: all gnuplot
	tclsh tests/all.tcl

# Runs at worst crossings, too long for CI; record each result in doc/design_review.rst
CROSSINGS := ss_cold_hv,ff_hot_lv,ff_cold_hv,ss_hot_plow,ff_hot_phigh
crossings: all
	signoff sim benches/crossings.toml msb_threshold --corner ss_hot --out build/signoff/crossings-msb
	signoff sim benches/crossings.toml sampling comparator comparator_memory dacdrv conversion end_scale --corner $(CROSSINGS) -j 3 --out build/signoff/crossings-blocks

# Offset over 30 draws at the two extreme corners, too long for CI; record the results
offset-corners: all
	signoff sim $(CONFIG) offset --corner ss_cold --samples 30 -j 4 --out build/signoff/offset-ss_cold
	signoff sim $(CONFIG) offset --corner ff_hot --samples 30 -j 4 --out build/signoff/offset-ff_hot

# Capacitor-mismatch draws of the model for DNL and INL, too long for CI; record the result
DRAW_JOBS ?= 2
model-draws: all
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/signoff/model-draws-nominal
	tclsh tools/model_draws.tcl build/signoff/model-draws-nominal/spec/model/tt 1000 build/model-draws $(DRAW_JOBS)

# Whole-circuit sine at tt and ff_hot against the model, too long for CI; record the result
sine: all
	signoff sim benches/sine.toml sine --corner tt,ff_hot -j 2 --out build/signoff/sine

# Run the whole sign-off
signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
