#!/usr/bin/env bash
set -u

if [ $# -ne 3 ]; then
    echo "usage: cells/draw.sh CELL FOLDER BUILD_DIR" >&2
    exit 2
fi
cell=$1
folder=$2
out=$3
rc=${MAGICRC:-$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}
python=${PYTHON_EXE:-python3}
gds=$out/gds/$cell.gds
log=$out/log/mag_$cell.log
mkdir -p "$out/log"

# A GDS without its ThickGateOx must not stay behind to be read as a cell.
failed() {
    rm -f "$gds"
    echo "cell $cell failed: $1" >&2
    exit 1
}

# layout in Magic
if ! CELL=$cell CELL_DIR=$folder BUILD_DIR=$out magic -dnull -noconsole -rcfile "$rc" cells/build.tcl > "$log" 2>&1; then
    grep '^mag:' "$log" >&2 || tail -5 "$log" >&2
    failed "cells/build.tcl in Magic, see $log"
fi
[ -s "$gds" ] || failed "Magic wrote no GDS, see $log"

# ThickGateOx over the cell
"$python" cells/oxide.py "$gds" "$out/mag/$cell.oxide" || failed "cells/oxide.py"
