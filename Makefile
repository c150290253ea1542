XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
PYTHON    ?= python3

.DEFAULT_GOAL := all

.PHONY: all views netlists test slice whole-loop clean

include rtl/logic.mk
include model/model.mk
include bench/divider.mk
include bench/cross.mk

all: views
	$(PYTHON) bench/loop.py --corner tt

views: netlists logic model build/logic/divider_pattern.vvp

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and memory undo when several run together
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

test: views logic-test
	$(PYTHON) -m pytest -q tests
	signoff run signoff/esparto.toml

slice: views
	$(PYTHON) bench/loop.py --corner tt --slice

# the whole transistor loop takes hours a corner, so it stays out of sign-off
whole-loop: views
	$(PYTHON) bench/loop.py --corner tt --whole

clean:
	rm -rf build
