#!/usr/bin/env bash
# the sign-off bench reads stdout, so it carries the six figures and nothing else
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export TMPDIR=/tmp
export PYTHON_EXE=${PYTHON_EXE:-python3}

cores=$(nproc)
(( cores > 4 )) && cores=4

fail() {
  echo "flow: $1" >&2
  [[ -n ${2:-} && -f $2 ]] && tail -n 40 "$2" >&2
  exit 1
}

# fresh run in build/flow; make runs there, so nothing lands in the sources or in FLOW_HOME
rm -rf "$work"
mkdir -p "$work"
cd "$work"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

"${orfs[@]}" finish > flow.log 2>&1 || fail "stock flow stopped" flow.log

results=$work/results/ihp-sg13g2/sh_sequencer/base
reports=$work/reports/ihp-sg13g2/sh_sequencer/base
logs=$work/logs/ihp-sg13g2/sh_sequencer/base
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "no $file"
done

# drc_violations counts what the detailed router left in the final route and the KLayout markers
route_drc=$("$PYTHON_EXE" - "$logs/5_2_route.json" <<'PY'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
PY
) || fail "no detailed-route violation count in $logs/5_2_route.json"

# the platform's KLayout deck (sg13g2_minimal) on the final GDS, one thread. Its density rules are left out
# because they hold for the whole chip (global, and per 800 um window) after the chip's own fill.
klayout -b -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" -rd threads=1 \
  -rd densityRules=false -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$logs/6_drc.log" 2>&1 \
  || fail "KLayout DRC stopped" "$logs/6_drc.log"
grep -q '^Number of DRC errors: [0-9]' "$logs/6_drc.log" || fail "KLayout DRC did not finish" "$logs/6_drc.log"
gds_drc=$("$PYTHON_EXE" - "$reports/6_drc.lyrdb" <<'PY'
import sys, xml.etree.ElementTree as tree
root = tree.parse(sys.argv[1]).getroot()
assert root.tag == "report-database" and root.find("items") is not None
print(len(root.findall("items/item")))
PY
) || fail "unreadable KLayout report $reports/6_drc.lyrdb"

echo "drc_violations = $((route_drc + gds_drc))"

# each corner alone, with its own Liberty
platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
export SEQ_RESULTS=$results SEQ_REPORTS=$reports SEQ_SDC=$root/flow/constraint.sdc
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SEQ_CORNER=$corner SEQ_LIB=$lib openroad -no_init -no_splash -exit "$root/flow/figures.tcl" \
    > "$logs/figures_$corner.log" 2>&1 || fail "timing at $corner stopped" "$logs/figures_$corner.log"
  grep -E '^(antenna_violations|setup_slack_|hold_slack_)' "$logs/figures_$corner.log" > "$work/figures_$corner.txt" || true
done

# exactly one line per figure, in order
figures=(antenna_violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns)
for name in "${figures[@]}"; do
  line=$(grep -h "^$name = " "$work"/figures_*.txt) || fail "no $name"
  [[ $(wc -l <<< "$line") -eq 1 && $line =~ ^$name\ =\ -?[0-9]+(\.[0-9]+)?$ ]] || fail "bad $name: $line"
  echo "$line"
done
