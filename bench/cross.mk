CROSS_CORNERS := ss_cold ff_hot ff_rc_high ss_rc_low
CROSS_BENCHES := refbuf pfd cp hold buffer lockwin vco
CROSS_RUNS    := $(foreach bench,$(CROSS_BENCHES),$(CROSS_CORNERS:%=build/cross/$(bench)_%.log))
CROSS_DIVIDER := $(CROSS_CORNERS:%=build/cross/divider_%.log)
CROSS_PRESCALER := $(CROSS_CORNERS:%=build/cross/prescaler_%.log)

.PHONY: cross cross-blocks cross-divider

# the divider takes about 15 cpu-minutes a run, so it starts after every other bench, failed ones included
cross:
	@$(MAKE) -k cross-blocks; blocks=$$?; $(MAKE) -k cross-divider; divider=$$?; test $$blocks -eq 0 -a $$divider -eq 0

cross-blocks: $(CROSS_RUNS) $(CROSS_PRESCALER)

cross-divider: $(CROSS_DIVIDER)

build/cross/%.log: $(NETLISTS) $(LAYOUTS) $(PEX) bench/esparto_cross.toml bench/cross_corners.toml build/logic/divider_pattern.vvp
	@mkdir -p $(@D)
	/usr/bin/time -v -o build/cross/$*.time signoff sim bench/esparto_cross.toml $(firstword $(subst _, ,$*)) --corner $(patsubst $(firstword $(subst _, ,$*))_%,%,$*) --out build/signoff/cross_$* > $@.part
	mv $@.part $@

# the drawn prescaler alone, on magic's own extraction as in its sign-off
build/cross/prescaler_%.log: $(NETLISTS) $(LAYOUTS) bench/esparto_prescaler_cross.toml bench/cross_corners.toml build/logic/prescaler_pattern.vvp
	@mkdir -p $(@D)
	/usr/bin/time -v -o build/cross/prescaler_$*.time signoff sim bench/esparto_prescaler_cross.toml prescaler --corner $* --out build/signoff/cross_prescaler_$* > $@.part
	mv $@.part $@
