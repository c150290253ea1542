DIVIDER_CORNER ?= tt

.PHONY: divider-slow

build/logic/divider_pattern.vvp: bench/divider_pattern.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# the 1.70 GHz walk stays out of sign-off
divider-slow: build/logic/divider_pattern.vvp netlists layout
	signoff sim signoff/esparto.toml divider --corner $(DIVIDER_CORNER) --at f_clock=1.70e9 --out build/divider/slow_$(DIVIDER_CORNER)

build/logic/prescaler_pattern.vvp: bench/prescaler_pattern.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<
