#!/usr/bin/env bash
# Write sine_binary.raw and sine_ascii.raw from sine.cir with ngspice into FOLDER: tests/cases/make_raw.sh [FOLDER]
set -euo pipefail
cases=$(cd "$(dirname "$0")" && pwd)
run=${1:-/tmp/embrix-meas/raw-cases}
mkdir -p "$run"
cp "$cases/sine.cir" "$run/"
cd "$run"
rm -f sine_binary.raw sine_ascii.raw
ngspice -b sine.cir > sine.log 2>&1 || { tail -n 20 sine.log; exit 1; }
ls -l sine_binary.raw sine_ascii.raw
