#!/usr/bin/env python3
"""Loop model plots: lock from reset, closed-loop transfer, spur sweep.

    python3 benches/plot_model.py RUN_DIR OUT.png

RUN_DIR is a model bench's run folder (build/signoff/<out>/spec/model/<corner>);
its model/ folder holds lock_trace.txt, transfer.txt and spur.txt, which
benches/loop.py's model mode writes. A missing or empty file fails.
"""
import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def table(path, skip_hash=True):
    rows = []
    lines = Path(path).read_text().splitlines()
    for line in lines[1:]:
        if not line.strip() or (skip_hash and line.startswith("#")):
            continue
        rows.append([float(x) for x in line.split()])
    if not rows:
        sys.exit(f"plot_model: no rows in {path}")
    return rows


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run = Path(sys.argv[1])
    d = run / "model"
    corner = run.name
    lock = table(d / "lock_trace.txt")
    tr = table(d / "transfer.txt")
    sp = table(d / "spur.txt")

    fig, ax = plt.subplots(3, 1, figsize=(7, 9))
    # lock from reset: the fine word and the phase error the logic computes
    t = [r[0] * 1e6 for r in lock]
    ax[0].plot(t, [r[3] for r in lock], lw=0.8, label="fine pins (DCO polarity)")
    ax0 = ax[0].twinx()
    ax0.plot(t, [r[2] for r in lock], lw=0.5, color="tab:orange", label="phase error (UI)")
    lk = [r[0] * 1e6 for r in lock if r[5]]
    if lk:
        ax[0].axvline(lk[0], color="k", ls="--", lw=0.8)
    ax[0].set_xlabel("time from reset (us)")
    ax[0].set_ylabel("fine pins")
    ax0.set_ylabel("phase error (UI)")
    ax[0].set_title(f"Lock from reset at N = 19.875, {corner} (model; dashed: lock)")

    f = [r[0] / 1e6 for r in tr]
    ax[1].semilogx(f, [20 * math.log10(r[1]) for r in tr], "o-")
    ax[1].axhline(-3, color="k", ls=":", lw=0.8)
    ax[1].set_xlabel("REF phase modulation (MHz)")
    ax[1].set_ylabel("|H| (dB)")
    ax[1].set_title("Closed-loop transfer from REF phase (model)")
    ax[1].grid(True, which="both", lw=0.3)

    on = [(r[0], r[1]) for r in sp if r[3] == 1 and not math.isnan(r[1])]
    off = [(r[0], r[1]) for r in sp if r[3] == 0 and not math.isnan(r[1])]
    ax[2].plot([x for x, _ in on], [y for _, y in on], "o", label="dither on (judged)")
    ax[2].plot([x for x, _ in off], [y for _, y in off], "x", label="dither off")
    ax[2].axhline(-35, color="r", ls="--", lw=0.8, label="limit")
    ax[2].set_xlabel("N")
    ax[2].set_ylabel("worst fractional spur (dBc)")
    ax[2].set_title("Spur over N near whole and half numbers (model)")
    ax[2].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=80)


if __name__ == "__main__":
    main()
