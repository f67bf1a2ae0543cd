#!/usr/bin/env bash
# tulbpsd_ctrl from RTL to GDS in the stock flow, then its routed slack at slow and fast
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TULBPSD_ROOT=$root

# Yosys's abc hangs under a long TMPDIR or without a terminal type
export TMPDIR=/tmp
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then export TERM=xterm; fi

cores=$(nproc)
if [ "$cores" -gt 2 ]; then cores=2; fi

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# flow, fresh every run
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"
if ! timeout 1800 make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
    NUM_CORES="$cores" finish >"$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

results=$orfs/results/sky130hd/tulbpsd_ctrl/base
logs=$orfs/logs/sky130hd/tulbpsd_ctrl/base
for view in 6_final.odb 6_final.gds 6_final.spef 1_2_yosys.v; do
  [ -s "$results/$view" ] || fail "no $view in $results"
done

# detailed-route DRC and antenna violations from the flow's metrics
route_violations=$(python3 - "$logs/5_2_route.json" <<'EOF'
import json
import sys

metrics = json.load(open(sys.argv[1]))
keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
missing = [key for key in keys if key not in metrics]
if missing:
    sys.exit("missing " + " ".join(missing))
print(sum(int(metrics[key]) for key in keys))
EOF
) || fail "can't read the route metrics in $logs/5_2_route.json"

# slack at each corner on the routed block, with the derate of the SDC
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
if ! SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    RESULTS=$results SDC=$root/flow/constraint.sdc \
    timeout 300 openroad -no_init -no_splash -exit "$root/flow/final_timing.tcl" >"$work/timing.log" 2>&1; then
  tail -20 "$work/timing.log" >&2
  fail "final timing failed, see $work/timing.log"
fi
if grep -q '^\[ERROR\|^Error' "$work/timing.log"; then
  fail "final timing reported an error, see $work/timing.log"
fi
if grep -q '^Warning: There' "$work/timing.log"; then
  fail "check_setup is not clean, see $work/timing.log"
fi

read -r setup_slow hold_slow < <(awk '$1 == "slack" && $2 == "slow" {print $4, $6}' "$work/timing.log")
read -r setup_fast hold_fast < <(awk '$1 == "slack" && $2 == "fast" {print $4, $6}' "$work/timing.log")
for figure in "${setup_slow:-}" "${hold_slow:-}" "${setup_fast:-}" "${hold_fast:-}"; do
  [[ $figure =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no slack figure in $work/timing.log"
done
echo "slow corner: setup $setup_slow ns, hold $hold_slow ns" >&2
echo "fast corner: setup $setup_fast ns, hold $hold_fast ns" >&2

echo "route_violations = $route_violations"
awk -v slow="$setup_slow" -v fast="$setup_fast" 'BEGIN {printf "setup_slack_ns = %.3f\n", slow < fast ? slow : fast}'
awk -v slow="$hold_slow" -v fast="$hold_fast" 'BEGIN {printf "hold_slack_ns = %.3f\n", slow < fast ? slow : fast}'
