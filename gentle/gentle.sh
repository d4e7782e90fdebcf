#!/bin/sh
# usage: gentle/gentle.sh NETLIST RUNDIR [-out DIR] [-kind logic|tap|fill] [-sites N] [-rules FILE] [-trials N] [-order FILE]
set -eu
[ $# -ge 2 ] || { echo "usage: gentle/gentle.sh NETLIST RUNDIR [options]" >&2; exit 2; }
netlist=$(realpath "$1")
run=$2
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
[ -f "$rc" ] || { echo "gentle: no magicrc at $rc" >&2; exit 1; }
command -v magic >/dev/null || { echo "gentle: magic is not on PATH" >&2; exit 1; }

# output paths are made absolute before Magic runs in the run folder
args=""
while [ $# -gt 0 ]; do
    case $1 in
        -out|-rules|-order) value=$(realpath -m "$2") ;;
        *) value=$2 ;;
    esac
    args="$args $1 {$value}"
    shift 2
done

rm -rf "$run"
mkdir -p "$run"
cat > "$run/drive.tcl" <<TCL
set gentle_args [list {$netlist} $args]
source {$root/gentle/gentle.tcl}
TCL
cd "$run"
magic -dnull -noconsole -rcfile "$rc" drive.tcl > magic.log 2>&1 </dev/null || status=$?
status=${status:-0}
if [ "$status" -ne 0 ] || ! grep -q '^gentle: ' magic.log; then
    grep -v '^\(Sourcing\|Loading\|Input style\|Processing\|Using\|Root cell\|Scaled\|Magic\|Reading\|Starting\|Copyright\)' magic.log | tail -20 >&2
    echo "gentle: $netlist failed (log in $run/magic.log)" >&2
    exit 1
fi
grep '^gentle: ' magic.log
