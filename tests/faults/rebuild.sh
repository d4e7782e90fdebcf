#!/bin/sh
# rebuilds the layouts after a fault's patch and stops if they did not change
set -eu
: "${PYTHON_EXE:=python3}"
[ -d build/gds ] || { echo "rebuild: no clean build/gds to compare with" >&2; exit 1; }
rm -rf build/clean_gds
cp -r build/gds build/clean_gds
make cells
"$PYTHON_EXE" tests/faults/same_gds.py build/clean_gds build/gds
