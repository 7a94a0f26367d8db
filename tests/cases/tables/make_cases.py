#!/usr/bin/env python3
# Usage: python3 tests/cases/tables/make_cases.py   (rewrites the files beside it)
"""Synthetic sizing tables with known answers for tools/oltable's tests.

Device nfet_test, L = 1, widths 1 and 4 um, |Vgs| 0 to 1 V in 0.1 V steps:
  ln(|ID|/W) = -20 + 20 v - 6 v^2 at W = 1, so gm/ID = 20 - 12 v;
  gds/W = 0.01 |ID|/W; at W = 4 every figure a micron is half that at 1.
The reader's schemes are exact on it: ln ID is quadratic (Hermite with
gm/ID as its slope), gm/ID linear (Catmull-Rom), a micron's figures linear
in 1/W (between W = 1 and 4: factor 1/3 + 2/(3W)).
Device nleak: the same with its two lowest rows at a flat 1 pA and gm 0
(a leakage floor). Corners cold and hot for the crossing: cold as tt, hot
ln(|ID|/W) = -19 + 18 v - 6 v^2; |Vgs| is equal where -1 + 2v = 0, v = 0.5.
Inverter: k 1, 4, 16; load 0, 10, 20 fF a unit of k; each figure linear in
the load a unit and in log2 k, the input capacitance 3k fF.
Writes the tables, the broken tables (each must fail) and cases.txt, the
runner's list (tools/test_oltable.sh): 'ok | ARGS | name=value ...' or
'fail | ARGS | text of the message'.
"""
import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
VS = [i / 10 for i in range(11)]


def scale(w):
    return 1 / 3 + 2 / (3 * w)


def curve_rows(c0, c1, c2, w, leak=False):
    rows = []
    for i, v in enumerate(VS):
        idw = math.exp(c0 + c1 * v + c2 * v * v) * scale(w)
        gmid = c1 + 2 * c2 * v
        if leak and i < 2:
            rows.append((v, 1e-12, 0.0, 1e-14, 0.0))
        else:
            rows.append((v, idw, gmid * idw, 0.01 * idw, gmid))
    return rows


def dev_text(corner, curves, magic="# oltable dev 1", name=None):
    out = [magic, f"corner {name or corner} tt 1.8 27 typ", "# synthetic: tests/cases/tables/make_cases.py", "vds 0.9"]
    for dev, length, w, rows in curves:
        out.append(f"curve {dev} {length:g} {w:g} {len(rows)}")
        out += [f"{v:.4f} {i:.10e} {g:.10e} {d:.10e} {r:.10g}" for v, i, g, d, r in rows]
    return "\n".join(out) + "\n"


def write(path, text):
    p = HERE / path
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)


