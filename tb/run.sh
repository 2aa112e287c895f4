#!/usr/bin/env bash
set -euo pipefail

case ${1:-} in
  sequencer)
    figure=failures
    sources=(tb/penrill_seq_tb.sv model/penrill_model.sv rtl/penrill_seq.sv) ;;
  reset)
    figure=unknown_outputs
    sources=(tb/penrill_reset_tb.sv build/seq/penrill_seq_func.v) ;;
  *)
    echo "run.sh: name a bench, sequencer or reset" >&2
    exit 2 ;;
esac

for file in "${sources[@]}"; do
  test -f "$file" || { echo "run.sh: missing $file" >&2; exit 1; }
done

work=${SIGNOFF_DIR:-build/tb}
mkdir -p "$work"
iverilog -g2012 -o "$work/$1.vvp" "${sources[@]}"
vvp -n "$work/$1.vvp" | tee "$work/$1.log"

# a bench that stops before its summary has no figure
grep -Eq "^$figure = [0-9]+$" "$work/$1.log" || { echo "run.sh: no $figure line" >&2; exit 1; }
