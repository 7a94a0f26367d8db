# OpenSTA script for one corner of `make sta` (tb/sta.sh runs it once per
# corner). The logic's netlist is Yosys's mapping to sky130_fd_sc_hd at that
# corner's library. Ideal clocks, no wires: no wire load model and no
# parasitics, so every net delay is zero and every load is pin capacitance
# only. The figures go to stdout as "FIG name = value" lines, which
# tb/sta.sh checks and prints; the reports go to STA_OUT.
#
# Environment (set by tb/sta.sh):
#   STA_LIB      the corner's liberty file
#   STA_NETLIST  the mapped netlist (build/sta/<corner>/olispan_ctrl.v)
#   STA_OUT      the corner's report folder (build/sta/<corner>)
#   STA_CORNER   slow | fast (the suffix of the figures' names)
#   DIV_NS       the div clock's period in ns (default 7.0)

foreach v {STA_LIB STA_NETLIST STA_OUT STA_CORNER} {
    if {![info exists env($v)] || $env($v) eq ""} {
        puts "sta.tcl: $v is not set"
        exit 1
    }
}
set lib     $env(STA_LIB)
set netlist $env(STA_NETLIST)
set out     $env(STA_OUT)
set corner  $env(STA_CORNER)
set div_ns  7.0
if {[info exists env(DIV_NS)] && $env(DIV_NS) ne ""} { set div_ns $env(DIV_NS) }

read_liberty $lib
read_verilog $netlist
link_design olispan_ctrl

# ---------------- clocks ----------------
# ckr: REF retimed by the DCO. Its shortest period is floor(N)*T_dco, 18.7 ns:
# the phase path (TDC word -> decode -> phase error -> PI -> ftune) must
# settle in one ckr cycle.
create_clock -name ckr -period 18.7 [get_ports ckr]
# div: the divider output. During acquisition the divider runs at the fixed
# modulus 8 at up to 1.12 GHz (the fastest code acquisition visits, the dco
# bench's f_visit_max at fast: 1119 MHz), so div's period is 7.1 ns: DIV_NS,
# 7.0 ns. Only the div-edge counter, the handshake's receiver and the
# modulus register's select work then: the MASH's accumulators and the
# triangle's div copy are held while acquiring (mash11.sv, triangle.sv) and
# run only while tracking, where div's period is at least 14 DCO periods at
# 796 MHz (N >= 15.92, the MASH's -1): 17.6 ns, over two cycles of DIV_NS.
# Paths into those registers are timed over two div cycles (below).
create_clock -name div -period $div_ns [get_ports div]
# pclk: the APB clock, up to 100 MHz.
create_clock -name pclk -period 10.0 [get_ports pclk]
# The three domains cross only through synchronisers (sync2, rst_sync) and
# toggle handshakes (cdc_bundle): no timed path between them.
set_clock_groups -asynchronous -group {ckr} -group {div} -group {pclk}

