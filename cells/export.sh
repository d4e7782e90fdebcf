#!/usr/bin/env bash
set -u

prog=${0##*/}
die() { echo "$prog: $*" >&2; exit 1; }

[ $# -eq 2 ] || die "usage: $prog NAME|SCHEMATIC.sch OUTDIR"
name=$1
outdir=$2
here=$(cd "$(dirname "$0")" && pwd) || die "cannot find the cells folder"

# a bare name is a cell of this folder, and a path to a .sch may lie anywhere
case $name in
    *.sch)
        [ -f "$name" ] || die "no schematic $name"
        folder=$(cd "$(dirname "$name")" && pwd) || die "cannot enter the folder of $name"
        sch=$folder/$(basename "$name")
        name=$(basename "$name" .sch)
        ;;
    ''|*/*)
        die "NAME must be a bare cell name such as gentle_inv_1 or a path to a .sch file, not '$name'"
        ;;
    *)
        sch=$here/$name.sch
        [ -f "$sch" ] || die "no schematic $sch"
        ;;
esac
case $here in
    *:*|*[{}]*) die "the cells folder $here holds ':', '{' or '}', which xschem's library path cannot take" ;;
esac

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# the kit's xschemrc takes its own folder from PDK, which a shell set up for
# another kit may hold
export PDK=ihp-sg13g2
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rc" ] || die "kit xschemrc not found: $rc (is PDK_ROOT right?)"

xschem=${XSCHEM:-xschem}
command -v "$xschem" >/dev/null 2>&1 || die "xschem not found (looked for '$xschem')"

mkdir -p "$outdir" || die "cannot create $outdir"
outdir=$(cd "$outdir" && pwd) || die "cannot enter $outdir"
out=$outdir/$name.spice
rm -f "$out"

# create ~/.xschem first, because xschem exits 1 on some exports without it
# (an empty HOME)
: "${HOME:?HOME is not set}"
mkdir -p "$HOME/.xschem" || die "cannot create $HOME/.xschem"

log=$(mktemp "${TMPDIR:-/tmp}/gentle-export.XXXXXX") || die "mktemp failed"
trap 'rm -f "$log"' EXIT

# use a memory undo buffer, because the default disk buffer makes runs that
# start together collide
#
# write the LVS form with plain M cards, and prefix them with X only in a
# simulation deck (sed 's/^M/XM/'), because the kit's ngspice models define
# sg13_lv_nmos and sg13_lv_pmos as subcircuits
#
# append the cells folder to the library path after the kit's xschemrc has set
# it, so that a schematic in any folder can place the symbols of cells/
"$xschem" -n -s -q -x -r \
    --rcfile "$rc" \
    --tcl "set undo_type memory; set lvs_netlist 1; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH {:$here}" \
    -o "$outdir" -N "$name.spice" \
    "$sch" </dev/null >"$log" 2>&1
status=$?
if [ $status -ne 0 ]; then
    cat "$log" >&2
    die "xschem failed (exit $status) on $sch"
fi

# reject an incomplete netlist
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
