# ============================================================================
# crossings.mk    block benches at the corner crossings, outside CI
# ============================================================================
# make -j2 crossings runs the hand decks at the specification's corners and
# at the crossings of flow/crossings.toml. The long sign-off benches run
# only where they are asked for, as in
# make crossings-seqblock CROSSING_CORNERS="slow_cold_high fast_hot_low".

CROSSING_CONFIG  := flow/crossings.toml
CROSSING_RUNNER  := tclsh flow/crossings.tcl
CROSSING_SPEC    := typical slow fast
CROSSING_CORNERS ?= slow_cold_high fast_hot_low passive_slow passive_fast \
                    passive_slow_hot passive_fast_cold
CROSSING_BENCHES := bias input core pre_switch lshift
CROSSING_LONG    := seqblock tones thd

CROSSING_RUNS := $(foreach corner,$(CROSSING_SPEC) $(CROSSING_CORNERS), \
                   $(foreach bench,$(CROSSING_BENCHES), \
                     build/crossings/$(corner)/$(bench)/figures.txt))

.PHONY: crossings crossings-table $(addprefix crossings-,$(CROSSING_LONG))

crossings: $(CROSSING_RUNS)
	$(CROSSING_RUNNER) table

crossings-table:
	$(CROSSING_RUNNER) table

# ----------------------------------------------------------------------------
# Hand decks
# ----------------------------------------------------------------------------

$(foreach corner,$(CROSSING_SPEC) $(CROSSING_CORNERS), \
  $(foreach bench,$(CROSSING_BENCHES), \
    $(eval build/crossings/$(corner)/$(bench)/figures.txt: benches/blocks/$(bench).sp)))

# The input and core benches take I0 and vbnc from the bias bench of the
# same corner.
$(foreach corner,$(CROSSING_SPEC) $(CROSSING_CORNERS), \
  $(eval build/crossings/$(corner)/input/figures.txt \
         build/crossings/$(corner)/core/figures.txt: \
         build/crossings/$(corner)/bias/figures.txt))

build/crossings/%/figures.txt: flow/crossings.tcl $(CROSSING_CONFIG)
	$(CROSSING_RUNNER) run $(subst /, ,$*)

# ----------------------------------------------------------------------------
# Sign-off benches
# ----------------------------------------------------------------------------

$(foreach bench,$(CROSSING_LONG), \
  $(eval crossings-$(bench): \
         $(foreach corner,$(CROSSING_CORNERS),build/crossings/$(corner)/$(bench)/sim.log)))

# The log is written under another name first, so that a run cut short is
# taken up again by the next make.
build/crossings/%/sim.log: $(CROSSING_CONFIG) | netlists
	rm -rf $(@D) && mkdir -p $(@D)
	/usr/bin/time -f "cpu_user_s = %U" \
	    signoff sim $(CROSSING_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) \
	    --samples 0 --out $(@D)/out > $(@D)/sim.part 2>&1; \
	    mv $(@D)/sim.part $@
