#!/usr/bin/env bash
# Write the SPICE netlist of an xschem cell of this folder as OUTDIR/CELL.spice,
# top level as `.subckt CELL <pins in the order of CELL.sym>` ... `.ends`.
#
# usage: netlist.sh CELL OUTDIR
#
# Command run (HOME is an empty temporary folder, so no user xschemrc or state is read):
#   mkdir -p $HOME/.xschem && xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc \
#     --tcl 'set undo_type memory; set top_is_subckt 1' \
#     -n -s -q -x -o OUTDIR -N CELL.spice designs/scia/xschem/CELL.sch
# top_is_subckt=1 makes xschem write the top level as a .subckt with the ports in the
# pin order of CELL.sym; lvs_netlist stays 0 so device lines keep the kit symbol's full
# format (L W nf ad as pd ps nrd nrs sa sb sd mult m).
set -euo pipefail

die() { echo "netlist.sh: $*" >&2; exit 1; }

[ $# -eq 2 ] || die "usage: netlist.sh CELL OUTDIR"
cell=$1
outdir=$2
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
sch="$here/$cell.sch"

command -v xschem >/dev/null 2>&1 || die "xschem not found on PATH (needed to netlist $cell.sch)"
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set (the sky130A xschemrc is read from \$PDK_ROOT/sky130A/libs.tech/xschem)"
rc="$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc"
[ -f "$rc" ] || die "sky130A xschemrc not found: $rc"
[ -f "$sch" ] || die "schematic not found: $sch"

mkdir -p "$outdir"
outdir=$(cd "$outdir" && pwd)
out="$outdir/$cell.spice"
rm -f "$out"

home=$(mktemp -d)
trap 'rm -rf "$home"' EXIT
mkdir -p "$home/.xschem"

HOME="$home" xschem --rcfile "$rc" \
  --tcl 'set undo_type memory; set top_is_subckt 1' \
  -n -s -q -x -o "$outdir" -N "$cell.spice" "$sch" >"$home/xschem.log" 2>&1 \
  || { cat "$home/xschem.log" >&2; die "xschem failed on $sch"; }

[ -s "$out" ] || { cat "$home/xschem.log" >&2; die "no netlist written: $out"; }
grep -qi "^\.subckt $cell " "$out" || die "no '.subckt $cell' line in $out"
# a symbol that was not found leaves only a comment in the netlist, whatever xschem's exit code
if grep -q "IS MISSING" "$out"; then grep "IS MISSING" "$out" >&2; die "a symbol of $cell.sch was not found"; fi
echo "$out"
