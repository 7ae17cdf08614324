#!/usr/bin/env bash
# Controller through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

out=$root/build/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$out/results/ihp-sg13g2/controller/base
reports=$out/reports/ihp-sg13g2/controller/base
logs=$out/logs/ihp-sg13g2/controller/base

# Start from an empty folder, so that no earlier result is read
rm -rf "$out"
mkdir -p "$out"

# Run every step up to the final report
echo "flow: synthesis to final report in $out"
status=0
TIMEFORMAT='%R %U %S'
{ time make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" WORK_HOME="$out" finish \
    > "$out/flow.log" 2>&1 || status=$?; } 2> "$out/time.txt"
if [ "$status" -ne 0 ]; then
  tail -40 "$out/flow.log"
  echo "flow: failed with status $status"
  exit 1
fi
read -r wall user system < "$out/time.txt"
echo "flow: done in $wall s of wall time, $(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }') s of CPU time"

for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || { echo "flow: $results/$file is missing"; exit 1; }
done

# Time both corners on the routed design and count the violations
echo "flow: timing the slow and fast corners"
FLOW_RESULTS=$results FLOW_REPORTS=$reports \
SLOW_LIBERTY=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
FAST_LIBERTY=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  openroad -no_init -threads 2 -exit "$root/flow/report.tcl" > "$out/report.log" 2>&1 || {
    tail -20 "$out/report.log"; echo "flow: the final timing failed"; exit 1; }

# Read each figure once, and fail on any that is missing or not a number
figure() {
  local value
  value=$(sed -n "s/^$1 *[:=] *//p" "$2" | tail -1)
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "flow: no figure '$1' in $2" >&2; return 1; }
  echo "$value"
}
setup=$(figure setup_slack_ns "$out/report.log")
hold=$(figure hold_slack_ns "$out/report.log")
electrical=$(figure "electrical violations" "$out/report.log")
antennas=$(figure "antenna violations" "$out/report.log")

# Count the detailed router's DRC markers left after its last pass
drc_metric=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
with open(sys.argv[1]) as handle:
    metrics = json.load(handle)
print(int(metrics["detailedroute__route__drc_errors"]))
PY
) || { echo "flow: no DRC count in $logs/5_2_route.json"; exit 1; }

# Check the GDS with the kit's DRC deck on one thread. Its global density and
# 800 um window coverage rules are left to the chip, because a block this small
# cannot meet them alone and the chip's own fill decides them.
echo "flow: KLayout DRC of the final GDS, density rules off"
klayout -b -r "$platform/drc/sg13g2_minimal.lydrc" -rd in_gds="$results/6_final.gds" \
  -rd report_file="$reports/final_drc.lyrdb" -rd densityRules=false -rd threads=1 \
  > "$out/drc.log" 2>&1 || { tail -20 "$out/drc.log"; echo "flow: KLayout DRC failed"; exit 1; }
gds_drc=$(python3 - "$reports/final_drc.lyrdb" <<'PY'
import sys
import xml.etree.ElementTree as tree
items = tree.parse(sys.argv[1]).getroot().find("items")
if items is None:
    raise SystemExit("no items in the report")
print(len(items.findall("item")))
PY
) || { echo "flow: the DRC report $reports/final_drc.lyrdb can't be read"; exit 1; }

echo "routing DRC violations: $drc_metric"
echo "GDS DRC violations: $gds_drc"
echo "antenna violations: $antennas"
echo "slew, capacitance and fanout violations: $electrical"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $(( drc_metric + gds_drc + antennas + electrical ))"
