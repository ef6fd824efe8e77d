# Pomra build: netlists, symbols, the generated array and the synthesised sequencer

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_SHARE ?= $(shell dirname $$(dirname $$(command -v xschem)))/share/xschem
PYTHON ?= python3
export TMPDIR := /tmp

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

WHOLE_BENCHES := pattern energy standby slow_read
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells symbols array benches rtl layout check-array check-benches unit test pattern clean
all: cells rtl layout check-array check-benches

# leaf netlists
cells: $(NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "error: xschem wrote no subcircuit $* to $@" >&2; rm -f $@; exit 1; }

# symbols, generated from each schematic's pins by xschem's own make_sym.awk; xschem takes
# a cell's port order from its symbol, so the pins are put back in the schematic's order
symbols:
	for s in cells/*.sch; do awk -f $(XSCHEM_SHARE)/make_sym.awk 150 $$s || exit 1; done
	$(PYTHON) cells/order_symbol_pins.py cells/*.sch

# generated array netlist; committed, so CI checks that the generator still agrees
array: spice/array.sp
spice/array.sp: spice/gen_array.py
	$(PYTHON) spice/gen_array.py > $@.tmp && mv $@.tmp $@

check-array:
	$(PYTHON) spice/gen_array.py | diff -u spice/array.sp - || { echo "error: spice/array.sp is stale, run make array" >&2; exit 1; }

# whole-macro benches, typed out by their generator and committed
benches:
	for b in $(WHOLE_BENCHES); do $(PYTHON) bench/gen_benches.py $$b -o bench/$$b.sp || exit 1; done

check-benches:
	@for b in $(WHOLE_BENCHES); do $(PYTHON) bench/gen_benches.py $$b | diff -q bench/$$b.sp - >/dev/null \
	  || { echo "error: bench/$$b.sp is stale, run make benches" >&2; exit 1; }; done

# sequencer: Yosys to the kit's standard cells, then a transistor-level SPICE netlist
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

rtl: build/rtl/sequencer.spice
build/rtl/sequencer.json: rtl/sequencer.sv rtl/synth.ys
	@mkdir -p $(@D)
	ln -sf $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib build/rtl/stdcell_typ.lib
	yosys -q -l build/rtl/synth.log -s rtl/synth.ys
build/rtl/sequencer.spice: build/rtl/sequencer.json rtl/json2spice.py
	$(PYTHON) rtl/json2spice.py --cells $(STDCELL)/spice/sg13g2_stdcell.spice $< > $@.tmp && mv $@.tmp $@

# drawn cells, placed and wired by Magic scripts
# A Tcl error ends a script before it writes the GDS, and the test below then stops make.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := sense_amp column_mux

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/rows.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "error: Magic wrote no $@, see build/layout/$*.log" >&2; exit 1; }

# tests: the scripts' own unit tests, then every signoff configuration
unit:
	$(PYTHON) -m unittest discover -s tests -t . -v

test: all unit
	for c in $(CONFIGS); do signoff run $$c || exit 1; done

# the main job: the pattern bench at the typical corner
pattern: all
	signoff sim signoff/pomra.toml pattern --corner tt

clean:
	rm -rf build
