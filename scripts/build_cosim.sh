#!/usr/bin/env bash
# Modulator library build for d_cosim
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
sources=("$root/rtl/modulator_cosim.sv" "$root/rtl/divider_domain.sv" "$root/rtl/mash111.sv"
         "$root/rtl/synchroniser.sv" "$root/rtl/reset_sync.sv")

build_one() {
  local name=$1 nint=$2 num=$3 den=$4 seed=$5
  local out="$root/build/cosim/$name"
  local config="NINT=$nint NUM=$num DEN=$den SEED=$seed"
  local library="$out/modulator_cosim.so"

  # Refuse a name that could reach outside its own folder
  if [[ ! $name =~ ^[A-Za-z0-9_]+$ ]]; then
    echo "cosim: bad configuration name '$name'" >&2
    exit 2
  fi

  # Skip a library that is newer than its sources and has the same settings
  if [[ -f $library && -f $out/config && "$(cat "$out/config")" == "$config" ]]; then
    local stale=0 source
    for source in "${sources[@]}"; do
      [[ $library -nt $source ]] || stale=1
    done
    if [[ $stale -eq 0 ]]; then
      echo "cosim $name: up to date ($config)"
      return
    fi
  fi

  # Build in an empty folder, since vlnggen refuses one that holds generated headers
  # The old library stays in place until the new one replaces it by a rename, so that a bench
  # that is running meanwhile still finds a library to load.
  echo "cosim $name: building ($config)"
  rm -rf "$out/work" "$out/config"
  mkdir -p "$out/work"
  local start=$SECONDS
  (cd "$out/work" && ngspice vlnggen -- --top-module modulator_cosim \
     -GNINT="$nint" -GNUM="$num" -GDEN="$den" -GSEED="$seed" "${sources[@]}" \
     > "$out/vlnggen.log" 2>&1 < /dev/null) || true

  # Take the one library that vlnggen made, whatever it named it
  mapfile -t made < <(find "$out/work" -maxdepth 1 -name '*.so')
  if [[ ${#made[@]} -ne 1 ]]; then
    echo "cosim $name: vlnggen made ${#made[@]} libraries, see $out/vlnggen.log" >&2
    tail -n 20 "$out/vlnggen.log" >&2
    exit 1
  fi
  mv "${made[0]}" "$library"
  echo "$config" > "$out/config"
  echo "cosim $name: $library in $((SECONDS - start)) s"
}

# Build the loop configuration and the integer one unless told otherwise
if [[ $# -eq 0 ]]; then
  build_one n24p46 24 23 50 15
  build_one n24 24 0 50 0
elif [[ $# -eq 5 ]]; then
  build_one "$@"
else
  echo "usage: $0 [NAME NINT NUM DEN SEED]" >&2
  exit 2
fi
