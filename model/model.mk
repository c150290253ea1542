MODEL_BUILD ?= build/model
MODEL_PARAMS ?= model/params_tt.txt
MODEL_SS_PARAMS ?= model/params_ss.txt
MODEL_FF_PARAMS ?= model/params_ff.txt

# the package goes first, and the lock run and the bench tops are added per target
MODEL_SOURCES := model/esparto_model_pkg.sv \
                 $(filter-out model/esparto_model_pkg.sv model/esparto_lock_run.sv model/esparto_mash_cosim.sv, \
                              $(wildcard model/*.sv))
MODEL_RTL     := $(wildcard rtl/*.sv)

.PHONY: model logic-bench activity

model: $(MODEL_BUILD)/esparto_lock_run.vvp

$(MODEL_BUILD)/esparto_lock_run.vvp: $(MODEL_SOURCES) model/esparto_lock_run.sv $(MODEL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s esparto_lock_run -o $@ $^

# the logic's switching in lock, for the flow's power step: a lock run at tt on a fractional word,
# dumped over 1024 reference cycles from 1024 cycles after the lock flag
ACTIVITY_DUMP ?= build/activity/lock.vcd

activity: $(ACTIVITY_DUMP)

$(MODEL_BUILD)/esparto_activity.vvp: $(MODEL_SOURCES) model/esparto_lock_run.sv $(MODEL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s esparto_lock_run -s esparto_activity_dump -o $@ $^

$(ACTIVITY_DUMP): $(MODEL_BUILD)/esparto_activity.vvp $(MODEL_PARAMS)
	@mkdir -p $(@D)
	$(VVP) -n $< +params=$(MODEL_PARAMS) +channel_hz=1747400000 +vcd=$@.part > $(@D)/run.log 2>&1 \
	    || (tail -3 $(@D)/run.log; exit 1)
	grep -q "reference cycles dumped in lock" $(@D)/run.log
	mv $@.part $@

$(MODEL_BUILD)/tb_logic.vvp: $(MODEL_SOURCES) tb/esparto_tb_pkg.sv tb/tb_logic.sv $(MODEL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s tb_logic -o $@ $^

logic-bench: $(MODEL_BUILD)/tb_logic.vvp $(MODEL_PARAMS) $(MODEL_SS_PARAMS) $(MODEL_FF_PARAMS)
	$(VVP) -n $< +params=$(MODEL_PARAMS) +ss_params=$(MODEL_SS_PARAMS) +ff_params=$(MODEL_FF_PARAMS)

# datasheet plots, from a sign-off run's folders under build/signoff unless told otherwise
TUNING_INPUTS ?= build/signoff/esparto/spec/vco
TUNING_RUN    ?= build/tuning
TUNING_SOURCE ?= lines: bench/vco.sp at 9 control voltages on the netlists of $(TUNING_INPUTS); dots: its vco bench
LOCK_PARAMS   ?= build/signoff/esparto/spec/model/tt/params_tt.txt
LOCK_RUN      ?= build/lock_plot
LOCK_SOURCE   ?= model lock run on $(LOCK_PARAMS)
TUNING_CORNERS := tt ss ff

.PHONY: tuning-plot lock-plot

# each sweep takes about 13 CPU-minutes; the listing is written only when the sweep passed
$(TUNING_RUN)/%/points.txt: $(TUNING_INPUTS)/%/cells.spice $(TUNING_INPUTS)/%/header.spice bench/vco.sp model/tuning_sweep.py
	@mkdir -p $(@D)
	$(PYTHON) model/tuning_sweep.py $(TUNING_INPUTS)/$* $(@D) > $@.part
	mv $@.part $@

tuning-plot: $(TUNING_CORNERS:%=$(TUNING_RUN)/%/points.txt)
	$(PYTHON) model/plot_tuning.py doc/tuning_curves.png --source "$(TUNING_SOURCE)" \
	    $(foreach corner,$(TUNING_CORNERS),--corner $(corner) $(TUNING_RUN)/$(corner)/tuning.log $(TUNING_INPUTS)/$(corner)/command.log)

$(MODEL_BUILD)/esparto_lock_trace.vvp: $(MODEL_SOURCES) model/esparto_lock_run.sv $(MODEL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s esparto_lock_run -s esparto_lock_trace -o $@ $^

lock-plot: $(MODEL_BUILD)/esparto_lock_trace.vvp $(LOCK_PARAMS)
	@mkdir -p $(LOCK_RUN)
	$(VVP) -n $< +params=$(LOCK_PARAMS) +channel_hz=1747400000 +trace=$(LOCK_RUN)/trace.txt \
	    +sequence=$(LOCK_RUN)/sequence.txt > $(LOCK_RUN)/run.log 2>&1 || (tail -3 $(LOCK_RUN)/run.log; exit 1)
	$(PYTHON) model/plot_lock.py $(LOCK_RUN) doc/lock_transient.png --source "$(LOCK_SOURCE)"
