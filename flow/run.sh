#!/bin/sh
set -eu

fail() {
  echo "run.sh: $*" >&2
  exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
PATH=/usr/local/bin:/usr/bin:$PATH
export PATH
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in $FLOW_HOME"
for tool in make yosys openroad awk sed; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done

# flow from scratch
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

results=$work/results/ihp-sg13g2/gon_mod/base
reports=$work/reports/ihp-sg13g2/gon_mod/base
logs=$work/logs/ihp-sg13g2/gon_mod/base
for file in "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.spef" \
    "$reports/5_route_drc.rpt" "$reports/drt_antennas.log" "$logs/5_2_route.log"; do
  [ -f "$file" ] || fail "missing $file"
done

# routing and antenna violations
drc=$(grep -c '^[[:space:]]*violation type' "$reports/5_route_drc.rpt" || true)
routed=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$routed" ] || fail "no violation count in $logs/5_2_route.log"
[ "$drc" -eq "$routed" ] || fail "the router's report holds $drc violations and its log $routed"
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9][0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antenna" ] || fail "no antenna count in $logs/5_2_route.log"

# static timing, one corner a session
mkdir -p "$work/timing"
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib scale=1.12 ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib scale=0.88 ;;
  esac
  [ -f "$liberty" ] || fail "missing $liberty"

  # the platform's extraction rules are nominal only, so slow takes 12% more capacitance and fast 12% less
  spef=$work/timing/$corner.spef
  sed "s/^\*C_UNIT 1 PF\$/*C_UNIT $scale PF/" "$results/6_final.spef" > "$spef"
  grep -q "^\*C_UNIT $scale PF\$" "$spef" || fail "no *C_UNIT 1 PF line in $results/6_final.spef"

  if ! GON_MOD_LIB=$liberty GON_MOD_ODB=$results/6_final.odb GON_MOD_SPEF=$spef \
      GON_MOD_SDC=$root/flow/gon_mod.sdc GON_MOD_CORNER=$corner GON_MOD_REPORTS=$work/timing \
      openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1; then
    tail -n 20 "$work/timing/$corner.log" >&2
    fail "timing at the $corner corner failed"
  fi
  [ -f "$work/timing/check_setup_$corner.rpt" ] || fail "no check_setup report at the $corner corner"
  if [ -s "$work/timing/check_setup_$corner.rpt" ]; then
    cat "$work/timing/check_setup_$corner.rpt" >&2
    fail "check_setup finds unconstrained or unclocked paths at the $corner corner"
  fi
done

summary=$(grep -h -E '^(slow|fast) (setup|hold) ' "$work/timing/slow.log" "$work/timing/fast.log" || true)
printf '%s\n' "$summary" | awk '{ printf "info: %s %s slack %s ns, %s to %s\n", $1, $2, $3, $4, $5 }'
for check in setup hold; do
  worst=$(printf '%s\n' "$summary" | awk -v check="$check" '
    $2 == check {
      if ($3 !~ /^-?[0-9]+(\.[0-9]+)?$/) exit 1
      count++
      if (count == 1 || $3 + 0 < worst) worst = $3 + 0
    }
    END { if (count != 2) exit 1; printf "%.4f\n", worst }') || fail "no $check slack for both corners"
  echo "${check}_slack_ns = $worst"
done
echo "violations = $((drc + antenna))"

echo "info: $drc routing violations after detailed route and $antenna antenna net violations"
grep '^info: ' "$work/timing/slow.log" || fail "no size lines in $work/timing/slow.log"
echo "info: routed layout in $results/6_final.gds and $results/6_final.odb"
