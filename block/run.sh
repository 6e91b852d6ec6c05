#!/usr/bin/env bash
# block/run.sh tallrow|kit|all -- the proof block (issue 6) from RTL to signed-off GDS.
#
#   bash block/run.sh all        both flavors, then reports/block.md   (make block)
#   bash block/run.sh tallrow    one flavor (kit: the same RTL on the kit's cells only)
#   bash block/run.sh quick      seconds: pin access of our cells, the RTL test in both flavors,
#                                and the test's self-check (a scan chain miswired in a copy of the
#                                RTL must fail)   (for make test; no place and route)
#
# Environment: TALLROW_LIB (default lib/sky130_tallrow__tt_025C_1v80.lib), NUM_CORES (default 2),
#   BLOCK_UTIL (target utilisation of the synthesised area, default 0.45), BLOCK_WORK (default
#   build/block), TR_EXCLUDE (cells to treat as not landed, development only), FLOW_HOME, PDK_ROOT.
# One line per step:  PASS|FAIL|SKIP <step> <flavor> (<t>s) <detail>   logs: $BLOCK_WORK/<flavor>/logs/
# Steps: cellmap, sim-rtl, synth, flow (floorplan .. GDS), metrics, sim-routed, png,
#   drc-magic, drc-klayout, lvs (both flavors: the kit flavor shows the checks can pass),
#   pin-access, cell-use (our flavor).  Exit 0 when nothing failed.
set -u -o pipefail
repo=$(cd "$(dirname "$0")/.." && pwd)
W=$(readlink -m "${BLOCK_WORK:-$repo/build/block}")
NUM_CORES=${NUM_CORES:-2}
UTIL=${BLOCK_UTIL:-0.45}
TALLROW_LIB=$(readlink -m "${TALLROW_LIB:-$repo/lib/sky130_tallrow__tt_025C_1v80.lib}")
export TR_EXCLUDE=${TR_EXCLUDE:-}
export TR_EXCLUDE_USER=$TR_EXCLUDE   # as given (report.tcl); pin-access adds to TR_EXCLUDE
what=${1:-}
die() { echo "FAIL block bad input: $*"; exit 2; }
case "$what" in tallrow|kit|all|quick) ;; *) die "usage: block/run.sh tallrow|kit|all|quick";; esac
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME (ORFS flow directory) not set or has no Makefile"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || die "PDK_ROOT/sky130A not found"
for t in yosys openroad magic netgen klayout iverilog vvp tclsh make; do command -v $t >/dev/null || die "$t not on PATH"; done
[[ $NUM_CORES =~ ^[1-9][0-9]*$ ]] || die "NUM_CORES=$NUM_CORES is not a positive integer"
KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
HDLIB=$FLOW_HOME/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
nfail=0

# step <flavor> <name> <command...>: run, log, print one line, record in status.txt
step() {
    local fl=$1 name=$2; shift 2
    local log=$W/$fl/logs/$name.log t0=$(date +%s%N)
    "$@" >"$log" 2>&1; local rc=$?
    local dt; dt=$(awk -v a="$t0" -v b="$(date +%s%N)" 'BEGIN{printf "%.1f", (b-a)/1e9}')
    local detail; detail=$(grep -E '^\s*(PASS|FAIL)\b' "$log" | tail -1 | sed -E 's/^\s*(PASS|FAIL) //')
    local res=PASS; [ $rc -eq 0 ] || { res=FAIL; nfail=$((nfail+1)); }
    [ -n "$detail" ] || detail=$([ $rc -eq 0 ] && echo ok || echo "exit $rc: $(grep -m1 -iE 'error|fail' "$log" | cut -c1-200)")
    echo "$res $name $fl (${dt}s) $detail"
    [ $rc -eq 0 ] || echo "    log: $log"
    printf '%s\t%s\t%s\t%s\n' "$name" "$res" "$dt" "$detail" >>"$W/$fl/status.txt"
    return $rc
}
skip() { echo "SKIP $2 $1 (after an earlier failure)"; printf '%s\tSKIP\t0\tafter an earlier failure\n' "$2" >>"$W/$1/status.txt"; }

