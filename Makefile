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

# Parallel jobs from the machine's cores; the two corners of the
# characterisation share them.
JOBS         ?= $(shell nproc 2>/dev/null || echo 2)
CHAR_WORKERS := $(shell echo $$(( $(JOBS) / 2 > 1 ? $(JOBS) / 2 : 1 )))

PAD_CELLS  := esd_dual_a esd_dual_b esd_dual_c esd_dual_d
CLAMP_CELLS := clamp_rc
FILLERS    := rx_fill_1 rx_fill_2 rx_fill_4 rx_fill_8
SLICE_CELLS := rx_term rx_endcap rx_cml_in cml2cmos bias_mirror $(FILLERS)
NPN_CELLS  := rx_cml_in bias_mirror
LOGIC_CELLS := rx_cml_in cml2cmos
PLAIN_CELLS := $(filter-out $(LOGIC_CELLS),$(SLICE_CELLS))
CELLS      := $(PAD_CELLS) $(CLAMP_CELLS) $(SLICE_CELLS)

PAD_LIB    := magic/lib/draw.tcl magic/lib/esd_dual.tcl
CLAMP_LIB  := magic/lib/draw.tcl magic/lib/marker.tcl magic/lib/polyres.tcl magic/lib/mos.tcl
SLICE_LIB  := magic/lib/draw.tcl magic/lib/slice.tcl magic/lib/marker.tcl \
              magic/lib/polyres.tcl magic/lib/mos.tcl

CORNERS    := tt ss

SPICE      := $(CELLS:%=build/spice/%.spice)
GDS        := $(CELLS:%=build/gds/%.gds)
LEF        := $(CELLS:%=build/lef/%.lef) build/lef/ciopad_slice.lef
PEX        := $(PAD_CELLS:%=build/pex/%.spice)
LIB        := $(CORNERS:%=build/lib/ciopadslice_%.lib)
PLAIN_LEF  := $(PLAIN_CELLS:%=build/lef/%.lef)
VERILOG    := $(LOGIC_CELLS:%=build/verilog/%.v)
DEVICES    := build/gds/devices/npn13G2_nx4.gds
CHAR       := char/characterise.tcl char/ngspice.tcl char/config.tcl char/toml.tcl char/toml_json.py
STATIC     := char/static_power.tcl char/ngspice.tcl char/config.tcl char/toml.tcl char/toml_json.py
SLICE_REPORT := build/signoff/slice/report.json

.PHONY: all install views spice gds lef pex lib block lef-commit tests klvs layers npn wide-space wide-rows signoff power test clean
.DELETE_ON_ERROR:
.SECONDARY:

all: install views

install:
	bash tools/install.sh

# The klayout-pex runs, the characterisation and the block are
# independent of one another, so they run side by side.
views: spice gds lef
	$(MAKE) -j $(JOBS) pex lib block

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

$(PAD_CELLS:%=build/gds/%.gds): build/gds/%.gds: magic/%.tcl $(PAD_LIB) tools/magic.sh $(MAGICRC)
	bash tools/magic.sh gds $< $*

$(SLICE_CELLS:%=build/gds/%.gds): build/gds/%.gds: magic/%.tcl $(SLICE_LIB) tools/magic.sh $(MAGICRC)
	bash tools/magic.sh gds $< $*

$(CLAMP_CELLS:%=build/gds/%.gds): build/gds/%.gds: magic/%.tcl $(CLAMP_LIB) tools/magic.sh $(MAGICRC)
	bash tools/magic.sh gds $< $*

build/gds/cml2cmos.gds: magic/lib/logic.tcl

# npn13G2 devices come from the kit's KLayout PCells.
$(NPN_CELLS:%=build/gds/%.gds): $(DEVICES) magic/lib/npn.tcl

build/gds/devices/npn13G2_nx%.gds: klayout/npn_cells.py
	$(PYTHON_EXE) klayout/npn_cells.py build/gds/devices $*

# ----------------------------------------------------------------------
# Abstracts
# ----------------------------------------------------------------------

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds magic/lef.tcl tools/magic.sh
	bash tools/magic.sh lef magic/lef.tcl $*

build/lef/ciopad_slice.lef: magic/lib/slice.tcl tools/site_lef.tcl
	tclsh tools/site_lef.tcl $@

lef-commit: $(LEF) $(LIB) $(VERILOG)
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(VERILOG) verilog/

# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

# The slice cells without logic get Liberty from their LEF, and the
# characteriser adds the logic cells from signoff's extracted netlists.
# The standing power of bias_mirror comes from an operating point of its
# extracted netlist.
lib: $(LIB) $(VERILOG)

build/lib/plain_%.lib: $(PLAIN_LEF) build/char/%/bias_mirror.power char/plain_liberty.tcl
	tclsh char/plain_liberty.tcl -leakage build/char/$*/bias_mirror.power $* $@ $(PLAIN_LEF)

build/char/%/bias_mirror.power: build/extracted/bias_mirror.spice signoff/slice.toml $(STATIC)
	tclsh char/static_power.tcl -corner $* bias_mirror

build/extracted/%.spice: build/gds/%.gds build/spice/%.spice signoff/slice.toml
	signoff extract signoff/slice.toml $*

# Each logic cell is characterised at each corner on its extracted
# netlist, with bias_mirror as its fixture.
CHAR_LIBS := $(foreach corner,$(CORNERS),$(LOGIC_CELLS:%=build/char/$(corner)/%.lib))

