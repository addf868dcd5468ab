XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := pair tail_dac bank detector comparator
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
VVP := build/rtl/joilc_trim.vvp
DRAWN := pair tail_dac bank
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MERGED := $(DRAWN:%=build/merged/%.spice)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists rtl layout merged pictures test signoff trim crossings clean

all: netlists rtl layout merged

netlists: $(NETLISTS)

rtl: $(VVP)

# NETLISTS
# xschem exits 1 with no netlist when HOME has no .xschem folder.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o build/netlist -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		build/netlist/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LAYOUT
# Each script runs in its own folder and writes CELL.gds there, so the kit's generated
# subcells of one block never meet those of another.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl \
		< /dev/null > magic.log 2>&1 || { echo "magic failed on $<, see build/layout/$*/magic.log"; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "magic wrote no $*.gds, see build/layout/$*/magic.log"; exit 1; }
	cp build/layout/$*/$*.gds $@

# EXTRACTION
# The project's own extraction, with parallel fingers merged, which every bench of the
# whole macro simulates. The drawn core's own rows take the sign-off's extraction.
merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds build/netlist/%.spice scripts/extract_layout.tcl
	@rm -rf build/merged/$* && mkdir -p build/merged/$*
	cd build/merged/$* && CELL=$* GDS=../../layout/$*.gds SCHEMATIC=../../netlist/$*.spice OUT=../$*.spice \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../../scripts/extract_layout.tcl \
		< /dev/null > magic.log 2>&1 || { echo "magic failed on $*, see build/merged/$*/magic.log"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@, see build/merged/$*/magic.log"; rm -f $@; exit 1; }

# Layout pictures for doc/, from the built GDS.
pictures: layout
	$(PYTHON_EXE) scripts/layout_png.py doc $(LAYOUTS)

# LOGIC
build/rtl/joilc_trim.vvp: rtl/joilc_trim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s joilc_trim $<

# TESTS
test: all
	sh tests/run_trim_test.sh
	tclsh tests/test_extract.tcl
	sh tests/run_cosim_test.sh

signoff: all
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

trim: all
	tclsh scripts/macro_bench.tcl --corner tt

# Outside CI. Writes doc/crossings.rst, failures too.
crossings: all
	tclsh scripts/crossings.tcl

clean:
	rm -rf build
