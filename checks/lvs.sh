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

# CDL sanity: the subcircuit, its supply (and body) ports, full kit model names on X devices
hdr=$(awk -v t="$top" 'toupper($1)==".SUBCKT" && $2==t {print; exit}' "$cdl")
[ -n "$hdr" ] || bad "$cdl has no '.SUBCKT $top'"
# supplies always; body ports whenever the cell has transistors (a tap/fill ties or lacks them,
# as the kit's tapvpwrvgnd_1 whose CDL has only VGND VPWR)
need="VGND VPWR"
awk -v t="$top" 'toupper($1)==".SUBCKT" && $2==t {inside=1; next} inside && toupper($1) ~ /^\.ENDS/ {exit}
    inside && toupper($1) ~ /^X/ && $0 ~ /sky130_fd_pr__[np]fet/ {f=1} END {exit !f}' "$cdl" && need="$need VNB VPB"
for p in $need; do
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

# subckt header ports and device count of one netlist: subckt_info <file> -> "ndev port port ..."
subckt_info() {
    awk -v t="$top" '
        function flush() { if (hdr != "" && !done) { done = 1; n = split(hdr, f, /[ \t]+/); out = ""; for (i = 3; i <= n; i++) out = out " " f[i]; print ndev out; exit } }
        inside && /^\+/ && !body { hdr = hdr " " substr($0, 2); next }
        inside && tolower($1) ~ /^\.ends/ { flush() }
        inside && NF && $1 !~ /^\*/ && $1 !~ /^\+/ { body = 1; ndev++ }
        tolower($1) == ".subckt" && $2 == t { inside = 1; hdr = $0; ndev = 0; body = 0 }
        END { flush() }' "$1"
}
xinfo=$(subckt_info "$spice"); cinfo=$(subckt_info "$cdl")
[ -n "$xinfo" ] || { echo "FAIL lvs $cell extracted netlist has no subckt $top ($(elapsed)) $spice"; exit 2; }
xports=$(tr ' ' '\n' <<<"${xinfo#* }" | sed '/^$/d' | sort | tr '\n' ' ')
cports=$(tr ' ' '\n' <<<"${cinfo#* }" | sed '/^$/d' | sort | tr '\n' ' ')

if [ "${xinfo%% *}" = 0 ] && [ "${cinfo%% *}" = 0 ]; then
    # netgen does not compare circuits without elements ("Not checked"): compare the port sets
    echo "lvs.sh: no devices in either netlist; ports layout {$xports} cdl {$cports}" >>"$report"
    if [ "$xports" = "$cports" ]; then
        echo "PASS lvs $cell no devices, port sets equal ($(elapsed)) $report"; exit 0
    fi
    echo "FAIL lvs $cell no devices, port sets differ: layout {$xports} cdl {$cports} ($(elapsed)) $report"; exit 1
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
# the port sets must be equal (netgen may otherwise pair a CDL port with a floating pin)
[ "$xports" = "$cports" ] || why="$why; port sets differ: layout {$xports} cdl {$cports}"

if [ -z "$why" ]; then
    echo "PASS lvs $cell ($(elapsed)) $report"
    exit 0
fi
echo "FAIL lvs $cell ${why#; } ($(elapsed)) $report"
exit 1
