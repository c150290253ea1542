LOGIC_BUILD ?= build/logic
IVERILOG    ?= iverilog
VVP         ?= vvp
IVFLAGS     := -g2012 -Wall

MASH_RTL    := rtl/esparto_mash.sv
DIGITAL_RTL := $(MASH_RTL) rtl/esparto_sync.sv rtl/esparto_registers.sv rtl/esparto_sequencer.sv rtl/esparto_digital.sv
COSIM_TOPS  := esparto_mash_cosim
TB_COMMON   := tb/esparto_tb_pkg.sv
TB_HARNESS  := tb/esparto_digital_harness.svh

.PHONY: logic logic-test digital-test reset-bench

logic: $(COSIM_TOPS:%=$(LOGIC_BUILD)/%.vvp)

# d_cosim takes the first root module as its top, so each top is named with -s
$(LOGIC_BUILD)/%.vvp: $(MASH_RTL) model/%.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s $* -o $@ $^

$(LOGIC_BUILD)/tb_mash.vvp: $(MASH_RTL) $(TB_COMMON) tb/tb_mash.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s tb_mash -o $@ $^

# the harness is included by the testbenches, not compiled on its own
$(LOGIC_BUILD)/tb_reset.vvp: $(DIGITAL_RTL) $(TB_COMMON) tb/tb_reset.sv $(TB_HARNESS)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -I tb -s tb_reset -o $@ $(filter %.sv,$^)

$(LOGIC_BUILD)/tb_digital.vvp: $(DIGITAL_RTL) $(TB_COMMON) tb/tb_digital.sv $(TB_HARNESS)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -I tb -s tb_digital -o $@ $(filter %.sv,$^)

logic-test: $(LOGIC_BUILD)/tb_mash.vvp digital-test
	$(VVP) -n $<

digital-test: $(LOGIC_BUILD)/tb_digital.vvp
	$(VVP) -n $<

reset-bench: $(LOGIC_BUILD)/tb_reset.vvp
	$(VVP) -n $<
