#!/usr/bin/env python3
"""Draws the lock transient of a settling run (benches/loop.py) as a PNG.

    python3 benches/plot_lock.py RUN_FOLDER OUT.png [LABEL]

RUN_FOLDER is run S's folder (the loop bench's s/): phase.txt (olmeas phase
--dump: time from REF's first edge and phase error in UI against the ideal
N x 50 MHz timeline, from DCO edges) and wave.txt (ngspice wrdata: the tuning
word v(ftune) and the bench's end rule v(settled), 16 cycles within 1/8 UI). The figure says which run made it.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def columns(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()]
    head, body = rows[0], [r for r in rows[1:] if r]
    return head, [[float(x) for x in r] for r in body]


def main():
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    label = sys.argv[3] if len(sys.argv) > 3 else folder.name
    _, phase = columns(folder / "phase.txt")
    head, wave = columns(folder / "wave.txt")
    k = head.index("v(ftune)")
    t_ph = [r[0] * 1e6 for r in phase]
    final = sum(r[1] for r in phase[-50:]) / len(phase[-50:])
    e = [(r[1] - final) for r in phase]
    step = max(1, len(wave) // 4000)
    t_w = [r[0] * 1e6 for r in wave[::step]]
    ft = [r[k] for r in wave[::step]]
    kl = head.index("v(settled)")
    lk = [r[kl] for r in wave[::step]]
    t_lock = next((t for t, v in zip(t_w, lk) if v > 0.8), None)
    def marks(a):
        a.axhspan(-1 / 16, 1 / 16, color="g", alpha=0.15, label="lock window +-1/16 UI")
        if t_lock is not None:
            a.axvline(t_lock, color="k", ls=":", lw=0.8, label="bench's end rule holds (1/8 UI)")
        a.legend(loc="upper right", fontsize=7)
    draw(out, (t_ph, e), (t_w, ft), "time (us)",
         f"Olispan settling run ({label}): DCO edges against N x 50 MHz;\n"
         "schematic TDC/refbuf/retime, behavioural DCO and divider", marks)


def draw(out, phase, word, xlabel, title, marks=None):
    """Two panels over one time axis: phase error (UI) above, the DCO's
    tuning word below; marks(axes) adds to the upper panel."""
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    a.plot(*phase, ".-", ms=2, lw=0.6)
    a.axhline(0, color="k", lw=0.5)
    if marks:
        marks(a)
    a.set_ylabel("phase error (UI)")
    a.grid(alpha=0.3)
    b.plot(*word, lw=0.6)
    b.set_ylabel("DCO tuning word")
    b.set_xlabel(xlabel)
    b.grid(alpha=0.3)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)

if __name__ == "__main__":
    main()