orfs() {  # orfs <flavor> <make args...>: ORFS in a clean make environment
    local fl=$1; shift
    env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS TMPDIR=/tmp \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$repo/block/config.mk" FLAVOR="$fl" \
        WORK_HOME="$W" NUM_CORES="$NUM_CORES" TALLROW_LIB="$TALLROW_LIB" "$@"
}

sim() {   # sim <flavor> <dut netlist> <name>: Icarus, tb_acc8 against the behavioural reference
    local fl=$1 dut=$2 name=$3
    iverilog -g2012 -grelative-include -DFUNCTIONAL -DUNIT_DELAY=#1 -I"$W/$fl" -o "$W/$fl/$name.vvp" \
        "$repo/block/signoff/tb_acc8.v" "$dut" "$repo/block/rtl/acc8_ref.v" \
        "$KIT/verilog/primitives.v" "$KIT/verilog/sky130_fd_sc_hd.v" "$repo"/cells/*/sky130_tallrow__*.v || return 2
    vvp -n "$W/$fl/$name.vvp" | tee "$W/$fl/$name.out"
    grep -q '^PASS tb_acc8' "$W/$fl/$name.out"
}

core_area() {  # core_area <flavor>: CORE_AREA / DIE_AREA for the target utilisation
    tclsh "$repo/block/core_area.tcl" "$W/reports/sky130hd/acc8/$1/synth_stat.txt" "$UTIL" >"$W/$1/area.txt" || return 1
    cat "$W/$1/area.txt"; echo "PASS core-area $(tr '\n' ' ' <"$W/$1/area.txt")"
}

flow() {
    local fl=$1
    local core die
    core=$(sed -n 's/^CORE_AREA=//p' "$W/$fl/area.txt"); die=$(sed -n 's/^DIE_AREA=//p' "$W/$fl/area.txt")
    orfs "$fl" CORE_AREA="$core" DIE_AREA="$die" || return 1
    local R=$W/results/sky130hd/acc8/$fl
    for f in 6_final.gds 6_final.odb 6_final.def 6_final.v 6_final.spef; do [ -s "$R/$f" ] || { echo "FAIL flow: no $R/$f"; return 1; }; done
    # routing must be clean and every instance placed legally
    local drv; drv=$(grep -h 'Number of violations' "$W/logs/sky130hd/acc8/$fl/5_2_route.log" | tail -1 | sed -nE 's/.*= *([0-9]+)\.?$/\1/p')
    [ "${drv:-x}" = 0 ] || { echo "FAIL flow: detailed route ends with ${drv:-?} violations ($W/logs/sky130hd/acc8/$fl/5_2_route.log)"; return 1; }
    echo "PASS flow routed, 0 route violations, GDS $R/6_final.gds"
}

metrics() {
    local fl=$1 R=$W/results/sky130hd/acc8/$1 libs=$HDLIB
    [ "$fl" = tallrow ] && libs="$libs $TALLROW_LIB"
    ODB=$R/6_final.odb SDC=$R/6_final.sdc SPEF=$R/6_final.spef LIBS="$libs" OUT=$W/$fl/metrics.txt \
        openroad -no_init -exit "$repo/block/signoff/metrics.tcl" || return 1
    [ -s "$W/$fl/metrics.txt" ] || return 1
    echo "PASS metrics $(awk '$1=="wns_setup"{printf "wns %.3f ns", $2*1e9}' "$W/$fl/metrics.txt")"
}

drc_klayout() {
    local fl=$1 R=$W/results/sky130hd/acc8/$1
    bash "$repo/checks/drc_klayout.sh" "$R/6_final.gds" acc8 "$W/$fl/drc/acc8.klayout.lyrdb"; local rc=$?
    if [ $rc -eq 1 ]; then
        klayout -b -rd gds="$R/6_final.gds" -rd top=acc8 -rd rdb="$W/$fl/drc/acc8.klayout.lyrdb" -r "$repo/block/signoff/drc_where.py"
        # repeat the verdict last (step reads the last PASS/FAIL line)
        grep -m1 '^FAIL' "$W/$fl/logs/drc-klayout.log"
    fi
    return $rc
}

one() {
    local fl=$1 R=$W/results/sky130hd/acc8/$1
    rm -rf "$W/$fl" "$W"/{logs,objects,reports,results}/sky130hd/acc8/"$fl"
    mkdir -p "$W/$fl/logs" "$W/$fl/drc"
    : >"$W/$fl/status.txt"
    if [ "$fl" = tallrow ]; then
        # pin access of our cells with devices (the router's view of the committed LEFs); a cell
        # with a pin the router cannot reach would stop the flow, so it is treated as not landed
        # (its stand-in is used, the step stays FAIL and cell-use names it)
        step "$fl" pin-access env CELLS="$(tclsh "$repo/tech/cells.tcl" -withdevices)" LIBDIR="$repo/lib/lef" \
            PA_LOG="$W/$fl/logs/pin-access.drt.log" openroad -no_init -exit "$repo/block/signoff/pin_access.tcl"
        local noacc
        noacc=$(sed -nE 's/^FAIL pin-access ([A-Za-z0-9_]+) pin ([A-Za-z0-9_]+) .*/\1 \2/p' "$W/$fl/logs/pin-access.log" |
                awk '{p[$1]=p[$1] (p[$1]?",":"") $2} END{for (c in p) print c, "no pin access (" p[c] ")"}' | sort)
        printf '%s\n' "$noacc" | sed '/^$/d' >"$W/$fl/excluded.txt"
        if [ -n "$noacc" ]; then
            export TR_EXCLUDE="$TR_EXCLUDE $(cut -d' ' -f1 "$W/$fl/excluded.txt" | tr '\n' ' ')"
            echo "NOTE pin-access $fl: treated as not landed (stand-ins used): $(tr '\n' ';' <"$W/$fl/excluded.txt")"
        fi
        [ -s "$TALLROW_LIB" ] || { step "$fl" liberty bash -c "echo 'FAIL liberty: $TALLROW_LIB not found (set TALLROW_LIB)'; exit 2"; return; }
        step "$fl" cellmap tclsh "$repo/block/cellmap.tcl" -flavor tallrow -lib "$TALLROW_LIB" \
            -vh "$W/$fl/cellmap.vh" -standins "$W/$fl/standins.txt" || return
        # the GDS of every cell the flow will merge (make layout builds them)
        local c missing=""
        for c in $(tclsh "$repo/block/cellmap.tcl" -flavor tallrow -lib "$TALLROW_LIB" -available); do
            [ -s "$repo/build/cells/$c/sky130_tallrow__$c.gds" ] || missing="$missing $c"
        done
        [ -z "$missing" ] || { step "$fl" cell-gds bash -c "echo 'FAIL cell-gds no GDS for:$missing (run make layout)'; exit 2"; return; }
    else
        step "$fl" cellmap tclsh "$repo/block/cellmap.tcl" -flavor kit -vh "$W/$fl/cellmap.vh" -standins "$W/$fl/standins.txt" || return
    fi
    [ "$fl" = tallrow ] && echo "$TALLROW_LIB" >"$W/$fl/liberty.txt"
    step "$fl" sim-rtl sim "$fl" "$repo/block/rtl/acc8.v" sim_rtl || true
    step "$fl" synth orfs "$fl" synth || { for s in flow metrics sim-routed png drc-magic drc-klayout lvs; do skip "$fl" $s; done; return; }
    step "$fl" core-area core_area "$fl" || return
    step "$fl" flow flow "$fl" || { for s in metrics sim-routed png drc-magic drc-klayout lvs; do skip "$fl" $s; done; return; }
    step "$fl" metrics metrics "$fl"
    step "$fl" sim-routed sim "$fl" "$R/6_final.v" sim_routed
    step "$fl" png klayout -zz -rd gds="$R/6_final.gds" -rd lyp="$FLOW_HOME/platforms/sky130hd/sky130hd.lyp" \
        -rd out="$W/$fl/acc8.png" -rd top=acc8 -r "$repo/block/signoff/png.py"
    step "$fl" drc-magic env LAYOUT="$R/6_final.gds" TOP=acc8 $MAGIC "$repo/checks/drc_magic.tcl" </dev/null
    step "$fl" drc-klayout drc_klayout "$fl"
    step "$fl" lvs bash "$repo/block/signoff/lvs.sh" "$R/6_final.odb" "$R/6_final.gds" "$W/$fl/lvs"
    if [ "$fl" = tallrow ]; then
        step "$fl" cell-use tclsh "$repo/block/signoff/cells_used.tcl" "$R/6_final.def" "$W/$fl/standins.txt" "$W/$fl/excluded.txt"
    fi
}

