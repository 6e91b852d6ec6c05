#!/usr/bin/env bash
# checks/lvs.sh <cell>      e.g. checks/lvs.sh fa28_1
#
# Layout  $BUILD/cells/<cell>/sky130_tallrow__<cell>.mag      (BUILD default: build)
# Netlist $CELLSRC/<cell>/sky130_tallrow__<cell>.cdl          (CELLSRC default: cells)
# Output  $BUILD/cells/<cell>/lvs/  (emptied first):
#   <top>.ext, <top>.spice   Magic extraction (checks/lvs_extract.tcl: no parasitics, ext2spice lvs)
#   netgen.tcl, netgen.log   the netgen run
#   lvs.rpt                  netgen's comparison report
# Pass needs all of: netgen "Final result: Circuits match uniquely.", "Netlists match uniquely."
# without property errors, the top cell's pin lists equivalent, and none of netgen's mismatch,
# property-error or pin-error messages anywhere in the report or log.
# Prints   PASS lvs <cell> (<t>s) <report>   or   FAIL lvs <cell> <reason> (<t>s) <report>
# Exit 0 pass, 1 mismatch, 2 bad input or tool failure.
set -u
t0=$(date +%s%N)
elapsed() { awk -v a="$t0" -v b="$(date +%s%N)" 'BEGIN{printf "%.1fs", (b-a)/1e9}'; }
cell=${1:-?}
bad() { echo "FAIL lvs $cell bad input: $* ($(elapsed))"; exit 2; }

[ $# -eq 1 ] || bad "usage: checks/lvs.sh <cell dir name>"
[[ $cell =~ ^[a-z0-9_]+$ ]] || bad "cell name '$cell' must be lower-case letters, digits, _"
repo=$(cd "$(dirname "$0")/.." && pwd)
build=$(readlink -m "${BUILD:-$repo/build}")
cellsrc=$(readlink -m "${CELLSRC:-$repo/cells}")
[ -n "${PDK_ROOT:-}" ] || bad "PDK_ROOT not set"
rc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
[ -f "$rc" ] || bad "$rc not found"
[ -f "$setup" ] || bad "$setup not found"
command -v magic >/dev/null || bad "magic not on PATH"
command -v netgen >/dev/null || bad "netgen not on PATH"
top=sky130_tallrow__$cell
mag=$build/cells/$cell/$top.mag
cdl=$cellsrc/$cell/$top.cdl
[ -s "$mag" ] || bad "layout $mag not found (build the cell first)"
[ -s "$cdl" ] || bad "netlist $cdl not found"

# CDL sanity: the subcircuit, its body/supply ports, full kit model names on X devices
hdr=$(awk -v t="$top" 'toupper($1)==".SUBCKT" && $2==t {print; exit}' "$cdl")
[ -n "$hdr" ] || bad "$cdl has no '.SUBCKT $top'"
for p in VGND VNB VPB VPWR; do
    grep -qw -- "$p" <<<"${hdr#* * }" || bad "$cdl: .SUBCKT $top lacks port $p"
done
if grep -qiE '^[[:space:]]*M' "$cdl"; then
    bad "$cdl has M devices; write X<name> d g s b sky130_fd_pr__nfet_01v8|sky130_fd_pr__pfet_01v8_hvt w= l= (Magic extracts X devices with full kit names)"
fi

out=$build/cells/$cell/lvs
rm -rf "$out" && mkdir -p "$out" || bad "cannot create $out"
report=$out/lvs.rpt

# ---- extraction ----
xlog=$out/extract.log
LAYOUT=$mag TOP=$top OUTDIR=$out magic -dnull -noconsole -rcfile "$rc" "$repo/checks/lvs_extract.tcl" \
    </dev/null >"$xlog" 2>&1
if ! grep -q '^EXTRACT OK' "$xlog"; then
    echo "FAIL lvs $cell extraction: $(grep -m1 'EXTRACT FAIL' "$xlog" || echo 'magic did not finish') ($(elapsed)) $xlog"
    exit 2
fi
spice=$out/$top.spice

# ---- comparison ----
cat >"$out/netgen.tcl" <<EOF
set f1 [readnet spice {$spice}]
set f2 [readnet spice {$cdl}]
lvs "\$f1 $top" "\$f2 $top" {$setup} {$report}
EOF
( cd "$out" && netgen -batch source "$out/netgen.tcl" </dev/null >"$out/netgen.log" 2>&1 )
nrc=$?
if [ ! -s "$report" ] || ! grep -q '^LVS Done' "$out/netgen.log"; then
    echo "FAIL lvs $cell netgen did not finish (rc $nrc) ($(elapsed)) $out/netgen.log"
    grep -m3 -iE 'error|while executing' "$out/netgen.log" | sed 's/^/  /'
    exit 2
fi

why=""
all=$(cat "$report" "$out/netgen.log")
final=$(grep -A1 '^Final result' "$report" | tr '\n' ' ')
grep -q 'Circuits match uniquely\.' <<<"$final"        || why="$why; final result not 'Circuits match uniquely' ($final)"
grep -q '^Netlists match uniquely\.$' "$report"        || why="$why; netlists do not match uniquely"
grep -qiE 'netlists do not match|circuits do not match' <<<"$all" && why="$why; netlists do not match"
grep -qiE 'property errors|property mismatch' <<<"$all" && why="$why; device property errors (W/L)"
grep -qiE 'pin mismatch|failing pin|pins? .*no match|pin lists.*altered|Cell pin lists are not equivalent|Top level cell failed pin matching' <<<"$all" \
    && why="$why; pin mismatch"
# the top cell's own pin list must be reported equivalent
awk -v t="$top" '
    /^Circuit 1: / && $3==t {intop=1}
    intop && /^Cell pin lists are equivalent/ {ok=1}
    intop && /^Device classes / {intop=0}
    END {exit ok?0:1}' "$report" || why="$why; top cell pin lists not equivalent"
# every CDL port must be a port of the extracted cell (netgen may otherwise match a floating pin)
xhdr=$(awk -v t="$top" 'tolower($1)==".subckt" && $2==t {l=$0; while ((getline n) > 0 && n ~ /^\+/) l=l" "substr(n,2); print l; exit}' "$spice")
for p in $(awk -v t="$top" 'toupper($1)==".SUBCKT" && $2==t {l=$0; while ((getline n) > 0 && n ~ /^\+/) l=l" "substr(n,2); print l; exit}' "$cdl" | cut -d' ' -f3-); do
    grep -qw -- "$p" <<<"${xhdr#* * }" || why="$why; port $p is not a labelled port of the layout"
done

if [ -z "$why" ]; then
    echo "PASS lvs $cell ($(elapsed)) $report"
    exit 0
fi
echo "FAIL lvs $cell ${why#; } ($(elapsed)) $report"
exit 1
