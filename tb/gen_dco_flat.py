#!/usr/bin/env python3
# Usage: python3 tb/gen_dco_flat.py [--out FILE]
"""Writes tests/cases/logic/dco_flat.txt: the logic bench's stand-in DCO
table, in the format of benches/dco_table.py's tests/cases/dco/<corner>.txt
('#' comments, then `hdr band f_fine0_mhz f_fine128_mhz f_fine255_mhz`).

The stand-in was written by the logic bench's author; it is no measurement
and no corner. tb/tb_olispan.sv uses it (scaled per corner, see there) while
tests/cases/dco/<corner>.txt does not exist.
Shape: a capacitance-like law f = F_h / (1 + CB*band + CF*fine), so band and
fine bit 1 = slower and the fine LSB in MHz grows with f^2 / F_h:
  F_h  = F0 * 1.35^h (band 0, fine 0), header codes 1.35x apart;
  CB   = 0.030: bands ~22 MHz apart near 1000 MHz at header 1, ~42 MHz at
         the top of a header (band 0 of header 1, 1390 MHz);
  CF   = 6.4e-4: fine LSB ~0.46 MHz near 1000 MHz at header 1 (the header
         that the rule picks for 1000 MHz), ~0.42 MHz at 825 MHz, header 0.
Range ~640 MHz (header 0, band 15, fine 255) to ~2530 MHz (header 3, band 0,
fine 0). Python 3, standard library only.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
F0, HSTEP, CB, CF = 1030.0, 1.35, 0.030, 6.4e-4


def f(h, b, fine):
    return F0 * HSTEP ** h / (1.0 + CB * b + CF * fine)


def main():
    out = ROOT / "tests" / "cases" / "logic" / "dco_flat.txt"
    argv = sys.argv[1:]
    if argv[:1] == ["--out"] and len(argv) == 2:
        out = Path(argv[1])
    elif argv:
        sys.exit("usage: python3 tb/gen_dco_flat.py [--out FILE]")
    lines = [
        "# Stand-in DCO table for the logic bench (tb/tb_olispan.sv), written by the logic",
        "# bench's author with tb/gen_dco_flat.py; not a measurement and no corner. The bench",
        "# uses it until benches/dco_table.py writes tests/cases/dco/<corner>.txt from the",
        "# transistor DCO bench.",
        "# law: f = F_h / (1 + %.3f*band + %.2e*fine) MHz, F_h = %.0f * %.2f^hdr;" % (CB, CF, F0, HSTEP),
        "#   header codes 1.35x apart; bands ~22 MHz apart near 1000 MHz (header 1), ~42 MHz at",
        "#   1390 MHz; fine LSB ~0.46 MHz near 1000 MHz (header 1); range %.1f-%.1f MHz." % (
            f(0, 15, 255), f(3, 0, 0)),
        "# columns: hdr (0..3, 1 = faster), band (0..15, 1 = slower),",
        "#   f_fine0_mhz f_fine128_mhz f_fine255_mhz (fine bit 1 = slower)",
    ]
    for h in range(4):
        for b in range(16):
            lines.append("%d %d %.4f %.4f %.4f" % (h, b, f(h, b, 0), f(h, b, 128), f(h, b, 255)))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("gen_dco_flat: wrote %s" % out)


if __name__ == "__main__":
    main()
