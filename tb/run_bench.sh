#!/usr/bin/env bash
# Self-checking logic bench (Icarus): builds tb/tb_olispan.sv with rtl/*.sv
# into build/tb/ and runs each case (two at a time), then the d_cosim 40-bit
# case (tests/cases/cosim/run.sh). Prints every case's figures, then
# "failures = N" (failed cases, plus the 40-bit case's failed patterns) as
# the last figure line.
# Exits 0 even when N > 0; non-zero only if it could not build or run.
set -u
cd "$(dirname "$0")/.."
out=build/tb
mkdir -p "$out"
if ! iverilog -g2012 -o "$out/tb_olispan.vvp" -s tb_olispan tb/tb_olispan.sv rtl/*.sv \
        >"$out/build.log" 2>&1; then
    cat "$out/build.log"; echo "bench build failed"; exit 2
fi
if ! iverilog -g2012 -Ptb_olispan.TDC_N=64 -o "$out/tb_olispan64.vvp" -s tb_olispan \
        tb/tb_olispan.sv rtl/*.sv >"$out/build64.log" 2>&1; then
    cat "$out/build64.log"; echo "bench build (TDC_N = 64) failed"; exit 2
fi
# case names; a suffix 64 runs the TDC_N = 64 build (a chain of about 1.25
# periods, so the decoder's half-period path is exercised)
cases="r5 lock r1a r1b r1c r1d r3 dec lock64 r1b64 dec64"
pids=()
for c in $cases; do
    img="$out/tb_olispan.vvp"; arg=$c
    case $c in *64) img="$out/tb_olispan64.vvp"; arg=${c%64} ;; esac
    vvp -n "$img" +case=$arg >"$out/$c.log" 2>&1 &
    pids+=($!)
    # at most two runs at once
    while [ "$(jobs -rp | wc -l)" -ge 2 ]; do wait -n; done
done
wait
failures=0
for c in $cases; do
    echo "--- case $c"
    if ! grep -q '^case_failures = ' "$out/$c.log"; then
        cat "$out/$c.log"; echo "case $c did not finish"; exit 3
    fi
    case $c in
        *64) grep -v '^case_failures\|^tdc_n\|^VCD\|\$finish' "$out/$c.log" |
                 sed -E 's/^([a-z0-9_]+) = /n64_\1 = /; s/^([a-z0-9]+) (PASS|FAIL)$/\164 \2/' ;;
        *)   grep -v '^case_failures\|^tdc_n\|^VCD\|\$finish' "$out/$c.log" ;;
    esac
    n=$(grep '^case_failures = ' "$out/$c.log" | awk '{print $3}')
    failures=$((failures + n))
done
# d_cosim 40-bit case (issue 6, part 1): a 40-bit word through ngspice's
# Icarus link in ports of 8 and 32 bits, ten patterns; each pattern that does
# not come back whole is a failure (tests/cases/cosim/run.sh).
echo "--- case cosim40"
if ! bash tests/cases/cosim/run.sh >"$out/cosim40.log" 2>&1; then
    cat "$out/cosim40.log"; echo "case cosim40 did not finish"; exit 3
fi
cat "$out/cosim40.log"
n=$(awk '/^cosim40_failures = /{print $3}' "$out/cosim40.log")
failures=$((failures + n))
echo "failures = $failures"
exit 0
