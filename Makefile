PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# CELLS
# The cells are listed once, in the sign-off configuration, and read from the
# project beside this Makefile even when make runs in another folder.
PROJECT := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
cell_list = $(shell tclsh $(PROJECT)/tools/cells.tcl $(1) $(PROJECT)/signoff/el_cells.toml $(PROJECT)/cells)$(if \
    $(filter 0,$(.SHELLSTATUS)),,$(error cannot read the $(1) cells from signoff/el_cells.toml))
CELLS := $(call cell_list,all)
LOGIC_CELLS := $(call cell_list,models)
DUAL_RAIL_CELLS := $(call cell_list,dual_rail)
# Cells with a schematic and no layout yet
SCHEMATIC_CELLS :=
SOURCES := tech/rules.tcl tech/rule_exceptions.tcl tech/template.tcl $(wildcard synth/*.tcl)

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATIC_CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
MODELS := $(LOGIC_CELLS:%=build/verilog/%.v)
SITE := build/tech/el_site.lef

.PHONY: all views test check signoff symmetry pictures pdk-root clean
.DELETE_ON_ERROR:
# Built files are views of their own, never intermediates to delete, so a
# cell that is not in CELLS keeps its .mag too.
.SECONDARY:

all: $(NETLISTS) $(LAYOUTS) $(MODELS) $(SITE)

# NETLISTS
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -n -s -q -x -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# LAYOUTS
# One Magic run writes the .mag, the LEF and Magic's GDS of a cell. The
# signed-off GDS is Magic's with the template's pSD band added.
build/mag/%.mag: build/netlist/%.spice $(SOURCES)
	@mkdir -p $(@D) build/lef build/gds
	EL_CELL=$* $(MAGIC) synth/synth.tcl </dev/null >build/mag/$*.log 2>&1 \
	    || { cat build/mag/$*.log; exit 1; }

# A planned cell is drawn again when its plan changes.
$(patsubst cells/%.plan,build/mag/%.mag,$(wildcard cells/*.plan)): build/mag/%.mag: cells/%.plan

build/gds/%.gds: build/mag/%.mag synth/psd_band.py
	klayout -b -r synth/psd_band.py -rd source=build/gds/$*.magic.gds \
	    -rd band=build/gds/$*.band -rd target=$@

# MODELS
# Functional Verilog until the characteriser writes it from Liberty.
build/verilog/%.v: cells/%.v
	@mkdir -p $(@D)
	cp $< $@

$(SITE): tech/site.tcl tech/template.tcl tech/rules.tcl tech/rule_exceptions.tcl
	@mkdir -p $(@D)
	tclsh tech/site.tcl $@

# COMMITTED VIEWS
views: all
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(MODELS) verilog/
	cp $(SITE) tech/el_site.lef

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/el_cells.toml

# SYMMETRY
# True and false nets of each dual-rail cell, from the netlist that signoff
# extracts. A pair over the limit fails unless signoff/pending lists it.
symmetry: all
	@mkdir -p build/symmetry
	@for cell in $(DUAL_RAIL_CELLS); do \
	    signoff extract signoff/el_cells.toml $$cell >/dev/null || exit 1; \
	    tclsh tools/pairs.tcl build/netlist/$$cell.spice >build/symmetry/$$cell.pairs || exit 1; \
	    echo "== symmetry of $$cell"; \
	    tclsh tools/symmetry.tcl build/extracted/$$cell.spice build/symmetry/$$cell.pairs signoff/pending || exit 1; \
	done

check: all
	tclsh tests/all.tcl
	$(MAKE) symmetry
	signoff run signoff/el_cells.toml

# PICTURES
LAYER_PROPERTIES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PICTURES := $(CELLS:%=build/png/%.png)

pictures: $(PICTURES)

build/png/%.png: build/gds/%.gds tools/render.py
	@mkdir -p $(@D)
	klayout -b -r tools/render.py -rd gds=$< -rd png=$@ -rd lyp=$(LAYER_PROPERTIES)

pdk-root:
	@echo $(PDK_ROOT)

clean:
	rm -rf build
