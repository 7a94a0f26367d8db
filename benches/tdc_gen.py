#!/usr/bin/env python3
"""Writes spice/tdc.spice: the Olispan TDC (architecture "Analog blocks", row
tdc; design review R4, R9, R11).  The tap cell is repetitive, so its lines are
written here once and repeated N times; every size and its reason is in this
file and beside each device in the output.

    python3 benches/tdc_gen.py [N]      (default N below)

Structure
  in -> NAND(en) -> pre-inverter -> chain inverters C0..C(N+1) (nodes d0..d(N+1))
  flop i (StrongARM + NAND SR latch) compares d(i) and d(i+1); the input with
  the DCO's polarity goes to the + side, so q_i = in(t_ref - i*tau) in true
  polarity.  d(j) has the polarity of `in` for odd j, the opposite for even j.
  ref -> inverter (trunk) -> 4 branch inverters -> ck0..ck3,
  each branch clocking N/4 flops (balanced tree).
"""
import os
import sys

N = int(sys.argv[1]) if len(sys.argv) > 1 else 92
NBR = 4                       # clock branches
assert N % NBR == 0


def mos(name, d, g, s, b, kind, w, why, m=1):
    model = {"n": "sky130_fd_pr__nfet_01v8", "nl": "sky130_fd_pr__nfet_01v8_lvt",
             "p": "sky130_fd_pr__pfet_01v8"}[kind]
    a = w * 0.29
    p = 2 * (w + 0.29)
    mm = f" m={m}" if m != 1 else ""
    return (f"X{name} {d} {g} {s} {b} {model} w={w:g} l=0.15{mm} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g} $ {why}")


# sizes (um)
WCN = float(os.environ.get("TDC_WN", "1.68"))   # chain inverter n (lvt)
WCP = float(os.environ.get("TDC_WP", str(2 * WCN)))  # chain inverter p: 2x n
WSI = 0.42              # StrongARM input pair (chain load: keep minimum)
WST = float(os.environ.get("TDC_WST", "1.26"))   # StrongARM tail
WSX = float(os.environ.get("TDC_WSX", "0.84"))   # cross-coupled n and p
WSPC = 0.42             # precharge p
WSRN = 0.64             # SR latch NAND n (stacked)
WSRP = 0.84             # SR latch NAND p: q edge into the logic
CW_CHAIN = "1f"         # per chain node
CW_BR = "12f"           # per clock branch
CW_TRUNK = "10f"

L = []
o = L.append
ports = " ".join(f"q{i}" for i in range(N))
o(f"* tdc: Olispan time-to-digital converter, N = {N} taps (architecture")
o("* \"Analog blocks\", row tdc; design review R4, R9, R11; docs/blocks.md).")
o("* Written by benches/tdc_gen.py (one tap cell repeated); edit that script.")
o("* in -> NAND(en) -> pre-inverter -> inverter chain C0..C(N+1), nodes d0..d(N+1).")
o("* Flop i = StrongARM latch + NAND SR latch, comparing d(i) and d(i+1): the")
o("* input with the DCO's polarity drives the + side, so q_i = in(t_ref - i*tau),")
o("* true polarity, q0 nearest `in`. The differential crossing of d(i), d(i+1)")
o("* makes every tap one mean inverter delay (rise/fall asymmetry cancels).")
o("* ref -> inverter (trunk) -> 4 branch inverters -> ck0..ck3, each")
o(f"* clocking {N // NBR} flops: ck rises ~0.1-0.2 ns after ref rises.")
o("* q is set at each ref rising edge and held (SR latch) until the next.")
o("* en low holds the NAND output high: the chain stops (loop keeps en high).")
o("* Junctions: ad=as=w*0.29, pd=ps=2*(w+0.29) (0.29 um extension); sizes in um.")
o("* Per tap: 2 chain + 9 StrongARM + 8 SR = 19 devices; NDEV device instances in all.")
o("* Schematic figures (bench tdc, benches/tdc.sp): tau 25.5 / 33.2 / 19.8 ps at")
o("* tt / slow / fast, span 1.82 ns at fast; q settles <= 0.53 ns after ref at")
o("* slow except the taps next to a DCO edge (metastable: up to ~1.4 ns, +-1 tap,")
o("* rarely a 1-tap bubble); in pin 3.4 fF, ref pin 9.4 fF; 4.0 mW at tt, 1 GHz.")
o("* Ports: ref in en q0..q%d vdd vss" % (N - 1))
o(".subckt tdc ref in en")
for k in range(0, N, 16):
    o("+ " + " ".join(f"q{i}" for i in range(k, min(N, k + 16))))
