#!/usr/bin/env bash
# Netlist the xschem leaf cells
set -euo pipefail
cd "$(dirname "$0")/.."

# Check the tools and the kit
command -v xschem >/dev/null || { echo "netlist: xschem not found" >&2; exit 1; }
: "${PDK_ROOT:?netlist: PDK_ROOT is not set}"
export PDK=ihp-sg13g2
rc="$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc"
[ -f "$rc" ] || { echo "netlist: $rc not found" >&2; exit 1; }

# Find the project's own symbols (core places outstage and bias)
export XSCHEM_USER_LIBRARY_PATH="$PWD/cells"

# Make output and xschem folders
mkdir -p build/netlist "${HOME:-/tmp}/.xschem"

# Take the cells named, or every cell
cells=("$@")
[ ${#cells[@]} -gt 0 ] || cells=($(ls cells/*.sch | xargs -n1 basename | sed 's/\.sch$//'))

for c in "${cells[@]}"; do
  out="build/netlist/$c.spice"
  rm -f "$out"

  # Judge each netlist by its .subckt line, not by xschem's exit status.
  xschem --rcfile "$rc" -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$PWD/build/netlist" -N "$c.spice" "cells/$c.sch" >"build/netlist/$c.log" 2>&1 || true
  if ! grep -q "^\.subckt $c " "$out" 2>/dev/null; then
    echo "netlist: no .subckt $c in $out (see build/netlist/$c.log)" >&2; exit 1
  fi
  echo "netlist: $out"
done
