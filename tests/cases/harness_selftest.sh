#!/usr/bin/env bash
# tests/cases/harness_selftest.sh -- proves the DRC/LVS/array checks can fail.
# Builds small deliberately broken inputs (tests/cases/drc/*.tcl, tests/cases/lvs/*) under
# build/selftest/ and runs checks/drc_magic.tcl, checks/drc_klayout.sh, checks/arrays.tcl and
# checks/lvs.sh on them.  Each case prints
#   PASS harness-selftest <case>          the check reacted as it must (damage caught, clean passed)
#   FAIL harness-selftest <case> <why>    with the log to look at
# and the run ends with "N passed, M failed"; exit 0 only if every case passed.
set -u
repo=$(cd "$(dirname "$0")/../.." && pwd)
cd "$repo" || exit 2
[ -n "${PDK_ROOT:-}" ] || { echo "FAIL harness-selftest setup: PDK_ROOT not set"; exit 2; }
for t in magic netgen klayout python3; do
    command -v $t >/dev/null || { echo "FAIL harness-selftest setup: $t not on PATH"; exit 2; }
done
RC=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
ST=$repo/build/selftest
rm -rf "$ST" && mkdir -p "$ST/logs"
npass=0; nfail=0
t0=$(date +%s)

magic_run() { magic -dnull -noconsole -rcfile "$RC" "$@" </dev/null; }
ok()   { echo "PASS harness-selftest $1"; npass=$((npass+1)); }
bad()  { echo "FAIL harness-selftest $1 $2"; nfail=$((nfail+1)); }

# run <log> <cmd...>: output to log, sets $rc and $outp
run() { local log=$1; shift; "$@" >"$log" 2>&1; rc=$?; outp=$(cat "$log"); }

# expect <case> <log> <want rc> [regex that must appear in the log]
expect() {
    local c=$1 log=$2 want=$3 re=${4:-}
    if [ "$rc" != "$want" ]; then bad "$c" "exit $rc, wanted $want: $(grep -m1 -E '^(PASS|FAIL)' "$log") ($log)"; return 1; fi
    if [ -n "$re" ] && ! grep -qE -- "$re" "$log"; then bad "$c" "no '$re' in the output ($log)"; return 1; fi
    return 0
}

paint() { # paint <case script> <outdir> <cellname>
    OUT=$2 NAME=$3 magic_run "$repo/tests/cases/drc/$1.tcl" >"$ST/logs/paint_$3.log" 2>&1
    grep -q '^CASE OK' "$ST/logs/paint_$3.log" || { echo "FAIL harness-selftest setup: painting $1 ($ST/logs/paint_$3.log)"; exit 2; }
}
mdrc() { LAYOUT=$1 magic_run "$repo/checks/drc_magic.tcl"; }

# ---------------- DRC: single layouts --------------------------------------------------------
D=$ST/drc
for c in clean li_spacing poly_width m1_floating; do paint $c "$D" $c; done

c=drc_clean   # positive control: both tools must pass it
run "$ST/logs/$c.magic.log" mdrc "$D/clean.mag"
if expect $c "$ST/logs/$c.magic.log" 0 '^PASS drc-magic clean 0 errors'; then
    run "$ST/logs/$c.klayout.log" checks/drc_klayout.sh "$D/clean.gds" clean "$D/clean.lyrdb"
    expect $c "$ST/logs/$c.klayout.log" 0 '^PASS drc-klayout clean 0 errors' && ok $c
fi

for pair in "li_spacing li\\.3" "poly_width poly\\.1a"; do
    set -- $pair; name=$1; rule=$2
    c=drc_magic_$name
    run "$ST/logs/$c.log" mdrc "$D/$name.mag"
    expect $c "$ST/logs/$c.log" 1 "^  [0-9]+ x .*\($rule\)" && ok $c
    c=drc_klayout_$name
    run "$ST/logs/$c.log" checks/drc_klayout.sh "$D/$name.gds" $name "$D/$name.lyrdb"
    expect $c "$ST/logs/$c.log" 1 "^  [0-9]+ x $rule:" && ok $c
done

c=drc_klayout_m1_floating
run "$ST/logs/$c.log" checks/drc_klayout.sh "$D/m1_floating.gds" m1_floating "$D/m1_floating.lyrdb"
expect $c "$ST/logs/$c.log" 1 '^  [0-9]+ x m1\.x:' && ok $c