o("+ vdd vss")
o("* ---- head: NAND(in, en); `in` on the upper nmos (next to the output) for speed")
o(mos("MHN1", "na", "in", "nh", "vss", "n", 1.26, "in pin <= 10 fF; drives the pre-inverter"))
o(mos("MHN2", "nh", "en", "vss", "vss", "n", 1.26, "series with MHN1, en gate"))
o(mos("MHP1", "na", "in", "vdd", "vdd", "p", 1.26, "in pin <= 10 fF"))
o(mos("MHP2", "na", "en", "vdd", "vdd", "p", 1.26, "en low holds na high: chain stops"))
o(f"CwNa na vss {CW_CHAIN} $ * estimate")
o("* ---- pre-inverter: gives C0 an input edge like a chain node's (same load)")
o(mos("MPN", "pa", "na", "vss", "vss", "nl", WCN, "chain size"))
o(mos("MPP", "pa", "na", "vdd", "vdd", "p", WCP, "chain size"))
o(mos("MDPa", "vdd", "pa", "vdd", "vss", "n", WSI, "dummy flop inputs: pa loaded like a tap node", m=2))
o(f"CwPa pa vss {CW_CHAIN} $ * estimate")
o("* ---- clock tree: ref -> r1 (trunk) -> 4 branch drivers -> ck0..ck3 (2 stages:")
o("* ck rises ~0.17 ns after ref at slow)")
o(mos("MRN1", "r1", "ref", "vss", "vss", "n", 2.5, "ref pin ~9.4 fF measured (limit 30); fan-out ~5 to the branches"))
o(mos("MRP1", "r1", "ref", "vdd", "vdd", "p", 5.0, "2x n"))
o(f"CwR1 r1 vss {CW_TRUNK} $ * estimate")
for b in range(NBR):
    o(mos(f"MBN{b}", f"ck{b}", "r1", "vss", "vss", "n", 3.0, f"branch driver: {N // NBR} flops (~2.6 fF each) + wire, fan-out ~5"))
    o(mos(f"MBP{b}", f"ck{b}", "r1", "vdd", "vdd", "p", 6.0, "2x n"))
    o(f"CwCk{b} ck{b} vss {CW_BR} $ * estimate")
o("* ---- chain: C(j) drives d(j); C0's input is pa")
for j in range(N + 2):
    inp = "pa" if j == 0 else f"d{j - 1}"
    why = "chain stage: 1.68/3.36 for tau 33.2 ps at slow (limit 35); lvt n for speed" if j == 0 else "chain stage, as C0"
    if j == N + 1:
        why = "terminating stage: loads d(N) like the chain"
    o(mos(f"MCN{j}", f"d{j}", inp, "vss", "vss", "nl", WCN, why))
    o(mos(f"MCP{j}", f"d{j}", inp, "vdd", "vdd", "p", WCP, "2x n: near-equal edges" if j == 0 else "chain stage p, as C0"))
    if j <= N:
        o(f"CwD{j} d{j} vss {CW_CHAIN} $ * estimate")
