#!/usr/bin/env python3
# Usage: python3 benches/tables.py [--corners tt,slow,...] [--out build/tables] [--jobs 1|2]
"""Olispan sizing tables: the gm/ID and inverter delay tables that
tools/oltable reads (Olispan specification, section Analog blocks).

For each corner, in OUT/<corner>/ (default build/tables/<corner>/):
  dev.sp, inv.sp   benches/tables_dev.sp and benches/tables_inv.sp with the
                   corner's model header after their title line: the header
                   signoff writes (the kit's combined library section of the
                   process, the resistor and capacitor corner swapped in,
                   .option seed=1, .temp, .param vdd)
  dev.log, inv.log ngspice's output
  dev.txt          per device, length and width (the kit's width-bin edges
                   and 100 um), |Vgs| from 0 to vdd in 31 points: |ID|/W,
                   gm/W, gds/W (at the terminals), gm/ID at |Vds| = vdd/2
  inv.txt          per inverter size k and load a unit of k: delay (50-50)
                   falling and rising, output slew (10-90) falling and
                   rising, input slew and input capacitance
Schematic figures. A table is written only whole: if ngspice fails, a
vector or a measure is missing, a figure is not finite or out of its sign,
the sweep is not the one asked for, or a current above 0.1 nA/um does not
rise with |Vgs|, the corner's tables are not written (old ones are removed
first), the script says why and exits non-zero. Needs ngspice and $PDK_ROOT (the
SKY130 kit, sky130A, under it). Python 3, standard library only.
"""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
# name: process, vdd, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typ"),
    "slow": ("ss", 1.71, 125, "high"),
    "fast": ("ff", 1.89, -40, "low"),
    "cold_ss": ("ss", 1.71, -40, "high"),
    "hot_ff": ("ff", 1.89, 125, "low"),
    "tt_m40": ("tt", 1.8, -40, "typ"),
    "tt_125": ("tt", 1.8, 125, "typ"),
}
NPOINTS = 31
# gate and drain steps for gm and gds (V)
STEP = 0.001
# below this |ID|/W (A/um) junction leakage sets the current and gm, gds
# are noise; above it |ID| must rise with |Vgs| and gm, gds be positive
LEAK = 1e-10
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
INV_MEASURES = ("tpf", "tpr", "sof", "sor", "sif", "sir", "qin")


class TableError(Exception):
    pass


