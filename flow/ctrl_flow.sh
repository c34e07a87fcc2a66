#!/usr/bin/env bash
# Stock ORFS flow on ihp-sg13g2 for the tuning-loop controller, then its violations and slack.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$root/rtl/ocobpf_tune.sv
run=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")/ocobpf_tune
export TMPDIR=/tmp

# tools
[ -n "${FLOW_HOME:-}" ] || { echo "ctrl_flow: FLOW_HOME is not set" >&2; exit 1; }
[ -f "$FLOW_HOME/Makefile" ] || { echo "ctrl_flow: no ORFS Makefile in FLOW_HOME ($FLOW_HOME)" >&2; exit 1; }
platform=$FLOW_HOME/platforms/ihp-sg13g2
[ -f "$platform/config.mk" ] || { echo "ctrl_flow: FLOW_HOME ($FLOW_HOME) has no ihp-sg13g2 platform" >&2; exit 1; }
for tool in make yosys openroad sta klayout python3; do
  command -v "$tool" >/dev/null || { echo "ctrl_flow: missing tool $tool" >&2; exit 1; }
done
[ -f "$rtl" ] || { echo "ctrl_flow: no RTL at $rtl" >&2; exit 1; }

cores=${NUM_CORES:-3}
[ "$cores" -le 4 ] || cores=4

# flow, in a fresh run folder so that no report outlives its run
# The flow's 'make lvs' fails as installed: the platform names no LVS deck, and the target only writes
# "LVS not supported on this platform" and exits 0. So we stop at the final layout and run no LVS.
rm -rf "$run"
mkdir -p "$run/checks"
cd "$run"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
    TUNE_RTL="$rtl" NUM_CORES="$cores" > make.log 2>&1; then
  tail -n 40 make.log >&2
  echo "ctrl_flow: the flow failed, see $run/make.log" >&2
  exit 1
fi

results=$run/results/ihp-sg13g2/ocobpf_tune/base
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || { echo "ctrl_flow: the flow left no $file" >&2; exit 1; }
done

# DRC, antennas and unrouted nets on the final layout
FINAL_ODB=$results/6_final.odb CHECK_DIR=$run/checks \
  openroad -no_init -exit "$root/flow/route_checks.tcl" > checks/route_checks.log 2>&1 \
  || { tail -n 20 checks/route_checks.log >&2; echo "ctrl_flow: route checks failed" >&2; exit 1; }

# slack, one corner loaded at a time
declare -A libs=(
  [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  CORNER_LIB=${libs[$corner]} FINAL_NETLIST=$results/6_final.v FLOW_SDC=$root/flow/ocobpf_tune.sdc \
    FINAL_SPEF=$results/6_final.spef PATHS_REPORT=$run/checks/paths_$corner.rpt \
    sta -no_init -exit "$root/flow/slack.tcl" > "checks/slack_$corner.log" 2>&1 \
    || { tail -n 20 "checks/slack_$corner.log" >&2; echo "ctrl_flow: timing at $corner failed" >&2; exit 1; }
done

python3 "$root/flow/figures.py" checks/route_checks.rpt \
  slow checks/slack_slow.log fast checks/slack_fast.log
