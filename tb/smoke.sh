#!/usr/bin/env bash
# CI's smoke test (make smoke), run before anything long so that a broken
# machine fails in seconds, with a message that names the cause (design
# review, finding F16):
#   1. kit check: $PDK_ROOT holds SKY130's combined library and ngspice loads
#      it (tb/kit_check.sp: one nfet_01v8 and one pfet_01v8 conduct about as
#      the kit's typical corner says);
#   2. d_cosim: ngspice runs Icarus through d_cosim (simulation="ivlng") and a
#      40-bit word crosses it whole in ports of 8 and 32 bits (the logic
#      bench's d_cosim case, tests/cases/cosim/run.sh).
# Prints the figures and "SMOKE PASS"; exits non-zero on the first failure.
set -u
cd "$(dirname "$0")/.."
out=build/smoke
mkdir -p "$out"
fail() { echo "SMOKE FAIL: $*"; exit 1; }
since() { awk -v a="$1" -v b="$(date +%s.%N)" 'BEGIN { printf "%.1f", b - a }'; }

for tool in ngspice iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not installed (the benches need ngspice 45 with XSPICE and d_cosim, and Icarus with libvvp)"
done

# ---- 1. kit ---------------------------------------------------------------
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set (the SKY130 kit, sky130A, lives under it)"
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
[ -f "$lib" ] || fail "the SKY130 combined library is missing: $lib"
echo ".lib \"$lib\" tt" >"$out/kit.lib.spice"
t0=$(date +%s.%N)
if ! timeout 120 ngspice -b tb/kit_check.sp >"$out/kit.log" 2>&1; then
    tail -n 20 "$out/kit.log"
    fail "ngspice could not load the SKY130 combined library or run the kit check (log $out/kit.log)"
fi
nfet=$(awk '/^kit_nfet_ua = /{print $3}' "$out/kit.log")
pfet=$(awk '/^kit_pfet_ua = /{print $3}' "$out/kit.log")
[ -n "$nfet" ] && [ -n "$pfet" ] || { tail -n 20 "$out/kit.log"; fail "the kit check printed no drain current (log $out/kit.log)"; }
echo "kit_nfet_ua = $nfet"
echo "kit_pfet_ua = $pfet"
echo "kit check: $(since "$t0") s"
# typical SKY130 figures at W/L = 1/0.15, |Vgs| = |Vds| = 1.8 V, 27 C:
# about 475 uA (n) and 185 uA (p); the bands only catch a library that did
# not load as meant (wrong units, wrong corner section, missing bins)
awk -v n="$nfet" -v p="$pfet" 'BEGIN { exit !(n > 200 && n < 1000 && p > 60 && p < 400) }' ||
    fail "the kit's devices conduct implausibly (nfet $nfet uA, pfet $pfet uA; expected about 475 and 185): check $lib"

# ---- 2. d_cosim -----------------------------------------------------------
t0=$(date +%s.%N)
if ! bash tests/cases/cosim/run.sh >"$out/cosim40.log" 2>&1; then
    cat "$out/cosim40.log"
    fail "ngspice's d_cosim link to Icarus (simulation=\"ivlng\") did not run the 40-bit case"
fi
cat "$out/cosim40.log"
echo "d_cosim check: $(since "$t0") s"
grep -q '^cosim40 PASS$' "$out/cosim40.log" ||
    fail "a 40-bit word did not cross d_cosim whole in 32-bit ports (log build/tb/word40.log)"
echo "SMOKE PASS"
