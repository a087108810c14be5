#!/usr/bin/env bash
# Benches at the crossings of the ranges
set -euo pipefail
cd "$(dirname "$0")/.."
out=${CROSSINGS_OUT:-build/crossings}

# The amplifier benches run the extracted input stage of signoff/csa.toml, or every cell's schematic with
# VIEW=schematic (signoff sim --schematic)
view=()
case ${VIEW:-extracted} in
  extracted) ;;
  schematic) view=(--schematic) ;;
  *) echo "crossings: VIEW is extracted or schematic, not $VIEW"; exit 1 ;;
esac

# Crossing name, locked corner it starts from, supply, and the passive corner that replaces the corner's own
crossings=(
  "cold_high slow 3.6 -"
  "hot_low fast 3.0 -"
  "fast_mos_slow_passives fast 3.6 wcs"
  "slow_mos_fast_passives slow 3.0 bcs"
)

# Run one bench at one crossing and print its figures
run() {
  local config=$1 bench=$2 name=$3 corner=$4 supply=$5 passives=$6
  local folder=$out/$name/$bench
  echo "crossings: $bench at $name"
  local views=()
  [ "$config" = csa ] && views=("${view[@]}")
  signoff sim "signoff/$config.toml" "$bench" ${views[@]+"${views[@]}"} --corner "$corner" --samples 0 \
    --at "vdd=$supply" --out "$folder" > "$folder.log" 2>&1 || true
  if [ "$passives" != "-" ]; then
    local run
    run=$(dirname "$(find "$folder/spec/$bench" -name run.sp | head -1)")
    sed -i -E "s/(cornerRES.lib res_)[a-z]+/\1$passives/; s/(cornerCAP.lib cap_)[a-z]+/\1$passives/" "$run/run.sp"
    cp "$folder/spice/.spiceinit" "$run/"
    (cd "$run" && ngspice -b run.sp > run.log 2>&1) || echo "crossings: $bench at $name: ngspice failed"
    case $bench in
      gain|inl|loop|offset|startup|supply|transfer)
        SIGNOFF_DIR=$run python3 benches/measure.py "$bench" $(post_arguments "$bench") > "$run/post.log" 2>&1 \
          || echo "crossings: $bench at $name: measurement failed"
        grep " = " "$run/post.log" | tr '\n' ' ' || true
        echo ;;
    esac
    grep -E "^[a-z_0-9]+ = " "$run/run.log" | grep -v "^points" || true
  else
    grep -E "^$bench " "$folder.log" || tail -3 "$folder.log"
  fi
}

# Read the arguments of a bench's post command from the configuration
post_arguments() {
  grep -A3 "name = \"$1\"" signoff/csa.toml | sed -n -E 's/^post = "python3 benches\/measure.py [a-z]+ ?(.*)"/\1/p'
}

mkdir -p "$out"
for crossing in "${crossings[@]}"; do
  read -r name corner supply passives <<< "$crossing"
  case " ${CROSSINGS:-$name} " in *" $name "*) ;; *) continue ;; esac
  mkdir -p "$out/$name"
  for bench in ${CSA_BENCHES:-inl loop offset}; do
    run csa "$bench" "$name" "$corner" "$supply" "$passives"
  done
  for bench in ${CORE_BENCHES:-core_chop_in core_chop_fb core_dda_in}; do
    run core "$bench" "$name" "$corner" "$supply" "$passives"
  done
done
