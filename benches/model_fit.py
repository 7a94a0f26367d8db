"""Olispan model bench: the loop model's tables, measured at the corner."""

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import loop

SEED = 1                   # the TDC's mismatch sample, as signoff's --samples draws sample 1
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(msg):
    raise SystemExit(f"model_fit: {msg}")


def number(text, key, where):
    """The last `key = value` line of an ngspice log."""
    m = re.findall(rf"(?m)^{key}\s*=\s*({NUM})\s*$", text)
    if not m:
        fail(f"{key} not printed: see {where}")
    return float(m[-1])


def wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    lines = Path(path).read_text().split("\n")
    head = lines[0].split()
    cols = [[] for _ in head]
    for k, line in enumerate(lines[1:], 2):
        w = line.split()
        if not w:
            continue
        if len(w) != len(head):
            fail(f"{path} line {k}: {len(w)} values, {len(head)} names")
        for c, x in zip(cols, w):
            c.append(float(x))
    if len(cols[0]) < 10:
        fail(f"{path} holds {len(cols[0])} rows")
    return {h.lower(): c for h, c in zip(head, cols)}


def crossings(t, v, level=0.0, rising=None, after=0.0):
    """Times at which v crosses level after `after` (linear between points)."""
    out = []
    for k in range(len(t) - 1):
        if t[k + 1] <= after:
            continue
        a, b = v[k] - level, v[k + 1] - level
        if (a < 0 <= b) or (a >= 0 > b):
            up = b > a
            if rising is None or up == rising:
                tc = t[k] - a * (t[k + 1] - t[k]) / (b - a)
                if tc > after:
                    out.append(tc)
    return out


# ---------------------------------------------------------------------------
# Models and cells

