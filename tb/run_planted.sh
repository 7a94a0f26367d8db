#!/usr/bin/env bash
# Planted faults for the logic bench (design review F13): tb/planted.py
# writes copies of rtl/ under build/tb/planted/<name>/, each with one fault;
# each copy is built with tb/tb_olispan.sv as tb/run_bench.sh builds it and
# runs the one case that must catch it (three runs at a time). Prints, for
# each plant, "planted_<name>_caught = 1" when the case printed FAIL (or, for
# a plant that names one, the log line that shows its check failing), 0 when
# it did not or the plant no longer applies (the RTL moved on), then
# "planted_missed = N" as the last figure line. Not part of run_bench.sh
# (CI; `make planted`): about four CPU minutes for the nineteen plants.
# Exits 0 even when N > 0; non-zero only if it could not build or run.
set -u
cd "$(dirname "$0")/.."
out=build/tb/planted
mkdir -p "$out"
list=$(python3 tb/planted.py "$out") || { echo "tb/planted.py failed"; exit 2; }
run_one() {   # name case build
    local name=$1 case=$2 build=$3 flags arg=$2 d=$out/$1
    case $build in
        man)   flags="-Ptb_olispan.CAL=0 -Ptb_olispan.DITH=0" ;;
        man64) flags="-Ptb_olispan.TDC_N=64 -Ptb_olispan.CAL=0 -Ptb_olispan.DITH=0" ;;
        acq)   flags="-Ptb_olispan.CAL=1 -Ptb_olispan.DITH=1" ;;
        *)     echo "NOPLANT" >"$d/result"; return ;;
    esac
    if ! iverilog -g2012 $flags -o "$d/tb.vvp" -s tb_olispan tb/tb_olispan.sv "$d"/rtl/*.sv \
            >"$d/build.log" 2>&1; then
        echo "BUILD" >"$d/result"; return
    fi
    vvp -n "$d/tb.vvp" +case=$arg >"$d/run.log" 2>&1
    if ! grep -q "^case_failures = " "$d/run.log"; then echo "NORUN" >"$d/result"
    elif grep -Eq "$(cat "$d/expect")" "$d/run.log"; then echo "CAUGHT" >"$d/result"
    else echo "MISSED" >"$d/result"; fi
}
while read -r name case build; do
    rm -f "$out/$name/result"
    run_one "$name" "$case" "$build" &
    while [ "$(jobs -rp | wc -l)" -ge 3 ]; do wait -n; done
done <<<"$list"
wait
missed=0
while read -r name case build; do
    r=$(cat "$out/$name/result" 2>/dev/null || echo NORUN)
    case $r in
        CAUGHT) echo "planted_${name}_caught = 1" ;;
        BUILD)  cat "$out/$name/build.log"; echo "planted copy $name did not build"; exit 2 ;;
        NORUN)  tail -5 "$out/$name/run.log" 2>/dev/null; echo "planted copy $name: case $case did not finish"; exit 3 ;;
        *)      echo "  $name: case $case $( [ "$r" = NOPLANT ] && echo 'plant no longer applies' || echo 'passed')"
                echo "planted_${name}_caught = 0"; missed=$((missed + 1)) ;;
    esac
done <<<"$list"
echo "planted_missed = $missed"
exit 0
