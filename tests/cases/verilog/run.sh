#!/usr/bin/env bash
# Compile every cell's Verilog model (with and without USE_POWER_PINS) and run
# the fa28 truth-table / tie levels bench and the facpl truth-table bench.  Prints PASS/FAIL lines.
set -eu
cd "$(dirname "$0")/../../.."
out=build/tests/verilog; mkdir -p $out
models=$(for c in $(tclsh tech/cells.tcl -list); do echo cells/$c/sky130_tallrow__$c.v; done)
for d in "" -DUSE_POWER_PINS; do
  iverilog -g2012 -grelative-include -Wall -Ttyp $d -o $out/tb$d.vvp tests/cases/verilog/tb_fa28.v $models
  vvp -N $out/tb$d.vvp
  iverilog -g2012 -grelative-include -Wall -Ttyp $d -o $out/tb_facpl$d.vvp tests/cases/verilog/tb_facpl.v $models
  vvp -N $out/tb_facpl$d.vvp
done
