#!/usr/bin/env bash
# Icarus runs of tulbpsd_ctrl: the reset test and the testbench around the model
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$(mktemp -d "${TMPDIR:-/tmp}/tulbpsd_logic.XXXXXX")}
mkdir -p "$out"
status=0

# compile, run and keep the one result line; each run takes well under a second
run() {
  local name=$1 figure=$2
  shift 2
  if ! timeout 60 iverilog -g2012 -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1; then
    echo "$name: compile failed, see $out/$name.compile.log" >&2
    cat "$out/$name.compile.log" >&2
    status=1
    return
  fi
  if ! (cd "$out" && timeout 60 vvp -n "$name.vvp" >"$name.log" 2>&1); then
    echo "$name: run failed, see $out/$name.log" >&2
    tail -20 "$out/$name.log" >&2
    status=1
  fi
  grep '^FAIL\|unknown output' "$out/$name.log" | head -20 >&2
  local line
  line=$(grep -E "^$figure = [0-9]+\$" "$out/$name.log")
  if [ "$(printf '%s' "$line" | grep -c .)" -ne 1 ]; then
    echo "$name: no single '$figure = N' line in $out/$name.log" >&2
    status=1
    return
  fi
  echo "$line"
}

run ctrl_bench failures \
  "$root/tests/logic/ctrl_bench.sv" "$root/rtl/tulbpsd_ctrl.sv" "$root/model/tulbpsd.sv"
run reset_test unknown_outputs \
  "$root/tests/logic/reset_test.sv" "$root/rtl/tulbpsd_ctrl.sv"

exit $status
