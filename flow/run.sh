#!/bin/bash
# Stock ORFS flow on the correction logic, then worst slack over both corners and routing violations
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
mkdir -p "$work"
export TMPDIR=/tmp

make_flow() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" BETAPIPE_ROOT="$root" NUM_CORES=2 "$@"
}

make_flow clean_all > "$work/clean.log" 2>&1 || true
if ! make_flow finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "flow failed, see build/flow/flow.log" >&2
  exit 1
fi

results=$work/results/sky130hd/betapipe_correct/base
logs=$work/logs/sky130hd/betapipe_correct/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Time the routed block at each corner on its own, with its extracted parasitics.
cat > "$work/slack.tcl" <<TCL
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $root/flow/constraint.sdc
set setup 1e9
set hold 1e9
foreach corner {slow fast} {
  set setup [expr {min(\$setup, [worst_slack -max -corner \$corner])}]
  set hold [expr {min(\$hold, [worst_slack -min -corner \$corner])}]
}
puts [format "setup_slack_ns = %.3f" \$setup]
puts [format "hold_slack_ns = %.3f" \$hold]
TCL
openroad -no_init -exit "$work/slack.tcl" > "$work/slack.log" 2>&1 \
  || { cat "$work/slack.log" >&2; echo "timing failed" >&2; exit 1; }
grep -E "^(setup|hold)_slack_ns = " "$work/slack.log"

# The detailed router's DRC count after its last iteration, plus nets that break the antenna rule.
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
PY
) || { echo "no routing metrics" >&2; exit 1; }
echo "route_violations = $violations"
