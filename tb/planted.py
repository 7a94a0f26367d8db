#!/usr/bin/env python3
# Usage: python3 tb/planted.py OUTDIR      (used by tb/run_planted.sh)
"""Planted copies of the logic for the logic bench (design review F13: each
check of the bench must fail on the fault it is there for).

For each plant below, writes OUTDIR/<name>/rtl/*.sv: a copy of rtl/*.sv with
one fault planted by an exact text replacement, and prints one line
"<name> <case> <build>" for tb/run_planted.sh (build: man, man64 or acq, as
in tb/run_bench.sh). A replacement whose text is no longer in its file (the
RTL moved on) is no plant: the line then reads "<name> <case> NOPLANT" and
the script counts it as a failure, so a stale plant can't pass silently.
Python 3, standard library only.
"""
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

HDR_OLD = """                S_HDR: begin
                    if (ge_r) begin
                        n_band <= n_read;
                        sar_bit <= 4'd8;
                        b <= 4'd8;
                        st <= S_READ; ret <= S_SAR; rc <= '0; restart <= 1'b1;
                    end else if (h == 2'd3) begin
                        st <= S_FAIL; cause <= 3'd1;
                    end else begin
                        h <= h + 2'd1;
                        st <= S_READ; ret <= S_HDR; rc <= '0; restart <= 1'b1;
                    end
                end"""
HDR_NEW = """                S_HDR: begin
                    if (!ge_r || h == 2'd0) begin
                        if (!ge_r) h <= h + 2'd1;
                        n_band <= n_read;
                        sar_bit <= 4'd8;
                        b <= 4'd8;
                        st <= S_READ; ret <= S_SAR; rc <= '0; restart <= 1'b1;
                    end else begin
                        h <= h - 2'd1;
                        st <= S_READ; ret <= S_HDR; rc <= '0; restart <= 1'b1;
                    end
                end"""