# ---------------- DRC: bad input ------------------------------------------------------------
c=drc_magic_missing_layout
run "$ST/logs/$c.log" env LAYOUT="$D/no_such.mag" magic -dnull -noconsole -rcfile "$RC" checks/drc_magic.tcl
expect $c "$ST/logs/$c.log" 2 '^FAIL drc-magic .*not found' && ok $c
c=drc_magic_missing_subcell
cat >"$D/uses_missing.mag" <<'MAG'
magic
tech sky130A
timestamp 0
use no_such_subcell  no_such_subcell_0 /no/such/dir
transform 1 0 0 0 1 0
box 0 0 100 100
<< end >>
MAG
run "$ST/logs/$c.log" env LAYOUT="$D/uses_missing.mag" magic -dnull -noconsole -rcfile "$RC" checks/drc_magic.tcl
expect $c "$ST/logs/$c.log" 2 '^FAIL drc-magic .*no_such_subcell.*could not be read' && ok $c
c=drc_klayout_wrong_top
run "$ST/logs/$c.log" checks/drc_klayout.sh "$D/clean.gds" no_such_cell "$D/wrong_top.lyrdb"
expect $c "$ST/logs/$c.log" 2 '^FAIL drc-klayout no_such_cell bad input' && ok $c

# ---------------- arrays: damage only visible on abutment -----------------------------------
A=$ST/arr
paint cell_tap2h "$A/cells/tap2h" sky130_tallrow__tap2h
paint cell_edgeli "$A/cells/edgeli" sky130_tallrow__edgeli
c=arrays_abutment
run "$ST/logs/$c.alone.log" mdrc "$A/cells/edgeli/sky130_tallrow__edgeli.mag"
if expect $c "$ST/logs/$c.alone.log" 0 '^PASS drc-magic'; then
    run "$ST/logs/$c.arrays.log" env BUILD="$A" CELLS="tap2h edgeli" magic -dnull -noconsole -rcfile "$RC" checks/arrays.tcl
    if expect $c "$ST/logs/$c.arrays.log" 0 '^PASS arrays 2 cells'; then
        run "$ST/logs/$c.sandwich.log" mdrc "$A/arrays/sandwich_edgeli.mag"
        if expect $c "$ST/logs/$c.sandwich.log" 0 '^PASS drc-magic sandwich_edgeli'; then
            run "$ST/logs/$c.magic.log" mdrc "$A/arrays/abut_all.mag"
            if expect $c "$ST/logs/$c.magic.log" 1 '^  [0-9]+ x .*\(li\.3\)'; then
                run "$ST/logs/$c.klayout.log" checks/drc_klayout.sh "$A/arrays/abut_all.gds" abut_all "$A/abut_all.lyrdb"
                expect $c "$ST/logs/$c.klayout.log" 1 '^  [0-9]+ x li\.3:' && ok $c
            fi
        fi
    fi
fi

c=arrays_bad_input
rm -rf "$A/arrays"
run "$ST/logs/$c.log" env BUILD="$A" CELLS="tap2h no_such_cell" magic -dnull -noconsole -rcfile "$RC" checks/arrays.tcl
if expect $c "$ST/logs/$c.log" 1 '^FAIL arrays: cell no_such_cell'; then
    if [ -e "$A/arrays" ] || [ -e "$A/arrays.tmp" ]; then bad $c "left output behind in $A"; else ok $c; fi
fi

# ---------------- LVS ------------------------------------------------------------------------
L=$ST/lvs
lvs_case() { # lvs_case <case> <layout variant> <want rc> <regex>
    local c=$1
    OUT=$L/cells/$c NAME=sky130_tallrow__$c VARIANT=$2 magic_run tests/cases/lvs/inv_layout.tcl >"$ST/logs/paint_$c.log" 2>&1
    grep -q '^LAYOUT OK' "$ST/logs/paint_$c.log" || { bad $c "painting failed ($ST/logs/paint_$c.log)"; return; }
    run "$ST/logs/$c.log" env BUILD="$L" CELLSRC="$repo/tests/cases/lvs" checks/lvs.sh $c
    expect $c "$ST/logs/$c.log" "$3" "$4" && ok $c
}
lvs_case lvs_good              good    0 '^PASS lvs lvs_good'
lvs_case lvs_swapped_device    good    1 '^FAIL lvs lvs_swapped_device'
lvs_case lvs_wrong_w           good    1 '^FAIL lvs lvs_wrong_w .*property errors'
lvs_case lvs_pin_name          good    1 '^FAIL lvs lvs_pin_name .*port sets differ'
lvs_case lvs_swapped_terminals good    1 '^FAIL lvs lvs_swapped_terminals'
lvs_case lvs_short             short   1 '^FAIL lvs lvs_short'
lvs_case lvs_missing_label     nolabel 1 '^FAIL lvs lvs_missing_label .*port sets differ'
lvs_case lvs_m_device          good    2 '^FAIL lvs lvs_m_device bad input: .*M devices'

c=lvs_missing_cdl
run "$ST/logs/$c.log" env BUILD="$L" CELLSRC="$repo/tests/cases/lvs" checks/lvs.sh no_such_cell
expect $c "$ST/logs/$c.log" 2 '^FAIL lvs no_such_cell bad input' && ok $c

echo "harness-selftest: $(( $(date +%s) - t0 ))s, logs in $ST/logs"
echo "$npass passed, $nfail failed"
[ $nfail -eq 0 ]
