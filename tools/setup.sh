#!/usr/bin/env bash
# Setup for a fresh machine: check that the tools the library uses are where the
# machine keeps them, and install what is missing from Debian packages by name.
# Prints one line; exits non-zero naming what is missing.
set -u
# Debian packages the project itself needs: tcl (tclsh), gnuplot-nox (plots)
need_deb=()
command -v tclsh >/dev/null 2>&1 || need_deb+=(tcl)
command -v gnuplot >/dev/null 2>&1 || need_deb+=(gnuplot-nox)   # sizing plots
if [ ${#need_deb[@]} -gt 0 ]; then
  echo "setup: installing Debian packages: ${need_deb[*]}"
  (apt-get update -qq && apt-get install -y -qq "${need_deb[@]}") >/dev/null 2>&1 || { echo "FAIL setup: apt-get install ${need_deb[*]} failed"; exit 1; }
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A" ]; then
  echo "FAIL setup: PDK_ROOT does not hold sky130A (set PDK_ROOT, e.g. /opt/pdk)"; exit 1
fi
for f in libs.tech/magic/sky130A.magicrc libs.tech/klayout/drc/sky130A_mr.drc libs.tech/netgen/sky130A_setup.tcl \
         libs.tech/combined/sky130.lib.spice libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds; do
  [ -e "$PDK_ROOT/sky130A/$f" ] || { echo "FAIL setup: kit file $PDK_ROOT/sky130A/$f missing"; exit 1; }
done
missing=()
for t in magic netgen klayout ngspice iverilog vvp yosys tclsh python3; do
  command -v $t >/dev/null 2>&1 || missing+=($t)
done
if [ ${#missing[@]} -gt 0 ]; then echo "FAIL setup: tools not on PATH: ${missing[*]}"; exit 1; fi
mkdir -p build
echo "setup: ok (magic $(magic --version 2>/dev/null | head -1), ngspice, netgen, klayout, iverilog, kit at $PDK_ROOT/sky130A)"
