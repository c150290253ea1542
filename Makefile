XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS   := build/layout/esparto_prescaler.gds
PEX       := build/layout/esparto_prescaler_pex.spice
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON    ?= python3

.DEFAULT_GOAL := all

.PHONY: all views netlists layout pex layout-plot test slice whole-loop flow clean

include rtl/logic.mk
include model/model.mk
include bench/divider.mk
include bench/cross.mk

all: views
	$(PYTHON) bench/loop.py --corner tt

views: netlists layout pex logic model activity build/logic/divider_pattern.vvp build/logic/prescaler_pattern.vvp

netlists: $(NETLISTS)

layout: $(LAYOUTS)

pex: $(PEX)

# xschem needs its own folder in HOME, and memory undo when several run together
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

# magic writes the gds into its working folder
build/layout/%.gds: layout/%.tcl $(wildcard layout/*.tcl)
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null || (tail -20 $*.log; exit 1)
	@test -s $@

# the benches of the whole synthesizer simulate magic's extraction with its parallel fingers merged
build/layout/%_pex.spice: build/layout/%.gds build/xschem/%.spice layout/merge_parallel.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge_parallel.py build/extracted/$*.spice $@

test: views logic-test
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

slice: views
	$(PYTHON) bench/loop.py --corner tt --slice

# the whole transistor loop for 64 reference cycles after a 0.5 ns phase step, about half an
# hour at tt, so it stays out of sign-off
whole-loop: views
	$(PYTHON) bench/loop.py --corner tt --whole --cycles 64

# the logic through the stock OpenROAD flow, with its figures
flow: activity
	$(PYTHON) flow/flow_bench.py

clean:
	rm -rf build

# the committed picture of the drawn prescaler; klayout's python module is in the eda python
layout-plot: build/layout/esparto_prescaler.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/prescaler_layout.png --width 1200 --height 420

PRESCALER_CORNER ?= tt

.PHONY: prescaler-sweep

# the prescaler's highest counting frequency, outside sign-off
prescaler-sweep: build/logic/prescaler_pattern.vvp netlists layout
	$(PYTHON) bench/prescaler_sweep.py --corner $(PRESCALER_CORNER) --out build/prescaler_sweep/$(PRESCALER_CORNER)
