XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := pair tail_dac bank detector comparator varactor
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
LVS_NETLISTS := $(LEAVES:%=build/lvs/%.spice)
VVP := build/rtl/joilc_trim.vvp
DRAWN := pair tail_dac bank varactor detector comparator
ROWS := drivers
LAYOUTS := $(DRAWN:%=build/layout/%.gds) $(ROWS:%=build/layout/%.gds) build/layout/joilc_core.gds
MERGED := $(DRAWN:%=build/merged/%.spice) build/merged/joilc_core.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
PLOT_ENV := build/plot-env
PLOT_CORNERS := tt ss_cold ff_hot

.PHONY: all netlists lvs rtl layout merged lef pictures plots flow model-sweeps pll-records test signoff trim crossings clean

all: netlists lvs rtl layout merged lef

netlists: $(NETLISTS)

lvs: $(LVS_NETLISTS)

rtl: $(VVP)

# NETLISTS
# xschem exits 1 with no netlist when HOME has no .xschem folder.
SUBCIRCUIT_EDIT := -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d'

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o build/netlist -N $*.raw.spice $<
	sed $(SUBCIRCUIT_EDIT) build/netlist/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LVS NETLISTS
# The sign-off's LVS reference of each leaf, from the kit symbols' LVS format. There
# cap_var_hvt writes its fingers as m, the only count that the sign-off's LVS multiplies,
# while build/netlist/ writes them as vm alone for ngspice (see signoff/core.toml).
build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_netlist 1' \
		-o build/lvs -N $*.raw.spice $<
	sed $(SUBCIRCUIT_EDIT) build/lvs/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# LAYOUT
# Each script runs in its own folder and writes CELL.gds there, so the kit's generated
# subcells of one block never meet those of another.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl \
		< /dev/null > magic.log 2>&1 || { echo "magic failed on $<, see build/layout/$*/magic.log"; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "magic wrote no $*.gds, see build/layout/$*/magic.log"; exit 1; }
	cp build/layout/$*/$*.gds $@

# The macro reads every leaf's layout.
build/layout/joilc_core.gds: $(DRAWN:%=build/layout/%.gds) $(ROWS:%=build/layout/%.gds)

# EXTRACTION
# The project's own extraction, with parallel fingers merged, which every bench of the
# whole macro simulates. The drawn core's own rows take the sign-off's extraction.
merged: $(MERGED)

# The schematic whose ports the extraction takes is the one .spice prerequisite.
build/merged/%.spice: build/layout/%.gds scripts/extract_layout.tcl
	@rm -rf build/merged/$* && mkdir -p build/merged/$*
	cd build/merged/$* && CELL=$* GDS=../../layout/$*.gds SCHEMATIC=$(abspath $(filter %.spice,$^)) OUT=../$*.spice \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../../scripts/extract_layout.tcl \
		< /dev/null > magic.log 2>&1 || { echo "magic failed on $*, see build/merged/$*/magic.log"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@, see build/merged/$*/magic.log"; rm -f $@; exit 1; }

$(DRAWN:%=build/merged/%.spice): build/merged/%.spice: build/netlist/%.spice
build/merged/joilc_core.spice: spice/joilc_core.spice

# LEF
# Magic writes the macro's LEF from its layout, with everything but the pins hidden.
lef: build/lef/joilc_core.lef

build/lef/joilc_core.lef: build/layout/joilc_core.gds scripts/lef.tcl
	@mkdir -p build/lef
	cd build/lef && CELL=joilc_core GDS=../layout/joilc_core.gds OUT=joilc_core \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../scripts/lef.tcl < /dev/null > lef.log 2>&1 \
		|| { echo "magic failed on the LEF, see build/lef/lef.log"; exit 1; }
	@grep -q '^MACRO joilc_core' $@ || { echo "no LEF macro in $@, see build/lef/lef.log"; rm -f $@; exit 1; }

# Layout pictures of the leaves and the macro for doc/, from the built GDS.
pictures: layout
	$(PYTHON_EXE) scripts/layout_png.py doc $(DRAWN:%=build/layout/%.gds) build/layout/joilc_core.gds

# PLOTS
# The datasheet's plots in doc/, from the tuning runs, a start-up run, the model's sweeps and the
# PLL records.
# The start-up run goes first, then the tuning runs two at a time. signoff sim also exits 1
# when the frequency row is not met, so an out-of-band corner stops the plots as well.
plots: all model-sweeps pll-records $(PLOT_ENV)/installed
	@mkdir -p build/plots
	tclsh scripts/startup_wave.tcl
	printf '%s\n' $(PLOT_CORNERS) | xargs -P 2 -I CORNER sh -c 'signoff sim signoff/joilc.toml tuning \
		--corner CORNER --samples 0 --out build/plots/tuning_CORNER > build/plots/tuning_CORNER.log 2>&1 \
		|| { echo "signoff sim tuning failed at CORNER, see build/plots/tuning_CORNER.log"; exit 1; }'
	$(PLOT_ENV)/bin/python scripts/plots.py

# The machine has no matplotlib, so it comes from PyPI into a venv under build/, once.
$(PLOT_ENV)/installed:
	rm -rf $(PLOT_ENV)
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install --quiet matplotlib
	touch $@

# LOGIC
build/rtl/joilc_trim.vvp: rtl/joilc_trim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ -s joilc_trim $<

# MODEL
# Outside CI. Amplitude, m and start-up time of the model at every tail and bank code.
MODEL_CORNERS := tt ss_cold ff_hot
model-sweeps: $(MODEL_CORNERS:%=build/model/sweeps_%.txt)

build/model/sweeps_%.txt: model/joilc_model.sv benches/model_sweep.sv scripts/model_sweeps.tcl benches/modellib.tcl | all
	tclsh scripts/model_sweeps.tcl --corner $*

# PLL RECORDS
# Frequency against VTUNE in every band at each plot corner, and drift and pushing at tt, from
# the transistors. Run them side by side with make -j 3 pll-records.
pll-records: $(PLOT_CORNERS:%=build/pll/tune_%.txt)

build/pll/tune_%.txt: scripts/pll_records.tcl benches/benchlib.tcl benches/modellib.tcl | all
	tclsh scripts/pll_records.tcl --corner $*

# Stock OpenROAD flow, into build/flow/
flow:
	tclsh flow/run_flow.tcl

# TESTS
test: all
	sh tests/run_trim_test.sh
	tclsh tests/test_extract.tcl
	tclsh tests/test_flow_reports.tcl
	sh tests/run_logic_mutants.sh
	sh tests/run_cosim_test.sh
	iverilog -g2012 -Wall -o /dev/null rtl/joilc_core.v
	@mkdir -p build/rtl
	yosys -q -p 'read_verilog rtl/joilc_core.v; write_verilog -blackboxes -noattr build/rtl/joilc_core_stub.v'
	@ports=$$(sed -n 's/^module joilc_core(\(.*\));$$/\1/p' build/rtl/joilc_core_stub.v | tr -d ,); \
	pins=$$(sed -n 's/^B 5 .*{name=\([A-Z0-9]*\) .*/\1/p' xschem/joilc_core.sym | tr '\n' ' '); \
	test -n "$$ports" && test "$$ports" = "$$(echo $$pins)" || \
		{ echo "the ports of rtl/joilc_core.v differ from the pins of xschem/joilc_core.sym"; exit 1; }

signoff: all
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

trim: all
	tclsh benches/macro.tcl --corner tt

# Outside CI. Writes doc/crossings.rst, failures too.
crossings: all
	tclsh scripts/crossings.tcl

clean:
	rm -rf build
