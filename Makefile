# Emedac: netlists, co-simulation model, benches and sign-off

CELLS := emedac_dac emedac_steer emedac_control emedac_precharge emedac_pixel
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := build/layout/emedac_dac.gds
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/emedac_sequencer_channel.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim layout channel test pytest signoff clean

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

clean:
	rm -rf build
