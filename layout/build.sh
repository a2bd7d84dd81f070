#!/bin/bash
#------------------------------------------------------------------------------
# build.sh                      Runs a cell's Magic layout generator
#------------------------------------------------------------------------------
set -e

if [ $# -ne 1 ]; then
    echo "usage: layout/build.sh CELL" >&2
    exit 2
fi
cell=$1
root=$(cd "$(dirname "$0")/.." && pwd)
script=$root/layout/$cell.tcl
gds=$root/build/gds/$cell.gds

if [ ! -f "$script" ]; then
    echo "build.sh: no generator $script" >&2
    exit 2
fi
if [ -z "$PDK_ROOT" ]; then
    echo "build.sh: PDK_ROOT is not set" >&2
    exit 2
fi

# Magic leaves files in its working folder, so each cell runs in its own
rundir=$root/build/layout/$cell
mkdir -p "$rundir" "$root/build/gds"
rm -f "$gds"
cd "$rundir"
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$script" < /dev/null > magic.log 2>&1 || {
    tail -n 30 magic.log >&2
    echo "build.sh: Magic failed on $cell, see $rundir/magic.log" >&2
    exit 1
}

if [ ! -s "$gds" ]; then
    echo "build.sh: $gds was not written" >&2
    exit 1
fi
grep "^$cell:" magic.log || true
