#!/usr/bin/env bash
# Static timing of the logic (make sta): Yosys maps rtl/*.sv to
# sky130_fd_sc_hd at each corner's library, OpenSTA times the netlist
# (tb/sta.tcl): ckr 18.7 ns, div DIV_NS (7.0 ns; the MASH and the triangle's
# div copy over two cycles), pclk 10 ns, asynchronous to
# each other, 5% derate, ideal clocks, no wires.
# Corners: slow = ss_100C_1v60, fast = ff_n40C_1v95.
# Prints "name = value" figures: setup and hold slack per clock and worst,
# the mapped cells and area (slow), and the worst ckr path.
# Outputs: build/sta/<corner>/ (netlist, yosys.log, stat.txt, sta.log,
# paths.txt, paths_groups.txt, check_setup.txt, limits.txt).
# Exits non-zero if a tool fails or a figure cannot be read.
set -u
cd "$(dirname "$0")/.."

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
LIBDIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
# ABC's delay target: the ckr period, 18.7 ns, less the 5% derate (ps)
ABC_D=17765
export DIV_NS=${DIV_NS:-7.0}
# Yosys's own synthesis without its generic ABC pass (-noabc: that pass maps
# to simple gates first and the liberty mapping below then starts from its
# structure, 4 ns worse at slow); the arithmetic's structure (carry-save
# trees, one fast adder) is written in the RTL (rtl/csa_tree.sv)
SYNTH_OPTS=${SYNTH_OPTS:--noabc}
# ABC's delay mapping with buffering and sizing, on the structure as Yosys
# built it: no AIG rewriting (dc2, dch, fraiging), which turns the RTL's
# carry-save trees and prefix adders back into ripple chains (a 25-bit
# subtract at slow: 9.1 ns rewritten, 5.9 ns as built, 3.3 ns as a
# Kogge-Stone adder); delay mapping to the target, then buffer trees of at
# most 8 loads, up- and down-sizing against the target (Yosys's default
# script for a delay target leaves nets of 100 loads on a minimum-size gate)
ABC_SCRIPT="+strash;&get,-n;&nf,-D,$ABC_D;&put;buffer,-N,8;upsize,-D,$ABC_D;dnsize,-D,$ABC_D;stime,-p"
OUT=build/sta

fail() { echo "sta: $*"; exit 1; }

for t in yosys sta; do
    command -v "$t" >/dev/null 2>&1 || fail "$t is not on PATH"
done
mkdir -p "$OUT" || fail "cannot create $OUT"

num_re='^-?[0-9]+(\.[0-9]+)?$'

for pair in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
    corner=${pair%%:*}
    pvt=${pair#*:}
    lib=$LIBDIR/sky130_fd_sc_hd__$pvt.lib
    dir=$OUT/$corner
    [ -r "$lib" ] || fail "liberty not found: $lib"
    rm -rf "$dir"
    mkdir -p "$dir" || fail "cannot create $dir"

    # ---- Yosys: map to the corner's library ----
    # The low-power cells (lpflow_*: isolation, retention) are kept out of
    # the mapping, as in a general logic flow.
    ys="read_slang rtl/*.sv --top olispan_ctrl
synth -top olispan_ctrl -flatten $SYNTH_OPTS
dfflibmap -dont_use *lpflow* -liberty $lib
abc -D $ABC_D -dont_use *lpflow* -liberty $lib -script $ABC_SCRIPT
opt_clean
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
tee -q -o $dir/stat.txt stat -liberty $lib
write_verilog -noattr $dir/olispan_ctrl.v"
    echo "$ys" >"$dir/map.ys"
    if ! TMPDIR=/tmp yosys -q -l "$dir/yosys.log" -s "$dir/map.ys" >/dev/null 2>&1; then
        echo "sta: yosys failed at $pvt (see $dir/yosys.log)"
        tail -20 "$dir/yosys.log"
        exit 1
    fi
    [ -s "$dir/olispan_ctrl.v" ] || fail "yosys wrote no netlist at $pvt"
    if grep -qE "1'b[01x]|1'h[01x]" "$dir/olispan_ctrl.v"; then
        fail "constants left in $dir/olispan_ctrl.v"
    fi

    cells=$(awk '$NF == "cells" && $1 ~ /^[0-9]+$/ {print $1}' "$dir/stat.txt" | tail -1)
    area=$(sed -n "s/.*Chip area for module .*: *\([0-9.]*\).*/\1/p" "$dir/stat.txt" | tail -1)
    [[ "$cells" =~ $num_re ]] || fail "cannot read the cell count from $dir/stat.txt"
    [[ "$area" =~ $num_re ]] || fail "cannot read the area from $dir/stat.txt"

    # ---- OpenSTA ----
    STA_LIB=$lib STA_NETLIST=$dir/olispan_ctrl.v STA_OUT=$dir STA_CORNER=$corner \
        sta -no_splash -exit tb/sta.tcl >"$dir/sta.log" 2>&1
    src=$?
    if [ $src -ne 0 ]; then
        echo "sta: OpenSTA failed at $pvt (exit $src, see $dir/sta.log)"
        tail -20 "$dir/sta.log"
        exit 1
    fi
    # OpenSTA's own messages (reading and linking the netlist, constraints)
    if grep -qE '^(Warning|Error)' "$dir/sta.log"; then
        echo "sta: OpenSTA messages at $pvt:"
        grep -E '^(Warning|Error)' "$dir/sta.log" | sort | uniq -c | head -20
    fi

    # ---- figures ----
    for k in setup hold; do
        for c in "" _ckr _div _pclk; do
            n=sta_${k}_slack_ns_${corner}$c
            v=$(sed -n "s/^FIG $n = //p" "$dir/sta.log" | tail -1)
            [[ "$v" =~ $num_re ]] || fail "no figure $n in $dir/sta.log"
            echo "$n = $v"
        done
    done
    for n in sta_word_path_ns_${corner} sta_word_slack_ns_${corner}; do
        v=$(sed -n "s/^FIG $n = //p" "$dir/sta.log" | tail -1)
        [[ "$v" =~ $num_re ]] || fail "no figure $n in $dir/sta.log"
        echo "$n = $v"
    done
    for k in recovery removal; do
        n=sta_${k}_slack_ns_${corner}
        v=$(sed -n "s/^FIG $n = //p" "$dir/sta.log" | tail -1)
        [[ "$v" =~ $num_re ]] || fail "no figure $n in $dir/sta.log"
        echo "$n = $v"
    done
    if [ "$corner" = slow ]; then
        echo "sta_cells_slow = $cells"
        echo "sta_area_um2_slow = $area"
        n=sta_ckr_path_ns_slow
        v=$(sed -n "s/^FIG $n = //p" "$dir/sta.log" | tail -1)
        [[ "$v" =~ $num_re ]] || fail "no figure $n in $dir/sta.log"
        echo "$n = $v"
        p=$(sed -n "s/^FIG sta_ckr_path_slow = //p" "$dir/sta.log" | tail -1)
        [ -n "$p" ] || fail "no worst ckr path in $dir/sta.log"
        echo "sta_ckr_path_slow = $p"
    fi
    [ -s "$dir/paths.txt" ] || fail "no path report $dir/paths.txt"
done
exit 0
