# cacimo: layouts and netlists from the dicts in cells/

SHELL := /bin/bash

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS := mirror_n mirror_p fet_n fet_nlvt fet_nvt fet_plvt

# Cells of the cccs, whose dicts are all in cells/cccs.tcl
CCCS_CELLS := cccs_sf cccs_psrc cccs_rin cccs_rdeg cccs_rbody cccs_rdeg1 cccs_rmos
CCCS_CELLS += cccs_nref cccs_nmul cccs_pbias cccs_nsg cccs_ncb cccs_pcb cccs_sgf cccs_sgs cccs_ncas cccs_pcas cccs_m23
CELLS += $(CCCS_CELLS)
dict = $(if $(filter $(1),$(CCCS_CELLS)),cells/cccs.tcl,cells/$(1).tcl)

# Blocks drawn in xschem from primitive cells, whose sizes are in cells/BLOCK.tcl
# and whose layouts place those cells by the floorplan in cells/BLOCK_floorplan.tcl
BLOCKS := cccs

# Cells that must hold a matched array; the rest hold single devices
MATCHED := mirror_n mirror_p cccs_sf cccs_psrc cccs_rin cccs_rdeg cccs_rbody cccs_m23 cccs_rmos
LIBRARY := $(wildcard cacimo/*.tcl)

# xschem wants a writable ~/.xschem; keep it inside build/ so an empty HOME works
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all mag netlists lef gds picture check test check-tests signoff clean
.DELETE_ON_ERROR:

all: mag netlists lef

mag: $(CELLS:%=build/mag/%.mag) $(BLOCKS:%=build/mag/%.mag)

netlists: $(CELLS:%=build/spice/%.spice) $(BLOCKS:%=build/spice/%.spice)

lef: $(CELLS:%=build/lef/%.lef) $(BLOCKS:%=build/lef/%.lef)

gds: $(BLOCKS:%=build/gds/%.gds)

build/mag/%.mag: cells/%.tcl $(LIBRARY)
	@mkdir -p build/mag
	CACIMO_ARGS="$< $* build/mag" magic -dnull -noconsole -rcfile $(MAGICRC) cacimo/build.tcl > build/mag/$*.out

$(CCCS_CELLS:%=build/mag/%.mag): build/mag/%.mag: cells/cccs.tcl $(LIBRARY)
	@mkdir -p build/mag
	CACIMO_ARGS="$< $* build/mag" magic -dnull -noconsole -rcfile $(MAGICRC) cacimo/build.tcl > build/mag/$*.out

build/mag/cccs.mag: cells/cccs_floorplan.tcl xschem/cccs_sch.tcl $(CCCS_CELLS:%=build/mag/%.mag) $(LIBRARY)
	@mkdir -p build/mag
	CACIMO_ARGS="$< cccs build/mag" magic -dnull -noconsole -rcfile $(MAGICRC) cacimo/build.tcl > build/mag/cccs.out 2>&1 || { cat build/mag/cccs.out; exit 1; }

# GDS of a block from the .mag tree, never committed
build/gds/%.gds: build/mag/%.mag cacimo/write_view.tcl
	@mkdir -p build/gds
	CACIMO_ARGS="build/mag $* build/gds gds" magic -dnull -noconsole -rcfile $(MAGICRC) cacimo/write_view.tcl > build/gds/$*.out 2>&1 || { cat build/gds/$*.out; exit 1; }

# Picture of the block for its layout page, drawn by KLayout from the GDS
PYTHON_EXE ?= python3
picture: doc/pictures/cccs.png

doc/pictures/%.png: build/gds/%.gds doc/pictures/render.py
	$(PYTHON_EXE) doc/pictures/render.py $< $@

build/lef/%.lef: build/mag/%.mag cacimo/write_view.tcl
	@mkdir -p build/lef
	CACIMO_ARGS="build/mag $* build/lef lef" magic -dnull -noconsole -rcfile $(MAGICRC) cacimo/write_view.tcl > build/lef/$*.out 2>&1 || { cat build/lef/$*.out; exit 1; }

build/spice/%.spice: xschem/%.sch cells/%.tcl xschem/xschemrc
	@mkdir -p build/spice build/home/.xschem
	$(XSCHEM) -o build/spice $< > build/spice/$*.out 2>&1 || { cat build/spice/$*.out; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

$(CCCS_CELLS:%=build/spice/%.spice): build/spice/%.spice: xschem/%.sch cells/cccs.tcl xschem/xschemrc
	@mkdir -p build/spice build/home/.xschem
	$(XSCHEM) -o build/spice $< > build/spice/$*.out 2>&1 || { cat build/spice/$*.out; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

build/spice/cccs.spice: $(wildcard xschem/cccs_*.sch xschem/cccs_*.sym) xschem/cccs.sym

# Net of a cell's guard ring, from its dict; the check itself reads no dicts
ring = $(shell echo 'lappend auto_path .; package require cacimo; puts [dict get [cacimo::read_cells $(call dict,$(1))] $(1) ring]' | tclsh)

# Blocks with a layout in build/mag/BLOCK.mag, each checked against the
# floorplan dict cells(BLOCK) in cells/BLOCK_floorplan.tcl
BLOCK_LAYOUTS := $(BLOCKS)

# Path, axis, centred instances and pairs of a block, from its floorplan
block_args = $(shell echo 'lappend auto_path .; package require cacimo; \
    set plan [dict get [cacimo::read_cells cells/$(1)_floorplan.tcl] $(1)]; \
    lassign [cacimo::block_roles $$plan] centred pairs; \
    puts "build/mag/$(1).mag [expr {round([dict get $$plan axis] * 1000)}] centred $$centred pairs $$pairs"' | tclsh)

check: mag $(BLOCK_LAYOUTS:%=build/mag/%.mag)
	CACIMO_ARGS="$(foreach c,$(CELLS),build/mag/$(c).mag $(if $(filter $(c),$(MATCHED)),array,single) $(call ring,$(c)))" \
	    magic -dnull -noconsole -rcfile $(MAGICRC) cacimo/check_layout.tcl 2>&1 | grep -E '^[a-z0-9_]+ [a-z]+: ' ; \
	    status=$${PIPESTATUS[0]} ; \
	    $(foreach b,$(BLOCK_LAYOUTS),CACIMO_ARGS="$(call block_args,$(b)) cells $(CELLS)" tclsh cacimo/check_block.tcl || status=1 ; ) \
	    exit $$status

test: all check check-tests matched signoff

check-tests:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/cccs.toml

# Capacitance and series resistance of the block's matched nets, on the
# block extracted with wire resistance
.PHONY: matched
matched: all
	signoff extract -j 2 signoff/cccs_rc.toml cccs
	tclsh benches/matched_nets.tcl build/extracted/cccs.spice

clean:
	rm -rf build
