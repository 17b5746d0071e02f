PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := el_tap
SOURCES := tech/rules.tcl tech/rule_exceptions.tcl tech/template.tcl $(wildcard synth/*.tcl)

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/mag/%.mag)
SITE := build/tech/el_site.lef

.PHONY: all views test check signoff clean
.DELETE_ON_ERROR:

all: $(NETLISTS) $(LAYOUTS) $(SITE)

# NETLISTS
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -n -s -q -x -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# LAYOUTS
# One Magic run writes both the .mag and the LEF of a cell.
build/mag/%.mag: build/netlist/%.spice $(SOURCES)
	@mkdir -p $(@D) build/lef
	EL_CELL=$* $(MAGIC) synth/synth.tcl </dev/null >build/mag/$*.log 2>&1 \
	    || { cat build/mag/$*.log; exit 1; }

$(SITE): tech/site.tcl tech/template.tcl tech/rules.tcl tech/rule_exceptions.tcl
	@mkdir -p $(@D)
	tclsh tech/site.tcl $@

# COMMITTED VIEWS
views: all
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(SITE) tech/el_site.lef

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/el_cells.toml

check: all
	tclsh tests/all.tcl
	signoff run signoff/el_cells.toml

clean:
	rm -rf build
