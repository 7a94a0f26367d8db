#!/usr/bin/env bash
# Verilator lint (-Wall, listed waivers in tb/lint_waivers.vlt) and a Yosys
# read_slang parse + synthesis of the logic. Prints lint_warnings = N and
# yosys_cells = N. Exits non-zero only if a tool could not run.
set -u
cd "$(dirname "$0")/.."
out=build/scratch/rtl_lint
mkdir -p "$out"
verilator --lint-only -Wall --top-module olispan_ctrl tb/lint_waivers.vlt rtl/*.sv \
    >"$out/verilator.log" 2>&1
vrc=$?
nwarn=$(grep -c '^%Warning' "$out/verilator.log")
nerr=$(grep -c '^%Error' "$out/verilator.log")
cat "$out/verilator.log"
echo "lint_warnings = $nwarn"
echo "lint_errors = $nerr"
TMPDIR=/tmp yosys -q -l "$out/yosys.log" -p "read_slang rtl/*.sv --top olispan_ctrl; synth -top olispan_ctrl; stat" >/dev/null 2>&1
yrc=$?
if [ $yrc -ne 0 ]; then
    echo "yosys failed (see $out/yosys.log)"; tail -20 "$out/yosys.log"; exit 1
fi
cells=$(grep -E '^ +[0-9]+ +[0-9.]* *cells$|cells$' "$out/yosys.log" | tail -1 | awk '{print $1}')
echo "yosys_cells = $cells"
[ $vrc -eq 0 ] || [ "$nerr" -eq 0 ] || exit 1
exit 0
