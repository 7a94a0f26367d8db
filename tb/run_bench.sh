#!/usr/bin/env bash
# Self-checking logic bench (Icarus): builds tb/tb_olispan.sv with rtl/*.sv
# into build/tb/ three times (TDC_N 128 and 64 with manual codes, CAL = 0 and
# DITH = 0; TDC_N 128 with the RTL's defaults, acquisition from reset) and
# runs each case (three at a time), then the d_cosim 40-bit case
# (tests/cases/cosim/run.sh), the Verilator lint of rtl/ (tb/lint.sh: each
# warning is a failure; the model will wrap this logic) and the logic's
# static timing (tb/sta.sh, `make sta`: printed, not counted, until the
# OpenROAD flow judges the placed logic). Prints every case's figures, then
# "failures = N" (failed cases, plus the 40-bit case's failed patterns) as
# the last figure line. The listed cases (below) run and print their
# figures and verdicts like the others, but their failures are counted apart
# as "listed_misses = N" (signoff/pending names them), not in N; so are the
# acquisitions' Kdco-hat verdicts ("kinv_misses = N"). A case that
# prints no case_failures line (it could not run or did not finish) stops
# the script with an error.
# Exits 0 even when N > 0; non-zero only if it could not build or run.
set -u
cd "$(dirname "$0")/.."
out=build/tb
mkdir -p "$out"
build() {   # image, log, extra iverilog flags
    local img=$1 log=$2; shift 2
    if ! iverilog -g2012 "$@" -o "$out/$img" -s tb_olispan tb/tb_olispan.sv rtl/*.sv \
            >"$out/$log" 2>&1; then
        cat "$out/$log"; echo "bench build ($img) failed"; exit 2
    fi
}
build tb_olispan.vvp   build.log    -Ptb_olispan.CAL=0 -Ptb_olispan.DITH=0
build tb_olispan64.vvp build64.log  -Ptb_olispan.TDC_N=64 -Ptb_olispan.CAL=0 -Ptb_olispan.DITH=0
build tb_acq.vvp       build_acq.log -Ptb_olispan.CAL=1 -Ptb_olispan.DITH=1
# case names; a suffix 64 runs the TDC_N = 64 build (a chain of about 1.25
# periods, so the decoder's half-period path is exercised); acq_* and noband
# run the acquisition build. The long ones first.
cases="lms acq_tt acq_slow acq_fast acq_wide_tt acq_wide_slow acq_wide_fast lol_rail r5 lock
       noband lol_tdc lol_alias lol_stop walk r1a r1b r1c r1d r3 half mash duty nerr dec lock64
       r1b64 dec64 duty64"
# listed misses (signoff/pending, logic-kdco-lock-code): acquisition on the
# tables of the wide fine bank of the DCO hold repair's attempt 2, which the
# logic's Kdco-hat (the chord of fine 0..128) does not yet serve
listed="acq_wide_tt acq_wide_slow acq_wide_fast"
for c in $cases; do rm -f "$out/$c.log"; done
for c in $cases; do
    img="$out/tb_olispan.vvp"; arg=$c
    case $c in
        *64) img="$out/tb_olispan64.vvp"; arg=${c%64} ;;
        acq_*|noband) img="$out/tb_acq.vvp" ;;
    esac
    vvp -n "$img" +case=$arg >"$out/$c.log" 2>&1 &
    # at most three runs at once
    while [ "$(jobs -rp | wc -l)" -ge 3 ]; do wait -n; done
done
wait
failures=0
misses=0
for c in $cases; do
    echo "--- case $c"
    if ! grep -q '^case_failures = ' "$out/$c.log"; then
        cat "$out/$c.log"; echo "case $c did not finish"; exit 3
    fi
    case $c in
        *64) grep -v '^case_failures\|^tdc_n\|^VCD\|\$finish' "$out/$c.log" |
                 sed -E 's/^([a-z0-9_]+) = /n64_\1 = /; s/^([a-z0-9_]+) (PASS|FAIL)$/\164 \2/' ;;
        *)   grep -v '^case_failures\|^tdc_n\|^VCD\|\$finish' "$out/$c.log" ;;
    esac
    n=$(grep '^case_failures = ' "$out/$c.log" | awk '{print $3}')
    case " $listed " in
        *" $c "*) misses=$((misses + n)) ;;
        *)        failures=$((failures + n)) ;;
    esac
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
# Verilator lint: every warning or error is a failure
echo "--- case lint"
bash tb/lint.sh >"$out/lint.log" 2>&1
lrc=$?
grep -E '^%|^lint_|^yosys_cells' "$out/lint.log"
nw=$(awk '/^lint_warnings = /{print $3}' "$out/lint.log")
ne=$(awk '/^lint_errors = /{print $3}' "$out/lint.log")
if [ -z "$nw" ] || [ -z "$ne" ]; then
    tail -20 "$out/lint.log"; echo "case lint did not finish (tb/lint.sh exit $lrc)"; exit 3
fi
failures=$((failures + nw + ne))
# static timing of the one-cycle path (design review F3): figures only
echo "--- sta (printed, not counted)"
if ! bash tb/sta.sh >"$out/sta.log" 2>&1; then
    cat "$out/sta.log"; echo "tb/sta.sh could not run"; exit 3
fi
grep -E '^sta_' "$out/sta.log"
# Kdco-hat against the table's slope at the lock code (G6): each acquisition
# case prints two kinv_ok verdicts (one a target); a case short of them is a
# failure, and the verdicts' misses are listed (signoff/pending), not yet
# counted
km=0
for c in $cases; do
    case $c in acq_*) ;; *) continue ;; esac
    nk=$(grep -c '_kinv_ok = [01]$' "$out/$c.log")
    if [ "$nk" -ne 2 ]; then
        echo "kinv_verdicts_$c = $nk (2 expected)"
        failures=$((failures + 1))
    fi
    km=$((km + $(grep -c '_kinv_ok = 0$' "$out/$c.log")))
done
echo "kinv_misses = $km"
echo "listed_misses = $misses"
echo "failures = $failures"
exit 0
