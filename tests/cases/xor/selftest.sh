#!/bin/sh
# Self-test of checks/kit_xor.py: kit copies must be found (non-zero exit, EQUAL naming
# the kit cell), unrelated geometry must pass, bad input must be refused.
# Usage: tests/cases/xor/selftest.sh   (from anywhere; needs klayout, tclsh, $PDK_ROOT)
set -u
ROOT=$(cd "$(dirname "$0")/../../.." && pwd)
OUT=$ROOT/build/xor_selftest
KIT=${PDK_ROOT:?PDK_ROOT not set}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
command -v klayout >/dev/null 2>&1 || { echo "FAIL xor-selftest: klayout not found"; exit 2; }
[ -f "$KIT" ] || { echo "FAIL xor-selftest: kit gds missing: $KIT"; exit 2; }
rm -rf "$OUT"; mkdir -p "$OUT"
klayout -b -r "$ROOT/tests/cases/xor/build_cases.py" -rd out="$OUT" -rd kit="$KIT" >"$OUT/build.log" 2>&1 \
  || { echo "FAIL xor-selftest build (see $OUT/build.log)"; exit 1; }

fail=0
run() { # case expect_rc expect_pattern
  c=$1; want=$2; pat=$3
  klayout -b -r "$ROOT/checks/kit_xor.py" -rd gds="$OUT/$c.gds" -rd top="$c" \
    -rd report="$OUT/$c.rpt" >"$OUT/$c.log" 2>&1
  rc=$?
  if [ "$rc" -eq "$want" ] && grep -q -- "$pat" "$OUT/$c.log"; then
    echo "PASS xor-selftest $c"
  else
    echo "FAIL xor-selftest $c (exit $rc, wanted $want and '$pat'; see $OUT/$c.log)"; fail=1
  fi
}
run copy_bot_fa_1       1 "EQUAL to kit cell sky130_fd_sc_hd__fa_1 at bottom half"
run copy_top_inv_1_odd  1 "EQUAL to kit cell sky130_fd_sc_hd__inv_1 at top half, R0, offset (1.235, 0.000)"
run copy_bot_my_a21oi_1 1 "EQUAL to kit cell sky130_fd_sc_hd__a21oi_1 at bottom half, MY, offset (2.005, 0.000)"
run copy_bot_mx_fa_1    1 "EQUAL to kit cell sky130_fd_sc_hd__fa_1 at bottom half, MX, offset (0.115, 0.000)"
run copy_top_tapvpwrvgnd_1 1 "EQUAL to kit cell sky130_fd_sc_hd__tapvpwrvgnd_1 at top half, R0, offset (4.600, 0.000)"
run random_pass         0 "kit_xor random_pass: .* kit cells compared, .* skipped, 0 equal"

# bad input: missing gds, unknown top cell -> error, exit 2, no report written
klayout -b -r "$ROOT/checks/kit_xor.py" -rd gds="$OUT/nonexistent.gds" -rd top=x -rd report="$OUT/bad1.rpt" >"$OUT/bad1.log" 2>&1
rc=$?
if [ $rc -eq 2 ] && [ ! -e "$OUT/bad1.rpt" ] && grep -q "error: gds file not found" "$OUT/bad1.log"; then
  echo "PASS xor-selftest bad_gds"; else echo "FAIL xor-selftest bad_gds (exit $rc; see $OUT/bad1.log)"; fail=1; fi
klayout -b -r "$ROOT/checks/kit_xor.py" -rd gds="$OUT/random_pass.gds" -rd top=no_such_cell -rd report="$OUT/bad2.rpt" >"$OUT/bad2.log" 2>&1
rc=$?
if [ $rc -eq 2 ] && [ ! -e "$OUT/bad2.rpt" ] && grep -q "error: top cell 'no_such_cell'" "$OUT/bad2.log"; then
  echo "PASS xor-selftest bad_top"; else echo "FAIL xor-selftest bad_top (exit $rc; see $OUT/bad2.log)"; fail=1; fi
exit $fail