quick() {
    local fl
    rm -rf "$W/quick"; mkdir -p "$W/quick/logs"; : >"$W/quick/status.txt"
    step quick pin-access env CELLS="$(tclsh "$repo/tech/cells.tcl" -withdevices)" LIBDIR="$repo/lib/lef" \
        PA_LOG="$W/quick/logs/pin-access.drt.log" openroad -no_init -exit "$repo/block/signoff/pin_access.tcl"
    for fl in kit tallrow; do
        mkdir -p "$W/quick/$fl"
        if [ $fl = tallrow ] && [ ! -s "$TALLROW_LIB" ]; then
            echo "SKIP sim-rtl tallrow (no Liberty $TALLROW_LIB)"; continue
        fi
        step quick cellmap-$fl tclsh "$repo/block/cellmap.tcl" -flavor $fl -lib "$TALLROW_LIB" -vh "$W/quick/$fl/cellmap.vh" || continue
        mkdir -p "$W/quick-$fl"; cp "$W/quick/$fl/cellmap.vh" "$W/quick-$fl/"
        step quick sim-rtl-$fl sim "quick-$fl" "$repo/block/rtl/acc8.v" sim_rtl
    done
    # self-check: acc[3]'s scan input taken from acc[1] instead of acc[2] must make the test fail
    sed 's/\.SCD(acc\[2\]), \.SCE(scan_en), \.Q(acc\[3\])/.SCD(acc[1]), .SCE(scan_en), .Q(acc[3])/' \
        "$repo/block/rtl/acc8.v" >"$W/quick/acc8_damaged.v"
    if cmp -s "$repo/block/rtl/acc8.v" "$W/quick/acc8_damaged.v"; then
        step quick sim-selfcheck bash -c "echo 'FAIL sim-selfcheck the damage did not apply (block/rtl/acc8.v changed?)'; exit 2"
    else
        step quick sim-selfcheck bash -c "$(declare -f sim); KIT=$KIT repo=$repo W=$W; \
            if sim quick-kit $W/quick/acc8_damaged.v sim_damaged; then echo 'FAIL sim-selfcheck miswired scan chain not caught'; exit 1; \
            else echo 'PASS sim-selfcheck miswired scan chain caught'; fi"
    fi
}

# the whole of the main part is read before it runs (an edit of this file mid-run cannot derail it)
main() {
    mkdir -p "$W"
    if [ "$what" = quick ]; then
        mkdir -p "$W/quick/logs"; quick
    elif [ "$what" = all ]; then
        t0=$(date +%s)
        for fl in tallrow kit; do mkdir -p "$W/$fl/logs"; one $fl; done
        echo "block: total $(( $(date +%s) - t0 ))s"
        tclsh "$repo/block/report.tcl" "$W" "$(( $(date +%s) - t0 ))" "$NUM_CORES" || nfail=$((nfail+1))
        # the figures, as the report has them
        sed -n '/^## Comparison/,/^Power:/p' "$repo/reports/block.md" | sed '/^$/d'
        [ -s "$W/tallrow/excluded.txt" ] && sed 's/^/kept out of the tallrow block: /' "$W/tallrow/excluded.txt"
    else
        one "$what"
    fi
    echo "block: $nfail failed"
    [ $nfail -eq 0 ]
}
main; exit $?
