CROSS_CORNERS := ss_cold ff_hot ff_rc_high ss_rc_low
CROSS_BENCHES := refbuf pfd cp hold buffer lockwin vco
CROSS_RUNS    := $(foreach bench,$(CROSS_BENCHES),$(CROSS_CORNERS:%=build/cross/$(bench)_%.log))
CROSS_DIVIDER := $(CROSS_CORNERS:%=build/cross/divider_%.log)

.PHONY: cross

cross: $(CROSS_RUNS) $(CROSS_DIVIDER)

# the divider takes about 15 cpu-minutes a run, so it waits for every other bench
$(CROSS_DIVIDER): | $(CROSS_RUNS)

build/cross/%.log: $(NETLISTS) signoff/esparto_cross.toml build/logic/divider_pattern.vvp
	@mkdir -p $(@D)
	/usr/bin/time -v -o build/cross/$*.time signoff sim signoff/esparto_cross.toml $(firstword $(subst _, ,$*)) --corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) --out build/signoff/cross_$* > $@.part
	mv $@.part $@
