# sentry-ramp
CELLS    := bias mult integ comp driver
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN    := mult integ
CONFIG   := signoff/sentry_ramp.toml
JOBS     ?= 2

NETLISTS := $(CELLS:%=build/xschem/%.spice)
MODEL    := build/model/sentry_ramp.osdi
GDS      := $(DRAWN:%=build/layout/%.gds)
PICTURES := $(DRAWN:%=doc/%_layout.png)

.PHONY: all netlist layout model layout-png sim sweep plots test check crossings startup-ss-hot schematic-figures tri-load clean
.DELETE_ON_ERROR:

all: netlist layout model

netlist: $(NETLISTS)

build/xschem/%.spice: design/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@

# Magic stops at the first Tcl error and then reads stdin, so the GDS is removed first and
# must exist at the end
layout: $(GDS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# the Verilog-A model, compiled for ngspice
model: $(MODEL)

$(MODEL): model/sentry_ramp.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@

# pictures of the drawn cells for the documents
layout-png: $(PICTURES)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@ 900

# frequency, duty and swing at typical, Vset = 0.02 and 0.3 V
# the rows printed there judge other Vset values, so only the figures are shown
sim: netlist layout
	@signoff sim $(CONFIG) osc --corner tt --at vset=0.02,0.3 --samples 0 > build/sim.log 2>&1; \
	  grep '^osc ' build/sim.log; \
	  test $$(grep -c '^osc .*freq_mhz=' build/sim.log) -eq 2

# the model over Vset at every corner, with the parameters that the model bench
# takes from the transistors there; recorded in doc/sweep.md, misses included
sweep: netlist layout model
	@mkdir -p build/sweep
	@signoff sim $(CONFIG) model -j $(JOBS) --out build/sweep/params > build/sweep/params.log 2>&1; \
	  grep -E '^row' build/sweep/params.log
	@test $$(ls -d build/sweep/params/spec/model/*/ | wc -l) -eq 5
	tclsh scripts/sweep.tcl build/sweep/params/spec/model build/sweep doc/sweep.md

# curves of the datasheet, from make sweep and a start-up run at tt
STARTUP := build/plots/startup/spec/startup/tt_vset_0.3/startup.dat
plots: layout-png
	@test -f build/sweep/tt.dat || { echo "plots: run make sweep first"; exit 1; }
	@mkdir -p build/plots
	@rm -f $(STARTUP)
	@signoff sim $(CONFIG) startup --corner tt --at vset=0.3 --samples 0 \
	  --out build/plots/startup > build/plots/startup.log 2>&1; test -f $(STARTUP)
	tclsh scripts/plots.tcl build/sweep $(STARTUP) build/plots
	gnuplot -e "sweep='build/sweep'; plots='build/plots'; out='doc'" scripts/plots.gp

# each block's shortest bench at the crossings of the ranges, tabled in the design notes
# The table is written even when a row misses, and the target then fails with signoff's status.
crossings: netlist
	@mkdir -p build
	@signoff run signoff/crossings.toml -j $(JOBS) --out build/crossings > build/crossings.log 2>&1; \
	  status=$$?; \
	  grep -E '^ +fail ' build/crossings.log; tail -1 build/crossings.log; \
	  tclsh scripts/crossings_table.tcl signoff/crossings.toml build/crossings/spec/values.csv \
	    doc/design_notes.md "make crossings" || exit 1; \
	  exit $$status

# start-up at Vset = 0.02 V over 30 fixed seeds at ss_hot, recorded in the design notes
startup-ss-hot: netlist layout
	@mkdir -p build
	@signoff sim $(CONFIG) startup --corner ss_hot --at vset=0.02 --samples 30 -j $(JOBS) \
	  --out build/startup-ss-hot > build/startup-ss-hot.log 2>&1; \
	  status=$$?; grep -E '^(startup|row)' build/startup-ss-hot.log; exit $$status

# the rows that the README compares, on the schematic at every corner, for the
# extracted figures of the same rows from signoff run
schematic-figures: netlist
	@mkdir -p build
	@signoff sim $(CONFIG) osc supply linearity startup --schematic --samples 0 -j $(JOBS) \
	  --out build/schematic-corners > build/schematic-corners.log 2>&1; \
	  signoff sim $(CONFIG) osc --schematic -j $(JOBS) \
	  --out build/schematic-duty > build/schematic-duty.log 2>&1; \
	  grep -h '^row' build/schematic-corners.log build/schematic-duty.log

# frequency and triangle at Vset = 0.3 V against the load on TRI, at the corners that bind,
# for the load range in the datasheet
# A load past the range misses freq_min, so signoff's status is not the target's; every
# run must still give its figures.
tri-load: netlist layout
	@mkdir -p build
	@for corner in ss_hot ss_cold ff_cold; do \
	  signoff sim $(CONFIG) osc --corner $$corner --at vset=0.3 --at tri_load=0,1e-13,2e-13,3e-13 \
	    --samples 0 -j $(JOBS) --out build/tri-load/$$corner > build/tri-load-$$corner.log 2>&1; \
	  grep '^osc .*tri_pp_v=' build/tri-load-$$corner.log | sed 's/, whole_periods.*//'; \
	  test $$(grep -c '^osc .*tri_pp_v=' build/tri-load-$$corner.log) -eq 4 || exit 1; \
	done

# unit tests of the project's own measurement code
test:
	tclsh tests/all.tcl

# everything that CI runs
check: netlist layout model test
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done
	@echo "pending:"; sed 's/^/  /' signoff/pending

clean:
	rm -rf build
