# ----------------------------------------------------------------------------
# Makefile  Builds the GADSEL cells and runs signoff
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# Kit check
# Magic without the kit's set-up saves empty views and exits 0, so every
# target but clean stops here first.
KIT_FILES   := $(addprefix $(PDK_ROOT)/sky130A/libs.tech/,magic/sky130A.magicrc magic/sky130A.tech xschem/xschemrc)
KIT_MISSING := $(filter-out $(wildcard $(KIT_FILES)),$(KIT_FILES))
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifneq ($(KIT_MISSING),)
$(error PDK_ROOT is $(PDK_ROOT), which holds no sky130A kit: $(firstword $(KIT_MISSING)) is missing)
endif
endif

.DELETE_ON_ERROR:

MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM   := xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set lvs_netlist 1; set undo_type memory'
XSCHEMTB := xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set undo_type memory'
XSCHEMDECK := xschem -n -s -q -x -r --rcfile xschem/xschemrc --tcl 'set undo_type memory; set gadsel_deck 1'
CELLS    := gadsel_pair gadsel_tap gadsel_bit8t gadsel_dummy gadsel_wdrv gadsel_pch gadsel_wdrv_tap gadsel_pch_tap \
            gadsel_rowend gadsel_guard gadsel_tile
BENCHES  := gadsel_hold_tb gadsel_leak_tb gadsel_drv_tb gadsel_write_tb
DECKS    := gadsel_read_tb gadsel_wl_low_tb gadsel_truth_tb gadsel_we_hold_tb

LAYOUTS   := $(CELLS:%=build/mag/%.mag)
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
TESTBENCH := $(BENCHES:%=build/netlist/%.spice) $(DECKS:%=build/deck/%.spice)

.PHONY: all views signoff test cace cace-tt datasheet clean

all: signoff

views: $(LAYOUTS) $(NETLISTS) $(TESTBENCH)

signoff: views
	signoff run signoff/gadsel.toml

test: views
	tclsh tests/all.tcl

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# Tables and plots come from the last signoff run in build/signoff/gadsel,
# whose recorded inputs must still match the views. The commit is marked
# +changes when the tree differs from it outside the datasheet itself.

DATASHEET_DIR ?= doc
COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!doc/datasheet.rst' ':!doc/figures' || echo +changes)

datasheet:
	python3 lib/datasheet.py --run build/signoff/gadsel --config signoff/gadsel.toml --pending signoff/pending \
	    --commit '$(COMMIT)' --output $(DATASHEET_DIR)/datasheet.rst --figures $(DATASHEET_DIR)/figures

# ----------------------------------------------------------------------------
# CACE datasheets
# ----------------------------------------------------------------------------
# Both datasheets run on the netlists of signoff extract, those that
# signoff simulates. The leaf's lies in CACE's pex folder, newer than
# build/gds, so that CACE takes it as up to date (-s pex). The read column
# has no layout and runs on the schematic, its testbench including the
# leaf and precharge from build/cace-read/extracted. CACE keeps its last
# schematic netlist when xschem fails, so every netlist folder is removed
# first, and CACE stops when its run folder is missing. cace/bin puts the
# project xschemrc in place of the kit's for CACE's xschem runs. The read
# datasheet runs even when the leaf's fails, and the target fails if
# either does.

CACE_VENV  ?= build/cace-venv
CACE       := PATH=$(CURDIR)/cace/bin:$$PATH COLUMNS=160 $(CACE_VENV)/bin/cace
CACE_ARGS  := -j 2 --parallel-parameters 2 --max-runs 3 --no-progress-bar
CACE_LEAF  := $(CACE) cace/gadsel_bit8t.yaml -s pex $(CACE_ARGS)
CACE_READ  := $(CACE) cace/gadsel_read.yaml -s schematic $(CACE_ARGS)
CACE_FRESH := rm -rf build/cace/netlist build/cace-read/netlist build/cace-read/extracted && mkdir -p build/cace/netlist/pex build/cace-read
CACE_CELLS := signoff extract signoff/gadsel.toml gadsel_bit8t gadsel_pch --to build/cace-read/extracted && \
              cp build/cace-read/extracted/gadsel_bit8t.spice build/cace/netlist/pex/

cace: views
	@test -x $(CACE_VENV)/bin/cace || { echo "no cace in $(CACE_VENV)"; exit 1; }
	$(CACE_FRESH)
	$(CACE_CELLS)
	status=0; $(CACE_LEAF) || status=1; $(CACE_READ) || status=1; exit $$status

