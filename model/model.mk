MODEL_BUILD ?= build/model
MODEL_PARAMS ?= model/params_tt.txt
MODEL_SS_PARAMS ?= model/params_ss.txt
MODEL_FF_PARAMS ?= model/params_ff.txt

# the package goes first, and the lock run and the bench tops are added per target
MODEL_SOURCES := model/esparto_model_pkg.sv \
                 $(filter-out model/esparto_model_pkg.sv model/esparto_lock_run.sv model/esparto_mash_cosim.sv, \
                              $(wildcard model/*.sv))
MODEL_RTL     := $(wildcard rtl/*.sv)

.PHONY: model logic-bench

model: $(MODEL_BUILD)/esparto_lock_run.vvp

$(MODEL_BUILD)/esparto_lock_run.vvp: $(MODEL_SOURCES) model/esparto_lock_run.sv $(MODEL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s esparto_lock_run -o $@ $^

$(MODEL_BUILD)/tb_logic.vvp: $(MODEL_SOURCES) tb/esparto_tb_pkg.sv tb/tb_logic.sv $(MODEL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s tb_logic -o $@ $^

logic-bench: $(MODEL_BUILD)/tb_logic.vvp $(MODEL_PARAMS) $(MODEL_SS_PARAMS) $(MODEL_FF_PARAMS)
	$(VVP) -n $< +params=$(MODEL_PARAMS) +ss_params=$(MODEL_SS_PARAMS) +ff_params=$(MODEL_FF_PARAMS)