# name, case, build, file, [(old text, new text), ...] or one pair, what the
# fault is, and optionally the log line (a regular expression) that shows it
# caught; by default the line "<case> FAIL"
PLANTS = [
    # the five the review of the first landing planted (F13): R's sign, alpha
    # doubled, a cycle more of latency, the 1/2 UI offset removed, the MASH
    # a div cycle late
    ("r_sign", "r1b", "man", "phase_error.sv",
     "c_nx   <= r_e2 + 20'h80000 + gdsel;", "c_nx   <= -r_e2 + 20'h80000 + gdsel;",
     "the prediction with R's sign reversed: the loop locks at the mirrored fraction (R1)"),
    ("alpha_double", "r5", "man", "pi_filter.sv",
     [("ap  = T'({kinv, 8'd0}) * T'(57);", "ap  = T'({kinv, 8'd0}) * T'(113);"),
      ("k57  <= 22'({6'd0, kinv} * 22'd57);", "k57  <= 22'({6'd0, kinv} * 22'd113);"),
      ("nk57 <= -42'({6'd0, kinv} * 22'd57);", "nk57 <= -42'({6'd0, kinv} * 22'd113);")],
     "alpha doubled, 7/32 -> 7/16 (alpha + rho = 113/256): the bandwidth moves off L(z) (R5)"),
    ("extra_latency", "r5", "man", "olispan_ctrl.sv",
     "    assign fine = ~ftune;",
     "    logic [7:0] ftune_late;\n    always_ff @(posedge ckr) ftune_late <= ftune;\n    assign fine = ~ftune_late;",
     "one more reference cycle of latency before fine (R5)"),
    ("mash_late", "mash", "man", "mash11.sv",
     [("    logic signed [6:0] m_next;", "    logic signed [6:0] m_next;\n    logic [4:0] mod_late = 5'd19;"),
      ("else                      mod <= m_next[4:0];",
       "else begin               mod <= mod_late; mod_late <= m_next[4:0]; end")],
     "the MASH's modulus a div cycle late (F13)"),
    ("no_half_ui", "half", "man", "phase_error.sv",
     "c_nx   <= r_e2 + 20'h80000 + gdsel;", "c_nx   <= r_e2 + gdsel;",
     "the prediction without its 1/2 UI offset (F13, R4)"),
    ("mash_c2_sign", "mash", "man", "mash11.sv",
     "+ $signed({6'd0, c2_d}) - $signed({6'd0, c2_dd});",
     "+ $signed({6'd0, c2_d}) + $signed({6'd0, c2_dd});",
     "MASH 1-1 with the second stage's difference summed (F13)"),
    ("half_period_per", "duty", "man64", "tdc_decode.sv",
     "per    = PW'(fb) - PW'(fa);", "per    = (PW'(fb) - PW'(r1)) << 1;",
     "per from a doubled half period when the word holds one rising edge (F9)"),
    ("gd_sign", "lms", "man", "lms.sv",
     "gd_acc <= 28'($signed({2'b00, gd_acc}) + dgd);",
     "gd_acc <= 28'($signed({2'b00, gd_acc}) - dgd);",
     "the plan's sign of the gd update (review case 4)"),
    ("g_sign", "lms", "man", "lms.sv",
     "g_acc <= 28'($signed({2'b00, g_acc}) - dg);",
     "g_acc <= 28'($signed({2'b00, g_acc}) + dg);",
     "the g update's sign reversed (review case 4)"),
    ("gd_frozen", "lms", "man", "lms.sv",
     "            if (upd_gd)\n", "            if (1'b0)\n",
     "gd never updates (keeps its seed, 0.625 tap)"),
    ("lms_frozen", "lms", "man", "lms.sv",
     [("end else if (upd_g) begin", "end else if (1'b0) begin"),
      ("            if (upd_gd)\n", "            if (1'b0)\n")],
     "an LMS that never updates (g and gd keep the closing's values)"),
    ("no_walk", "walk", "man", "phase_error.sv",
     "if (!walk)                     r_e2_next = r_e2 + nstep;",
     "if (1'b1)                     r_e2_next = r_e2 + nstep;",
     "R left where it was when N becomes whole (F10)"),
    ("hdr_from_top", "acq_tt", "acq", "sequencer.sv",
     [("h <= 2'd0; b <= 4'd0; fine_c <= 8'd128;", "h <= 2'd3; b <= 4'd0; fine_c <= 8'd128;"),
      (HDR_OLD, HDR_NEW)],
     "header search from the fastest code down: visits codes faster than the chosen header's band 0 at fine 0 (F6)",
     r"^acq_tt_n(20|16p5)_visit_ok = 0$"),
    ("hdr_no_fail", "noband", "acq", "sequencer.sv",
     "end else if (h == 2'd3) begin", "end else if (1'b0) begin",
     "no header reaches N_t: the search wraps round for ever, no CAL_FAIL (unreachable band)"),
    ("no_count_rule", "lol_alias", "man", "lock_detect.sv",
     "win_ok   = (dcnt >= CW'(255)) && (dcnt <= CW'(257));", "win_ok   = 1'b1;",
     "lock on phi_e alone: the div-edge count ignored (F11)"),
    ("invalid_phi_small", "lol_tdc", "man", "lock_detect.sv",
     "is_large  = !phi_ok || (phi_e > EIGHTH) || (phi_e < -EIGHTH);",
     "is_large  = phi_ok && ((phi_e > EIGHTH) || (phi_e < -EIGHTH));",
     "a cycle without a valid phi_e not counted as large (F11, all-zero TDC word)"),
    ("status_lock_ungated", "lol_stop", "man", "regs.sv",
     "assign lock_v = lock_s & ~ckr_stop;", "assign lock_v = lock_s;",
     "STATUS.LOCK from the frozen ckr lock while ckr is stopped (F11)"),
    ("no_rail_rule", "lol_rail", "man", "lock_detect.sv",
     "near_rail = (ftune <= 8'd7) || (ftune >= 8'd248);", "near_rail = 1'b0;",
     "no loss with fine parked at a rail (R7)"),
    ("nfrac_no_range", "nerr", "man", "regs.sv",
     "pwdata[24:0] >= N_MIN && pwdata[24:0] <= N_MAX", "1'b1",
     "NFRAC takes any value (no NERR)"),
]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tb/planted.py OUTDIR")
    out = Path(sys.argv[1])
    for plant in PLANTS:
        name, case, build, fn, edits = plant[:5]
        if isinstance(edits, str):      # one pair: old, new, what[, expect]
            edits = [(edits, plant[5])]
            rest = plant[6:]
        else:                           # pairs, what[, expect]
            rest = plant[5:]
        expect = rest[1] if len(rest) > 1 else f"^{case} FAIL$"
        d = out / name / "rtl"
        if d.parent.exists():
            shutil.rmtree(d.parent)
        d.mkdir(parents=True)
        for f in sorted((ROOT / "rtl").glob("*.sv")):
            shutil.copy(f, d / f.name)
        text = (d / fn).read_text()
        ok = True
        for old, new in edits:
            if text.count(old) != 1:
                ok = False
                break
            text = text.replace(old, new)
        (d.parent / "expect").write_text(expect + "\n")
        if not ok:
            print(f"{name} {case} NOPLANT")
            continue
        (d / fn).write_text(text)
        print(f"{name} {case} {build}")


if __name__ == "__main__":
    main()
