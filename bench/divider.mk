build/logic/divider_pattern.vvp: bench/divider_pattern.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<
