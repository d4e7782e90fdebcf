#!/bin/sh
set -eu
usage="usage: gentle/gentle.sh NETLIST RUNDIR [-out DIR] [-kind logic|tap|fill] [-sites N] [-rules FILE] [-order FILE] [-orders DIR] [-trials N] [-limit N]"

# every failure ends the output with its reason
fail() {
    echo "gentle: $*" >&2
    exit 1
}
misuse() {
    echo "$usage" >&2
    echo "gentle: $*" >&2
    exit 2
}

[ $# -ge 2 ] || misuse "expected NETLIST and RUNDIR"
netlist=$1
run=$2
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)

# output paths are made absolute before Magic runs in the run folder
args=""
while [ $# -gt 0 ]; do
    case $1 in
        -out|-kind|-sites|-rules|-order|-orders|-trials|-limit) ;;
        *) misuse "unknown option $1" ;;
    esac
    [ $# -ge 2 ] || misuse "option $1 has no value"
    case $1 in
        -out|-rules|-order|-orders) value=$(realpath -m "$2") ;;
        *) value=$2 ;;
    esac
    args="$args $1 {$value}"
    shift 2
done

# the netlist is read once before Magic starts, so that its faults are
# reported without Magic's start-up output
tclsh "$root/gentle/check_netlist.tcl" "$netlist" || exit 1
netlist=$(realpath "$netlist")

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
[ -f "$rc" ] || fail "no magicrc at $rc"
command -v magic >/dev/null || fail "magic is not on PATH"

# an earlier run's views stay in the run folder until this run has drawn its own
mkdir -p "$run"
cd "$run"
rm -f drive.tcl magic.log error.txt
cat > drive.tcl <<TCL
set gentle_args [list {$netlist} $args]
set gentle_error_file [file normalize error.txt]
source {$root/gentle/gentle.tcl}
TCL

status=0
magic -dnull -noconsole -rcfile "$rc" drive.tcl > magic.log 2>&1 </dev/null || status=$?
if [ -s error.txt ]; then
    echo "gentle: log in $run/magic.log" >&2
    cat error.txt >&2
    exit 1
fi
if [ "$status" -ne 0 ] || ! grep -q '^gentle: ' magic.log; then
    grep -v '^\(Sourcing\|Loading\|Input style\|Processing\|Using\|Root cell\|Scaled\|Magic\|Reading\|Starting\|Copyright\|Switching\|WARNING: RLIMIT\)' magic.log | tail -20 >&2
    fail "Magic stopped with status $status before $netlist was drawn (log in $run/magic.log)"
fi
grep '^gentle: ' magic.log
