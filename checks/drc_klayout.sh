#!/usr/bin/env bash
# checks/drc_klayout.sh <gds> <top> [report.lyrdb]
#
# Runs the kit's KLayout deck $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc on one
# GDS cell with every rule group that applies to a standard cell switched on:
#   feol=1 beol=1        front- and back-end rules
#   offgrid=1            0.005um grid and 45-degree angle checks
#   floating_met=1       every met1..met5 shape must touch a via/contact (m1.x .. m5.x)
#   (seal=0: no seal ring; sram_exclude left at its default, no SRAM areas in our cells)
# Threads: $DRC_THREADS, default 2 (the CI size).
# Report (made absolute, the deck needs that): 3rd argument, default build/drc/<top>.klayout.lyrdb
# (log beside it, .log)
# Prints   PASS drc-klayout <top> 0 errors (<t>s)
#     or   FAIL drc-klayout <top> N errors (<t>s) <report>  and one line per rule:
#          "  <count> x <rule>: <description>  e.g. <first marker>"
# Exit 0 on pass, 1 on DRC errors, 2 on bad input or a deck/tool failure.
set -u
t0=$(date +%s%N)
elapsed() { awk -v a="$t0" -v b="$(date +%s%N)" 'BEGIN{printf "%.1fs", (b-a)/1e9}'; }
top=${2:-?}
bad() { echo "FAIL drc-klayout $top bad input: $* ($(elapsed))"; exit 2; }

[ $# -ge 2 ] && [ $# -le 3 ] || bad "usage: checks/drc_klayout.sh <gds> <top> [report.lyrdb]"
gds=$1
[ -n "${PDK_ROOT:-}" ] || bad "PDK_ROOT not set"
deck=$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
[ -f "$deck" ] || bad "kit deck $deck not found"
command -v klayout >/dev/null || bad "klayout not on PATH"
command -v python3 >/dev/null || bad "python3 not on PATH (needed to read the report)"
[ -f "$gds" ] && [ -r "$gds" ] || bad "GDS $gds not found"
[ -s "$gds" ] || bad "GDS $gds is empty"
case "$gds" in *.gds|*.GDS|*.gds2|*.gds.gz) ;; *) bad "$gds is not a .gds file";; esac
[ -n "$top" ] || bad "empty top cell name"
gds=$(readlink -f "$gds")
repo=$(cd "$(dirname "$0")/.." && pwd)
report=${3:-$repo/build/drc/$top.klayout.lyrdb}
mkdir -p "$(dirname "$report")" || bad "cannot create the report directory for $report"
report=$(readlink -f "$(dirname "$report")")/$(basename "$report")
log=${report%.lyrdb}.log
thr=${DRC_THREADS:-2}
[[ $thr =~ ^[1-9][0-9]*$ ]] || bad "DRC_THREADS=$thr is not a positive integer"

rm -f "$report" "$log"
if ! klayout -b -r "$deck" -rd input="$gds" -rd top_cell="$top" -rd report="$report" \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr="$thr" >"$log" 2>&1; then
    if grep -q "Cell name $top not found" "$log"; then bad "cell $top not in $gds"; fi
    echo "FAIL drc-klayout $top deck run failed ($(elapsed)) see $log"; grep -m3 ERROR "$log" | sed 's/^/  /'; exit 2
fi
[ -s "$report" ] || { echo "FAIL drc-klayout $top no report written ($(elapsed)) see $log"; exit 2; }

python3 - "$report" "$top" "$(elapsed)" <<'PY'
import sys, collections, xml.etree.ElementTree as ET
report, top, el = sys.argv[1:4]
try:
    root = ET.parse(report).getroot()
except ET.ParseError as e:
    print(f"FAIL drc-klayout {top} unreadable report {report}: {e} ({el})"); sys.exit(2)
if (root.findtext('top-cell') or '').strip() != top:
    print(f"FAIL drc-klayout {top} report is for cell {root.findtext('top-cell')!r} ({el}) {report}"); sys.exit(2)
desc = {}
def walk(cats, prefix=''):
    for c in cats.findall('category'):
        name = prefix + c.findtext('name', '').strip("'")
        desc[name] = c.findtext('description', '')
        sub = c.find('categories')
        if sub is not None:
            walk(sub, name + '.')
walk(root.find('categories'))
if not desc:
    print(f"FAIL drc-klayout {top} report has no rule categories, deck did not run ({el}) {report}"); sys.exit(2)
count = collections.Counter(); example = {}
for it in root.find('items').findall('item'):
    cat = it.findtext('category', '').strip("'")
    count[cat] += 1
    if cat not in example:
        v = it.find('values')
        example[cat] = (v[0].text if v is not None and len(v) else '') or ''
n = sum(count.values())
if n == 0:
    print(f"PASS drc-klayout {top} 0 errors ({el})"); sys.exit(0)
print(f"FAIL drc-klayout {top} {n} errors ({el}) {report}")
for cat, k in count.most_common():
    print(f"  {k} x {cat}: {desc.get(cat, '?')}  e.g. {example[cat]}")
sys.exit(1)
PY
