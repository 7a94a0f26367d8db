#!/usr/bin/env python3
"""Draws run F's response (benches/loop.py fstep) as a PNG: the phase error
from DCO edges, each reference cycle, after N steps by 1/16 (19.875 to
19.9375), against the ideal timeline of the moduli the logic applied.

    python3 benches/plot_fstep.py RUN_FOLDER OUT.png [LABEL]

RUN_FOLDER is run F's folder (the loop bench's f/), holding fstep_phase.txt
(time from the step, s; phase error, UI) and wave.txt (v(ftune)).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_lock import columns, draw  # noqa: E402


def rows(path):
    out = []
    for line in Path(path).read_text().splitlines():
        if line and not line.startswith("#") and not line.startswith("t"):
            out.append([float(x) for x in line.split()])
    return out


def main():
    folder, out = Path(sys.argv[1]), Path(sys.argv[2])
    label = sys.argv[3] if len(sys.argv) > 3 else folder.name
    ph = rows(folder / "fstep_phase.txt")
    head, wave = columns(folder / "wave.txt")
    k = head.index("v(ftune)")
    step = max(1, len(wave) // 4000)
    t_step = next(float(line.split("=")[1]) for line in (folder / "fstep_phase.txt").read_text().splitlines()
                  if line.startswith("# t_step_s ="))
    draw(out, ([r[0] * 1e6 for r in ph], [r[1] for r in ph]),
         ([(r[0] - t_step) * 1e6 for r in wave[::step]], [r[k] for r in wave[::step]]),
         "time from the register write (us)",
         f"Olispan run F ({label}): N 19.875 -> 19.9375; DCO edges against the ideal timeline of the moduli"
         " the logic applied; schematic TDC/refbuf/retime, behavioural DCO and divider")


if __name__ == "__main__":
    main()
