#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_DIR:?run by signoff, which sets SIGNOFF_DIR}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

fail() { echo "flow: $*" >&2; exit 1; }

root=$PWD
test -f "$root/flow/config.mk" || fail "run from the project root"
work=$SIGNOFF_DIR/orfs
rm -rf "$work"
mkdir -p "$work"

platform=ihp-sg13g2
design=penrill_seq
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# rtl to routed layout, extraction and gds
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" finish > "$work/make.log" 2>&1; then
  tail -n 30 "$work/make.log" >&2
  fail "the flow stopped, see $work/make.log"
fi

# routing violations
# The router's own count and its report must agree, so a report that was never written fails.
test -f "$reports/5_route_drc.rpt" || fail "no detailed routing report"
violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || fail "no violation count in 5_2_route.json"
listed=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[ "$violations" = "$listed" ] || fail "router counts $violations violations, its report lists $listed"

# slack at each corner
# One liberty a session, on the routed layout with the OpenRCX parasitics of the finish step
# (6_final.spef), propagated clocks and the project's own SDC.
cat > "$work/slack.tcl" <<'EOF'
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# derate again here, so the figures never depend on what the SDC carries
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# recovery and removal on the clear pins count as setup and hold
set sta_recovery_removal_checks_enabled 1

if {![check_setup -verbose]} {
  error "timing is not fully constrained"
}
# counting limit violators before any report crashes openroad, so the report itself is read
report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(FLOW_LIMITS)
if {[file size $::env(FLOW_LIMITS)] > 0} {
  error "slew, capacitance or fanout violations in $::env(FLOW_LIMITS)"
}
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
EOF

setup=
hold=
for corner in slow fast; do
  case $corner in
    slow) file=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) file=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/slack_$corner.log
  export FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef
  export FLOW_SDC=$root/flow/penrill_seq.sdc FLOW_LIBERTY=$liberty/$file
  export FLOW_LIMITS=$work/limits_$corner.rpt
  if ! openroad -no_init -no_splash -threads 1 -exit "$work/slack.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing at $corner stopped, see $log"
  fi

  max=$(sed -n 's/^worst slack max //p' "$log")
  min=$(sed -n 's/^worst slack min //p' "$log")
  number='^-?[0-9]+(\.[0-9]+)?$'
  [[ $max =~ $number && $min =~ $number ]] || fail "no worst slack in $log"
  echo "flow: $corner setup $max ns, hold $min ns" >&2

  setup=$(awk -v a="$max" -v b="${setup:-$max}" 'BEGIN { print (a < b ? a : b) }')
  hold=$(awk -v a="$min" -v b="${hold:-$min}" 'BEGIN { print (a < b ? a : b) }')
done

echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
