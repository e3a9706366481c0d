# anise-downmix build: schematics, netlists, the typical chain run and the checks

CELLS := lna mixer bias ifbuf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
PYTHON ?= python3
DRAWN := lna mixer
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout model chain twotone rfpair crossings tolerance check test rules signoff pending figures plots datasheet clean

all: netlists chain

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/netlist.sh
	bash xschem/netlist.sh $* build/xschem

# drawn cores: Magic writes the GDS, then the resistors get their EXTBlock
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/mend_rppd.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@
	klayout -b -r layout/mend_rppd.py -rd gds=$@ || { rm -f $@; exit 1; }

# the behavioural model, compiled for ngspice
model: build/model/frontend.osdi

build/model/frontend.osdi: model/frontend.va
	mkdir -p build/model
	openvaf $< -o $@

# the typical chain alone, with the cores drawn and extracted
chain: netlists layout
	signoff sim signoff/anise.toml chain --corner tt --samples 0

# the chain's two-tone run at every corner and two levels, too long for CI
TWOTONE_RUNS := build/signoff/twotone.sim.twotone/spec/twotone
twotone: netlists layout
	signoff sim signoff/records/twotone.toml twotone --at prf=-50,-44
	PYTHONPATH=. $(PYTHON) benches/twotone_table.py $(TWOTONE_RUNS)

# the RF device's own intercept against its gate bias at every corner, from
# which vb_rf is chosen
rfpair: netlists
	signoff sim signoff/records/twotone.toml rfpair

# each block's shortest bench at the crossings that CI does not run
CROSSINGS := ss_hot ss_cold_rbcs ff_cold_rwcs ff_hot_rwcs
CROSSING_BENCHES := sparam noise plateau psrr startup chain
crossings: netlists layout
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim signoff/records/crossings.toml $$bench --corner $$corner --samples 0 | grep "^$$bench " || exit 1; \
	  done; \
	done

# the model bench at its decks' own tolerances and tenfold tighter, at every
# corner, two runs at a time unless TOLERANCE_JOBS says otherwise
TOLERANCE_CORNERS := ff_cold ss_hot ff_hot_rbcs ss_hot_rbcs tt ss_cold
TOLERANCE_JOBS ?= 2
TOLERANCE_RUNS := build/tolerance
comma := ,
empty :=
space := $(empty) $(empty)
tolerance: netlists layout model
	signoff sim -j $(TOLERANCE_JOBS) --out $(TOLERANCE_RUNS) signoff/records/tolerance.toml model_tight model_own \
	  --corner $(subst $(space),$(comma),$(TOLERANCE_CORNERS)) --samples 0
	PYTHONPATH=. $(PYTHON) benches/model/tolerance.py $(TOLERANCE_RUNS)/spec $(TOLERANCE_CORNERS)

check: netlists test rules signoff pending

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the wall time goes into the log
signoff: netlists layout model
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# LU.b and the wide-metal spacing measured by our own script on the drawn cells
rules: layout
	$(PYTHON) layout/rules.py $(DRAWN:%=build/layout/%.gds)

# the datasheet's pictures: schematics, drawn cores and plots
figures: $(CELLS:%=doc/schematic_%.png) $(DRAWN:%=doc/layout_%.png) plots

# the bias sheet is four times as wide as it is high
SCHEMATIC_WIDTH_bias := 3200
doc/schematic_%.png: xschem/%.sch xschem/%.sym xschem/render.py
	$(PYTHON) xschem/render.py $< $@ $(or $(SCHEMATIC_WIDTH_$*),1400)

doc/layout_%.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@

# from the last whole run (build/signoff/anise) and the two-tone record
plots: model
	$(PYTHON) scripts/plots.py

datasheet:
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
