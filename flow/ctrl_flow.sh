#!/usr/bin/env bash
# avelo_ctrl through the kit's stock OpenROAD flow (flow/config.mk) to detailed routing and the final
# report, timed at the slow and fast corners; prints setup_slack_ns, hold_slack_ns, route_violations
set -uo pipefail
cd "$(dirname "$0")/.." || exit 1
work=${SIGNOFF_DIR:-build/ctrl_flow}
work=${work%/}
corners="slow fast"

fail() { echo "error: $*"; exit 1; }

for tool in make yosys openroad python3; do
  command -v $tool >/dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow in FLOW_HOME"

# a fresh run: nothing left from the last one
design=ihp-sg13g2/avelo_ctrl/base
for stage in logs objects reports results; do rm -rf "$work/$stage/$design"; done
mkdir -p "$work" || fail "cannot make $work"

# yosys-abc can hang on a long TMPDIR
started=$(date +%s)
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2 \
  "$work/logs/$design/6_report.log" > "$work/flow.log" 2>&1
status=$?
echo "flow: $(( $(date +%s) - started )) s, log in $work/flow.log"
if [ $status -ne 0 ]; then
  tail -n 20 "$work/flow.log" | sed 's/^/| /'
  fail "the flow stopped (make status $status)"
fi

python3 -m avelo.ctrl_flow "$work/reports/$design" "$work/logs/$design" $corners > "$work/figures.txt" \
  || fail "the flow's reports could not be read"
cat "$work/figures.txt"
