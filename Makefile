# sentry-ramp
CELLS    := bias mult integ comp driver
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG   := signoff/sentry_ramp.toml

SCH      := $(CELLS:%=design/%.sch)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all schematics netlist sim test check clean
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

# frequency, duty and swing at typical, Vset = 0.02 and 0.3 V
# the rows printed there judge other Vset values, so only the figures are shown
sim: netlist
	@signoff sim $(CONFIG) osc --corner tt --at vset=0.02,0.3 --samples 0 > build/sim.log 2>&1; \
	  grep '^osc ' build/sim.log; \
	  test $$(grep -c '^osc .*freq_mhz=' build/sim.log) -eq 2

# unit tests of the project's own measurement code
test:
	tclsh tests/all.tcl

# everything that CI runs
check: netlist test
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
	@echo "pending:"; sed 's/^/  /' signoff/pending

clean:
	rm -rf build
