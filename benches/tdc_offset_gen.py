#!/usr/bin/env python3
"""Writes the generated part of benches/tdc_offset.sp, the TDC flop offset
bench: the subcircuit tdc_ofs, a copy of the tdc cell of spice/tdc.spice
whose taps are not chained, each driven on its own.

    python3 benches/tdc_offset_gen.py

tdc_ofs holds, in this order:
  - the cell's head, copied line for line from `.subckt tdc` (the NAND3 gate,
    pre-inverter, C0, clock trunk, the four spine drivers, the stop-delay
    inverters): the spine is driven as in the cell;
  - the taps xt0..xt(N-1), the very subcircuit tdc_tap of spice/tdc.spice, on
    the cell's clock spine c0..cN (ck0..ck3 at the drivers), but tap i's
    inputs a<i>, y<i> are its own nodes and not the chain's;
  - after them, each tap's drivers and loads (see below).
The kit draws its mismatch in the order the devices appear, and the deck
instantiates tdc_ofs before any other kit device, as the tdc bench
instantiates the cell. So every device of the head and of tap i gets the
same draw here as in the tdc bench's run of the same seed; the bench's own
devices come after and draw later. tdc_offset_post.py checks this: both
benches write the threshold shifts of the taps' input devices, and the
table script (benches/tdc_table.py) compares them.

Tap i's inputs, as in the chain at a rising DCO edge: for odd i, d(i) has
the DCO's polarity, so a<i> rises and its stage output y<i> falls; for even
i, a<i> falls and y<i> rises. a<i> is driven by two chain-size stages from
the port g<i> (the deck's data source Vd<i> through 50 ohm: each tap's edge
is timed on its own); the first stage's output p<i> carries two dummy flop
inputs and 1 fF, as a chain node does. a<i> carries the dummy input of the
flop before it and 1 fF (the chain node's wire), y<i> the next chain stage
(an inverter of chain size, its output z<i> loaded by two dummy flop inputs
and 1 fF) and the dummy input of the flop after it. The tap's own wire on y
is in tdc_tap. q<i> is tap i's latch output of the cell's polarity (qp for
odd i, qn for even i): high when the edge had reached the flop at its clock.

Also written: the deck's data sources, its q loads (a kit buffer and 2 fF a
q), the control block's node lists and search, and the draw check in both
benches/tdc_offset.sp and benches/tdc.sp (with the q loads of the latter).
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "spice" / "tdc.spice"
DECK = ROOT / "benches" / "tdc_offset.sp"
BEGIN = "* ---- copy of the tdc cell (written by benches/tdc_offset_gen.py from spice/tdc.spice)"
END = "* ---- end of the copy"
NBR = 4                       # clock drivers on the spine, as in benches/tdc_gen.py

text = CELL.read_text()
body = re.search(r"(?ms)^\.subckt tdc ref in en\s*\n(.*?)^\.ends tdc\s*$", text)
if not body:
    sys.exit("tdc_offset_gen: no `.subckt tdc ref in en` in spice/tdc.spice")
lines = body.group(1).split("\n")
try:
    cut = lines.index("* ---- chain of taps (written by benches/tdc_gen.py; edit N there)")
except ValueError:
    sys.exit("tdc_offset_gen: the chain marker is missing in spice/tdc.spice")
k = 0
while k < cut and lines[k].startswith("+"):   # the rest of the port list
    k += 1
head = lines[k:cut]
chain = [ln for ln in lines[cut:] if re.match(r"xt\d+ ", ln)]
N = len(chain)
if N < 8 or any(not ln.startswith(f"xt{i} ") for i, ln in enumerate(chain)):
    sys.exit("tdc_offset_gen: the cell's taps are not xt0..xt(N-1) in order")
drv = {N // (2 * NBR) + b * N // NBR: f"ck{b}" for b in range(NBR)}
spine = lambda j: drv.get(j, f"c{j}")
for i, ln in enumerate(chain):
    w = ln.split()
    if w[3:5] != [spine(i), spine(i + 1)]:
        sys.exit(f"tdc_offset_gen: tap {i} of the cell is not on spine nodes {spine(i)}, {spine(i + 1)}: {ln}")

NL, PL = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"
CH_N = "w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"
CH_P = "w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3"
DUM = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"

out = [BEGIN,
       ".subckt tdc_ofs ref in en",
       *["+ " + " ".join(f"g{i}" for i in range(k, min(N, k + 16))) for k in range(0, N, 16)],
       *["+ " + " ".join(f"q{i}" for i in range(k, min(N, k + 16))) for k in range(0, N, 16)],
       "+ vdd vss",
       "* ---- head, as in the cell"]
out += [ln for ln in head if ln.strip()]
out.append(f"* ---- taps, in the cell's order: xt<i> a<i> y<i> on the spine as in the cell")
for i in range(N):
    qp, qn = (f"q{i}", f"qx{i}") if i % 2 else (f"qx{i}", f"q{i}")
    out.append(f"xt{i} a{i} y{i} {spine(i)} {spine(i + 1)} {qp} {qn} vdd vss tdc_tap")
out.append("* ---- each tap's drivers and loads (after the taps: they draw later)")
for i in range(N):
    src = f"g{i}"
    out += [f"XP{i}N p{i} {src} vss vss {NL} {CH_N} $ chain stage",
            f"XP{i}P p{i} {src} vdd vdd {PL} {CH_P} $ chain stage",
            f"XDP{i} vdd p{i} vdd vss {DUM} m=2 mult=2 $ two dummy flop inputs",
            f"CwP{i} p{i} vss 1f $ * estimate: chain node wire",
            f"XA{i}N a{i} p{i} vss vss {NL} {CH_N} $ chain stage: drives the tap's + input",
            f"XA{i}P a{i} p{i} vdd vdd {PL} {CH_P} $ chain stage",
            f"XDA{i} vdd a{i} vdd vss {DUM} $ dummy input: the flop before",
            f"CwA{i} a{i} vss 1f $ * estimate: chain node wire",
            f"XN{i}N z{i} y{i} vss vss {NL} {CH_N} $ next chain stage",
            f"XN{i}P z{i} y{i} vdd vdd {PL} {CH_P} $ next chain stage",
            f"XDY{i} vdd y{i} vdd vss {DUM} $ dummy input: the flop after",
            f"XDZ{i} vdd z{i} vdd vss {DUM} m=2 mult=2 $ two dummy flop inputs",
            f"CwZ{i} z{i} vss 1f $ * estimate: chain node wire"]
out += [".ends tdc_ofs", END]

D = DECK.read_text().split("\n")
try:
    b, e = D.index(BEGIN), D.index(END)
except ValueError:
    sys.exit(f"tdc_offset_gen: marker lines missing in {DECK.relative_to(ROOT)}")
D = D[:b] + out + D[e + 1:]
# the control's node lists: every tap's a, y and clock node; the q outputs
LB, LE = "* ---- node lists (written by benches/tdc_offset_gen.py)", "* ---- end of the node lists"
try:
    b, e = D.index(LB), D.index(LE)
except ValueError:
    sys.exit(f"tdc_offset_gen: node-list markers missing in {DECK.relative_to(ROOT)}")
cal = " ".join(f"v(xdut.a{i}) v(xdut.y{i}) v(xdut.{spine(i + 1)})" for i in range(N))
D = D[:b + 1] + [f"set calvecs = ( {cal} )", "set qvecs = ( " + " ".join(f"v(q{i})" for i in range(N)) + " )"] + D[e:]
# the q loads: each q drives a kit buffer's input and 2 fF of wire
QB, QE = "* ---- q loads (written by benches/tdc_offset_gen.py)", "* ---- end of the q loads"
try:
    b, e = D.index(QB), D.index(QE)
except ValueError:
    sys.exit(f"tdc_offset_gen: q-load markers missing in {DECK.relative_to(ROOT)}")
D = D[:b + 1] + [x for i in range(N) for x in (f"Xb{i} q{i} 0 0 vdl vdl qb{i} sky130_fd_sc_hd__buf_1",
                                                 f"Cwq{i} q{i} 0 2f $ * estimate: wire to the logic")] + D[e:]
# the instance's q list must hold q0..q(N-1)
inst = re.search(r"(?m)^XDUT ref 0 vda\n((?:\+.*\n)+)", "\n".join(D))
if not inst or [w for w in inst.group(1).split() if w.startswith("q")] != [f"q{i}" for i in range(N)] \
        or [w for w in inst.group(1).split() if w.startswith("g")] != [f"g{i}" for i in range(N)]:
    sys.exit(f"tdc_offset_gen: XDUT's q list in {DECK.relative_to(ROOT)} is not q0..q{N - 1}")
DECK.write_text("\n".join(D))


def block(path, begin, end, lines):
    """Replace the lines between two marker lines of a deck."""
    L = path.read_text().split("\n")
    try:
        b, e = L.index(begin), L.index(end)
    except ValueError:
        sys.exit(f"tdc_offset_gen: marker lines {begin!r} missing in {path.relative_to(ROOT)}")
    path.write_text("\n".join(L[:b + 1] + lines + L[e:]))


# the draw check, in both decks: each tap's input pair and one cross-coupled
# p device, their threshold shifts (delvto) written to a file
DEV = (("xmia", "sky130_fd_pr__nfet_01v8"), ("xmib", "sky130_fd_pr__nfet_01v8"), ("xmya", "sky130_fd_pr__pfet_01v8"))
def draws(fname):
    out = [f"echo \"# delvto (V) of each tap's XMIa XMIb XMYa\" > {fname}"]
    for i in range(N):
        out.append("print " + " ".join(f"@m.xdut.xt{i}.{d}.m{m}[delvto]" for d, m in DEV) + f" >> {fname}")
    return out


# each tap's data source: odd taps' a rises, even taps' falls, at u<i>; then
# np<i> pulses of width pw<i> (the edges behind it until the cell's chain drains)
def pulse(i, u):
    return (f"[ 0 $vdv {u} 60p 60p $pw{i} $per{i} $np{i} ]" if i % 2
            else f"[ $vdv 0 {u} 60p 60p $pw{i} $per{i} $np{i} ]")


block(DECK, "* ---- data sources (written by benches/tdc_offset_gen.py)", "* ---- end of the data sources",
      [x for i in range(N) for x in (
          f"Vd{i} sd{i} 0 pulse(" + ("0 {vdd}" if i % 2 else "{vdd} 0") + " 1n 60p 60p {0.5/fdco-60p} {1/fdco})",
          f"Rd{i} sd{i} g{i} 50")])
# the search: bisection of every u<i> at once; then the sweep around its results
S = [f"set u{i} = \"$ust\"" for i in range(N)]
# the edges that pass tap i after the sampled one: those in the chain when g
# falls (at tg), tap i's inputs (i + 3) stages from na: k = floor((tg + (i + 3)
# tau - tsmp) / half period); k = 0 holds the data after its edge, else np =
# ceil(k / 2) whole pulses (2 np - 1 edges) and the data ends at rest
S += ["* edges behind the sampled one, until the chain drains"]
for i in range(N):
    S += [f"let kx = floor(($tgv + {i + 3} * $tauv - $tsmpv) / $hpv)",
          "if kx < 1", "  let npx = 1", "  let pwx = 20n", "  let prx = 40n", "else",
          "  let npx = ceil(kx / 2)", "  let pwx = $pwv", "  let prx = $perv", "end",
          f"set np{i} = \"$&npx\"", f"set pw{i} = \"$&pwx\"", f"set per{i} = \"$&prx\""]
S += ["echo \"# tap np pw (s): the data's pulses after the sampled edge, their width\" > ofs_drain.txt"]
S += [f"echo \"{i} $np{i} $pw{i}\" >> ofs_drain.txt" for i in range(N)]
S += ["let it = 0", "while it < nstepsc"]
S += [f"  alter @vd{i}[pulse] = " + pulse(i, f"$u{i}") for i in range(N)]
S += ["  save $qvecs", "  tran 10p 4.95n 0 5p", "  linearize $qvecs"]
for i in range(N):
    S += [f"  let qv = v(q{i})[495]", "  if qv > vh", f"    let un = $u{i} + $h", "  else",
          f"    let un = $u{i} - $h", "  end", f"  set u{i} = \"$&un\""]
S += ["  let hn = $h / 2", "  set h = \"$&hn\"", "  destroy all", "  let it = it + 1", "end",
      f"echo \"# tap u (s): the bisection's result\" > ofs_u.txt"]
S += [f"echo \"{i} $u{i}\" >> ofs_u.txt" for i in range(N)]
# the sweep: nsw runs with every u<i> at its result + (k - (nsw - 1)/2) dsw;
# each flop's final q at each point goes to ofs_sweep.txt (k tap q)
S += ["echo \"# k tap q (V): the sweep, every tap at u + (k - (nsw - 1)/2) dsw\" > ofs_sweep.txt",
      "let ks = 0", "while ks < nswc", "  let off = (ks - (nswc - 1) / 2) * dswc", "  set offv = \"$&off\"",
      "  set kv = \"$&ks\""]
for i in range(N):
    S += [f"  let un = $u{i} + $offv", f"  set uc{i} = \"$&un\"", f"  alter @vd{i}[pulse] = " + pulse(i, f"$uc{i}")]
S += ["  save $qvecs", "  tran 10p 4.95n 0 5p", "  linearize $qvecs"]
for i in range(N):
    S += [f"  let qv = v(q{i})[495]", f"  echo \"$kv {i} $&qv\" >> ofs_sweep.txt"]
S += ["  destroy all", "  let ks = ks + 1", "end"]
block(DECK, "* ---- search (written by benches/tdc_offset_gen.py)", "* ---- end of the search", S)

DB, DE = "* ---- draw check (written by benches/tdc_offset_gen.py)", "* ---- end of the draw check"
block(DECK, DB, DE, draws("ofs_draws.txt"))
block(ROOT / "benches" / "tdc.sp", DB, DE, draws("tdc_draws.txt"))
block(ROOT / "benches" / "tdc.sp", QB, QE,
      [x for i in range(N) for x in (f"Xb{i} q{i} 0 0 vdl vdl qb{i} sky130_fd_sc_hd__buf_1",
                                     f"Cwq{i} q{i} 0 2f $ * estimate: wire to the logic")])
print(f"{DECK.relative_to(ROOT)}: tdc_ofs with N = {N} taps, {len(head)} head lines")