def main():
    tt = [(dev, 1, w, curve_rows(-20, 20, -6, w, dev == "nleak")) for dev in ("nfet_test", "nleak") for w in (1, 4)]
    hot = [("nfet_test", 1, w, curve_rows(-19, 18, -6, w)) for w in (1, 4)]
    write("tt/dev.txt", dev_text("tt", tt))
    write("cold/dev.txt", dev_text("cold", tt))
    write("hot/dev.txt", dev_text("hot", hot))

    # inverter
    inv = ["# oltable inv 1", "corner tt tt 1.8 27 typ", "# synthetic: tests/cases/tables/make_cases.py", "rows 9"]
    def fig(k, cl):
        x = math.log2(k)
        return dict(tpf=10 + 2 * cl + 3 * x, tpr=12 + 2.5 * cl + x, sof=15 + 3 * cl + 2 * x, sor=18 + 4 * cl + 2 * x,
                    sif=60 + x, sir=90 + 2 * x, cin=3 * k)
    for k in (1, 4, 16):
        for cl in (0, 10, 20):
            f = fig(k, cl)
            inv.append(" ".join(f"{x:g}" for x in (k, cl, k * cl, f["cin"], k * cl / f["cin"], f["tpf"], f["tpr"], f["sof"], f["sor"], f["sif"], f["sir"])))
    write("tt/inv.txt", "\n".join(inv) + "\n")

    # broken tables
    write("bad_magic/dev.txt", dev_text("bad_magic", tt[:1], magic="# oltable dev 9"))
    write("bad_corner/dev.txt", dev_text("bad_corner", tt[:1], name="tt"))
    short = dev_text("bad_short", tt[:1]).split("\n")
    write("bad_short/dev.txt", "\n".join(short[:-2]) + "\n")
    row = dev_text("bad_row", tt[:1]).split("\n")
    row[8] = " ".join(row[8].split()[:4])
    write("bad_row/dev.txt", "\n".join(row))
    nan = dev_text("bad_nan", tt[:1]).split("\n")
    cols = nan[9].split()
    cols[1] = "nan"
    nan[9] = " ".join(cols)
    write("bad_nan/dev.txt", "\n".join(nan))
    gmid = dev_text("bad_gmid", tt[:1]).split("\n")
    cols = gmid[10].split()
    cols[4] = f"{float(cols[4]) * 1.5:.10g}"
    gmid[10] = " ".join(cols)
    write("bad_gmid/dev.txt", "\n".join(gmid))
    write("empty/dev.txt", "")
    grid = [l if not l.startswith("rows") else "rows 8" for l in inv if not l.startswith("16 20 ")]
    grid[1] = "corner bad_grid tt 1.8 27 typ"
    write("bad_grid/inv.txt", "\n".join(grid) + "\n")
    text = list(inv)
    text[1] = "corner bad_text tt 1.8 27 typ"
    cols = text[5].split()
    cols[6] = "fast"
    text[5] = " ".join(cols)
    write("bad_text/inv.txt", "\n".join(text) + "\n")

    # known answers
    idw05 = math.exp(-20 + 10 - 1.5)
    w_width = 3 * (15e-6 / idw05) - 2                 # W/3 + 2/3 = I / idw1
    v065 = math.exp(-20 + 13 - 6 * 0.65 ** 2)
    id_vgs = 2 * scale(2) * v065
    w_ztc = 3 * (20e-6 / idw05) - 2
    cases = [
        f"ok | width --dev nfet_test --l 1 --gmid 14 --id 15u | w_um={w_width:.9g} vgs_v=0.5 gmid_per_v=14 gm_s=2.1e-4 gds_s=1.5e-7 id_per_um_a={15e-6 / w_width:.9g}",
        f"ok | width --corner tt --dev sky130_fd_pr__nfet_test --l 1.0 --gmid 14 --id 15e-6 | w_um={w_width:.9g} vgs_v=0.5",
        f"ok | vgs --dev nfet_test --l 1 --w 2 --id {id_vgs:.12g} | vgs_v=0.65 gmid_per_v=12.2 gm_s={12.2 * id_vgs:.9g} gds_s={0.01 * id_vgs:.9g} w_um=2",
        f"ok | vgs --dev nfet_test --l 1 --w 4 --id {4 * 0.5 * idw05:.12g} | vgs_v=0.5 gmid_per_v=14",
        f"ok | vgs --dev nleak --l 1 --w 1 --id {math.exp(-20 + 4 - 0.24) * 1.0:.12g} | vgs_v=0.2 gmid_per_v=17.6",
        f"ok | ztc --dev nfet_test --l 1 --cold cold --hot hot --id 20u | w_um={w_ztc:.9g} vgs_v=0.5 vgs_cold_v=0.5 vgs_hot_v=0.5 gmid_per_v=14 gmid_hot_per_v=12 id_per_um_a={idw05 * scale(w_ztc):.9g}",
        f"ok | ztc --dev nfet_test --l 1 --cold cold --hot hot --w 1 | id_per_um_a={idw05:.9g} vgs_v=0.5 gmid_per_v=14",
        "ok | inv --load 120f --k 8 | tpd_fall_ps=49 tpd_rise_ps=52.5 tpd_ps=50.75 slew_fall_ps=66 slew_rise_ps=84 slew_in_fall_ps=63 slew_in_rise_ps=96 cin_ff=24 fanout=5",
        "ok | inv --load 0.32pF --k 16 | tpd_fall_ps=62 tpd_rise_ps=66 cin_ff=48",
        "ok | inv --load 0 --k 1 | tpd_fall_ps=10 tpd_rise_ps=12 fanout=0",
        "fail | width --dev nfet_test --l 2 --gmid 14 --id 15u | is not in",
        "fail | width --dev nfet_x --l 1 --gmid 14 --id 15u | has no device nfet_x",
        "fail | width --dev nfet_test --l 1 --gmid 25 --id 15u | above this curve's peak",
        "fail | width --dev nfet_test --l 1 --gmid 14 --id 1m | carries only",
        "fail | width --dev nfet_test --l 1 --gmid 14 --id 1n | already carries",
        "fail | vgs --dev nfet_test --l 1 --w 8 --id 1u | outside the table's widths",
        "fail | vgs --dev nfet_test --l 1 --w 1 --id 1 | above the table's top",
        "fail | vgs --dev nleak --l 1 --w 1 --id 1e-9 | leakage floor",
        "fail | vgs --dev nfet_test --l 1 --w 1 --id 3x | unknown suffix",
        "fail | vgs --dev nfet_test --l 1 --w 1 | missing --id",
        "fail | vgs --dev nfet_test --l 1 --w 1 --id 1u --bogus 1 | unknown option",
        "fail | inv --load 120f --k 32 | outside the table",
        "fail | inv --load 400f --k 1 | outside the table",
        "fail | inv --load 45 --k 1 | outside the table",
        "fail | width --corner nothere --dev nfet_test --l 1 --gmid 14 --id 15u | can't read the table",
        "fail | width --corner bad_magic --dev nfet_test --l 1 --gmid 14 --id 15u | not an oltable dev table",
        "fail | width --corner bad_corner --dev nfet_test --l 1 --gmid 14 --id 15u | the table is corner tt",
        "fail | width --corner bad_short --dev nfet_test --l 1 --gmid 14 --id 15u | ends after 10 of 11 rows",
        "fail | width --corner bad_row --dev nfet_test --l 1 --gmid 14 --id 15u | a row needs 5 numbers",
        "fail | width --corner bad_nan --dev nfet_test --l 1 --gmid 14 --id 15u | not a finite number",
        "fail | width --corner bad_gmid --dev nfet_test --l 1 --gmid 14 --id 15u | is not gm/|ID|",
        "fail | width --corner empty --dev nfet_test --l 1 --gmid 14 --id 15u | is empty",
        "fail | inv --corner bad_grid --load 10f --k 1 | not a full grid",
        "fail | inv --corner bad_text --load 10f --k 1 | not a finite number",
        "fail | inv --corner bad_magic --load 10f --k 1 | can't read the table",
        "fail | frobnicate | unknown command",
    ]
    write("cases.txt", "# tools/test_oltable.sh: ok | ARGS | name=value ... (relative 1e-5), or fail | ARGS | message text\n" + "\n".join(cases) + "\n")


if __name__ == "__main__":
    main()
