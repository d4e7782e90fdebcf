#!/usr/bin/env bash
# Export one GENTLE cell schematic to a SPICE subcircuit for LVS.
#
#   cells/export.sh NAME OUTDIR
#
# reads cells/NAME.sch (beside this script) and writes OUTDIR/NAME.spice:
#   .subckt NAME <ports in the schematic's sim_pinnumber order>
#   M<inst> d g s b sg13_lv_nmos|sg13_lv_pmos w=.. l=.. ng=.. m=..
#   .ends
# xschem's LVS mode (lvs_netlist=1) makes the top level a .subckt and uses
# the kit symbols' lvs_format (an M card, no X prefix); that is the netlist
# netgen compares against Magic's extraction and gentle::netlist::read reads.
# Note: the kit's ngspice models define sg13_lv_nmos/pmos as subcircuits, so
# a simulation deck that includes this file must call the devices as X
# instances (prefix each M card with X, e.g. sed 's/^M/XM/').
#
# Environment: PDK_ROOT (default /opt/pdk), XSCHEM (default: xschem on PATH).
set -u

prog=${0##*/}
die() { echo "$prog: $*" >&2; exit 1; }

[ $# -eq 2 ] || die "usage: $prog NAME OUTDIR"
name=$1
outdir=$2
case $name in
    ''|*/*|*.sch) die "NAME must be a bare cell name such as gentle_inv_1, not '$name'" ;;
esac

here=$(cd "$(dirname "$0")" && pwd) || die "cannot find the cells folder"
sch=$here/$name.sch
[ -f "$sch" ] || die "no schematic $sch"

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rc" ] || die "kit xschemrc not found: $rc (is PDK_ROOT right?)"

xschem=${XSCHEM:-xschem}
command -v "$xschem" >/dev/null 2>&1 || die "xschem not found (looked for '$xschem')"

mkdir -p "$outdir" || die "cannot create $outdir"
outdir=$(cd "$outdir" && pwd) || die "cannot enter $outdir"
out=$outdir/$name.spice
rm -f "$out"

# xschem exits 1 on some exports when ~/.xschem does not exist (empty HOME).
: "${HOME:?HOME is not set}"
mkdir -p "$HOME/.xschem" || die "cannot create $HOME/.xschem"

log=$(mktemp "${TMPDIR:-/tmp}/gentle-export.XXXXXX") || die "mktemp failed"
trap 'rm -f "$log"' EXIT

# undo_type memory: the default disk undo buffer makes runs that start
# together collide.  lvs_netlist 1: LVS netlist with the top level as .subckt.
"$xschem" -n -s -q -x -r \
    --rcfile "$rc" \
    --tcl 'set undo_type memory; set lvs_netlist 1; set top_is_subckt 1' \
    -o "$outdir" -N "$name.spice" \
    "$sch" </dev/null >"$log" 2>&1
status=$?
if [ $status -ne 0 ]; then
    cat "$log" >&2
    die "xschem failed (exit $status) on $sch"
fi
[ -s "$out" ] || { cat "$log" >&2; die "xschem wrote no netlist $out"; }
grep -qi "^\.subckt[[:space:]]\+$name\([[:space:]]\|\$\)" "$out" \
    || { rm -f "$out"; die "netlist of $name has no .subckt $name line"; }
grep -qi '^\.ends' "$out" \
    || { rm -f "$out"; die "netlist of $name has no .ends line"; }
if grep -q 'IS MISSING' "$out"; then
    grep 'IS MISSING' "$out" >&2
    rm -f "$out"
    die "netlist of $name lacks a symbol (see above)"
fi
exit 0
