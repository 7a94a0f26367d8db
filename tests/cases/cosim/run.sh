#!/usr/bin/env bash
# d_cosim 40-bit case (Olispan issue 6, part 1; review finding F1): compiles
# tests/cases/cosim/word40.sv with Icarus into build/tb/word40.vvp, runs the
# deck tests/cases/cosim/word40.sp in ngspice (d_cosim, simulation="ivlng")
# and checks that ten 40-bit words, bits above 31 included, come back whole
# through ports of 8 and 32 bits.
# Prints each failed pattern's figures, then "cosim40_failures = N" (failed
# patterns) and "cosim40 PASS" or "cosim40 FAIL". Exits 0 when the case ran
# (whatever N), non-zero when it could not build or run, or when a measure
# failed (then no figure is printed): a check that can't run fails.
# Used by the logic bench (tb/run_bench.sh) and by CI's smoke test (make
# smoke), where it must finish in seconds: the run is bounded by a timeout.
set -u
cd "$(dirname "$0")/../../.."
out=build/tb
mkdir -p "$out"
log="$out/word40.log"
if ! iverilog -g2012 -o "$out/word40.vvp" tests/cases/cosim/word40.sv >"$out/word40.build.log" 2>&1; then
    cat "$out/word40.build.log"; echo "cosim40: Icarus could not build tests/cases/cosim/word40.sv"; exit 2
fi
# The deck takes well under a second; 20 s only bounds a broken link
# (a word on a port wider than 32 bits left ngspice spinning for minutes).
timeout 20 ngspice -b tests/cases/cosim/word40.sp >"$log" 2>&1
rc=$?
if [ $rc -ne 0 ]; then
    tail -n 30 "$log"
    if [ $rc -eq 124 ]; then
        echo "cosim40: ngspice did not finish the d_cosim deck in 20 s (log $log)"
    else
        echo "cosim40: ngspice failed on the d_cosim deck, exit $rc (log $log)"
    fi
    exit 3
fi
# ngspice's own word that the Verilog ports and the deck's vectors disagree
if grep -q 'mismatched XSPICE/co-simulator' "$log"; then
    grep 'mismatched XSPICE/co-simulator' "$log"
    echo "cosim40: d_cosim and the Verilog module disagree on the port widths (log $log)"
    exit 3
fi
# every measure must have run: a failed .meas keeps no value worth printing
if grep -qi 'failed' "$log" || ! grep -q '^cosim40_failures *= ' "$log"; then
    grep -i 'failed\|error' "$log" | head -20
    echo "cosim40: a measure of the d_cosim deck failed (log $log)"
    exit 3
fi
n=$(awk '/^cosim40_failures *= /{printf "%d", $3 + 0.5}' "$log")
npat=$(grep -c '^w[0-9]*_fail *= ' "$log")
if [ "$npat" -ne 10 ]; then
    echo "cosim40: expected 10 patterns measured, found $npat (log $log)"; exit 3
fi
# the figures of each failed pattern (words read back, flag)
for k in $(awk '/^w[0-9]+_fail *= /{ if ($3 + 0 > 0.5) { sub("_fail", "", $1); print $1 } }' "$log"); do
    grep -E "^${k}_(hi|mid|lo|unknown) *= " "$log" | sed -E 's/^([a-z0-9_]+) *= *([^ ]+).*/cosim40_\1 = \2/'
done
echo "cosim40_failures = $n"
if [ "$n" -eq 0 ]; then echo "cosim40 PASS"; else echo "cosim40 FAIL"; fi
exit 0
