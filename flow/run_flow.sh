#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow/work
platform=ihp-sg13g2
design=gembar_sar

fail() { echo "run_flow: $*" >&2; exit 1; }

[[ -f $flow_home/Makefile ]] || fail "no stock flow at $flow_home"
rm -rf "$work"
mkdir -p "$work"

# whole flow in the work folder
log=$work/flow.log
if ! (cd "$work" && make -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish) >"$log" 2>&1; then
  tail -n 30 "$log" >&2
  fail "the flow failed; log: ${log#$root/}"
fi

reports=$work/reports/$platform/$design/base
results=$work/results/$platform/$design/base
for f in "$results/6_final.odb" "$results/6_final.sdc" "$reports/6_drc.rpt" \
         "$reports/6_antenna.log" "$reports/6_corners.rpt"; do
  [[ -f $f ]] || fail "missing ${f#$root/}"
done

# the derate must be in the constraints that the final timing read
grep -Eq '^set_timing_derate .*-early.* 0\.95' "$results/6_final.sdc" &&
  grep -Eq '^set_timing_derate .*-late.* 1\.05' "$results/6_final.sdc" ||
  fail "no 5 % early and late derate in ${results#$root/}/6_final.sdc"

# one figure from a single "KEY = NUMBER" line, or a failure
figure() {  # file key
  local v
  v=$(awk -v k="$2" '$0 ~ "^" k " = " { print $NF; n++ } END { if (n != 1) exit 1 }' "$1") ||
    fail "no single '$2' in ${1#$root/}"
  [[ $v =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "'$2' in ${1#$root/} is not a number: $v"
  awk -v v="$v" 'BEGIN { exit !(v > -1e6 && v < 1e6) }' || fail "'$2' is unconstrained: $v"
  echo "$v"
}

# figures
drc=$(grep -c '^violation type:' "$reports/6_drc.rpt" || true)
[[ $drc -gt 0 || ! -s $reports/6_drc.rpt ]] || fail "unreadable ${reports#$root/}/6_drc.rpt"
antenna=$(figure "$reports/6_antenna.log" antenna_violating_nets)
slow_setup=$(figure "$reports/6_corners.rpt" "slow setup_ns")
slow_hold=$(figure "$reports/6_corners.rpt" "slow hold_ns")
fast_setup=$(figure "$reports/6_corners.rpt" "fast setup_ns")
fast_hold=$(figure "$reports/6_corners.rpt" "fast hold_ns")

min() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a < b ? a : b) }'; }

echo "violations = $((drc + antenna))"
echo "slack_slow_ns = $(min "$slow_setup" "$slow_hold")"
echo "slack_fast_ns = $(min "$fast_setup" "$fast_hold")"
