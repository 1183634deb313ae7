#!/usr/bin/env bash
# Netlist xschem leaf schematics to SPICE subcircuits (build/netlists/LEAF.spice), in batch mode.
# xschem 3.4.7 leaves a top schematic's parameters off its .subckt line: where the leaf has a symbol whose
# template names parameters (bank_cell: ns nr nf), they are added to that line here, with their defaults.
# usage: tools/netlist.sh OUTDIR LEAF.sch...
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$1; shift
mkdir -p "$out"
export HOME=${HOME:-/tmp}
mkdir -p "$HOME/.xschem"
for sch in "$@"; do
  leaf=$(basename "$sch" .sch)
  rm -f "$out/$leaf.spice"
  xschem -n -s -q -x --rcfile "$root/xschemrc" --tcl 'set undo_type memory' -o "$out" "$sch" >"$out/$leaf.xschem.log" 2>&1 || true
  if [ ! -s "$out/$leaf.spice" ] || ! grep -q "^\.ends" "$out/$leaf.spice"; then
    echo "netlist: xschem wrote no complete netlist for $sch (see $out/$leaf.xschem.log)" >&2; exit 1
  fi
  if grep -qE '(^| )net[0-9]+( |$)' "$out/$leaf.spice"; then
    echo "netlist: $sch has an unlabelled net (a pin without a label):" >&2
    grep -nE '(^| )net[0-9]+( |$)' "$out/$leaf.spice" >&2; exit 1
  fi
  sym="${sch%.sch}.sym"
  if [ -f "$sym" ]; then
    params=$(python3 - "$sym" <<'PY'
import re, sys
t = open(sys.argv[1]).read()
m = re.search(r'template="([^"]*)"', t)
print(" ".join(kv for kv in (m.group(1).split() if m else []) if not kv.startswith("name=")))
PY
)
    if [ -n "$params" ]; then sed -i "s/^\(\.subckt $leaf .*\)$/\1 $params/" "$out/$leaf.spice"; fi
  fi
done
