#!/usr/bin/env bash
# Regenerate sine_binary.raw and sine_ascii.raw from sine.cir with ngspice: tests/cases/make_raw.sh [FOLDER]
set -euo pipefail
cases=$(cd "$(dirname "$0")" && pwd)
run=${1:-/tmp/embrix-meas/raw-cases}
mkdir -p "$run"
cp "$cases/sine.cir" "$run/"
cd "$run"
rm -f sine_binary.raw sine_ascii.raw
ngspice -b sine.cir > sine.log 2>&1 || { tail -n 20 sine.log; exit 1; }
cp sine_binary.raw sine_ascii.raw "$cases/"
ls -l "$cases"/sine_*.raw
