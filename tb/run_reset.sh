#!/usr/bin/env bash
# Icarus reset test of olispan_ctrl (tb/tb_reset.sv): two phases, clocks
# running in reset, then ckr and div absent in reset and for 1 us after the
# release; prints "unknown_outputs = N" (outputs, register reads and named
# internal state with any x or z bit, both phases). Exits 0 even when N > 0;
# non-zero only if it could not build or run.
set -u
cd "$(dirname "$0")/.."
out=build/tb
mkdir -p "$out"
if ! iverilog -g2012 -o "$out/tb_reset.vvp" -s tb_reset tb/tb_reset.sv rtl/*.sv \
        >"$out/reset_build.log" 2>&1; then
    cat "$out/reset_build.log"; echo "reset test build failed"; exit 2
fi
vvp -n "$out/tb_reset.vvp" >"$out/reset.log" 2>&1 || { cat "$out/reset.log"; exit 3; }
grep -q '^unknown_outputs = ' "$out/reset.log" || { cat "$out/reset.log"; exit 3; }
grep -v '^VCD\|\$finish' "$out/reset.log"
exit 0