cace-tt: views
	@test -x $(CACE_VENV)/bin/cace || { echo "no cace in $(CACE_VENV)"; exit 1; }
	$(CACE_FRESH)
	$(CACE_CELLS)
	status=0; $(CACE_LEAF) -p '*_tt' || status=1; $(CACE_READ) -p '*_tt' || status=1; exit $$status

# ----------------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------------
# Magic can end with status 0 after a script error, so the saved views are
# checked as well.

build/mag/%.mag: layout/build.tcl layout/rules.tcl layout/arguments.tcl layout/draw.tcl layout/saved.tcl lib/sizes.tcl
	@mkdir -p build/log
	@rm -f build/mag/$*.mag build/gds/$*.gds build/lef/$*.lef
	GADSEL_CELL=$* GADSEL_OUT=build $(MAGIC) layout/build.tcl > build/log/$*.log 2>&1 || { cat build/log/$*.log; exit 1; }
	@tclsh layout/saved.tcl build $* || { cat build/log/$*.log; exit 1; }

build/mag/gadsel_pair.mag: layout/pair.tcl
build/mag/gadsel_bit8t.mag: layout/bit8t.tcl
build/mag/gadsel_dummy.mag: layout/bit8t.tcl
build/mag/gadsel_tap.mag: layout/tap.tcl build/mag/gadsel_bit8t.mag
build/mag/gadsel_wdrv.mag: layout/wdrv.tcl build/mag/gadsel_bit8t.mag
build/mag/gadsel_pch.mag: layout/pch.tcl build/mag/gadsel_bit8t.mag
build/mag/gadsel_wdrv_tap.mag: layout/filler.tcl build/mag/gadsel_wdrv.mag build/mag/gadsel_tap.mag
build/mag/gadsel_pch_tap.mag: layout/filler.tcl build/mag/gadsel_pch.mag build/mag/gadsel_tap.mag
build/mag/gadsel_rowend.mag: layout/rowend.tcl build/mag/gadsel_bit8t.mag
TILE_PARTS := $(addprefix build/mag/,gadsel_bit8t.mag gadsel_dummy.mag gadsel_tap.mag gadsel_rowend.mag gadsel_wdrv.mag \
              gadsel_pch.mag gadsel_wdrv_tap.mag gadsel_pch_tap.mag)
build/mag/gadsel_guard.mag: layout/guard.tcl layout/tile.tcl $(TILE_PARTS)
build/mag/gadsel_tile.mag: layout/tile.tcl $(TILE_PARTS) build/mag/gadsel_guard.mag

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
# lvs_netlist keeps the .subckt lines and leaves out the kit's diffusion area
# expressions. Runs that start together need undo_type memory.

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc lib/sizes.tcl layout/rules.tcl layout/arguments.tcl
	@mkdir -p build/netlist $$HOME/.xschem
	@rm -f $@
	$(XSCHEM) -o build/netlist -N $*.spice xschem/$*.sch
	@test -s $@

# Testbenches are top levels, netlisted without a subcircuit around them
build/netlist/%_tb.spice: xschem/%_tb.sch xschem/gadsel_bit8t_hold.sym xschem/xschemrc lib/modes.tcl
	@mkdir -p build/netlist $$HOME/.xschem
	@rm -f $@
	$(XSCHEMTB) -o build/netlist -N $*_tb.spice xschem/$*_tb.sch
	@test -s $@

# Testbenches that signoff runs as decks, without their CACE block
build/deck/%_tb.spice: xschem/%_tb.sch xschem/xschemrc lib/modes.tcl lib/timing.tcl
	@mkdir -p build/deck $$HOME/.xschem
	@rm -f $@
	$(XSCHEMDECK) -o build/deck -N $*_tb.spice xschem/$*_tb.sch
	@test -s $@

build/deck/gadsel_read_tb.spice: xschem/gadsel_read_column.sch xschem/gadsel_read_column.sym \
                                 xschem/gadsel_bit8t.sym xschem/gadsel_pch.sym xschem/gadsel_bit8t.sch \
                                 xschem/gadsel_pch.sch lib/sizes.tcl layout/arguments.tcl
build/deck/gadsel_wl_low_tb.spice: xschem/gadsel_bit8t.sym xschem/gadsel_bit8t.sch lib/sizes.tcl layout/arguments.tcl
build/deck/gadsel_truth_tb.spice build/deck/gadsel_we_hold_tb.spice: \
        xschem/gadsel_bit8t.sym xschem/gadsel_wdrv.sym xschem/gadsel_pch.sym \
        xschem/gadsel_bit8t.sch xschem/gadsel_wdrv.sch xschem/gadsel_pch.sch lib/sizes.tcl layout/arguments.tcl lib/truth.tcl
