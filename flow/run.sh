#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"

# FLOW
# Every run starts from an empty folder, so that no result of an earlier run is read.
rm -rf "$work"
mkdir -p "$work"
results=$work/results/ihp-sg13g2/lacos_logic/base
logs=$work/logs/ihp-sg13g2/lacos_logic/base
reports=$work/reports/ihp-sg13g2/lacos_logic/base
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$logs/6_report.log" > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
}

# SIGN-OFF TIMING
# One corner is loaded at a time, so that no clock latency mixes the two.
for corner in slow fast; do
  case $corner in
    slow) lib=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIBERTY=$lib ODB=$results/6_final.odb SPEF=$results/6_final.spef SDC=$root/flow/lacos_logic.sdc \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
    tail -n 20 "$work/timing_$corner.log" >&2
    echo "timing at $corner failed" >&2
    exit 1
  }
done

# FIGURES
python3 "$root/flow/figures.py" --timing "$work/timing_slow.log" "$work/timing_fast.log" \
  --route-log "$logs/5_2_route.log" --route-report "$reports/5_route_drc.rpt" --metrics "$logs/6_report.json"
# Bash's times gives the shell's and its children's CPU time, and must run in this shell, not in a pipe.
times > "$work/times.txt"
tail -n 1 "$work/times.txt" | awk '{ split($1, user, "m"); split($2, kernel, "m");
  printf "cpu_s = %.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }'
