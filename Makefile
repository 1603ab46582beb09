# ----------------------------------------------------------------------
# Makefile  build and check the ciopadslice views
# ----------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
KIT        := $(PDK_ROOT)/$(PDK)
MAGICRC    := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC   := $(KIT)/libs.tech/xschem/xschemrc
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT PDK PYTHON_EXE

PAD_CELLS  := esd_dual_a esd_dual_b esd_dual_c esd_dual_d
CELLS      := $(PAD_CELLS)

MAGIC_LIB  := $(wildcard magic/lib/*.tcl)

SPICE      := $(CELLS:%=build/spice/%.spice)
GDS        := $(CELLS:%=build/gds/%.gds)
LEF        := $(CELLS:%=build/lef/%.lef)
PEX        := $(PAD_CELLS:%=build/pex/%.spice)

.PHONY: all install views spice gds lef pex lef-commit tests klvs layers signoff test clean
.DELETE_ON_ERROR:

all: install views

install:
	bash tools/install.sh

views: spice gds lef pex

# ----------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------

spice: $(SPICE)

build/spice/%.spice: xschem/%.sch tools/netlist.sh $(XSCHEMRC)
	bash tools/netlist.sh $< $@

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: magic/%.tcl $(MAGIC_LIB) tools/magic.sh $(MAGICRC)
	bash tools/magic.sh gds $< $*

# ----------------------------------------------------------------------
# Abstracts
# ----------------------------------------------------------------------

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds magic/lef.tcl tools/magic.sh
	bash tools/magic.sh lef magic/lef.tcl $*

lef-commit: $(LEF)
	cp $(LEF) lef/

# ----------------------------------------------------------------------
# Netlists with resistance
# ----------------------------------------------------------------------

# Magic's resistance extraction fails on the diode cells, so klayout-pex
# writes the netlists that signoff/pad.toml signs off.
pex:
	$(MAKE) -j 2 $(PEX)

build/pex/%.spice: build/gds/%.gds build/spice/%.spice tools/kpex.sh tools/pex_names.py
	bash tools/kpex.sh $< $* build/spice/$*.spice $@

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

tests: views
	tclsh tests/all.tcl

klvs: $(SPICE) $(GDS)
	tclsh tools/klvs.tcl $(CELLS)

# The dual-diode styles share their FEOL and differ only in metal, and
# each keeps its layers inside its boundary.
layers: $(GDS)
	tclsh tools/layers.tcl -inside prBoundary.boundary -equal "Activ pSD nSD NWell" $(PAD_CELLS)

signoff: views
	signoff run signoff/pad.toml

# Every part runs, so the log holds the sign-off verdict after a failure.
test: all
	status=0; \
	$(MAKE) tests   || status=1; \
	$(MAKE) klvs    || status=1; \
	$(MAKE) layers  || status=1; \
	$(MAKE) signoff || status=1; \
	exit $$status

clean:
	rm -rf build
