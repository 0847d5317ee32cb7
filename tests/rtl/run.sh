#!/bin/sh
# Runs every RTL testbench in Icarus and fails if any of them fails.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
build=${RTL_BUILD:-$root/build/rtl}
mkdir -p "$build"
rtl="$root/rtl/pll_pkg.sv $(ls "$root"/rtl/*.sv | grep -v pll_pkg.sv)"
status=0

for bench in tb_decode tb_loop tb_cal tb_gain tb_band tb_cold tb_regs tb_reset tb_gate tb_align tb_filter; do
  extra=""
  [ "$bench" = tb_loop ] && extra="$root/tests/rtl/pll_harness.sv"
  if ! iverilog -g2012 -I"$root/tests/rtl" -s "$bench" -o "$build/$bench.vvp" \
      $rtl $extra "$root/tests/rtl/$bench.sv" 2> "$build/$bench.compile.log"; then
    cat "$build/$bench.compile.log"
    echo "$bench: compile failed"
    status=1
    continue
  fi
  if vvp -n "$build/$bench.vvp" > "$build/$bench.log" 2>&1 \
      && tail -n 5 "$build/$bench.log" | grep -q "^[0-9]* passed, 0 failed$"; then
    echo "$bench: $(grep '^[0-9]* passed, ' "$build/$bench.log" | tail -n 1)"
  else
    grep -E "^(FAIL|ERROR)" "$build/$bench.log" | head -n 20
    echo "$bench: $(grep '^[0-9]* passed, ' "$build/$bench.log" | tail -n 1)"
    status=1
  fi
done

exit $status
