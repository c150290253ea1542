LOGIC_BUILD ?= build/logic
IVERILOG    ?= iverilog
VVP         ?= vvp
IVFLAGS     := -g2012 -Wall

MASH_RTL    := rtl/esparto_mash.sv
DIGITAL_RTL := $(MASH_RTL) rtl/esparto_registers.sv rtl/esparto_sequencer.sv rtl/esparto_digital.sv
COSIM_TOPS  := esparto_mash_cosim

.PHONY: logic logic-test digital-test reset-bench

logic: $(COSIM_TOPS:%=$(LOGIC_BUILD)/%.vvp)

# d_cosim takes the first root module as its top, so each top is named with -s
$(LOGIC_BUILD)/%.vvp: $(MASH_RTL) model/%.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s $* -o $@ $^

$(LOGIC_BUILD)/tb_mash.vvp: $(MASH_RTL) tb/tb_mash.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s tb_mash -o $@ $^

$(LOGIC_BUILD)/tb_reset.vvp: $(DIGITAL_RTL) tb/tb_reset.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s tb_reset -o $@ $^

$(LOGIC_BUILD)/tb_digital.vvp: $(DIGITAL_RTL) tb/tb_digital.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s tb_digital -o $@ $^

logic-test: $(LOGIC_BUILD)/tb_mash.vvp digital-test
	$(VVP) -n $<

digital-test: $(LOGIC_BUILD)/tb_digital.vvp
	$(VVP) -n $<

reset-bench: $(LOGIC_BUILD)/tb_reset.vvp
	$(VVP) -n $<
