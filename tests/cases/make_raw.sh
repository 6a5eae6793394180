#!/usr/bin/env bash
# Write sine_binary.raw and sine_ascii.raw from sine.cir, and noise_names.raw from noise_names.cir with the kit
# under PDK_ROOT, with ngspice into FOLDER: tests/cases/make_raw.sh [FOLDER]
set -euo pipefail
cases=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$cases/../.." && pwd)
run=${1:-/tmp/embrix-meas/raw-cases}
mkdir -p "$run"
cd "$run"
rm -f sine_binary.raw sine_ascii.raw noise_names.raw

cp "$cases/sine.cir" .
ngspice -b sine.cir > sine.log 2>&1 || { tail -n 20 sine.log; exit 1; }

models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
sed "s|^\.lib |.lib $models/|" "$cases/noise_names.cir" > noise_names.cir
sed "s|\$PDK_ROOT|$PDK_ROOT|g" "$root/tb/spiceinit" > .spiceinit
ngspice -b noise_names.cir > noise_names.log 2>&1 || { tail -n 20 noise_names.log; exit 1; }
ls -l sine_binary.raw sine_ascii.raw noise_names.raw
