#!/usr/bin/env bash
# Stock OpenROAD flow on spindle_logic_out, then the routed design timed one corner at a time
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
stage_dir=sky130hd/spindle_logic_out/base
results=$work/results/$stage_dir
logs=$work/logs/$stage_dir
liberty_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Four threads leave half of CI's eight cores to the ngspice benches that run beside the flow.
threads=4

# OpenROAD's pin access spends much of its time in glibc's malloc and free. With jemalloc
# preloaded it does the same work in about two thirds of the CPU time, and the routed design is
# the same to the bit, so jemalloc is used wherever the machine has it.
allocator=$({ ldconfig -p 2>/dev/null || true; } | awk '/libjemalloc\.so\.2 / && !found {print $NF; found = 1}')
if [ -n "$allocator" ] && [ -e "$allocator" ]; then
  echo "flow: OpenROAD runs with $allocator"
  preload=(env "LD_PRELOAD=$allocator")
else
  echo "flow: no libjemalloc.so.2 on this machine, so OpenROAD runs on glibc's malloc"
  preload=()
fi

# Stock flow from a clean start
# The flow's make rules do not see the SDC or the hook scripts, so old results are removed.
rm -rf "$work/objects" "$work/logs" "$work/reports" "$work/results"
echo "flow: running in $work"
if ! /usr/bin/time -f '%e %U %S' -o "$work/flow_time.txt" \
    "${preload[@]}" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=$threads finish \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# Static timing, one Liberty at a time
for corner in slow fast; do
  case $corner in
    slow) liberty=$liberty_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  if ! SPINDLE_RESULTS=$results SPINDLE_LIB=$liberty SPINDLE_SDC=$root/flow/constraint.sdc \
      SPINDLE_REPORT=$work/timing_$corner.rpt SPINDLE_PATHS=$work/paths_$corner.rpt \
      "${preload[@]}" openroad -no_init -no_splash -threads "$threads" -exit "$root/flow/corner_timing.tcl" \
      > "$work/timing_$corner.log" 2>&1; then
    tail -n 30 "$work/timing_$corner.log" >&2
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

python3 "$root/flow/flow_figures.py" \
  --flow-log "$work/flow.log" \
  --route-metrics "$logs/5_2_route.json" \
  --final-metrics "$logs/6_report.json" \
  --time "$work/flow_time.txt" \
  --slow "$work/timing_slow.rpt" \
  --fast "$work/timing_fast.rpt"