def section(path, name):
    """The cards of a section of the kit's library, sections it calls written out."""
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise TableError(f"section {name} is missing from {path}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(process, vdd, temp, res):
    """The model header signoff writes for this corner (sky130, no mismatch)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set (the SKY130 kit, sky130A, lives under it)")
    lib = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not lib.is_file():
        raise TableError(f"the SKY130 combined library is missing: {lib}")
    text = "\n".join(section(lib, process))
    if res != "typ":
        # passive corner swapped in, as signoff does
        if "res_nom" not in text:
            raise TableError(f"section {process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{res}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{res}")
    lines = text.split("\n") + [".option seed=1 ", f".temp {float(temp)}", f".param vdd={float(vdd)}"]
    return "\n".join(lines) + "\n"


def deck(bench, hdr):
    """The bench with the header after its title line."""
    lines = (BENCHES / bench).read_text().split("\n")
    return lines[0] + "\n" + hdr + "\n".join(lines[1:])


def run(folder, name):
    """ngspice -b on folder/name.sp, its output in folder/name.log."""
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise TableError(f"ngspice exited {done.returncode} on {folder / name}.sp (log {folder / name}.log)")
    if f"tables_{name}: done" not in text:
        raise TableError(f"ngspice did not finish {folder / name}.sp (log {folder / name}.log)")
    return text


def finite(value, what):
    if not math.isfinite(value):
        raise TableError(f"{what} is not finite ({value})")
    return value


def devices():
    """Instance, device, length and width of each device in the device bench."""
    found = re.findall(r"^X(\w+) d\w+ gp? 0 0 sky130_fd_pr__(\S+) w=(\S+) l=(\S+) ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+) ",
                       (BENCHES / "tables_dev.sp").read_text(), re.M)
    if not found:
        raise TableError("benches/tables_dev.sp holds no devices")
    out = []
    for inst, dev, w, length, ad, as_, pd, ps in found:
        wu = float(w)
        if any(abs(float(x) - 0.29 * wu) > 1e-9 for x in (ad, as_)) or any(abs(float(x) - 2 * (wu + 0.29)) > 1e-9 for x in (pd, ps)):
            raise TableError(f"benches/tables_dev.sp: X{inst}'s junction areas are not ad = as = 0.29*W, pd = ps = 2*(W+0.29)")
        out.append((inst.lower(), dev, float(length), w))
    return out


def cells():
    """Index, k and load (fF a unit of k) of each cell in the inverter bench."""
    found = re.findall(r"^X(\d+) a vdd tcell(\d+) cl=(\S+)f$", (BENCHES / "tables_inv.sp").read_text(), re.M)
    if not found:
        raise TableError("benches/tables_inv.sp holds no cells")
    grid = [(int(n), float(k), float(cl) / float(k)) for n, k, cl in found]
    ks = sorted({k for _, k, _ in grid})
    cls = sorted({cl for _, _, cl in grid})
    if len(grid) != len(ks) * len(cls) or len({(k, cl) for _, k, cl in grid}) != len(grid):
        raise TableError("benches/tables_inv.sp's cells are not a full grid of k and load")
    return grid


def columns(path, rows):
    """The columns of a wrdata file (header of names), by name, checked for its rows."""
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path.name}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    if len(data) != rows or any(len(row) != len(names) for row in data):
        raise TableError(f"{path.name}: {len(data)} rows, expected {rows} of {len(names)} numbers")
    table = {}
    for k, name in enumerate(names):
        table.setdefault(name, [finite(row[k], f"{path.name} {name}") for row in data])
    return table


def dev_table(folder, vdd):
    g = columns(folder / "dev_g.dat", 3 * NPOINTS)
    d = columns(folder / "dev_d.dat", 2 * NPOINTS)
    lines = []
    for inst, dev, length, wu in devices():
        w = float(wu)
        what = f"{dev} L = {length:g} W = {wu}"
        key = f"v{inst}#branch"
        for table, name in ((g, "dev_g.dat"), (d, "dev_d.dat")):
            for col in ("g", "dn", key):
                if col not in table:
                    raise TableError(f"{name} lacks {col} ({what})")
        sign = 1.0 if dev.startswith("nfet") else -1.0  # ammeter's current: into the n drain, out of the p drain
        curve = []
        for i in range(NPOINTS):
            vgs = vdd * i / (NPOINTS - 1)
            for j, step in enumerate((-STEP, 0.0, STEP)):
                if abs(g["g"][3 * i + j] - (vgs + step)) > 1e-9 or abs(g["dn"][3 * i + j] - vdd / 2) > 1e-9:
                    raise TableError(f"{what} point {i}: dev_g.dat is not at |Vgs| {vgs + step}, |Vds| {vdd / 2}")
            for j, step in enumerate((-STEP, STEP)):
                if abs(d["dn"][2 * i + j] - (vdd / 2 + step)) > 1e-9 or abs(d["g"][2 * i + j] - vgs) > 1e-9:
                    raise TableError(f"{what} point {i}: dev_d.dat is not at |Vgs| {vgs}, |Vds| {vdd / 2 + step}")
            ident = sign * g[key][3 * i + 1] / w
            gm = sign * (g[key][3 * i + 2] - g[key][3 * i]) / (2 * STEP) / w
            gds = sign * (d[key][2 * i + 1] - d[key][2 * i]) / (2 * STEP) / w
            if ident <= 0:
                raise TableError(f"{what} point {i}: drain current {ident} A/um has the wrong sign")
            if ident > LEAK:
                if gm <= 0 or gds <= 0:
                    raise TableError(f"{what} point {i}: gm {gm} or gds {gds} is not positive")
                if curve and ident <= curve[-1][1]:
                    raise TableError(f"{what} point {i}: |ID| {ident} does not rise with |Vgs|")
            curve.append((vgs, ident, gm, gds, gm / ident))
        lines.append(f"curve {dev} {length:g} {wu} {len(curve)}")
        lines += [f"{v:.3f} {i:.4e} {g_:.4e} {d_:.3e} {r:.5g}" for v, i, g_, d_, r in curve]
    return lines


def inv_table(text, vdd):
    echo = re.search(rf"^tables_inv: vdd = ({NUMBER})", text, re.M)
    if not echo or abs(float(echo[1]) - vdd) > 1e-9:
        raise TableError(f"the inverter bench ran at vdd = {echo[1] if echo else '?'}, not {vdd}")
    found = {}
    for name, value in re.findall(rf"^(\w+)\s*=\s*({NUMBER})", text, re.M):
        found[name] = float(value)
    lines = []
    for n, k, cl in cells():
        figure = {}
        for m in INV_MEASURES:
            key = f"{m}_{n}"
            if key not in found:
                raise TableError(f"measure {key} (k = {k:g}, load {cl:g} fF a unit) failed or is missing")
            figure[m] = finite(found[key], key)
            if figure[m] <= 0:
                raise TableError(f"measure {key} = {figure[m]} is not positive")
        cin = figure["qin"] / vdd
        cload = cl * k * 1e-15
        lines.append(" ".join([f"{k:g}", f"{cl:g}", f"{cload * 1e15:.5g}", f"{cin * 1e15:.5g}", f"{cload / cin:.5g}"]
                              + [f"{figure[m] * 1e12:.5g}" for m in ("tpf", "tpr", "sof", "sor", "sif", "sir")]))
    return lines


def corner_run(name, out):
    process, vdd, temp, res = CORNERS[name]
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("dev.txt", "inv.txt"):
        (folder / old).unlink(missing_ok=True)
    for old in ("dev_g.dat", "dev_d.dat"):
        (folder / old).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    hdr = header(process, vdd, temp, res)
    (folder / "dev.sp").write_text(deck("tables_dev.sp", hdr))
    (folder / "inv.sp").write_text(deck("tables_inv.sp", hdr))
    start = time.time()
    run(folder, "dev")
    dev = dev_table(folder, vdd)
    inv = inv_table(run(folder, "inv"), vdd)
    spent = time.time() - start
    top = [f"corner {name} {process} {vdd:g} {temp:g} {res}",
           f"# schematic figures, benches/tables.py, run folder {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}"]
    (folder / "dev.txt.tmp").write_text("\n".join(
        ["# oltable dev 1"] + top +
        ["# one finger of width W, ad = as = 0.29*W, pd = ps = 2*(W+0.29), source and body at the rail",
         "# a curve: 'curve DEVICE L_UM W_UM NPOINTS', then NPOINTS rows of |Vgs| (V), |ID|/W (A/um),",
         "#   gm/W (S/um), gds/W (S/um), gm/ID (1/V); gm, gds at the terminals from 1 mV steps;",
         f"#   below {LEAK:g} A/um leakage sets |ID| and gm, gds are noise",
         f"vds {vdd / 2:g}"] + dev) + "\n")
    (folder / "inv.txt.tmp").write_text("\n".join(
        ["# oltable inv 1"] + top +
        ["# inverter n k*1 um / p k*2 um, L = 0.15, one finger each, driven by one of the same k",
         "# loaded by it and three more of the same k (a fanout-of-4 input edge); load an ideal capacitor",
         "# columns: k, load a unit of k (fF), load (fF), input capacitance (fF), fanout (load over",
         "#   input capacitance), delay 50-50 output falling, rising (ps), output slew 90-10 falling,",
         "#   10-90 rising (ps), input slew falling, rising (ps)",
         f"rows {len(inv)}"] + inv) + "\n")
    (folder / "dev.txt.tmp").replace(folder / "dev.txt")
    (folder / "inv.txt.tmp").replace(folder / "inv.txt")
    for old in ("dev_g.dat", "dev_d.dat"):
        (folder / old).unlink()
    return f"{name}: {folder}/dev.txt, inv.txt ({spent:.0f} s)"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated, of: " + " ".join(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    args = parser.parse_args()
    names = [n for n in args.corners.split(",") if n]
    unknown = [n for n in names if n not in CORNERS]
    if unknown or not names:
        sys.exit(f"tables: unknown corner(s) {' '.join(unknown) or '(none given)'}; known: {' '.join(CORNERS)}")
    out = Path(args.out).resolve()
    failed = 0
    start = time.time()
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        jobs = {pool.submit(corner_run, name, out): name for name in names}
        for job in concurrent.futures.as_completed(jobs):
            try:
                print(job.result(), flush=True)
            except (TableError, ValueError, OSError) as err:
                failed += 1
                print(f"tables: FAIL at corner {jobs[job]}: {err}", flush=True)
    print(f"tables: {len(names) - failed} of {len(names)} corners written in {time.time() - start:.0f} s")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
