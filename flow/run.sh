#!/usr/bin/env bash
# The stock flow on jontra_ctrl in build/flow, then its timing and routing figures.
# Exits non-zero when a step fails or a report is missing.
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
export NUM_CORES="${NUM_CORES:-2}"

rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  finish > flow.log 2>&1 || { tail -40 flow.log >&2; echo "flow failed (build/flow/flow.log)" >&2; exit 1; }
echo "flow_seconds = $(( $(date +%s) - start ))"

results="$work/results/ihp-sg13g2/jontra_ctrl/base"
logs="$work/logs/ihp-sg13g2/jontra_ctrl/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [ -f "$file" ] || { echo "missing: $file" >&2; exit 1; }
done

FLOW_RESULTS="$results" FLOW_SDC="$root/flow/jontra_ctrl.sdc" \
  openroad -no_init -no_splash -exit "$root/flow/report.tcl" > report.log 2>&1 \
  || { cat report.log >&2; echo "timing report failed" >&2; exit 1; }
grep -E '^[a-z_]+ = ' report.log

violations=$(sed -nE 's/.*"detailedroute__route__drc_errors": *([0-9]+).*/\1/p' "$logs/5_2_route.json")
[ -n "$violations" ] || { echo "no violation count in 5_2_route.json" >&2; exit 1; }
echo "route_violations = $violations"
