# sentry-ramp
CELLS    := bias mult integ comp driver
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG   := signoff/sentry_ramp.toml

SCH      := $(CELLS:%=design/%.sch)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all schematics netlist sim test clean
.DELETE_ON_ERROR:

all: netlist

# schematics are generated from the cell descriptions
schematics: $(SCH)

design/%.sch: design/src/%.tcl design/schgen.tcl
	tclsh design/schgen.tcl $*

netlist: $(NETLISTS)

build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

clean:
	rm -rf build