.SECONDEXPANSION:
$(CHAR_LIBS): build/char/%.lib: build/extracted/$$(notdir $$*).spice build/extracted/bias_mirror.spice \
        build/lib/plain_$$(firstword $$(subst /, ,$$*)).lib build/lef/$$(notdir $$*).lef signoff/slice.toml $(CHAR)
	tclsh char/characterise.tcl -corner $(*D) -workers $(CHAR_WORKERS) $(*F)

define corner_library
build/lib/ciopadslice_$(1).lib: build/lib/plain_$(1).lib $(LOGIC_CELLS:%=build/char/$(1)/%.lib) char/liberty.tcl
	tclsh char/liberty.tcl $$@ build/lib/plain_$(1).lib $(LOGIC_CELLS:%=build/char/$(1)/%.lib)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_library,$(corner))))

build/verilog/%.v: build/lib/ciopadslice_tt.lib char/verilog_delays.tcl
	tclsh char/verilog_delays.tcl $* $@ build/lib/ciopadslice_tt.lib

# ----------------------------------------------------------------------
# Netlists with resistance
# ----------------------------------------------------------------------

# Magic's resistance extraction fails on the diode cells, so klayout-pex
# writes the netlists that signoff/pad.toml signs off.
pex: $(PEX)

build/pex/%.spice: build/gds/%.gds build/spice/%.spice tools/kpex.sh tools/pex_names.py
	bash tools/kpex.sh $< $* build/spice/$*.spice $@

# ----------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------

BLOCK      := build/block/rx_block
SLICE_LEF  := $(SLICE_CELLS:%=build/lef/%.lef)

block: $(BLOCK).gds $(BLOCK).png

# The flow writes the DEF beside the database and fails on any router
# violation.
$(BLOCK).odb: block/flow.tcl block/rx_block.v build/lef/ciopad_slice.lef $(SLICE_LEF)
	mkdir -p build/log
	CIOPAD_BLOCK_LEFS="$(SLICE_LEF)" openroad -no_init -no_splash -exit \
	    -log build/log/rx_block.log block/flow.tcl > /dev/null \
	    || { tail -n 20 build/log/rx_block.log; exit 1; }

$(BLOCK).gds: $(BLOCK).odb block/gds.py $(SLICE_CELLS:%=build/gds/%.gds)
	$(PYTHON_EXE) block/gds.py $(BLOCK).def $@

$(BLOCK).png: $(BLOCK).gds block/picture.py
	$(PYTHON_EXE) block/picture.py $< $@

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

tests: views
	tclsh tests/all.tcl

# The kit's KLayout deck writes no circuit for a cell without devices,
# so the fillers are left to signoff's LVS.
klvs: $(SPICE) $(GDS)
	tclsh tools/klvs.tcl $(filter-out $(FILLERS),$(CELLS))

# The dual-diode styles share their FEOL and differ only in metal, and
# each pad-side cell keeps its layers inside its boundary.
layers: $(GDS)
	tclsh tools/layers.tcl -inside prBoundary.boundary -equal "Activ pSD nSD NWell" $(PAD_CELLS)
	tclsh tools/layers.tcl -inside prBoundary.boundary $(CLAMP_CELLS)
	tclsh tools/layers.tcl $(SLICE_CELLS)

# Both extractors see only the emitter size, so every placed npn13G2 is
# compared shape for shape with a fresh kit PCell.
npn: $(NPN_CELLS:%=build/gds/%.gds)
	timeout --kill-after=10 300 $(PYTHON_EXE) tools/npn_check.py $^

# The kit's deck checks M1.e, M1.f, Mn.e and Mn.f against each metal's
# own wide part with shielding on, which hides every neighbour, so they
# run again here on every cell and on the routed block.
WIDE_GDS := $(GDS) $(BLOCK).gds

wide-space: $(WIDE_GDS) tools/wide_space.drc
	@mkdir -p build/log
	@status=0; \
	for gds in $(WIDE_GDS); do \
	    klayout -b -r tools/wide_space.drc -rd input=$$gds > build/log/wide_space.out 2>&1 || status=1; \
	    grep -v ': pass (' build/log/wide_space.out; \
	done; \
	exit $$status

# The same rules on the pair rows of the last slice sign-off, which must
# have run (signoff's note names the array).
ROWS_GDS := build/signoff/slice/abutment/placed.gds

wide-rows: tools/wide_space.drc
	@test -f $(ROWS_GDS) || { echo "wide-rows: no $(ROWS_GDS), run make signoff first"; exit 1; }
	@$(MAKE) --no-print-directory wide-space WIDE_GDS=$(ROWS_GDS)

# Both configurations run side by side, and each one's output is printed
# whole when it ends, so its verdict stays its last line.
signoff: views
	bash tools/side_by_side.sh "slice=signoff run signoff/slice.toml" "pad=signoff run signoff/pad.toml"

# Liberty power against the supply currents of the last slice sign-off,
# which must have run.
power: $(LIB) char/power_check.tcl
	tclsh char/power_check.tcl $(SLICE_REPORT) $(LIB)

# Every part runs, so the log holds the sign-off verdict after a failure.
# The parts run side by side, each printed whole and in order with its
# time.  make power and make wide-rows read the slice sign-off, so they
# come last.
TEST_PARTS := tests klvs layers npn wide-space signoff

test: all
	status=0; \
	bash tools/side_by_side.sh $(foreach part,$(TEST_PARTS),"$(part)=$(MAKE) --no-print-directory $(part)") || status=1; \
	$(MAKE) --no-print-directory power || status=1; \
	$(MAKE) --no-print-directory wide-rows || status=1; \
	exit $$status

clean:
	rm -rf build
