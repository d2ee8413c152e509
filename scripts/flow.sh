#!/usr/bin/env bash
# trimseq through OpenROAD
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/trimseq/base
logs=$work/logs/ihp-sg13g2/trimseq/base
reports=$work/reports/ihp-sg13g2/trimseq/base
cores=${FLOW_CORES:-2}

# Start from an empty work area
for tool in make openroad yosys klayout python3; do
  command -v $tool >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# Synthesise, place, route and run KLayout's deck
echo "flow: ORFS on $cores cores, log in build/flow/flow.log"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="$cores" finish drc >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: ORFS stopped" >&2
  exit 1
fi
echo "flow: routed and checked in $(( $(date +%s) - start )) s"

# Time each corner in its own session
setup=() hold=()
for corner in slow fast; do
  case $corner in
    slow) libs=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) libs=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/sta_$corner.log
  FLOW_RESULTS=$results FLOW_SDC=$root/flow/constraint.sdc FLOW_LIBS=$libs \
    openroad -no_init -threads 1 -exit flow/report.tcl >"$log" 2>&1 \
    || { tail -n 20 "$log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
  s=$(awk '/^worst slack max/ {print $4}' "$log")
  h=$(awk '/^worst slack min/ {print $4}' "$log")
  antenna=$(awk '/^antenna violations:/ {print $3}' "$log")
  [[ -n $s && -n $h && -n $antenna ]] || { echo "flow: no slack or antenna count in $log" >&2; exit 1; }
  echo "flow: $corner: setup slack $s ns, hold slack $h ns"
  setup+=("$s") hold+=("$h")
done

# Count the detailed router's violations
route=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || { echo "flow: no routing violation count" >&2; exit 1; }

# Run KLayout's deck again without its density rules, which hold over a whole chip and
# are met by the chip's fill, not by a block of 0.01 mm2
drc_report=$work/drc_no_density.lyrdb
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$drc_report" -rd densityRules=false \
  -r "$platform/drc/sg13g2_minimal.lydrc" >"$work/drc_no_density.log" 2>&1 \
  || { tail -n 20 "$work/drc_no_density.log" >&2; echo "flow: KLayout's deck failed" >&2; exit 1; }
[[ -f $drc_report && -f $reports/6_drc_count.rpt ]] || { echo "flow: KLayout left no report" >&2; exit 1; }
drc=$(grep -c '<item>' "$drc_report" || true)
echo "flow: $route routing, $drc DRC and $antenna antenna violations;" \
  "$(cat "$reports/6_drc_count.rpt") DRC with the density rules"
echo "flow: run time $(( $(date +%s) - start )) s"

printf 'setup_slack_ns = %s\n' "$(printf '%s\n' "${setup[@]}" | sort -g | head -1)"
printf 'hold_slack_ns = %s\n' "$(printf '%s\n' "${hold[@]}" | sort -g | head -1)"
printf 'violations = %s\n' $(( route + drc + antenna ))
