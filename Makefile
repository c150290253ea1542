XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
PYTHON    ?= python3

.PHONY: all views netlists logic test loop clean

all: views
	$(PYTHON) bench/loop.py --corner tt

views: netlists logic

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and memory undo when several run together
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@test -s $@

test: views
	$(PYTHON) -m pytest -q tests
	signoff run signoff/esparto.toml

clean:
	rm -rf build
