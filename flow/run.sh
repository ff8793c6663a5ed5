#!/usr/bin/env bash
# Trim register through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow=$root/flow
work=${SIGNOFF_DIR:-$root/build}/flow
platform=ihp-sg13g2
results=$work/results/$platform/lna_ctrl/base
reports=$work/reports/$platform/lna_ctrl/base

# Yosys's abc hangs with a long TMPDIR and no TERM
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

step() { echo "flow: $*" >&2; }
fail() { echo "flow: FAILED: $*" >&2; exit 1; }

# Check the tools
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
step "work folder $work"
start=$SECONDS

# Run the stock flow one stage at a time
for stage in synth floorplan place cts route finish; do
  step "$stage"
  make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" "$stage" \
    >"$work/$stage.log" 2>&1 || { tail -n 30 "$work/$stage.log" >&2; fail "$stage, see $work/$stage.log"; }
done
step "flow done in $((SECONDS - start)) s"

for file in 6_final.odb 6_final.spef 6_final.sdc 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow wrote no $file"
done

# Check that the derates reached the final constraints
step "derates in 6_final.sdc"
grep -Eq '^set_timing_derate +-early +0\.950*$' "$results/6_final.sdc" || fail "6_final.sdc has no early derate of 0.95"
grep -Eq '^set_timing_derate +-late +1\.050*$' "$results/6_final.sdc" || fail "6_final.sdc has no late derate of 1.05"

# Time the final database at both corners
step "final timing at slow and fast"
RESULTS_DIR=$results \
  SLOW_LIB=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
  FAST_LIB=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib \
  openroad -no_init -no_splash -threads 1 -exit "$flow/final_sta.tcl" >"$work/final_sta.log" 2>&1 \
  || { tail -n 30 "$work/final_sta.log" >&2; fail "final timing, see $work/final_sta.log"; }

number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
read_line() {
  local value
  value=$(sed -nE "s/^$1 ($2)\$/\1/p" "$work/final_sta.log")
  [[ -n $value && $(wc -l <<<"$value") -eq 1 ]] || fail "no single '$1' line in $work/final_sta.log"
  echo "$value"
}
setup_slow=$(read_line "slack slow max" "$number")
setup_fast=$(read_line "slack fast max" "$number")
hold_slow=$(read_line "slack slow min" "$number")
hold_fast=$(read_line "slack fast min" "$number")
markers=$(read_line "route markers" "[0-9]+")
cells=$(read_line "cells" "[0-9]+")
die=$(read_line "die" "[0-9.]+x[0-9.]+")
core=$(read_line "core" "[0-9.]+x[0-9.]+")
step "setup slack slow $setup_slow ns, fast $setup_fast ns"
step "hold slack slow $hold_slow ns, fast $hold_fast ns"
step "$cells cells besides fill, die $die um, core $core um"

# Count the detailed router's violations
step "router violations"
report=$reports/5_route_drc.rpt
[[ -f $report ]] || fail "the detailed router wrote no $report"
violations=$(grep -c 'violation type' "$report") || [[ $? -eq 1 ]] || fail "can't read $report"
[[ $violations =~ ^[0-9]+$ ]] || fail "can't count the violations in $report"
[[ $violations -eq $markers ]] || fail "$report lists $violations violations, 6_final.odb $markers"

# Take the worse corner
worst() { awk -v a="$1" -v b="$2" 'BEGIN { x = (a < b) ? a : b; if (x > 1e6 || x < -1e6) exit 1; printf "%.4f\n", x }'; }
setup=$(worst "$setup_slow" "$setup_fast") || fail "setup slack is unconstrained"
hold=$(worst "$hold_slow" "$hold_fast") || fail "hold slack is unconstrained"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
