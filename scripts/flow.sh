#!/usr/bin/env bash
# test_ctrl through the stock OpenROAD flow on sky130hd, then slack at each corner alone
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}

for tool in openroad yosys klayout make python3; do
  command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "error: FLOW_HOME does not hold the flow's Makefile" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "error: PDK_ROOT is not set" >&2; exit 1; }

mkdir -p "$run"
cd "$run"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk")

# yosys's abc writes its scratch files under TMPDIR
TMPDIR=/tmp "${flow[@]}" > flow.log 2>&1 || { tail -40 flow.log >&2; echo "error: the flow failed, see $run/flow.log" >&2; exit 1; }

results=$("${flow[@]}" -s print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')
for corner in slow fast; do
  name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$("${flow[@]}" -s "print-$name" | sed -n "s/^$name: //p")
  [ -f "$lib" ] || { echo "error: no $corner library ($name)" >&2; exit 1; }
  SLACK_CORNER=$corner SLACK_LIB=$lib SLACK_SDC=$root/flow/test_ctrl.sdc RESULTS_DIR=$results \
    openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "slack_$corner.rpt" 2>&1 \
    || { echo "error: slack report at $corner failed, see $run/slack_$corner.rpt" >&2; exit 1; }
done

python3 "$root/scripts/flow_report.py" "$run"
