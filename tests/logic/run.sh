#!/bin/sh
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
build=${BUILD:-$root/build/logic}
mkdir -p "$build"

status=0
for bench in wimbex_seq_tb wimbex_seq_reset_tb; do
  iverilog -g2012 -o "$build/$bench.vvp" -s "$bench" "$root/rtl/wimbex_seq.sv" "$here/$bench.sv"
  vvp -n "$build/$bench.vvp" | tee "$build/$bench.log"
  grep -q ' 0 failed$' "$build/$bench.log" || status=1
done
exit $status
