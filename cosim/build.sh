#!/bin/bash
# Builds the logic as a d_cosim library: cosim/build.sh OUTDIR [PARAMETER=VALUE ...], sources from $RTL_DIR or rtl/
set -euo pipefail

if [ $# -lt 1 ]; then
  echo "usage: $0 OUTDIR [PARAMETER=VALUE ...]" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$(cd "${RTL_DIR:-$root/rtl}" && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
shift

presets=""
for pair in "$@"; do
  case "$pair" in
    *=*) ;;
    *) echo "$0: preset '$pair' is not PARAMETER=VALUE" >&2; exit 2 ;;
  esac
  presets+="${presets:+,}.${pair%%=*}(${pair#*=})"
done

# Package files first, then the rest of rtl/
sources=()
for file in "$rtl"/*_pkg.sv; do
  [ -e "$file" ] && sources+=("$file")
done
for file in "$rtl"/*.sv; do
  case "$file" in *_pkg.sv) continue ;; esac
  sources+=("$file")
done
if [ ${#sources[@]} -eq 0 ]; then
  echo "$0: no sources in $rtl" >&2
  exit 1
fi

# Options go through a file because vlnggen hands its arguments to an unquoted shell command
{
  echo "--top-module pll_logic_cosim"
  echo "--no-timing"
  echo "--assert"
  echo "-Wno-fatal"
  echo "+incdir+$rtl"
  [ -n "$presets" ] && echo "+define+PLL_LOGIC_PRESETS=#($presets)"
  printf '%s\n' "${sources[@]}"
} > "$out/logic.vc"

# vlnggen names the library after the first .v file it is given
cp "$root/cosim/pll_logic_cosim.sv" "$out/pll_logic_cosim.v"
cd "$out"
rm -f pll_logic_cosim.so inputs.h outputs.h inouts.h
ngspice vlnggen -- -f logic.vc pll_logic_cosim.v > vlnggen.log 2>&1 || true
if [ ! -f pll_logic_cosim.so ]; then
  grep -E '%Error|[Ee]rror' vlnggen.log | head -20 >&2 || true
  echo "$0: build failed, see $out/vlnggen.log" >&2
  exit 1
fi
cat pll_logic_cosim_obj_dir/inputs.h pll_logic_cosim_obj_dir/outputs.h | grep VL_DATA > ports.txt
echo "$out/pll_logic_cosim.so"
