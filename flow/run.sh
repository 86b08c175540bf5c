#!/usr/bin/env bash
# Enable sequencer through the stock ORFS flow, timed at the slow and fast corners
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-$root/build/flow}/orfs
results=$work/results/ihp-sg13g2/emedac_sequencer/base
logs=$work/logs/ihp-sg13g2/emedac_sequencer/base
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

# Synthesis to detailed routing
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" \
    route) > "$work/make.log" 2>&1; then
  tail -n 40 "$work/make.log" >&2
  echo "the flow failed; see $work/make.log" >&2
  exit 1
fi

# Parasitics of the routed design
export SEQUENCER_ODB=$results/5_route.odb
export SEQUENCER_SDC=$root/flow/constraint.sdc
export SEQUENCER_SPEF=$work/5_route.spef
export SEQUENCER_RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules
if ! (cd "$work" && openroad -exit -no_init -threads 2 "$root/flow/extract.tcl") > "$work/extract.log" 2>&1 \
    || [ ! -s "$SEQUENCER_SPEF" ]; then
  tail -n 20 "$work/extract.log" >&2
  echo "no parasitics; see $work/extract.log" >&2
  exit 1
fi

# Timing, one corner per session
for corner in slow fast; do
  case $corner in
    slow) export SEQUENCER_LIB=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) export SEQUENCER_LIB=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! (cd "$work" && openroad -exit -no_init -threads 2 "$root/flow/time.tcl") > "$work/time_$corner.log" 2>&1; then
    tail -n 20 "$work/time_$corner.log" >&2
    echo "timing failed at $corner; see $work/time_$corner.log" >&2
    exit 1
  fi
done

python3 -m measure.flow --timing "$work/time_slow.log" "$work/time_fast.log" --route "$logs/5_2_route.log"
echo "flow and timing took $((SECONDS - start)) s" >&2