def mc_header(run):
    """The corner's model header with the kit's mismatch on and seed SEED:
    the lines signoff writes for a run of `--samples` (the kit's *_mm
    section differs from the nominal one by MC_MM_SWITCH alone)."""
    path = run.dir / "header_mm.spice"
    if path.exists():
        return path
    text = Path(run.header).read_text()
    if len(re.findall(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", text)) != 1:
        fail(f"{run.header}: no single `.param MC_MM_SWITCH=0` to switch the mismatch on")
    seed = re.findall(r"(?im)^\.option\s+seed\s*=\s*(\d+)", text)
    if len(seed) != 1:
        fail(f"{run.header}: no single `.option seed=`")
    text = re.sub(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text = re.sub(r"(?im)^(\.option\s+seed\s*=\s*)\d+", rf"\g<1>{SEED}", text)
    path.write_text(f"* {run.header} with mismatch, seed {SEED} (benches/model_fit.py)\n" + text)
    return path


def kit_cells(run):
    """sky130_fd_sc_hd__buf_1 (the TDC's q loads, as in the tdc bench),
    copied alone from the kit; loop.kit_cells gives buf_2."""
    path = run.dir / "kit_buf1.spice"
    if not path.exists():
        text = Path(loop.KIT_CELLS).read_text()
        m = re.search(r"(?ms)^\.subckt sky130_fd_sc_hd__buf_1 .*?^\.ends\b", text)
        if not m:
            fail(f"sky130_fd_sc_hd__buf_1 not found in {loop.KIT_CELLS}")
        path.write_text(f"* copied by benches/model_fit.py from {loop.KIT_CELLS}\n{m[0]}\n")
    return path


def mm_head(run):
    """Models with mismatch, the cells and the kit cells, vdd."""
    return "\n".join([f".include {mc_header(run)}", f".include {run.netlist}", f".include {loop.kit_cells(run)}",
                      f".include {kit_cells(run)}", f".param vdd={run.vdd}", f".csparam vdd_c={run.vdd}"]) + "\n"


def subckt(text, name):
    """A subcircuit's port list and body lines (continuations joined)."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?ms)^\.subckt {name} ([^\n]*)\n(.*?)^\.ends\b", text)
    if not m:
        fail(f"no subcircuit {name} in the netlist")
    return m[1].split(), [ln for ln in m[2].split("\n") if ln.strip() and not ln.startswith("*")]


def spine(j, n):
    """The clock spine's node j: the head's four drivers drive the quarter centres ck0..ck3."""
    drv = {n // 8 + b * n // 4: f"ck{b}" for b in range(4)}
    return drv.get(j, f"c{j}")


class Tdc:
    """The tdc cell as simulated: its head and taps."""

    def __init__(self, run):
        text = Path(run.netlist).read_text()
        ports, body = subckt(text, "tdc")
        self.n = len([p for p in ports if re.fullmatch(r"q\d+", p)])
        if self.n != loop.tdc_taps():
            fail(f"the netlist's tdc has {self.n} q ports, spice/tdc.spice {loop.tdc_taps()}")
        taps = [ln for ln in body if re.match(r"(?i)xt\d+ ", ln)]
        first = body.index(taps[0])
        self.head = body[:first]
        if [ln.split()[0].lower() for ln in taps] != [f"xt{i}" for i in range(self.n)]:
            fail("the tdc cell's taps are not xt0..xt(N-1) in order")
        for i, ln in enumerate(taps):
            w = ln.split()
            if w[1:5] != [f"d{i}", f"d{i + 1}", spine(i, self.n), spine(i + 1, self.n)] or w[-1] != "tdc_tap":
                fail(f"tap {i} of the tdc cell is not on d{i}, d{i + 1} and the spine: {ln}")
        self.taps = taps

    def draws_lines(self, fname):
        """ngspice lines that write each tap's input pair's and one cross-coupled
        device's threshold shift (the check that two decks drew alike)."""
        dev = (("xmia", "sky130_fd_pr__nfet_01v8"), ("xmib", "sky130_fd_pr__nfet_01v8"),
               ("xmya", "sky130_fd_pr__pfet_01v8"))
        out = [f"echo \"# delvto (V) of each tap's XMIa XMIb XMYa\" > {fname}"]
        for i in range(self.n):
            out.append("print " + " ".join(f"@m.xdut.xt{i}.{d}.m{m}[delvto]" for d, m in dev) + f" >> {fname}")
        return out

    def q_loads(self):
        out = []
        for i in range(self.n):
            out += [f"Xb{i} q{i} 0 0 vdl vdl qb{i} sky130_fd_sc_hd__buf_1 $ the logic's capture input",
                    f"Cwq{i} q{i} 0 2f $ * estimate: wire to the logic"]
        return out


def read_draws(path):
    got = []
    for line in Path(path).read_text().splitlines():
        m = re.fullmatch(rf"\s*(@\S+)\s*=\s*({NUM})\s*", line)
        if m:
            got.append((m[1].lower(), float(m[2])))
    return dict(got)


# ---------------------------------------------------------------------------
# TDC: each tap's switching delay (the tdc bench's run A)

T_IN = 1.5e-9              # the `in` pulse, after en rises at 1 ns
T_REF_A = T_IN + 3.6e-9    # ref's source edge: both `in` edges have crossed the chain
TMAX_A = 4e-12             # step ceiling of the chain run (the tdc bench's)


def tdc_chain(run, tdc):
    """Each tap's switching delay for a rising and a falling `in` edge:
    T_i = (theta_i - t_in) - (s_i - t_ref), theta_i the crossing of d_i and
    d_(i+1) after the `in` edge, s_i the rising vdd/2 crossing of its clock
    node, t_in and t_ref the pins' vdd/2 crossings."""
    n = tdc.n
    q = " ".join(f"q{i}" for i in range(n))
    vecs = (["v(in)", "v(ref)", "v(xdut.g)"] + [f"v(xdut.d{j})" for j in range(n + 1)]
            + [f"v(xdut.{spine(j, n)})" for j in range(1, n + 1)])
    t_end = T_REF_A + 1.2e-9
    # the chain at rest (in low, en low): d(j) high for even j; without it a
    # mismatch sample's operating point may leave a pulse in the chain
    ic = [f"v(xdut.d{j})={run.vdd if j % 2 == 0 else 0}" for j in range(n + 2)]
    inc = [mm_head(run).rstrip(),
           f".csparam t_end={t_end}",
           f".csparam t_max={TMAX_A}",
           f".param t_in={T_IN} t_ref={T_REF_A}",
           f".ic v(xdut.na)={run.vdd} v(xdut.pa)=0 " + " ".join(ic),
           "* the TDC: the deck's first kit instance",
           f"XDUT refp inp en {q} vda 0 tdc",
           *tdc.q_loads(),
           ".control",
           f"set chainvecs = ( {' '.join(vecs)} )",
           *tdc.draws_lines("tdc_draws.txt"),
           ".endc"]
    d, text = loop.run_deck(run, "tdc_chain", "model_tdc.sp", "tdc.inc", "\n".join(inc) + "\n")
    w = wrdata(d / "tdc_chain.txt")
    t = w["time"]
    vdd = run.vdd
    t_en = 0.5e-9
    tin_r = crossings(t, w["v(in)"], vdd / 2, True, t_en)
    tin_f = crossings(t, w["v(in)"], vdd / 2, False, t_en)
    t_ref = crossings(t, w["v(ref)"], vdd / 2, True, t_en)
    if not tin_r or not tin_f or not t_ref:
        fail(f"tdc_chain: no `in` or ref edge after {t_en * 1e9:.2f} ns: see {d}")
    tin_r, tin_f, t_ref = tin_r[0], tin_f[0], t_ref[0]
    rise, fall, ck = [], [], []
    for i in range(n):
        a, b = w[f"v(xdut.d{i})"], w[f"v(xdut.d{i + 1})"]
        c = crossings(t, [x - y for x, y in zip(a, b)], 0.0, None, t_en)
        if len(c) < 2 or c[0] < tin_r:
            fail(f"tdc_chain: tap {i}'s inputs cross {len(c)} times after {t_en * 1e9:.2f} ns,"
                 f" the first at {c[0] * 1e9 if c else float('nan'):.3f} ns, before the `in` edge"
                 " (the chain had not drained) or too few")
        if c[1] > t_ref:
            fail(f"tdc_chain: the falling `in` edge reaches tap {i} after ref")
        s = crossings(t, w[f"v(xdut.{spine(i + 1, n)})"], vdd / 2, True, t_ref - 0.2e-9)
        if not s:
            fail(f"tdc_chain: no clock at tap {i}")
        rise.append((c[0] - tin_r) - (s[0] - t_ref))
        fall.append((c[1] - tin_f) - (s[0] - t_ref))
        ck.append(s[0] - t_ref)
    return {"rise": rise, "fall": fall, "ck": ck, "draws": read_draws(d / "tdc_draws.txt"), "dir": d}


# ---------------------------------------------------------------------------
# TDC: each flop's threshold (the tdc_offset bench's search)

NL_CH, PL_CH = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"
CH_N = "w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94"
CH_P = "w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3"
DUM = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
OFS_STEPS = 6              # bisection runs: the bracket is 4 H0_TAU stage delays / 2^OFS_STEPS wide
XMID_TAU = 2.8             # the search's start and half reach, in stage delays of the cal run
H0_TAU = 1.0
OFS_KMAX = 1               # data edges behind the sampled one, at most (the chain drains more)
OFS_TMAX = 5e-12           # step ceiling of the offset runs (the tdc_offset bench's)
OFS_STEP = 1e-12           # ... and where the flops decide


def ofs_subckt(tdc):
    """tdc_ofs: the cell's head, its taps on the spine with their own
    inputs a<i>, y<i>, then each tap's drivers and loads (after the taps:
    they draw later), as benches/tdc_offset_gen.py writes it."""
    n = tdc.n
    out = [".subckt tdc_ofs ref in en " + " ".join(f"g{i}" for i in range(n)) + " "
           + " ".join(f"q{i}" for i in range(n)) + " vdd vss"]
    out += tdc.head
    for i in range(n):
        qp, qn = (f"q{i}", f"qx{i}") if i % 2 else (f"qx{i}", f"q{i}")
        out.append(f"xt{i} a{i} y{i} {spine(i, n)} {spine(i + 1, n)} {qp} {qn} vdd vss tdc_tap")
    for i in range(n):
        out += [f"XP{i}N p{i} g{i} vss vss {NL_CH} {CH_N} $ chain stage",
                f"XP{i}P p{i} g{i} vdd vdd {PL_CH} {CH_P} $ chain stage",
                f"XDP{i} vdd p{i} vdd vss {DUM} m=2 mult=2 $ two dummy flop inputs",
                f"CwP{i} p{i} vss 1f $ * estimate: chain node wire",
                f"XA{i}N a{i} p{i} vss vss {NL_CH} {CH_N} $ chain stage: drives the tap's + input",
                f"XA{i}P a{i} p{i} vdd vdd {PL_CH} {CH_P} $ chain stage",
                f"XDA{i} vdd a{i} vdd vss {DUM} $ dummy input: the flop before",
                f"CwA{i} a{i} vss 1f $ * estimate: chain node wire",
                f"XN{i}N z{i} y{i} vss vss {NL_CH} {CH_N} $ next chain stage",
                f"XN{i}P z{i} y{i} vdd vdd {PL_CH} {CH_P} $ next chain stage",
                f"XDY{i} vdd y{i} vdd vss {DUM} $ dummy input: the flop after",
                f"XDZ{i} vdd z{i} vdd vss {DUM} m=2 mult=2 $ two dummy flop inputs",
                f"CwZ{i} z{i} vss 1f $ * estimate: chain node wire"]
    out.append(".ends tdc_ofs")
    return out


def tdc_offsets(run, tdc, falling):
    """Each flop's threshold x_i (theta_i - s_i at which it reports the
    edge: its inputs' crossing less than x_i after its clock), for the data
    direction of a rising DCO edge (odd taps' d(i) rises), or of a falling
    one. Returns x (s) by tap, the bracket's half width, the draws."""
    n = tdc.n
    tag = "tdc_ofs_fall" if falling else "tdc_ofs_rise"
    mid = n // 2
    # tap i's data: rises (V1 = 0) where d(i) rises at the sampled edge
    up = [(i % 2 == 1) != falling for i in range(n)]
    inc = [mm_head(run).rstrip(),
           f".csparam tcal=2.4n",
           ".csparam hp=0.5n",
           *ofs_subckt(tdc),
           "* the copy of the TDC: the deck's first kit instance",
           "XDUT ref 0 vda " + " ".join(f"g{i}" for i in range(n)) + " " + " ".join(f"q{i}" for i in range(n))
           + " vda 0 tdc_ofs"]
    ramp = lambda i, dt: f"min(max((time-v(un{i})*1e-9-{dt:g})/60e-12,0),1)"
    for i in range(n):
        v1, v2 = ("0", "{vdd}") if up[i] else ("{vdd}", "0")
        # the sampled edge, a 60 ps ramp at v(un) ns, then where v(nm) > 0 the
        # next edge half a period later; a behavioural source sets no
        # breakpoints (88 sources' corners would cut the step everywhere)
        inc += [f"Vu{i} un{i} 0 1 $ tap {i}'s sampled edge (ns)",
                f"Vm{i} nm{i} 0 0 $ tap {i}'s edges behind it",
                f"Bd{i} sd{i} 0 V={v1}+({v2}-{v1})*({ramp(i, 0)}-(v(nm{i})>0.5?1:0)*{ramp(i, 0.5e-9)})"
                f" $ tap {i}'s data source",
                f"Rd{i} sd{i} g{i} 50"]
    # steps of at most OFS_STEP where the flops decide: a source of breakpoints
    inc += [f"Vgrid grid 0 pulse(0 1m 0.98n {OFS_STEP:g} {OFS_STEP:g} 0 {2 * OFS_STEP:g} {round(0.45e-9 / OFS_STEP)})"
            " $ breakpoints: the step where the flops decide",
            "Rgrid grid 0 1k"]
    inc += tdc.q_loads()
    c = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
         "option method=trap bypass=1 klu",
         *tdc.draws_lines("ofs_draws.txt"),
         "let vh = vdd_c / 2",
         f"set vdv = \"{run.vdd}\"",
         f"let tm = {OFS_TMAX}",
         "* cal: every tap's data edge at 1 ns",
         "tran 10p $&tcal 0 $&tm",
         "meas tran tg when v(xdut.g)=$&vh fall=1",
         f"meas tran aa when v(xdut.a{mid})=$&vh cross=1",
         f"meas tran ya when v(xdut.y{mid})=$&vh cross=1",
         f"meas tran ab when v(xdut.a{mid + 1})=$&vh cross=1",
         f"meas tran yb when v(xdut.y{mid + 1})=$&vh cross=1",
         "let tauc = (ya - aa + yb - ab) / 2",
         "if tg < 1n or tauc < 5p or tauc > 100p",
         "  echo \"model_tdc_ofs: the cal run found no gate stop or no stage delay\"",
         "  quit 1",
         "end",
         f"let xmid = {XMID_TAU} * tauc",
         f"let h0 = {H0_TAU} * tauc",
         "echo \"tg_s = $&tg\"",
         "echo \"tauc_s = $&tauc\"",
         "echo \"xmid_s = $&xmid\"",
         "echo \"h0_s = $&h0\"",
         "echo \"# tap x_at_1ns (s): theta - s with the data edge at 1 ns\" > ofs_cal.txt",
         "let tend = 0",
         "let glo = 1",
         "let ghi = 0"]
    for i in range(n):
        c += [f"meas tran th{i} when v(xdut.a{i})=v(xdut.y{i}) cross=1",
              f"meas tran sk{i} when v(xdut.{spine(i + 1, n)})=$&vh rise=1",
              f"let x1 = th{i} - sk{i}",
              f"echo \"{i} $&x1\" >> ofs_cal.txt",
              # start at x = xmid
              "let un = 1n + xmid - x1",
              f"set u{i} = \"$&un\"",
              # the edges behind the sampled one that reach the tap before the chain drains
              f"let kx = floor((tg + {i + 3} * tauc - sk{i} - xmid) / hp)",
              f"if kx > {OFS_KMAX}", f"  let kx = {OFS_KMAX}", "end",
              "if kx < 0", "  let kx = 0", "end",
              f"set nm{i} = \"$&kx\"",
              "let te = 1n + 2 * h0 - x1 + xmid + kx * hp + 60p",
              "if te > tend", "  let tend = te", "end",
              "let ulo = 1n + xmid - 2 * h0 - x1",
              "if ulo < glo", "  let glo = ulo", "end",
              f"if sk{i} > ghi", f"  let ghi = sk{i}", "end"]
    c += ["let tread = tend + 0.4n",
          # the search's window of short steps: the earliest data edge to the
          # latest clock plus the latest threshold and the decision
          "let glo = glo - 20p",
          f"let npg = ceil((ghi + xmid + 2 * h0 + 250p - glo) / {2 * OFS_STEP:g})",
          "set glo = \"$&glo\"",
          "set npg = \"$&npg\"",
          "echo \"tread_s = $&tread\"",
          "set tread = \"$&tread\"",
          "set h = \"$&h0\"",
          "destroy all",
          "echo \"# it tap u (s) q (V)\" > ofs_search.txt",
          "let it = 0",
          f"while it < {OFS_STEPS}",
          "  set itv = \"$&it\""]
    c.append(f"  alter @vgrid[pulse] = [ 0 1m $glo {OFS_STEP:g} {OFS_STEP:g} 0 {2 * OFS_STEP:g} $npg ]")
    for i in range(n):
        c += [f"  let us = $u{i} * 1e9", f"  alter @vu{i}[dc] = $&us", f"  alter @vm{i}[dc] = $nm{i}"]
    c += ["  tran 10p $tread 0 $&tm", "  let nl = length(time) - 1"]
    for i in range(n):
        c += [f"  let qv = v(q{i})[nl]", f"  echo \"$itv {i} $u{i} $&qv\" >> ofs_search.txt",
              f"  if qv {'<' if falling else '>'} vh", f"    let un = $u{i} + $h", "  else",
              f"    let un = $u{i} - $h", "  end",
              f"  set u{i} = \"$&un\""]
    c += ["  let hn = $h / 2", "  set h = \"$&hn\"", "  destroy all", "  let it = it + 1", "end",
          "rusage all", "quit", ".endc"]
    d, text = loop.run_deck(run, tag, "model_tdc_ofs.sp", "ofs.inc", "\n".join(inc + c) + "\n")
    return read_offsets(d, text, n, run.vdd, falling)


def read_offsets(d, text, n, vdd, falling):
    """Thresholds from the search: x_i(1 ns) from the cal run, each flop's
    decisions at its tested points (q high: it saw a rising DCO edge; low:
    a falling one, its data inverted); the threshold is the middle of the
    bracket [latest point at which it saw the edge, earliest at which it
    missed it], which must hold every seen point before every missed one."""
    x1 = {}
    for line in (d / "ofs_cal.txt").read_text().splitlines():
        w = line.split()
        if w and not w[0].startswith("#"):
            x1[int(w[0])] = float(w[1])
    if sorted(x1) != list(range(n)):
        fail(f"{d / 'ofs_cal.txt'} holds {len(x1)} taps, not {n}")
    seen = {i: [] for i in range(n)}
    missed = {i: [] for i in range(n)}
    rows = 0
    for line in (d / "ofs_search.txt").read_text().splitlines():
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        if len(w) != 4:
            fail(f"{d / 'ofs_search.txt'}: not `it tap u q`: {line!r}")
        i, u, q = int(w[1]), float(w[2]), float(w[3])
        rows += 1
        x = x1[i] + u - 1e-9
        (seen if (q > 0.5 * vdd) != falling else missed)[i].append(x)
    if rows != n * OFS_STEPS:
        fail(f"{d / 'ofs_search.txt'}: {rows} decisions, not {n * OFS_STEPS}")
    xs, half = [], 0.0
    for i in range(n):
        if not seen[i] or not missed[i]:
            fail(f"tdc offsets: flop {i} {'saw' if seen[i] else 'missed'} the edge at every point of the"
                 f" search: its threshold lies outside the reach ({d})")
        lo, hi = max(seen[i]), min(missed[i])
        if lo >= hi:
            fail(f"tdc offsets: flop {i} saw the edge at {lo * 1e12:.2f} ps and missed it at {hi * 1e12:.2f} ps")
        xs.append((lo + hi) / 2)
        half = max(half, (hi - lo) / 2)
    return {"x": xs, "half": half, "draws": read_draws(d / "ofs_draws.txt"), "dir": d,
            "tauc": number(text, "tauc_s", d / "ngspice.log"), "tread": number(text, "tread_s", d / "ngspice.log")}


# ---------------------------------------------------------------------------
# DCO: its period at each code, loaded as in the loop

FIRST = (25e-9, 18e-9)     # the first point's dwell from t = 0 and the start of its reading (ring settled, vbp held)
SHORT = (9e-9, 6e-9)       # a code point's dwell and its reading, after the code's change has settled
LONG = (21e-9, 18e-9)      # the duty cycle's dwell and reading
STEP_AT = 12e-9            # header-step deck: the step, from the running state
STEP_TAIL = 100e-9         # ... and the settling read after it
CHECKS = [(5, 0xA5), (10, 0x5A), (15, 0xFF)]   # mixed (band, fine pins) codes, each header
DUTY_CODE = (8, 0x80)      # header 0: the duty cycle's code
DRIFT_MAX = 3e-3           # the base code's readings: spread allowed (a slow drift, interpolated out)


def dco_points(run, name, points, hold=True, ic=None, first=FIRST):
    """The DCO at each (header, band, fine pins) point for its dwell (a
    (dwell, read) pair; the first point's from t = 0, read from first[1]);
    vbp held throughout (hold), or free with the bias, its mirror and the
    ring's supply preset (ic). Returns the run folder and each point's
    reading window."""
    starts, wins, t = [], [], 0.0
    for k, (h, b, f, (dwell, read)) in enumerate(points):
        if k == 0:
            dwell, read = first[0], first[0] - first[1]
        starts.append(t)
        t += dwell
        wins.append((t - read, t))
    t_stop = t
    lines = [loop.corner_head(run).rstrip(), loop.bridge_models(run.vdd).rstrip(),
             f".param c_tdc_in={loop.C_TDC_IN} t_hold={t_stop + 1e-9 if hold else 10e-12}",
             f".csparam t_stop={t_stop}"]
    det = f" v(xdco.run)={run.vdd:.4f} v(xdco.stp)=0"
    if ic:
        lines.append(f".ic v(vbp)={ic['vbp']:.6f} v(xbias.ya)={ic['ya']:.6f} v(xdco.vv)={ic['vv']:.6f}" + det)
    else:
        # the ring kicked, its supply near its running level, the stop detect running
        lines.append(f".ic v(xdco.vv)={0.75 * run.vdd:.4f}" + det)
    lines += loop.code_sources(run.vdd, [(h, b, f) for h, b, f, _ in points], starts, digits=5)
    static = {"en_l": 1, "dith0_l": 0, "dith1_l": 0} | {f"mod{i}_l": (20 >> i) & 1 for i in range(5)}
    for node, bit in static.items():
        lines.append(f"v{node} {node} 0 {run.vdd * bit}")
    d, _ = loop.run_deck(run, name, "model_dco.sp", "dco.inc", "\n".join(lines) + "\n")
    return d, wins


def freq(run, d, a, b):
    m = loop.olmeas("freq", d / "fit.txt", "v(dco)", "--from", a, "--to", b, "--thr", run.vdd / 2)
    if "freq_hz" not in m or not 1e8 < m["freq_hz"] < 1e10:
        fail(f"no DCO frequency over {a * 1e9:.1f}-{b * 1e9:.1f} ns in {d}")
    return m["freq_hz"]


def average(path, vec, a, b):
    """A vector's time average over [a, b] (trapezoids)."""
    w = wrdata(path)
    t, v = w["time"], w[vec]
    s = span = 0.0
    for k in range(len(t) - 1):
        if t[k] >= a and t[k + 1] <= b:
            s += (v[k] + v[k + 1]) / 2 * (t[k + 1] - t[k])
            span += t[k + 1] - t[k]
    if span < 0.9 * (b - a):
        fail(f"{path}: {vec} not written over {a * 1e9:.1f}-{b * 1e9:.1f} ns")
    return s / span


def dco_header(run, h, fine):
    """One header code's deck, vbp held (each dwell reads the settled
    period): the base code (band and fine pins 0) between the fine pin bits
    0-2 (fine) and again after every weight, each band pin bit alone, each
    fine pin bit alone (fine), the check codes; header 0 also the duty
    cycle's code. A weight is read against the base code's frequency
    interpolated to its dwell, so the ring's slow wander (~1e-4) cancels."""
    pts = [("base", (h, 0, 0))]
    if fine:
        for j in range(8):
            pts.append((("fine", j), (h, 0, 1 << j)))
            if j < 3:
                pts.append(("base", (h, 0, 0)))
    pts += [(("band", i), (h, 1 << i, 0)) for i in range(4)]
    pts += [("base", (h, 0, 0))] + [(("check", b, f), (h, b, f)) for b, f in CHECKS]
    if h == 0:
        pts.append(("duty", (0, *DUTY_CODE)))
    d, wins = dco_points(run, f"dco_h{h}", [(*c, LONG if r == "duty" else SHORT) for r, c in pts])
    f = [freq(run, d, a, b) for a, b in wins]
    mid = [(a + b) / 2 for a, b in wins]
    bases = [(mid[k], f[k]) for k, (r, _) in enumerate(pts) if r == "base"]

    def base_at(tm):
        for (ta, fa), (tb, fb) in zip(bases, bases[1:]):
            if ta <= tm <= tb:
                return fa + (fb - fa) * (tm - ta) / (tb - ta)
        fail(f"dco header {h}: no base reading after {tm * 1e9:.1f} ns")
    fb = [x for _, x in bases]
    out = {"f0": sum(fb) / len(fb), "dir": d, "drift": (max(fb) - min(fb)) / min(fb),
           "points": [(c, x) for (r, c), x in zip(pts, f)], "wband": [None] * 4}
    if out["drift"] > DRIFT_MAX:
        fail(f"dco header {h}: the base code's readings spread by {out['drift'] * 100:.3f}% ({d})")
    if fine:
        out["wfine"] = [None] * 8
    for k, (r, c) in enumerate(pts):
        if r[0] in ("fine", "band"):
            out["w" + r[0]][r[1]] = base_at(mid[k]) / f[k] - 1
    if h == 0:
        a, b = wins[-1]
        m = loop.olmeas("duty", d / "fit.txt", "v(dco)", "--from", a, "--to", b, "--thr", run.vdd / 2)
        if "duty_pct" not in m:
            fail(f"no duty cycle of the DCO in {d}")
        out["duty"] = m["duty_pct"] / 100
        a, b = wins[0]
        w = wrdata(d / "fit.txt")
        out["ic"] = {"vbp": w["v(vbp)"][0], "ya": w["v(xbias.ya)"][0],
                     "vv": average(d / "fit.txt", "v(xdco.vv)", a, b)}
    return out


def header_step(run, ic):
    """Header 0 -> 1 from the running state (.ic: the bias's operating
    point, the ring's supply as the header-0 deck read it), vbp free: the
    time constant of the frequency's settling after the step, fitted to
    f(t) = f_end - A exp(-t / tau) over the periods from 2 ns after it."""
    d, wins = dco_points(run, "dco_hstep", [(0, 0, 0, SHORT), (1, 0, 0, (STEP_TAIL, STEP_TAIL))], hold=False,
                         ic=ic, first=(STEP_AT, STEP_AT - 4e-9))
    edges = loop.rising_edges(d / "fit.txt", "v(dco)", run.vdd / 2)
    pts = [((a + b) / 2 - STEP_AT, 1 / (b - a)) for a, b in zip(edges, edges[1:]) if a > STEP_AT + 2e-9]
    if len(pts) < 50:
        fail(f"header step: {len(pts)} periods after the step ({d})")
    best = None
    for k in range(10, 4000):
        tau = k * 0.1e-9
        e = [math.exp(-t / tau) for t, _ in pts]
        n, se, sf = len(pts), sum(e), sum(f for _, f in pts)
        see, sef = sum(x * x for x in e), sum(x * f for x, (_, f) in zip(e, pts))
        det = n * see - se * se
        if det <= 0:
            continue
        c0 = (sf * see - se * sef) / det
        c1 = (n * sef - se * sf) / det
        res = sum((f - c0 - c1 * x) ** 2 for x, (_, f) in zip(e, pts))
        if best is None or res < best[0]:
            best = (res, tau, c0, c1)
    _, tau, f_end, amp = best
    if not 1.5e-9 < tau < 390e-9 or amp >= 0:
        fail(f"header step: no settling toward a higher frequency fitted (tau {tau * 1e9:.1f} ns,"
             f" amplitude {amp / 1e6:+.1f} MHz; {d})")
    a, b = wins[0]
    f_pre = freq(run, d, a, b)
    return {"tau": tau, "f_end": f_end, "amp": -amp, "f_pre": f_pre,
            "rms": math.sqrt(best[0] / len(pts)), "dir": d}


# ---------------------------------------------------------------------------
# Block delays: refbuf at each dither code, retime, a code pin

F_CLK = 19.75 * loop.F_REF  # retime's clock: REF moves a quarter of its period a cycle
N_REF_DLY = 5               # REF edges in the delay deck: the last four cover the clock's phase


def retime_stages():
    """Master-slave stages of the retime cell (spice/retime.spice): q
    follows its d by one clock edge a stage."""
    _, body = subckt((loop.ROOT / "spice" / "retime.spice").read_text(), "retime")
    masters = {m[1] for ln in body for m in [re.match(r"(?i)xm(\d+)\w*\s", ln)] if m}
    slaves = {m[1] for ln in body for m in [re.match(r"(?i)xs(\d+)\w*\s", ln)] if m}
    if not masters or masters != slaves:
        fail(f"retime: master stages {sorted(masters)}, slave stages {sorted(slaves)}")
    return len(masters)


def block_delays(run):
    t_end = 5e-9 + (N_REF_DLY - 1) * loop.T_REF + 5e-9
    inc = loop.corner_head(run) + (f".param c_tdc_ref={loop.C_TDC_REF} f_clk={F_CLK} t_clk=1n\n"
                                   f".csparam t_end={t_end}\n")
    d, text = loop.run_deck(run, "delays_model", "model_delays.sp", "delays.inc", inc)
    log = d / "ngspice.log"
    dith = [number(text, f"dith_delay{k}_s", log) for k in range(4)]
    code = {k: number(text, f"{k}_s", log) for k in ("code_rise", "code_fall", "buf_rise", "buf_fall")}
    w = wrdata(d / "edges.txt")
    t = w["time"]
    refs = crossings(t, w["v(ref)"], run.vdd / 2, True, 10e-9)
    clks = crossings(t, w["v(clk)"], run.vdd / 2, True)
    ckrs = crossings(t, w["v(ckr)"], run.vdd / 2, True, 10e-9)
    tc = 1 / F_CLK
    kk, dly = [], []
    for r in refs:
        nxt = [c for c in clks if c > r]
        q = [x for x in ckrs if x > r]
        if not nxt or not q:
            fail(f"retime: no clock edge or ckr edge after ref at {r * 1e9:.2f} ns ({d})")
        ph = (nxt[0] - r) / tc
        # only REF edges well clear of the flop's aperture
        if not 0.24 < ph < 0.76:
            continue
        before = [c for c in nxt if c < q[0]]
        kk.append(len(before))
        dly.append(q[0] - before[-1])
    if not kk:
        fail(f"retime: no REF edge clear of the clock's edges ({d})")
    if len(set(kk)) != 1:
        fail(f"retime: ckr rose on clock edges {kk} after ref")
    return {"dith": dith, "code": code, "k": kk[0], "retime": sum(dly) / len(dly), "n_ref": len(kk)}


# ---------------------------------------------------------------------------
# The table

MEASURE_FALL = True        # the falling DCO edge's thresholds measured (else derived from the rising)
FINE_HEADERS = (0, 1)      # headers whose fine weights are measured (band weights: every header)


def log(*words):
    loop.log(*words)


def in_range(name, value, lo, hi):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and lo <= value <= hi):
        fail(f"{name} = {value} lies outside [{lo:g}, {hi:g}]")
    return value


def fit_tables(run):
    """Measure the corner's figures in parallel decks and write
    run.dir/model_table.txt; returns its path."""
    t_bench = time.time()
    tdc = Tdc(run)
    # the shared include files, written before the decks start
    mm_head(run)
    jobs = {}
    # the TDC's decks one after another: with the kit's mismatch each holds
    # about 2 GB, and three corners side by side in CI ran out of memory
    def tdc_decks():
        out = {"ofs_rise": tdc_offsets(run, tdc, False)}
        if MEASURE_FALL:
            out["ofs_fall"] = tdc_offsets(run, tdc, True)
        out["chain"] = tdc_chain(run, tdc)
        return out
    with ThreadPoolExecutor(7) as pool:
        tdc_job = pool.submit(tdc_decks)

        def h0_and_step():
            r = dco_header(run, 0, 0 in FINE_HEADERS)
            r["step"] = header_step(run, r["ic"])
            return r
        jobs["h0"] = pool.submit(h0_and_step)
        for h in (1, 2, 3):
            jobs[f"h{h}"] = pool.submit(dco_header, run, h, h in FINE_HEADERS)
        jobs["delays"] = pool.submit(loop.block_delays, run, tdc.n, loop.N_S * loop.F_REF)
        jobs["blocks"] = pool.submit(block_delays, run)
        res = {k: v.result() for k, v in jobs.items()} | tdc_job.result()
    wall = (time.time() - t_bench) / 60
    return write_table(run, tdc, res, wall)


def write_table(run, tdc, res, wall):
    n = tdc.n
    lines = [f"# Olispan loop model table, corner {run.corner}: written by benches/model_fit.py"
             " (bench model, python3 benches/loop.py model); every figure measured in this run's decks.",
             "# SI units. Schematic netlists as signoff gave them ($SIGNOFF_NETLIST)."]
    rows = [f"corner {run.corner}", f"vdd {in_range('vdd', run.vdd, 1.0, 2.5):g}"]

    # DCO
    hs = {h: res[f"h{h}"] for h in range(4)}
    t0 = {h: 1 / hs[h]["f0"] for h in range(4)}
    for h in range(4):
        in_range(f"dco_t0 {h}", t0[h], 0.2e-9, 3e-9)
        if h and t0[h] >= t0[h - 1]:
            fail(f"dco_t0: header {h} ({t0[h] * 1e12:.1f} ps) is not faster than header {h - 1}")
    wb = {h: hs[h]["wband"] for h in range(4)}
    known = [h for h in FINE_HEADERS if "wfine" in hs[h]]
    if not known:
        fail("no header's fine weights measured")
    wf, how = {}, {}
    for h in range(4):
        if h in known:
            wf[h], how[h] = hs[h]["wfine"], "measured"
        else:
            # relative weights carried over: T = t0[h] (1 + W)
            k = min(known, key=lambda x: abs(x - h))
            wf[h], how[h] = wf.get(k) or hs[k]["wfine"], f"those of header {k} (relative weights, scaled by t0)"
    for h in range(4):
        for i, w in enumerate(wb[h]):
            in_range(f"dco_wband {h} {i}", w, 1e-4, 2.0)
        for j, w in enumerate(wf[h]):
            in_range(f"dco_wfine {h} {j}", w, 1e-6, 0.5)
    lines.append("# dco_t0, dco_wband, dco_wfine: the DCO loaded as in the loop (benches/model_dco.sp, nominal"
                 " devices), one deck a header code, a code point each 9 ns read over its last 6 ns, vbp held at its"
                 " operating-point value (the bias's own running value) so that each point reads the settled period;"
                 " a weight is T(bit alone)/t0 - 1 at band and fine pins 0, against the base code read between the"
                 " weights and interpolated to the bit's dwell; t0 the base code's mean")
    for h in range(4):
        if how[h] != "measured":
            lines.append(f"# header {h}: fine weights not measured, {how[h]}; t0, band weights and the check codes"
                         " measured")
    for h in range(4):
        rows.append(f"dco_t0 {h} {t0[h]:.6e}")
    for h in range(4):
        rows += [f"dco_wband {h} {i} {w:.6e}" for i, w in enumerate(wb[h])]
    for h in range(4):
        rows += [f"dco_wfine {h} {j} {w:.6e}" for j, w in enumerate(wf[h])]
    worst = worst_prod = worst_in = 0.0
    checks = []
    for h in range(4):
        for (hh, b, f), fm in hs[h]["points"]:
            if (b, f) not in CHECKS:
                continue
            rel = sum(wb[h][i] for i in range(4) if b >> i & 1) + sum(wf[h][j] for j in range(8) if f >> j & 1)
            fmod = 1 / (t0[h] * (1 + rel))
            err = fmod / fm - 1
            worst = max(worst, abs(err))
            prod = 1 / (t0[h] * (1 + sum(wb[h][i] for i in range(4) if b >> i & 1))
                        * (1 + sum(wf[h][j] for j in range(8) if f >> j & 1))) / fm - 1
            worst_prod = max(worst_prod, abs(prod))
            if 796e6 <= fm <= 1000e6:
                worst_in = max(worst_in, abs(err))
            checks.append(f"dco_check {h} {b} {f} {fm:.6e} {fmod:.6e}")
            log(f"dco check ({run.corner}): header {h}, band {b}, fine pins {f}: {fm / 1e6:.3f} MHz measured,"
                f" {fmod / 1e6:.3f} MHz by the linear-period model ({err * 100:+.3f}%)")
    lines.append("# dco_check H BAND FINEPINS F_MEASURED F_MODEL: mixed codes read in the same decks; F_MODEL from"
                 " the t0 and weights above")
    rows += checks
    duty = in_range("dco_duty", res["h0"]["duty"], 0.3, 0.7)
    lines.append(f"# dco_duty: olmeas duty of the DCO's output at header 0, band {DUTY_CODE[0]}, fine pins"
                 f" {DUTY_CODE[1]}")
    rows.append(f"dco_duty {duty:.5f}")
    st = res["h0"]["step"]
    tau = in_range("dco_hdr_tau_s", st["tau"], 2e-9, 400e-9)
    lines.append(f"# dco_hdr_tau_s: one header step in a deck (0 -> 1 at band and fine pins 0, {STEP_AT * 1e9:g} ns"
                 " after a start from the running state, vbp free), f(t) = f_end - A exp(-t/tau) fitted to the"
                 f" periods from 2 ns to {STEP_TAIL * 1e9:g} ns after the step")
    rows.append(f"dco_hdr_tau_s {tau:.6e}")

    # block delays
    ref_dly, div_dly = res["delays"]
    bl = res["blocks"]
    dith = bl["dith"]
    step = ((dith[1] - dith[0]) + (dith[2] - dith[0]) / 2) / 2
    in_range("ref_dly_s", ref_dly, 20e-12, 3e-9)
    in_range("dith_step_s", step, 1e-12, 200e-12)
    in_range("div_dly_s", div_dly, 20e-12, 2e-9)
    in_range("retime_dly_s", bl["retime"], 20e-12, 2e-9)
    code = (bl["code"]["code_rise"] + bl["code"]["code_fall"]) / 2
    in_range("code_dly_s", code, 10e-12, 3e-9)
    k_cell = retime_stages()
    if bl["k"] != k_cell:
        fail(f"retime: ckr rose on clock edge {bl['k']} after ref, but the cell has {k_cell} stages")
    lines += ["# ref_dly_s, div_dly_s: loop.block_delays (benches/loop_delays.sp): REF source mid-edge to ref,"
              " refbuf loaded as in the loop, dither 0; divider in to out at N_S f_ref",
              "# dith_delay_s D, dith_step_s: benches/model_delays.sp, one refbuf a dither code, each loaded as"
              " in the loop; the step is the mean of (D1 - D0) and (D2 - D0)/2",
              f"# retime_dly_s: retime's clk rising mid-edge to ckr's (the edge that moves ckr), clock at"
              f" {F_CLK / 1e6:g} MHz, mean of {bl['n_ref']} REF edges clear of the clock's edges; retime_edges from"
              f" the cell's {k_cell} stages, and the deck's ckr rose on that edge",
              "# code_dly_s: an estimate: from the kit buffer's input mid-edge to the DCO's fine7 switch node's"
              " mid-swing (the ring stopped), mean of rise and fall; the period follows within that cycle"]
    rows.append(f"ref_dly_s {ref_dly:.6e}")
    rows.append(f"dith_step_s {step:.6e}")
    rows += [f"dith_delay_s {k} {x:.6e}" for k, x in enumerate(dith)]
    rows.append(f"div_dly_s {div_dly:.6e}")
    rows.append(f"retime_dly_s {bl['retime']:.6e}")
    rows.append(f"retime_edges {bl['k']}")
    rows.append(f"code_dly_s {code:.6e}")

    # TDC
    ch, rise = res["chain"], res["ofs_rise"]
    for what, other in (("rise", rise), ("fall", res.get("ofs_fall"))):
        if other and set(other["draws"]) != set(ch["draws"]) or other and any(
                abs(ch["draws"][k] - other["draws"][k]) > 1e-9 + 1e-6 * abs(ch["draws"][k]) for k in ch["draws"]):
            fail(f"the chain deck and the {what} offset deck drew different mismatch on the taps")
    if len(ch["draws"]) != 3 * n or all(v == 0 for v in ch["draws"].values()):
        fail(f"the draw list holds {len(ch['draws'])} entries, or no mismatch was drawn")
    xr = rise["x"]
    if MEASURE_FALL:
        xf = res["ofs_fall"]["x"]
        fall_how = "measured (a second search with every tap's data inverted)"
    else:
        odd = sum(xr[1::2]) / len(xr[1::2])
        even = sum(xr[0::2]) / len(xr[0::2])
        xf = [x + (even - odd if i % 2 else odd - even) for i, x in enumerate(xr)]
        fall_how = ("derived, not measured: each flop's rising-edge threshold moved by the mean difference between"
                    f" the parities ({(even - odd) * 1e12:+.2f} ps for odd taps)")
    er = [t - x for t, x in zip(ch["rise"], xr)]
    ef = [t - x for t, x in zip(ch["fall"], xf)]
    for i in range(n):
        in_range(f"tdc_pos {i} rise", er[i], -1e-9, 5e-9)
        in_range(f"tdc_pos {i} fall", ef[i], -1e-9, 5e-9)
    slope = (er[-1] - er[0]) / (n - 1)
    in_range("tdc effective tap", slope, 5e-12, 100e-12)
    lines += [f"# tdc_pos I E_RISE E_FALL: flop I reports a rising (falling) DCO edge at the TDC's in pin when it"
              " came more than E before the rising edge of the TDC's ref pin (both at their vdd/2 crossings);"
              " E = T - x, T the tap's switching delay (benches/model_tdc.sp, run A of the tdc bench: in pin edge to"
              " the crossing of the flop's inputs, less ref pin edge to its clock), x the flop's threshold",
              f"#   (benches/model_tdc_ofs.sp, the tdc_offset bench's search: {OFS_STEPS} bisection runs, each"
              f" threshold to +-{max(rise['half'], res['ofs_fall']['half'] if MEASURE_FALL else 0) * 1e12:.2f} ps;"
              f" at most {OFS_KMAX} data edge behind the sampled one, where the bench toggles the data until the"
              " chain drains)",
              f"#   falling-edge thresholds {fall_how}",
              f"#   the kit's mismatch, seed {SEED}, drawn as signoff's --samples draws sample {SEED} for the tdc"
              " and tdc_offset benches (MC_MM_SWITCH = 1, the TDC the first kit instance in both decks; their draws"
              " checked equal); every other figure of this table with nominal devices"]
    rows.append(f"tdc_n {n}")
    rows += [f"tdc_pos {i} {er[i]:.6e} {ef[i]:.6e}" for i in range(n)]
    rows.append(f"tdc_ck_s {ch['ck'][0]:.6e}")
    lines.append("# tdc_ck_s: the ref pin's vdd/2 crossing to the clock's at tap 0 (informational)")
    path = run.dir / "model_table.txt"
    tmp = path.with_suffix(".tmp")
    tmp.write_text("\n".join(lines + rows) + "\n")
    tmp.replace(path)

    # the fits' figures
    for h in range(4):
        log(f"dco ({run.corner}): header {h}: t0 {t0[h] * 1e12:.2f} ps ({1 / t0[h] / 1e6:.2f} MHz), base code's"
            f" readings spread {hs[h]['drift'] * 100:.4f}%; band weights "
            + " ".join(f"{w:.5f}" for w in wb[h]) + f"; fine ({how[h]}) " + " ".join(f"{w:.6f}" for w in wf[h]))
    log(f"dco ({run.corner}): duty {duty:.4f}; header step 0 -> 1: tau {tau * 1e9:.1f} ns,"
        f" {st['f_pre'] / 1e6:.1f} -> {st['f_end'] / 1e6:.1f} MHz fitted (A {st['amp'] / 1e6:.1f} MHz, rms residual"
        f" {st['rms'] / 1e6:.2f} MHz; header 1's deck reads {hs[1]['f0'] / 1e6:.1f} MHz settled)")
    log(f"delays ({run.corner}): refbuf {ref_dly * 1e12:.1f} ps; dither " + ", ".join(f"{x * 1e12:.1f}" for x in dith)
        + f" ps (step {step * 1e12:.2f} ps); divider {div_dly * 1e12:.1f} ps; retime {bl['retime'] * 1e12:.1f} ps"
        f" on clock edge {bl['k']}; code pin {code * 1e12:.1f} ps (kit buffer alone"
        f" {(bl['code']['buf_rise'] + bl['code']['buf_fall']) / 2 * 1e12:.1f} ps)")
    mo = lambda v: sum(v) / len(v)
    log(f"tdc ({run.corner}): {n} taps; switching delay tap {(ch['rise'][-1] - ch['rise'][0]) / (n - 1) * 1e12:.3f} ps"
        f" (rising), ck at tap 0 {ch['ck'][0] * 1e12:.1f} ps; thresholds rising edge: odd {mo(xr[1::2]) * 1e12:.2f},"
        f" even {mo(xr[0::2]) * 1e12:.2f} ps; falling edge: odd {mo(xf[1::2]) * 1e12:.2f},"
        f" even {mo(xf[0::2]) * 1e12:.2f} ps ({'measured' if MEASURE_FALL else 'derived'});"
        f" effective tap {slope * 1e12:.3f} ps")
    log(f"dco ({run.corner}): the linear-period model's worst error over the check codes {worst * 100:.3f}%, over"
        f" those within 796-1000 MHz {worst_in * 100:.3f}%; T = t0 (1 + sum band) (1 + sum fine) would err by"
        f" {worst_prod * 100:.3f}% at worst")
    print(f"model_dco_fit_err_pct = {worst * 100:.4f}")
    log(f"model fits ({run.corner}): wall {wall:.2f} minutes, ngspice runs {sum(c['minutes'] for c in run.costs):.2f}"
        " CPU minutes")
    return path
