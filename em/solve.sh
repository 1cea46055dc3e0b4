#!/usr/bin/env bash
# ==============================================================================
# solve.sh  --  run Palace on one model and time it
# ==============================================================================
# Run as: em/solve.sh PALACE PROCESSES DATA_FOLDER

set -euo pipefail

palace=$(realpath "$1")
processes=$2
folder=$3

if [ ! -x "$palace" ]; then
    echo "no Palace at $palace" >&2
    exit 1
fi
if [ ! -f "$folder/config.json" ]; then
    echo "no config.json in $folder: run em/model.py first" >&2
    exit 1
fi

cd "$folder"
start=$(date +%s)
"$palace" -np "$processes" config.json > palace.log 2>&1 || { tail -20 palace.log >&2; exit 1; }
end=$(date +%s)
printf '{"generator": "em/solve.sh", "processes": %d, "seconds": %d}\n' "$processes" $((end - start)) > solve.json
