# Legook transmitter macro

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := legook_driver legook_pa_cell legook_moddrv legook_bias legook_dac legook_detector legook_comparator
CORE_LEAVES := legook_driver legook_pa_cell
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES)) build/xschem/legook_core.spice

.PHONY: all netlist tt test clean

all: netlist

netlist: $(NETLISTS)

# one xschem run a cell; the undo setting keeps parallel runs apart
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@

# the core carries its leaves, with their subcircuit lines restored, since a
# listed parent hides its children
build/xschem/legook_core.spice: spice/legook_core.spice $(patsubst %,build/xschem/%.spice,$(CORE_LEAVES))
	{ cat spice/legook_core.spice; for leaf in $(CORE_LEAVES); do \
	  sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$$leaf.spice; \
	done; } > $@

tt: netlist
	signoff sim signoff/legook.toml tran --corner tt

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# measurement tests, the drawn core's wide-metal spaces, then every sign-off
# configuration, whole
test: netlist
	$(PYTHON) -m pytest -q tests
	$(MAKE) widespace
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# the kit's rules of space beside wide metal (M1.e, M1.f, Mn.e, Mn.f, TM2.bR),
# which the kit's KLayout deck, as the sign-off runs it, misses where both sides
# of a gap are wide
.PHONY: widespace
widespace: build/layout/legook_core.gds
	$(KLAYOUT_PYTHON) -m legook.widespace $< --cell legook_core


clean:
	rm -rf build

# crossed corners of the short benches, outside CI; append tran to CROSSED_BENCHES for the long run
CROSSED_CORNERS ?= ss_cold_high,ff_hot_low,tt_passives_slow,tt_passives_fast,ss_hot_passives_fast,ff_cold_passives_slow
CROSSED_BENCHES ?= sp detector detector_offset dac_codes startup comparator_cm loops moddrv trim
CROSSED_OUT ?= build/crossed

.PHONY: crossed
crossed: netlist layout extracted
	signoff sim benches/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j 2 --out $(CROSSED_OUT)

# drawn core: the kit's PCells, then Magic's script
.PHONY: layout layout-png extracted line-model
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/legook_core.gds

# the script writes the drawn core and its split view, in which each line is cut out
build/layout/legook_core.gds: layout/legook_core.tcl layout/kit_cells.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/legook_core.tcl $@ < /dev/null
	@test -s $@ && test -s build/layout/legook_core_split.gds

# the simulated netlist: Magic's extraction of the split view against the schematic
# with its lines joined up, the lines put back, and each MOS's fingers joined again,
# because the benches run about four times slower on one device a finger
extracted: build/extracted/legook_core_merged.spice

build/split/legook_core.spice: build/xschem/legook_core.spice legook/segments.py
	@mkdir -p build/split
	$(PYTHON) -m legook.segments join $< $@

build/extracted/legook_core_merged.spice: build/layout/legook_core.gds build/split/legook_core.spice build/xschem/legook_core.spice legook/segments.py legook/fingers.py
	@mkdir -p build/extracted
	signoff extract layout/split.toml legook_core --to build/split/extracted
	$(PYTHON) -m legook.segments restore build/split/extracted/legook_core.spice build/extracted/legook_core_lines.spice \
	  --schematic build/xschem/legook_core.spice
	$(PYTHON) -m legook.fingers build/extracted/legook_core_lines.spice $@

# the lines' model, from scikit-rf's microstrip; committed, and checked in the tests
line-model: legook/line.py
	$(PYTHON) -m legook.line spice/legook_line.spice

# picture of the drawn core for the docs; needs Python with the klayout module
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout-png: doc/legook_core.png

doc/legook_core.png: build/layout/legook_core.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# the drawn core's configuration reads the layout and the joined netlist
test: layout extracted

# every code on the carrier, outside CI; about five CPU hours a corner
SWEEP_CORNERS ?= tt,ss_hot,ss_cold,ff_cold
SWEEP_OUT ?= build/sweeps

.PHONY: trim-sweep
trim-sweep: netlist layout extracted
	signoff sim benches/sweeps.toml trim_sweep --corner $(SWEEP_CORNERS) -j 4 --out $(SWEEP_OUT)