o(mos("MDD0", "vdd", "d0", "vdd", "vss", "n", WSI, "dummy flop input: d0 has one real flop"))
o(mos(f"MDD{N}", "vdd", f"d{N}", "vdd", "vss", "n", WSI, f"dummy flop input: d{N} has one real flop"))
o("* ---- flops: StrongARM (tail, input pair, cross-coupled pairs, precharge)")
o("* o1 falls when inp > inm; SR: q = NAND(o1, qb), qb = NAND(o2, q)")
for i in range(N):
    ck = f"ck{i // (N // NBR)}"
    # d(j) has in's polarity for odd j
    if i % 2 == 1:
        inp, inm = f"d{i}", f"d{i + 1}"
    else:
        inp, inm = f"d{i + 1}", f"d{i}"
    t, x1, x2, o1, o2, q, qb, s1, s2 = (f"t{i}", f"x1_{i}", f"x2_{i}", f"o1_{i}", f"o2_{i}",
                                       f"q{i}", f"qb{i}", f"s1_{i}", f"s2_{i}")
    first = (i == 0)
    o(f"* tap {i}: + {inp}, - {inm}, clock {ck}")
    def why(role, reason):
        return f"{role}: {reason}" if first else f"{role}, as tap 0"
    o(mos(f"MT{i}", t, ck, "vss", "vss", "n", WST, why("tail", "1.26 for fast evaluation and regeneration")))
    o(mos(f"MI{i}a", x1, inp, t, "vss", "n", WSI, why("input +", "minimum, it loads the chain")))
    o(mos(f"MI{i}b", x2, inm, t, "vss", "n", WSI, why("input -", "minimum, it loads the chain")))
    o(mos(f"MX{i}a", o1, o2, x1, "vss", "n", WSX, why("cross n", "2x minimum shortens metastable settling")))
    o(mos(f"MX{i}b", o2, o1, x2, "vss", "n", WSX, why("cross n", "2x minimum shortens metastable settling")))
    o(mos(f"MY{i}a", o1, o2, "vdd", "vdd", "p", WSX, why("cross p", "as the cross n")))
    o(mos(f"MY{i}b", o2, o1, "vdd", "vdd", "p", WSX, why("cross p", "as the cross n")))
    o(mos(f"MR{i}a", o1, ck, "vdd", "vdd", "p", WSPC, why("precharge", "minimum, ref low lasts ns")))
    o(mos(f"MR{i}b", o2, ck, "vdd", "vdd", "p", WSPC, why("precharge", "minimum, ref low lasts ns")))
    o(mos(f"MS{i}a", q, o1, "vdd", "vdd", "p", WSRP, why("SR p", "0.84: q rises ~0.1 ns after o1 into ~5 fF")))
    o(mos(f"MS{i}b", q, qb, "vdd", "vdd", "p", WSRP, why("SR p", "as MS0a, symmetric latch")))
    o(mos(f"MS{i}c", q, o1, s1, "vss", "n", WSRN, why("SR n", "stacked 0.64: q falls ~0.1 ns after qb")))
    o(mos(f"MS{i}d", s1, qb, "vss", "vss", "n", WSRN, why("SR n", "as MS0c")))
    o(mos(f"MS{i}e", qb, o2, "vdd", "vdd", "p", WSRP, why("SR p", "as MS0a")))
    o(mos(f"MS{i}f", qb, q, "vdd", "vdd", "p", WSRP, why("SR p", "as MS0a")))
    o(mos(f"MS{i}g", qb, o2, s2, "vss", "n", WSRN, why("SR n", "as MS0c")))
    o(mos(f"MS{i}h", s2, q, "vss", "vss", "n", WSRN, why("SR n", "as MS0c")))
o(".ends tdc")
NDEV = sum(1 for x in L if x.startswith("X"))
L = [x.replace("NDEV", str(NDEV)) if x.startswith("* Per tap") else x for x in L]
OUT = os.environ.get("TDC_OUT", "spice/tdc.spice")
open(OUT, "w").write("\n".join(L) + "\n")
print(f"{OUT}: N = {N}, {sum(1 for x in L if x.startswith('X'))} device instances")
