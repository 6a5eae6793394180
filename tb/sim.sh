#!/usr/bin/env bash
# Run a development deck at one corner in its own folder: tb/sim.sh DECK [CORNER] [FOLDER]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$(realpath "$1")
corner=${2:-tt}
run=${3:-/tmp/embrix-dev/$(basename "$deck" .sp)-$corner}
mkdir -p "$run"
cp "$root/tb/spiceinit" "$run/.spiceinit"
sed "s|\$PDK_ROOT|$PDK_ROOT|g" "$root/tb/corners/$corner.spice" > "$run/corner.spice"
shopt -s nullglob; { echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; cat /dev/null "$root"/spice/*.sp; } > "$run/cells.spice"
cp "$deck" "$run/deck.sp"
cd "$run"
ngspice -b deck.sp > deck.log 2>&1 || { tail -n 20 deck.log; exit 1; }

# ngspice exits 0 when an analysis inside .control fails
if grep -qiE '^(error|fatal)|timestep too small|simulation interrupted' deck.log; then
  grep -iE '^(error|fatal)|timestep too small|simulation interrupted' deck.log | head -n 5
  exit 1
fi
grep -v '^$' deck.log | tail -n 40
