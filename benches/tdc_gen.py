#!/usr/bin/env python3
"""Writes the repeated part of spice/tdc.spice, the Olispan TDC (Olispan
architecture, section "Analog blocks", row tdc).

spice/tdc.spice is written by hand: its head (NAND3 gate, pre-inverter, C0,
clock trunk and drivers, the stop-delay inverters) and the subcircuits
tdc_tap (chain stage + StrongARM + SR latch, with the reason for every size)
and tdc_end. This script writes only what follows from N:
  - the q port list of `.subckt tdc` (the lines after `.subckt tdc ref in en`),
  - the chain of tap instances between the two marker lines
        * ---- chain of taps (written by benches/tdc_gen.py; edit N there)
        * ---- end of the chain of taps
  - with --top, the q lists of spice/olispan_analog.spice (its port list and
    its xtdc line).

    python3 benches/tdc_gen.py [N] [--top]

Tap i is instance xt<i>: chain node d(i) in, d(i+1) out; clock spine c(i) ->
c(i+1); q_i on the tap's qp for odd i (d(i) has in's polarity) and on its qn
for even i (then d(i+1) has it), so q_i is in's value i taps before ref. The
unused latch side is node qx<i>. The spine nodes at the quarter centres are
named ck0..ck3: the head's four clock drivers drive them.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
args = [a for a in sys.argv[1:] if not a.startswith("--")]
TOP = "--top" in sys.argv
N = int(args[0]) if args else 88
NBR = 4                       # clock drivers on the spine (head: ck0..ck3)
N_WIRE = 88                   # the head's trunk wire estimates are for this N
if N % (2 * NBR):
    sys.exit(f"tdc_gen: N = {N} must be a multiple of {2 * NBR} (drivers at the quarter centres)")
if N != N_WIRE:
    sys.exit(f"tdc_gen: the head's trunk wire (RwT*, CwT*) is estimated for N = {N_WIRE}; "
             f"revise it (and N_WIRE here) before writing N = {N}")

BEGIN = "* ---- chain of taps (written by benches/tdc_gen.py; edit N there)"
END = "* ---- end of the chain of taps"


def qlines(prefix_first):
    out = []
    for k in range(0, N, 16):
        out.append("+ " + " ".join(f"q{i}" for i in range(k, min(N, k + 16))))
    return out


def chain():
    drv = {N // (2 * NBR) + b * N // NBR: f"ck{b}" for b in range(NBR)}   # spine node index -> name
    node = lambda j: drv.get(j, f"c{j}")
    out = [f"* N = {N} taps: xt<i> d(i) d(i+1) c(i) c(i+1) qp qn; drivers on "
           + ", ".join(f"c{j} = {n}" for j, n in sorted(drv.items()))]
    for i in range(N):
        qp, qn = (f"q{i}", f"qx{i}") if i % 2 else (f"qx{i}", f"q{i}")
        out.append(f"xt{i} d{i} d{i + 1} {node(i)} {node(i + 1)} {qp} {qn} vdd vss tdc_tap")
    out.append(f"xend d{N} d{N + 1} vdd vss tdc_end")
    return out


def replace_ports(lines, head_re):
    """Replace the '+ q...' continuation lines after the line matching head_re."""
    for k, ln in enumerate(lines):
        if re.match(head_re, ln):
            j = k + 1
            while j < len(lines) and lines[j].startswith("+ q"):
                j += 1
            return lines[:k + 1] + qlines(True) + lines[j:]
    sys.exit(f"tdc_gen: no line matching {head_re!r}")


p = Path(os.environ.get("TDC_SPICE", ROOT / "spice" / "tdc.spice")).resolve()   # TDC_SPICE: a scratch copy
L = p.read_text().split("\n")
L = replace_ports(L, r"^\.subckt tdc ref in en\s*$")
try:
    b, e = L.index(BEGIN), L.index(END)
except ValueError:
    sys.exit("tdc_gen: marker lines missing in spice/tdc.spice")
L = L[:b + 1] + chain() + L[e:]
p.write_text("\n".join(L))
ndev = 0
text = "\n".join(L)
tap = re.search(r"(?ms)^\.subckt tdc_tap .*?^\.ends", text).group(0)
end = re.search(r"(?ms)^\.subckt tdc_end .*?^\.ends", text).group(0)
top = re.search(r"(?ms)^\.subckt tdc ref .*?^\.ends", text).group(0)
count = lambda s: len(re.findall(r"(?m)^X", s))
ndev = count(top) + N * count(tap) + count(end)
print(f"{p}: N = {N}, {ndev} kit devices "
      f"({count(tap)} a tap, {count(top)} in the head, {count(end)} at the end)")

if TOP:
    q = ROOT / "spice" / "olispan_analog.spice"
    T = q.read_text().split("\n")
    T = replace_ports(T, r"^\+ mod0 mod1 mod2 mod3 mod4 clk_out ckr div\s*$")
    T = replace_ports(T, r"^xtdc ref dco en\s*$")
    q.write_text("\n".join(T))
    print(f"{q.relative_to(ROOT)}: q0..q{N - 1} in its port list and xtdc line")
