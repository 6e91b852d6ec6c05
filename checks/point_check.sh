#!/usr/bin/env bash
# checks/point_check.sh <gen> <name> "<sizes>"
# Build one sizing point from a generator and sign it off as a library cell
# would be: Magic full DRC between two tap2h cells, the kit KLayout deck, netgen
# LVS against the generator's CDL template.  Work in build/points/<name>/.
# Prints PASS/FAIL point <name> ...; exit 0 pass, 1 fail, 2 bad input.
set -u
[ $# -eq 3 ] || { echo "usage: checks/point_check.sh <gen> <name> \"<sizes>\""; exit 2; }
gen=$1; name=$2; sizes=$3
root=$(cd "$(dirname "$0")/.." && pwd)
M="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
B=$root/build/points/$name
rm -rf "$B"; mkdir -p "$B/cells/$name" "$B/cells/tap2h" "$B/src/$name"
top=sky130_tallrow__$name
t0=$(date +%s)
GEN=$gen NAME=$name SIZES="$sizes" OUT=$B/cells/$name $M "$root/tech/build_gen.tcl" </dev/null > "$B/build.log" 2>&1
[ -s "$B/cells/$name/$top.gds" ] || { echo "FAIL point $name {$sizes}: layout not built: $(grep FAIL "$B/build.log" | head -1)"; exit 1; }
tclsh "$root/gen/${gen}_cdl.tcl" "$name" "$sizes" > "$B/src/$name/$top.cdl" || { echo "FAIL point $name: no CDL"; exit 1; }
[ -s "$root/build/cells/tap2h/sky130_tallrow__tap2h.mag" ] || { echo "FAIL point $name: build tap2h first (make layout)"; exit 2; }
cp "$root"/build/cells/tap2h/sky130_tallrow__tap2h.{mag,gds} "$B/cells/tap2h/"
fail=0; msg=""
BUILD=$B CELLS="$name" $M "$root/checks/arrays.tcl" </dev/null > "$B/arrays.log" 2>&1 || { fail=1; msg="$msg arrays;"; }
LAYOUT=$B/arrays/sandwich_$name.mag $M "$root/checks/drc_magic.tcl" </dev/null > "$B/drc_magic.log" 2>&1 || { fail=1; msg="$msg magic-drc: $(grep -E '^(FAIL|  )' "$B/drc_magic.log" | head -3 | tr '\n' ' ');"; }
bash "$root/checks/drc_klayout.sh" "$B/cells/$name/$top.gds" "$top" "$B/klayout.lyrdb" > "$B/drc_klayout.log" 2>&1 || { fail=1; msg="$msg klayout-drc: $(head -3 "$B/drc_klayout.log" | tr '\n' ' ');"; }
BUILD=$B CELLSRC=$B/src bash "$root/checks/lvs.sh" "$name" > "$B/lvs.log" 2>&1 || { fail=1; msg="$msg lvs: $(tail -1 "$B/lvs.log");"; }
dt=$(( $(date +%s) - t0 ))
if [ $fail -eq 0 ]; then echo "PASS point $name {$sizes} DRC (Magic, kit deck) and LVS clean (${dt}s)"; else echo "FAIL point $name {$sizes}:$msg (logs in $B)"; exit 1; fi
