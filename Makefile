# Emedac: netlists, co-simulation model, benches and sign-off

CELLS := emedac_dac emedac_steer emedac_control emedac_precharge emedac_pixel
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/emedac_dac.gds
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/emedac_sequencer_channel.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim layout channel test pytest signoff clean
.PHONY: crossings
.PHONY: mismatch

all: netlists cosim layout channel

netlists: $(NETLISTS)

# xschem needs its own folder in HOME, and memory undo keeps parallel runs apart
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile "$(XSCHEMRC)" --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# Magic reads commands from stdin once the script ends, so give it none
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile "$(MAGICRC)" $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; echo "no layout from $<"; exit 1; }

cosim: $(COSIM)

# The wrapper comes first, so that the sequencer takes its timescale
$(COSIM): rtl/emedac_sequencer_cosim.sv rtl/emedac_sequencer.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s emedac_sequencer_cosim -o $@ $^

channel: netlists cosim
	signoff sim signoff/emedac.toml channel --corner typical

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: netlists cosim layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# Sweeps outside CI
# Each run leaves signoff's folders and log under build/, and a table or
# summary that the records in doc/ are copied from.
comma := ,
empty :=
space := $(empty) $(empty)

CROSSINGS_CONFIG := sweeps/crossings.toml
BLOCK_BENCHES := full_scale settle pixel wake startup
LATCH_BENCHES := wake
WHOLE_CROSSINGS := fast_hot_low slow_hot_high fast_wcs slow_bcs
LATCH_CROSSINGS := sf_cold_wide sf_cold_narrow sf_hot_wide sf_hot_narrow \
	fs_cold_wide fs_cold_narrow fs_hot_wide fs_hot_narrow
CROSSINGS := $(foreach corner,$(WHOLE_CROSSINGS),$(corner):$(subst $(space),$(comma),$(BLOCK_BENCHES))) \
	$(foreach corner,$(LATCH_CROSSINGS),$(corner):$(subst $(space),$(comma),$(LATCH_BENCHES)))

MISMATCH_CONFIG := sweeps/mismatch.toml
MISMATCH_SEED := 1
FULL_SCALE_SAMPLES := 200
INL_SAMPLES := 30

# A missed row or a failed bench is part of the record, so signoff's exit
# status is only echoed and the table is made from every log.
crossings: netlists cosim layout
	@rm -rf build/crossings && mkdir -p build/crossings
	@git rev-parse HEAD > build/crossings/commit
	@date -u +%Y-%m-%d > build/crossings/date
	@for item in $(CROSSINGS); do \
		corner=$${item%%:*}; benches=$$(echo $${item#*:} | tr , ' '); \
		start=$$(date +%s); \
		signoff sim $(CROSSINGS_CONFIG) $$benches --corner $$corner --samples 0 -j 3 \
			--out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
		status=$$?; \
		echo "$$corner ($$benches): signoff sim exited $$status after $$(( $$(date +%s) - start )) s"; \
	done
	python3 -m measure.crossings $(CROSSINGS_CONFIG) build/crossings $(CROSSINGS) \
		> build/crossings/crossings.rst
	@echo "table in build/crossings/crossings.rst"

mismatch: netlists cosim layout
	@rm -rf build/mismatch && mkdir -p build/mismatch
	@git rev-parse HEAD > build/mismatch/commit
	@date -u +%Y-%m-%d > build/mismatch/date
	-signoff sim $(MISMATCH_CONFIG) full_scale --corner typical --samples $(FULL_SCALE_SAMPLES) \
		--seed $(MISMATCH_SEED) -j 3 --out build/mismatch/full_scale > build/mismatch/full_scale.log 2>&1
	-signoff sim $(MISMATCH_CONFIG) inl --corner typical --samples $(INL_SAMPLES) \
		--seed $(MISMATCH_SEED) -j 3 --out build/mismatch/inl > build/mismatch/inl.log 2>&1
	python3 -m measure.mismatch build/mismatch --config $(MISMATCH_CONFIG) --full-scale $(FULL_SCALE_SAMPLES) --inl $(INL_SAMPLES) \
		--histogram doc/full_scale_mismatch.png > build/mismatch/summary.txt
	@cat build/mismatch/summary.txt

clean:
	rm -rf build