# 5% on-chip variation on cell delays; ideal clocks (no clock tree), no wires.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------- inputs and outputs ----------------
# rst_n is asynchronous; each domain releases it through its own rst_sync.
set_false_path -from [get_ports rst_n]
# The TDC word settles before ckr samples it; the APB inputs are launched by pclk.
set_input_delay 0 -clock ckr  [get_ports {tdc_q[*]}]
set_input_delay 0 -clock pclk [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
# Outputs, each against the clock of the register that drives it.
set_output_delay 0 -clock pclk [get_ports {prdata[*] pready hdr[*] band[*]}]
set_output_delay 0 -clock ckr  [get_ports {fine[*] dith[*] lock lol en}]
set_output_delay 0 -clock div  [get_ports {mod[*]}]

# The registers that run only while tracking (see div above): the flops
# driving nets of the MASH and of the triangle's div copy.
set held {}
foreach n [get_nets -quiet {u_mash.* u_tri_d.*}] {
    foreach p [get_pins -quiet -of_objects $n -filter "direction==output"] {
        set d [get_pins -quiet [get_full_name [get_cells -of_objects $p]]/D]
        if {[llength $d] > 0} { lappend held $d }
    }
}
if {[llength $held] == 0} {
    puts "sta.tcl: no registers of u_mash or u_tri_d found in the netlist"
    exit 1
}
set_multicycle_path -setup 2 -to $held
set_multicycle_path -hold 1 -to $held
puts "FIG sta_div_two_cycle_regs_${corner} = [llength $held]"

# ---------------- checks ----------------
set clocks {ckr div pclk}
check_setup -verbose > $out/check_setup.txt

proc ns {t} { return [format "%.3f" [expr {$t * 1e9}]] }

# The worst path end of one path group, or "" if the group has none.
proc worst_end {group minmax} {
    set ends [find_timing_paths -path_delay $minmax -path_group $group \
                  -group_path_count 1 -endpoint_path_count 1]
    if {[llength $ends] == 0} { return "" }
    return [lindex $ends 0]
}

# A path end point described by the register it belongs to: the net on the
# register's Q (the RTL signal) and the instance pin; a port by its name.
proc describe {pin} {
    set name [get_full_name $pin]
    if {[get_property $pin is_port]} { return "port $name" }
    set inst [get_cells -of_objects $pin]
    set iname [get_full_name $inst]
    foreach q {Q Q_N} {
        set qp [get_pins -quiet "$iname/$q"]
        if {[llength $qp] > 0} {
            set net [get_nets -quiet -of_objects $qp]
            if {[llength $net] > 0} {
                return "[get_full_name $net] ($name)"
            }
        }
    }
    return $name
}

set fail 0
foreach {minmax kind} {max setup min hold} {
    set worst ""
    foreach c $clocks {
        set pe [worst_end $c $minmax]
        if {$pe eq ""} {
            puts "sta.tcl: no $kind path in clock group $c"
            set fail 1
            continue
        }
        set s [$pe slack]
        puts "FIG sta_${kind}_slack_ns_${corner}_$c = [ns $s]"
        if {$worst eq "" || $s < $worst} { set worst $s }
        # (a path end lives only until the next search: read it now)
        if {$kind eq "setup" && $c eq "ckr"} {
            set ckr_arr [$pe data_arrival_time]
            set ckr_sp [describe [get_property $pe startpoint]]
            set ckr_ep [describe [get_property $pe endpoint]]
        }
    }
    if {$worst ne ""} { puts "FIG sta_${kind}_slack_ns_${corner} = [ns $worst]" }
}

# Recovery and removal of the flops' asynchronous resets (released by the
# rst_sync flops), OpenSTA's "asynchronous" group; the reset nets are not
# buffered in this mapping.
foreach {minmax kind} {max recovery min removal} {
    set pe [worst_end asynchronous $minmax]
    if {$pe ne ""} { puts "FIG sta_${kind}_slack_ns_${corner} = [ns [$pe slack]]" }
}

if {[info exists ckr_arr]} {
    puts "FIG sta_ckr_path_ns_${corner} = [ns $ckr_arr]"
    puts "FIG sta_ckr_path_${corner} = from $ckr_sp to $ckr_ep"
}

# The one-cycle path (design review F3): from the captured TDC word (q_r) to
# the tuning word's register (u_pi.ftune), its arrival and slack.
set ft {}
foreach n [get_nets -quiet {u_pi.ftune*}] {
    foreach p [get_pins -quiet -of_objects $n -filter "direction==output"] {
        set d [get_pins -quiet [get_full_name [get_cells -of_objects $p]]/D]
        if {[llength $d] > 0} { lappend ft $d }
    }
}
set qr {}
foreach n [get_nets -quiet {q_r*}] {
    foreach p [get_pins -quiet -of_objects $n -filter "direction==output"] { lappend qr $p }
}
if {[llength $ft] == 0 || [llength $qr] == 0} {
    puts "sta.tcl: the captured word (q_r) or the tuning word (u_pi.ftune) is not in the netlist"
    exit 1
}
set wp [find_timing_paths -path_delay max -through $qr -to $ft -group_path_count 1 -endpoint_path_count 1]
if {[llength $wp] == 0} {
    puts "sta.tcl: no path from q_r to u_pi.ftune"
    exit 1
}
set wp [lindex $wp 0]
puts "FIG sta_word_path_ns_${corner} = [ns [$wp data_arrival_time]]"
puts "FIG sta_word_slack_ns_${corner} = [ns [$wp slack]]"
report_checks -path_delay max -through $qr -to $ft -digits 3 > $out/word_path.txt

# The single worst setup path over the three clock groups, in full.
set wg ""
set ws ""
foreach c $clocks {
    set pe [worst_end $c max]
    if {$pe ne "" && ($ws eq "" || [$pe slack] < $ws)} {
        set ws [$pe slack]
        set wg $c
    }
}
if {$wg ne ""} {
    report_checks -path_delay max -path_group $wg -group_path_count 1 \
        -endpoint_path_count 1 -digits 3 -fields {fanout cap slew net} \
        > $out/paths.txt
}
# Each group's worst setup and hold path (clock groups and asynchronous).
report_checks -path_delay min_max -group_path_count 1 -endpoint_path_count 1 \
    -digits 3 -fields {fanout cap slew net} > $out/paths_groups.txt
# Slew, capacitance and fanout limits of the library (no buffering here).
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $out/limits.txt

if {$fail} { exit 1 }
exit 0
