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
log=$out/log/mag_$cell.log
mkdir -p "$out/log"

# layout in Magic
if ! CELL=$cell CELL_DIR=$folder BUILD_DIR=$out magic -dnull -noconsole -rcfile "$rc" cells/build.tcl > "$log" 2>&1; then
    grep '^mag:' "$log" >&2 || tail -5 "$log" >&2
    echo "cell $cell failed, see $log" >&2
    exit 1
fi
if [ ! -s "$out/gds/$cell.gds" ]; then
    echo "cell $cell wrote no GDS, see $log" >&2
    exit 1
fi

# ThickGateOx over the cell
"$python" cells/oxide.py "$out/gds/$cell.gds" "$out/mag/$cell.oxide"
