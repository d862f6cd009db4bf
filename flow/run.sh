#!/bin/bash
# pvtmon_seq through the OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
export WORK_HOME=$root/build/flow
export FLOW_VARIANT=base
export NUM_CORES=2
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
results=$WORK_HOME/results/ihp-sg13g2/pvtmon_seq/$FLOW_VARIANT
reports=$WORK_HOME/reports/ihp-sg13g2/pvtmon_seq/$FLOW_VARIANT
logs=$WORK_HOME/logs/ihp-sg13g2/pvtmon_seq/$FLOW_VARIANT

# Start from an empty work area so that the RTL as it stands is read
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"

# Run the stock flow through its final report and GDS
echo "flow: synthesis to GDS in $WORK_HOME"
start=$SECONDS
make -f "$FLOW_HOME/Makefile" -C "$WORK_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" finish > "$WORK_HOME/make.log" 2>&1 || {
  tail -n 40 "$WORK_HOME/make.log"
  echo "flow: the stock flow failed, see $WORK_HOME/make.log"
  exit 1
}
echo "flow: stock flow took $((SECONDS - start)) s"

# Time one library at a time
read_figure() {
  local name=$1 log=$2 value
  value=$(awk -v name="$name" '$1 == "figure" && $2 == name { print $3 }' "$log")
  if [[ ! $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; then
    echo "flow: no $name figure in $log" >&2
    return 1
  fi
  echo "$value"
}

run_report() {
  local tag=$1 lib=$2 kind=$3
  echo "flow: $kind at $(basename "$lib" .lib)"
  RESULTS_DIR=$results PVTMON_SDC=$root/flow/constraint.sdc \
    REPORT_LIB=$lib REPORT_KIND=$kind INPUT_ACTIVITY=0.1 \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$WORK_HOME/$tag.log" 2>&1 || {
    tail -n 20 "$WORK_HOME/$tag.log"
    echo "flow: OpenROAD failed in $tag"
    return 1
  }
}

run_report slow "$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib" timing
run_report fast "$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" timing
run_report power "$platform_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib" power

# Pass on what the timer left unconstrained
grep -h -A3 "^Warning: There" "$WORK_HOME/slow.log" | sed 's/^/flow: note: /' || true

setup_slow=$(read_figure setup "$WORK_HOME/slow.log")
setup_fast=$(read_figure setup "$WORK_HOME/fast.log")
hold_slow=$(read_figure hold "$WORK_HOME/slow.log")
hold_fast=$(read_figure hold "$WORK_HOME/fast.log")
power_w=$(read_figure power "$WORK_HOME/power.log")
echo "flow: slow library setup $setup_slow ns, hold $hold_slow ns"
echo "flow: fast library setup $setup_fast ns, hold $hold_fast ns"

# Count what the detailed router left
drc_report=$reports/5_route_drc.rpt
if [[ ! -f $drc_report ]]; then
  echo "flow: no detailed routing report at $drc_report"
  exit 1
fi
violations=$(grep -c "^violation type:" "$drc_report" || true)
drt_count=$(python3 -c 'import json,sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || { echo "flow: no violation count in $logs/5_2_route.json"; exit 1; }
if [[ $violations != "$drt_count" ]]; then
  echo "flow: report lists $violations violations, router counted $drt_count"
  exit 1
fi

# Keep the reports beside the bench's own log
if [[ -n ${SIGNOFF_DIR:-} ]]; then
  cp "$WORK_HOME"/{slow,fast,power}.log "$drc_report" "$SIGNOFF_DIR"/
fi

# Print the figures
echo "Setup and hold slack: worst of the slow and fast libraries, 5 % derate"
awk -v s="$setup_slow" -v f="$setup_fast" 'BEGIN { printf "setup_slack_ns = %.3f\n", (s < f ? s : f) }'
awk -v s="$hold_slow" -v f="$hold_fast" 'BEGIN { printf "hold_slack_ns = %.3f\n", (s < f ? s : f) }'
echo "route_violations = $violations"
echo "Power: sg13g2_stdcell_typ_1p20V_25C at 100 MHz, inputs toggling on 10 % of cycles"
awk -v p="$power_w" 'BEGIN { printf "power_uw = %.2f\n", p * 1e6 }'
echo "flow: done in $SECONDS s"
