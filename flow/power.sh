#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp

fail() { echo "power.sh: $*" >&2; exit 1; }

root=$PWD
out=build/seq/power.txt
work=build/seq/power
liberty_name=sg13g2_stdcell_typ_1p20V_25C.lib
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$liberty_name
testbench=tb/penrill_power_tb.sv
supply=1.2

# a run that stops leaves no figure behind
rm -f "$out"
for file in flow/config.mk flow/penrill_seq.sdc rtl/penrill_seq.sv "$testbench" "$liberty"; do
  test -f "$file" || fail "missing $file"
done
rm -rf "$work"
mkdir -p "$work/orfs"

# routed sequencer
# The same stock flow as the flow bench, on one thread, into the build folder.
orfs=$root/$work/orfs
results=$orfs/results/ihp-sg13g2/penrill_seq/base
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
    PROJECT_ROOT="$root" NUM_CORES=1 finish > "$work/orfs/make.log" 2>&1; then
  tail -n 30 "$work/orfs/make.log" >&2
  fail "the flow stopped, see $work/orfs/make.log"
fi
for file in 6_final.odb 6_final.v 6_final.spef; do
  test -s "$results/$file" || fail "the flow wrote no $file"
done

# activity of the routed netlist
# The cells are kept as modules of their own, so the dump holds every cell pin under the
# instance names of 6_final.v, which are the names that OpenSTA looks up.
yosys -q -l "$work/cells.log" -p "read_liberty -ignore_miss_func $liberty; write_verilog -noattr $work/cells.v"
iverilog -g2012 -o "$work/power.vvp" "$testbench" "$work/cells.v" "$results/6_final.v"
declare -A cycles
for window in ramp hold idle; do
  vvp -n "$work/power.vvp" +window=$window +vcd="$work/$window.vcd" > "$work/$window.log" 2>&1 \
    || { cat "$work/$window.log" >&2; fail "the $window simulation stopped"; }
  cycles[$window]=$(sed -n "s/^$window = \([0-9]*\) cycles$/\1/p" "$work/$window.log")
  [[ ${cycles[$window]} =~ ^[0-9]+$ ]] || fail "no cycle count in $work/$window.log"
  test -s "$work/$window.vcd" || fail "no $work/$window.vcd"
done

# power of each window
# One session a window, since a second read_vcd would only overwrite part of the first.
cat > "$work/power.tcl" <<'EOF'
read_db $::env(POWER_ODB)
read_liberty $::env(POWER_LIBERTY)
read_sdc $::env(POWER_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(POWER_SPEF)
read_vcd -scope penrill_power_tb/dut $::env(POWER_VCD)
report_activity_annotation -report_unannotated
report_power -digits 6
EOF

number='^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
declare -A total sequential clock annotated
for window in ramp hold idle; do
  log=$work/power_$window.log
  export POWER_ODB=$results/6_final.odb POWER_SPEF=$results/6_final.spef
  export POWER_SDC=$root/flow/penrill_seq.sdc POWER_LIBERTY=$liberty
  export POWER_VCD=$work/$window.vcd
  if ! openroad -no_init -no_splash -threads 1 -exit "$work/power.tcl" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "report_power on the $window window stopped, see $log"
  fi
  grep -q 'differs from SDC clock period' "$log" && fail "the $window dump runs at another clock than the SDC"

  # every pin must carry activity from the dump, none the default
  vcd_pins=$(awk '$1 == "vcd" { print $2 }' "$log")
  unannotated=$(awk '$1 == "unannotated" { print $2 }' "$log")
  [[ $vcd_pins =~ ^[0-9]+$ && $unannotated =~ ^[0-9]+$ ]] || fail "no annotation counts in $log"
  [ "$vcd_pins" -gt 0 ] || fail "OpenSTA annotated no pin from $POWER_VCD"
  [ "$unannotated" -eq 0 ] || fail "$unannotated pins without activity from $POWER_VCD, see $log"
  annotated[$window]=$vcd_pins

  total[$window]=$(awk '$1 == "Total" { print $5 }' "$log")
  sequential[$window]=$(awk '$1 == "Sequential" { print $5 }' "$log")
  clock[$window]=$(awk '$1 == "Clock" { print $5 }' "$log")
  for value in "${total[$window]}" "${sequential[$window]}" "${clock[$window]}"; do
    [[ $value =~ $number ]] || fail "no power figure in $log"
  done
  awk -v p="${total[$window]}" 'BEGIN { exit !(p > 0) }' || fail "zero power in $log"
done

microwatts() { awk -v p="$1" 'BEGIN { printf "%.4g", 1e6 * p }'; }
microamperes() { awk -v p="$1" -v v="$supply" 'BEGIN { printf "%.4g", 1e6 * p / v }'; }

temporary=$work/power.txt
cat > "$temporary" <<EOF
# written by flow/power.sh, an estimate from the flow and not a simulation
source = report_power on the routed sequencer (6_final.odb, 6_final.spef), $liberty_name, 10 MHz clock
activity = read_vcd of a zero-delay Icarus run of 6_final.v ($testbench), ${annotated[ramp]} pins annotated in the ramp and ${annotated[hold]} in the hold
supply_v = $supply
hold_cycles = ${cycles[hold]}
hold_power_uw = $(microwatts "${total[hold]}")
hold_current_ua = $(microamperes "${total[hold]}")
hold_sequential_uw = $(microwatts "${sequential[hold]}")
hold_clock_uw = $(microwatts "${clock[hold]}")
ramp_cycles = ${cycles[ramp]}
ramp_power_uw = $(microwatts "${total[ramp]}")
ramp_current_ua = $(microamperes "${total[ramp]}")
ramp_to_hold = $(awk -v r="${total[ramp]}" -v h="${total[hold]}" 'BEGIN { printf "%.4g", r / h }')
idle_cycles = ${cycles[idle]}
idle_power_uw = $(microwatts "${total[idle]}")
idle_current_ua = $(microamperes "${total[idle]}")
idle_sequential_uw = $(microwatts "${sequential[idle]}")
idle_clock_uw = $(microwatts "${clock[idle]}")
EOF
mv "$temporary" "$out"
cat "$out"
