# Pomra build: netlists, symbols, the generated array and the synthesised sequencer

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_SHARE ?= $(shell dirname $$(dirname $$(command -v xschem)))/share/xschem
PYTHON ?= python3
export TMPDIR := /tmp

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all cells symbols array rtl check-array clean
all: cells array rtl

# leaf netlists
cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "error: xschem wrote no subcircuit $* to $@" >&2; rm -f $@; exit 1; }

# symbols, generated from each schematic's pins by xschem's own make_sym.awk
symbols:
	for s in cells/*.sch; do awk -f $(XSCHEM_SHARE)/make_sym.awk 150 $$s || exit 1; done

# generated array netlist; committed, so CI checks that the generator still agrees
array: spice/array.sp
spice/array.sp: spice/gen_array.py
	$(PYTHON) spice/gen_array.py > $@.tmp && mv $@.tmp $@

check-array:
	$(PYTHON) spice/gen_array.py | diff -u spice/array.sp - || { echo "error: spice/array.sp is stale, run make array" >&2; exit 1; }

# sequencer: Yosys to the kit's standard cells, then a transistor-level SPICE netlist
rtl: build/rtl/sequencer.spice
build/rtl/sequencer.json: rtl/sequencer.sv rtl/synth.ys
	@mkdir -p $(@D)
	yosys -q -l build/rtl/synth.log -s rtl/synth.ys
build/rtl/sequencer.spice: build/rtl/sequencer.json rtl/json2spice.py
	$(PYTHON) rtl/json2spice.py $< > $@.tmp && mv $@.tmp $@

clean:
	rm -rf build
