#!/usr/bin/env bash
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
out=build/seq

test -f rtl/penrill_seq.sv || { echo "build_seq.sh: run from the project root" >&2; exit 1; }
test -f "$liberty" || { echo "build_seq.sh: missing $liberty" >&2; exit 1; }
mkdir -p $out
ln -sfn "$liberty" $out/stdcell_typ.lib

# synthesis
yosys -q -l $out/synth.log scripts/synth_seq.ys

# functional netlist
# icarus cannot read the kit's sg13g2_stdcell.v, so the cells are flattened from their liberty functions
yosys -q -l $out/func.log -p "read_liberty -ignore_miss_func $liberty; read_verilog $out/penrill_seq_syn.v; hierarchy -check -top penrill_seq; flatten; write_verilog -noattr $out/penrill_seq_flat.v"
{ echo '`timescale 1ns / 1ps'; cat $out/penrill_seq_flat.v; } > $out/penrill_seq_func.v
if grep -q 'sg13g2_' $out/penrill_seq_func.v; then
  echo "build_seq.sh: cells left unflattened in $out/penrill_seq_func.v" >&2
  exit 1
fi

iverilog -g2012 -o $out/penrill_seq.vvp $out/penrill_seq_func.v
echo "build_seq.sh: $out/penrill_seq.vvp"
