#!/usr/bin/env bash
# block/signoff/lvs.sh <6_final.odb> <6_final.gds> <outdir> [top]
#
# LVS of the routed block: Magic's extraction of the merged GDS (block/signoff/lvs_extract.tcl)
# against the OpenROAD netlist with power pins (write_verilog -include_pwr_gnd), whose cells are
# the kit's spice netlists ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice)
# and our CDL (cells/*/*.cdl); netgen with the kit's setup, hierarchical (each cell compared,
# then the top).
# Prints  PASS lvs <top> (<t>s) <report>   or   FAIL lvs <top> <reason> (<t>s) <report>
# Exit 0 match, 1 mismatch, 2 bad input or tool failure.
set -u
t0=$(date +%s%N)
elapsed() { awk -v a="$t0" -v b="$(date +%s%N)" 'BEGIN{printf "%.1fs", (b-a)/1e9}'; }
top=${4:-acc8}
bad() { echo "FAIL lvs $top bad input: $* ($(elapsed))"; exit 2; }
[ $# -ge 3 ] || bad "usage: block/signoff/lvs.sh <odb> <gds> <outdir> [top]"
odb=$(readlink -f "$1"); gds=$(readlink -f "$2"); out=$(readlink -m "$3")
repo=$(cd "$(dirname "$0")/../.." && pwd)
[ -n "${PDK_ROOT:-}" ] || bad "PDK_ROOT not set"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for f in "$rc" "$setup" "$kit" "$odb" "$gds"; do [ -s "$f" ] || bad "$f not found"; done
for t in magic netgen openroad; do command -v $t >/dev/null || bad "$t not on PATH"; done
cdls=$(ls "$repo"/cells/*/sky130_tallrow__*.cdl 2>/dev/null)
[ -n "$cdls" ] || bad "no CDL in $repo/cells/*/"
rm -rf "$out" && mkdir -p "$out" || bad "cannot create $out"
report=$out/lvs.rpt

# netlist with power pins, from the routed database
echo "read_db {$odb}; write_verilog -include_pwr_gnd {$out/$top.pwr.v}" >"$out/write_verilog.tcl"
openroad -no_init -exit "$out/write_verilog.tcl" >"$out/write_verilog.log" 2>&1
[ -s "$out/$top.pwr.v" ] || { echo "FAIL lvs $top openroad wrote no netlist ($(elapsed)) $out/write_verilog.log"; exit 2; }

# extraction
GDS=$gds TOP=$top OUTDIR=$out magic -dnull -noconsole -rcfile "$rc" "$repo/block/signoff/lvs_extract.tcl" \
    </dev/null >"$out/extract.log" 2>&1
grep -q '^EXTRACT OK' "$out/extract.log" || {
    echo "FAIL lvs $top extraction: $(grep -m1 'EXTRACT FAIL' "$out/extract.log" || echo 'magic did not finish') ($(elapsed)) $out/extract.log"; exit 2; }

# comparison
{
    echo "set f1 [readnet spice {$out/$top.spice}]"
    echo "set f2 [readnet verilog {$out/$top.pwr.v}]"
    echo "readnet spice {$kit} \$f2"
    for c in $cdls; do echo "readnet spice {$c} \$f2"; done
    echo "lvs \"\$f1 $top\" \"\$f2 $top\" {$setup} {$report}"
} >"$out/netgen.tcl"
( cd "$out" && netgen -batch source "$out/netgen.tcl" </dev/null >"$out/netgen.log" 2>&1 )
if [ ! -s "$report" ] || ! grep -q '^LVS Done' "$out/netgen.log"; then
    echo "FAIL lvs $top netgen did not finish ($(elapsed)) $out/netgen.log"; exit 2
fi
why=""
all=$(cat "$report" "$out/netgen.log")
grep -q '^Final result: Circuits match uniquely\.' "$report" || why="$why; final result: $(grep -m1 -A1 '^Final result' "$report" | tr '\n' ' ')"
grep -qiE 'netlists do not match|circuits do not match' <<<"$all" && why="$why; netlists do not match"
grep -qiE 'property errors|property mismatch' <<<"$all" && why="$why; device property errors"
grep -qiE 'Top level cell failed pin matching|Cell pin lists are not equivalent' <<<"$all" && why="$why; pin mismatch"
if [ -z "$why" ]; then echo "PASS lvs $top ($(elapsed)) $report"; exit 0; fi
echo "FAIL lvs $top ${why#; } ($(elapsed)) $report"
exit 1
