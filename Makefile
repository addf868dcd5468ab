XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := pair tail_dac bank detector comparator
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
VVP := build/rtl/joilc_trim.vvp
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlists rtl test signoff trim clean

all: netlists rtl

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

clean:
	rm -rf build
