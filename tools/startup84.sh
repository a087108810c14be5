#!/usr/bin/env bash
# Start-up in the 84 V/V range
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/startup84
mkdir -p "$out"

# Run the start-up bench at +10 mV with gsel ramped up with the supply, as logic at vdd would drive it
for corner in ${CORNERS:-tt slow fast}; do
  folder=$out/$corner
  echo "startup84: $corner"
  signoff sim signoff/csa.toml startup --corner "$corner" --out "$folder" > "$folder.log" 2>&1 || true
  run=$folder/spec/startup/$corner
  [ -f "$run/run.sp" ] || { echo "startup84: $corner: no deck written"; exit 1; }
  grep -q "^vgsel gsel 0 0$" "$run/run.sp" || { echo "startup84: $corner: no gsel source in the deck"; exit 1; }
  grep -q "^vdiff vd 0 0.04$" "$run/run.sp" || { echo "startup84: $corner: no +40 mV input in the deck"; exit 1; }
  sed -i -E "s/^vgsel gsel 0 0$/vgsel gsel 0 pwl(0 0 10u {vdd})/; s/^vdiff vd 0 0.04$/vdiff vd 0 0.01/" "$run/run.sp"
  cp "$folder/spice/.spiceinit" "$run/"
  (cd "$run" && ngspice -b run.sp > run.log 2>&1) || { echo "startup84: $corner: ngspice failed"; exit 1; }
  SIGNOFF_DIR=$run python3 benches/measure.py startup | tee "$run/post.log"
  grep "Total analysis time" "$run/run.log"
done
