#!/usr/bin/env bash
# Sequencer testbench and reset test in Icarus, printing failures and reset_unknowns
set -euo pipefail

out="${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"

# Build
iverilog -g2012 -Wall -Wno-timescale -s sequencer_tb -o "$out/sequencer_tb.vvp" \
  benches/sequencer_tb.sv rtl/emedac_sequencer.sv rtl/emedac_channel_model.sv
iverilog -g2012 -Wall -Wno-timescale -s sequencer_reset -o "$out/sequencer_reset.vvp" \
  benches/sequencer_reset.sv rtl/emedac_sequencer.sv

# Run
vvp -n "$out/sequencer_tb.vvp" > "$out/sequencer_tb.log"
vvp -n "$out/sequencer_reset.vvp" > "$out/sequencer_reset.log"

# A log without exactly one summary line is a failed run, not a zero
summary() {
  local name=$1 log=$2 found
  found=$(grep -cE "^$name = [0-9]+\$" "$log" || true)
  if [ "$found" != 1 ]; then
    echo "$log has $found lines '$name = N', not one" >&2
    exit 1
  fi
  grep -E "^$name = [0-9]+\$" "$log"
}

awk '/^FAIL/ && shown++ < 40' "$out/sequencer_tb.log"
awk '/^UNKNOWN/ && shown++ < 40' "$out/sequencer_reset.log"
grep -hE '^(sequencer bench|reset test):' "$out/sequencer_tb.log" "$out/sequencer_reset.log"
summary failures "$out/sequencer_tb.log"
summary reset_unknowns "$out/sequencer_reset.log"
