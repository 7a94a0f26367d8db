// Known-answer tests of the Olispan measurement library and its CLI.
// usage: test_meas OLMEAS_BINARY DATA_DIR SCRATCH_DIR
// Synthetic waveforms with known frequency, duty, phase step, settling,
// divider moduli, spur and jitter are measured and held to their known
// answers; deliberately wrong inputs (doubled frequency, inverted waveform,
// swapped edges, shifted alignment) must give answers outside the tolerance;
// garbled files must end in an error. Closing line: "N passed, N failed".
#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "../meas/measure.hpp"

using namespace olmeas;

static int g_pass = 0, g_fail = 0;
static std::string g_olmeas, g_data, g_tmp;

static void check(const std::string& name, bool ok, const std::string& detail = "") {
    (ok ? g_pass : g_fail)++;
    std::printf("%s  %s%s%s\n", ok ? "PASS" : "FAIL", name.c_str(), detail.empty() ? "" : "  ",
                detail.c_str());
}
static std::string fmt(double x) {
    char b[64];
    std::snprintf(b, sizeof b, "%.10g", x);
    return b;
}
// Known answer: |got - want| <= tol.
static bool near(double got, double want, double tol) {
    return std::isfinite(got) && std::fabs(got - want) <= tol;
}
static void kat(const std::string& name, double got, double want, double tol) {
    check(name, near(got, want, tol),
          "got " + fmt(got) + " want " + fmt(want) + " tol " + fmt(tol));
}
// Wrong input: the answer must miss the known one by more than the tolerance,
// i.e. the known-answer check above would have failed.
static void caught(const std::string& name, double got, double want, double tol) {
    check(name, !near(got, want, tol),
          "wrong input gives " + fmt(got) + ", known " + fmt(want) + " tol " + fmt(tol));
}
// The call must throw olmeas::Error (any other outcome fails).
static void expect_error(const std::string& name, const std::function<void()>& f) {
    try {
        f();
        check(name, false, "no error raised");
    } catch (const Error& e) {
        check(name, true, std::string("error: ") + e.what());
    } catch (const std::exception& e) {
        check(name, false, std::string("wrong exception type: ") + e.what());
    }
}
static void expect_ok(const std::string& name, const std::function<void()>& f) {
    try {
        f();
    } catch (const std::exception& e) {
        check(name, false, std::string("unexpected error: ") + e.what());
    }
}

// ---------------------------------------------------------------- waveforms
constexpr double VDD = 1.8;

// Edge times where phi(t) crosses k + frac, for k with the crossing in
// (t_start, t_end); phi increasing with phi(t) ~ a*(t - t0) + small.
static std::vector<double> phase_edges(const std::function<double(double)>& e, double a,
                                       double t0, double frac, double t_start, double t_end) {
    std::vector<double> out;
    auto phi = [&](double t) { return a * (t - t0) + e(t); };
    double k = std::ceil(phi(t_start) - frac);
    for (;; k += 1.0) {
        const double target = k + frac;
        double t = t0 + (target - e(t_start)) / a;
        for (int it = 0; it < 200; ++it) {
            double tn = t0 + (target - e(t)) / a;
            if (std::fabs(tn - t) < 1e-20) { t = tn; break; }
            t = tn;
        }
        if (t <= t_start) continue;
        if (t >= t_end) break;
        out.push_back(t);
    }
    return out;
}

// Trapezoid waveform 0..VDD with linear ramps of width tr centred on the edge
// times, sampled with random steps in [0.5, 1.5]*dt (a stand-in for ngspice's
// adaptive step). If `invert`, the waveform is VDD minus itself.
static Wave trapezoid(const std::vector<double>& rise, const std::vector<double>& fall,
                      double t_end, double dt, double tr, unsigned seed, bool invert = false,
                      const std::string& name = "out") {
    std::vector<std::pair<double, int>> tx;
    for (double t : rise) tx.push_back({t, +1});
    for (double t : fall) tx.push_back({t, -1});
    std::sort(tx.begin(), tx.end());
    for (std::size_t i = 1; i < tx.size(); ++i)
        if (tx[i].second == tx[i - 1].second || tx[i].first - tx[i - 1].first <= tr)
            throw std::logic_error("trapezoid: edges do not alternate or overlap");
    std::mt19937 rng(seed);
    std::uniform_real_distribution<double> u(0.5, 1.5);
    Wave w;
    w.name = name;
    std::size_t p = 0;
    const double level0 = (!tx.empty() && tx[0].second > 0) ? 0.0 : VDD;
    for (double t = 0; t <= t_end; t += dt * u(rng)) {
        while (p < tx.size() && tx[p].first - tr / 2 <= t) ++p;
        double v;
        if (p == 0) {
            v = level0;
        } else {
            const auto& x = tx[p - 1];
            double s = (t - x.first) / tr;
            if (s >= 0.5)
                v = x.second > 0 ? VDD : 0.0;
            else
                v = x.second > 0 ? VDD * (0.5 + s) : VDD * (0.5 - s);
        }
        w.t.push_back(t);
        w.v.push_back(invert ? VDD - v : v);
    }
    return w;
}

// Periodic clock: frequency f, duty d, first rising edge at t1.
static Wave clock(double f, double d, double t1, double t_end, double dt, double tr,
                  unsigned seed, bool invert = false) {
    std::vector<double> r, fl;
    for (double k = 0;; k += 1.0) {
        double t = t1 + k / f;
        if (t + d / f + tr >= t_end) break;
        r.push_back(t);
        fl.push_back(t + d / f);
    }
    return trapezoid(r, fl, t_end, dt, tr, seed, invert);
}

static void write_table(const std::string& path, const std::vector<std::string>& names,
                        const std::vector<double>& t, const std::vector<std::vector<double>>& cols) {
    std::ofstream f(path);
    for (std::size_t j = 0; j < names.size(); ++j) f << (j ? "  " : " ") << names[j];
    f << "\n";
    char b[64];
    for (std::size_t i = 0; i < t.size(); ++i) {
        std::snprintf(b, sizeof b, " %.12e", t[i]);
        f << b;
        for (const auto& c : cols) {
            std::snprintf(b, sizeof b, "  %.12e", c[i]);
            f << b;
        }
        f << "\n";
    }
}
static std::vector<std::string> read_lines(const std::string& path) {
    std::ifstream f(path);
    std::vector<std::string> v;
    std::string l;
    while (std::getline(f, l)) v.push_back(l);
    return v;
}
static void write_lines(const std::string& path, const std::vector<std::string>& v,
                        bool final_newline = true) {
    std::ofstream f(path);
    for (std::size_t i = 0; i < v.size(); ++i) {
        f << v[i];
        if (i + 1 < v.size() || final_newline) f << "\n";
    }
}

// Runs the CLI; returns exit status, fills name = value pairs from stdout.
static int run_cli(const std::string& args, std::map<std::string, std::string>& kv) {
    kv.clear();
    std::string cmd = g_olmeas + " " + args + " 2>" + g_tmp + "/cli_stderr.txt";
    FILE* p = popen(cmd.c_str(), "r");
    if (!p) return -1;
    char buf[4096];
    while (std::fgets(buf, sizeof buf, p)) {
        std::string l(buf);
        auto eq = l.find(" = ");
        if (eq == std::string::npos) continue;
        std::string v = l.substr(eq + 3);
        while (!v.empty() && (v.back() == '\n' || v.back() == '\r')) v.pop_back();
        kv[l.substr(0, eq)] = v;
    }
    int st = pclose(p);
    return WIFEXITED(st) ? WEXITSTATUS(st) : -1;
}
static double kvnum(const std::map<std::string, std::string>& kv, const std::string& k) {
    auto it = kv.find(k);
    double x;
    if (it == kv.end() || !parse_double(it->second, x)) return NAN;
    return x;
}
static std::string stderr_text() {
    auto v = read_lines(g_tmp + "/cli_stderr.txt");
    return v.empty() ? "" : v[0];
}

// ---------------------------------------------------------------- tests
static void test_ngspice_fixture() {
    // A file written by ngspice-45 itself (tests/data/ngspice_small.cir).
    const std::string path = g_data + "/ngspice_small.txt";
    expect_ok("ngspice fixture", [&] {
        Table tb = read_wrdata(path);
        check("ngspice: header names read", tb.names.size() == 4 && tb.names[0] == "time" &&
                                                tb.names[1] == "v(dco)" && tb.names[2] == "div");
        check("ngspice: 'dco' selects v(dco)", tb.column("dco") == 0);
        check("ngspice: 'V(DCO)' selects v(dco)", tb.column("V(DCO)") == 0);
        check("ngspice: 'v(div)' selects div", tb.column("v(div)") == 1);
        check("ngspice: 'ref' selects v(ref)", tb.column("ref") == 2);
        Wave d = tb.wave("v(dco)");
        Edges e = find_edges(d, 0.9);
        kat("ngspice: dco freq (Hz)", measure_freq(e.rising).freq_hz, 1e9, 1e9 * 1e-6);
        kat("ngspice: dco duty", measure_duty(e).duty_mean, 0.30, 1e-4);
        kat("ngspice: first rising crossing (s)", e.rising.at(0), 10e-12, 1e-15);
        Edges v = find_edges(tb.wave("div"), 0.9);
        auto c = cycle_counts(e.rising, v.rising);
        bool all4 = !c.empty();
        for (long x : c) all4 = all4 && x == 4;
        check("ngspice: div counts all 4 (" + std::to_string(c.size()) + " cycles)", all4);
    });
    std::map<std::string, std::string> kv;
    int rc = run_cli("freq " + path + " 'v(dco)'", kv);
    kat("cli ngspice: freq_hz", rc == 0 ? kvnum(kv, "freq_hz") : NAN, 1e9, 1e3);
}

static void test_freq() {
    const double f = 937.5e6, tr = 40e-12, T = 2e-6;
    Wave w = clock(f, 0.5, 0.3e-9, T, 10e-12, tr, 1);
    Edges e = find_edges(w, 0.9);
    FreqResult r = measure_freq(e.rising);
    kat("freq: 937.5 MHz (Hz)", r.freq_hz, f, f * 1e-6);
    kat("freq: period mean (s)", r.period_mean, 1 / f, 1e-18);
    kat("freq: period max-min (s)", r.period_max - r.period_min, 0.0, 1e-17);
    // window
    Window win{0.5e-6, 1.5e-6};
    Edges ew = find_edges(w, 0.9, 0, win);
    kat("freq: windowed (Hz)", measure_freq(ew.rising).freq_hz, f, f * 1e-6);
    check("freq: window keeps edges inside", ew.rising.front() >= win.from && ew.rising.back() <= win.to);
    // factor 2: a doubled frequency, and a half-period bug (every crossing
    // taken as a rising edge), must both miss the known answer
    Wave w2 = clock(2 * f, 0.5, 0.3e-9, T, 5e-12, tr / 2, 2);
    caught("freq: doubled-frequency input caught", measure_freq(find_edges(w2, 0.9).rising).freq_hz, f, f * 1e-6);
    std::vector<double> all = e.rising;
    all.insert(all.end(), e.falling.begin(), e.falling.end());
    std::sort(all.begin(), all.end());
    caught("freq: half-period bug (all crossings) caught", measure_freq(all).freq_hz, f, f * 1e-6);
    // sine, threshold at its middle: linear interpolation, symmetric errors
    Wave s;
    s.name = "sine";
    for (double t = 0; t < 1e-6; t += 25e-12) {
        s.t.push_back(t);
        s.v.push_back(0.9 + 0.9 * std::sin(2 * M_PI * 800e6 * t + 0.3));
    }
    Edges es = find_edges(s, 0.9);
    kat("freq: 800 MHz sine (Hz)", measure_freq(es.rising).freq_hz, 800e6, 800e6 * 1e-6);
    kat("duty: sine (ratio)", measure_duty(es).duty_mean, 0.5, 1e-4);
    kat("thr: mid threshold of sine", mid_threshold(s), 0.9, 1e-3);
}

static void test_duty() {
    const double f = 1e9, d = 0.3, tr = 60e-12;
    Wave w = clock(f, d, 0.2e-9, 1e-6, 10e-12, tr, 3);
    Edges e = find_edges(w, 0.9);
    DutyResult r = measure_duty(e);
    kat("duty: 30% at mid threshold", r.duty_mean, d, 1e-6);
    kat("duty: per-cycle spread", r.duty_max - r.duty_min, 0.0, 1e-6);
    // off-middle threshold: the ramps move the crossings by a known amount
    const double thr = 0.5, shift = (0.5 - thr / VDD) * tr;  // rising earlier, falling later
    Edges e5 = find_edges(w, thr);
    kat("duty: 30% at thr 0.5 V (ramp-shifted)", measure_duty(e5).duty_mean, d + 2 * shift * f, 1e-6);
    kat("edges: rising crossing at thr 0.5 V (s)", e5.rising.at(3), 0.2e-9 + 3 / f - shift, 1e-16);
    // swapped edge: inverted waveform, and falling taken for rising
    Wave wi = clock(f, d, 0.2e-9, 1e-6, 10e-12, tr, 3, true);
    caught("duty: inverted waveform caught", measure_duty(find_edges(wi, 0.9)).duty_mean, d, 0.005);
    Edges sw{e.falling, e.rising};
    caught("duty: rising/falling swapped caught", measure_duty(sw).duty_mean, d, 0.005);
    // inverted clock at 50% duty keeps its duty but moves its rising edges by T/2
    Wave h = clock(f, 0.5, 0.2e-9, 1e-7, 10e-12, tr, 4), hi = clock(f, 0.5, 0.2e-9, 1e-7, 10e-12, tr, 4, true);
    caught("edges: inverted 50% clock: first rising edge caught",
           find_edges(hi, 0.9).rising.at(0), find_edges(h, 0.9).rising.at(0), 0.05 / f);
}

static void test_hysteresis() {
    // 500 MHz clock with a 0.3 V glitch through the threshold in each low half
    const double f = 500e6, tr = 50e-12;
    std::vector<double> r, fl;
    for (int k = 0; k < 200; ++k) {
        double t = 1e-9 + k / f;
        r.push_back(t);
        fl.push_back(t + 0.5 / f);
    }
    Wave w = trapezoid(r, fl, 1e-9 + 200 / f, 5e-12, tr, 5);
    for (std::size_t i = 0; i < w.t.size(); ++i) {
        double ph = std::fmod(w.t[i] - 1e-9 + 10 / f, 1 / f) * f;  // 0..1 in a cycle
        if (ph > 0.70 && ph < 0.75) w.v[i] += 1.0;                  // low half: 0 -> 1.0 V
    }
    Edges e0 = find_edges(w, 0.9);
    caught("hyst: glitch adds edges without hysteresis (rising count)", double(e0.rising.size()), 200.0, 0.5);
    Edges e1 = find_edges(w, 0.9, 0.6);
    kat("hyst: 0.6 V hysteresis rising count", double(e1.rising.size()), 200.0, 0.5);  // starts below the band: first edge counts
    kat("hyst: freq with hysteresis (Hz)", measure_freq(e1.rising).freq_hz, f, f * 1e-6);
    kat("hyst: duty with hysteresis", measure_duty(e1).duty_mean, 0.5, 1e-6);
}

// A phase-step run: DCO phase a*(t - t0) + e(t), a = n*fref*(1 + ppm*1e-6),
// e = ef + A before t0, ef + A*exp(-(t-t0)/tau) after.
struct StepCase {
    double n = 20, fref = 50e6, t0 = 1e-6, ef = -0.45, A = 0.3, tau = 0.3e-6, ppm = 0;
    double t_end = 7e-6;
    std::function<double(double)> e() const {
        StepCase c = *this;
        return [c](double t) { return t < c.t0 ? c.ef + c.A : c.ef + c.A * std::exp(-(t - c.t0) / c.tau); };
    }
    double a() const { return n * fref * (1 + ppm * 1e-6); }
    std::vector<double> rising(double frac = 0) const { return phase_edges(e(), a(), t0, frac, 0, t_end); }
};

static void test_phase() {
    StepCase c;
    const double W = 0.02, H = 2e-6;
    // edges straight from the phase function
    PhaseSeq s = phase_error(c.rising(), c.n, c.fref, c.t0, {});
    kat("phase: first sample at t0 (s)", s.t.front(), c.t0, 1e-15);
    // at t0 the rate of e jumps by A/tau: the interpolated fraction may be off
    // by up to (A/tau)/(n*fref) UI there; elsewhere e is smooth
    kat("phase: err(t0) = ef + A (UI)", s.err.front(), c.ef + c.A, c.A / c.tau / (c.n * c.fref));
    double maxdev = 0;
    for (std::size_t k = 1; k < s.t.size(); ++k) maxdev = std::max(maxdev, std::fabs(s.err[k] - c.e()(s.t[k])));
    kat("phase: sequence vs e(t) after t0, max |dev| (UI)", maxdev, 0.0, 1e-5);
    SettleResult r = settle(s, c.n, c.fref, W, H);
    PhaseSeq s3 = phase_error(c.rising(), c.n, c.fref, c.t0, {3e-6, kInf});
    kat("phase: window from 3 us keeps the origin (final UI)", settle(s3, c.n, c.fref, W, H).final_ui, c.ef, 1e-3);
    const double ts = c.tau * std::log(c.A / W);                 // 0.8124 us after t0
    const double ts_sample = std::floor(ts * c.fref) / c.fref;   // last sample outside
    check("phase: settled", r.settled, r.why);
    kat("phase: settle time (s)", r.settle_s, ts_sample, 1e-12);
    kat("phase: final value (UI)", r.final_ui, c.ef, 1e-3);
    kat("phase: freq error (ppm)", r.freq_err_ppm, 0.0, 0.01);
    // through a sampled waveform (trapezoid at 1 GHz, ramps 100 ps)
    auto R = c.rising(0), F = c.rising(0.5);
    Wave w = trapezoid(R, F, c.t_end, 20e-12, 100e-12, 6);
    Edges e = find_edges(w, 0.9);
    PhaseSeq sw = phase_error(e.rising, c.n, c.fref, c.t0, {});
    SettleResult rw = settle(sw, c.n, c.fref, W, H);
    check("phase wave: settled", rw.settled, rw.why);
    kat("phase wave: settle time (s)", rw.settle_s, ts_sample, 1e-12);
    kat("phase wave: final value (UI)", rw.final_ui, c.ef, 1e-3);
    kat("phase wave: freq error (ppm)", rw.freq_err_ppm, 0.0, 0.01);
    // REF-edge sampling: a 50 MHz REF with rising edges at t0 + k/fref
    std::vector<double> rr, rf;
    for (int k = -40; k < 300; ++k) {
        double t = c.t0 + k / c.fref;
        if (t > 0.2e-9 && t + 10e-9 < c.t_end) { rr.push_back(t); rf.push_back(t + 10e-9); }
    }
    Wave ref = trapezoid(rr, rf, c.t_end, 20e-12, 100e-12, 7, false, "ref");
    std::vector<double> refr = find_edges(ref, 0.9).rising;
    PhaseSeq sr = phase_error(e.rising, c.n, c.fref, c.t0, {}, &refr);
    double dmax = 0;
    for (std::size_t k = 0; k < std::min(sr.t.size(), sw.t.size()); ++k) dmax = std::max(dmax, std::fabs(sr.err[k] - sw.err[k]));
    check("phase ref: same sample count as timeline", sr.t.size() == sw.t.size(),
          std::to_string(sr.t.size()) + " vs " + std::to_string(sw.t.size()));
    kat("phase ref: max |ref - timeline| (UI)", dmax, 0.0, 1e-6);
    // frequency error: +5 ppm
    StepCase cp = c;
    cp.ppm = 5;
    SettleResult rp = settle(phase_error(cp.rising(), cp.n, cp.fref, cp.t0, {}), cp.n, cp.fref, W, H);
    kat("phase: +5 ppm freq error (ppm)", rp.freq_err_ppm, 5.0, 0.01);
    kat("phase: +5 ppm freq error from ends (ppm)", rp.freq_err_ppm_ends, 5.0, 0.05);
    // R1 mirrored lock: N = 19.96875 locked at 20.03125
    StepCase cm = c;
    cm.n = 19.96875;
    cm.A = 0;
    cm.ppm = (20.03125 / 19.96875 - 1) * 1e6;
    SettleResult rm = settle(phase_error(cm.rising(), cm.n, cm.fref, cm.t0, {}), cm.n, cm.fref, W, H);
    kat("phase R1: mirrored lock freq error (ppm)", rm.freq_err_ppm, cm.ppm, 0.01);
    check("phase R1: mirrored lock does not settle", !rm.settled, rm.why);
    StepCase cf = cm;
    cf.ppm = 0;
    SettleResult rf2 = settle(phase_error(cf.rising(), cf.n, cf.fref, cf.t0, {}), cf.n, cf.fref, W, H);
    kat("phase R1: right lock at N = 19.96875 (ppm)", rf2.freq_err_ppm, 0.0, 0.01);
    check("phase R1: constant phase error reports no step", !rf2.settled && !rf2.any_outside, rf2.why);
    // factor 2: DCO at twice the frequency
    StepCase c2 = c;
    c2.ppm = 1e6;
    SettleResult r2 = settle(phase_error(c2.rising(), c2.n, c2.fref, c2.t0, {}), c2.n, c2.fref, W, H);
    caught("phase: doubled DCO frequency caught (ppm)", r2.freq_err_ppm, 0.0, 0.01);
    check("phase: doubled DCO frequency does not settle", !r2.settled, r2.why);
    // swapped edge: inverted DCO waveform (falling taken for rising) moves
    // the phase by half a UI
    Wave wi = trapezoid(R, F, c.t_end, 20e-12, 100e-12, 6, true);
    SettleResult ri = settle(phase_error(find_edges(wi, 0.9).rising, c.n, c.fref, c.t0, {}), c.n, c.fref, W, H);
    caught("phase: inverted DCO waveform caught (final UI)", ri.final_ui, c.ef, 1e-3);
    // errors
    expect_error("phase: hold longer than the run -> error", [&] { settle(s, c.n, c.fref, W, 10e-6); });
    StepCase cs = c;
    cs.tau = 3e-6;  // e - ef runs 0.079 -> 0.041 UI in the hold: > 2 W
    SettleResult rs = settle(phase_error(cs.rising(), cs.n, cs.fref, cs.t0, {}), cs.n, cs.fref, W, H);
    check("phase: slow settling -> not reached", !rs.settled, rs.why);
    expect_error("phase: window outside the DCO edges -> error",
                 [&] { phase_error(c.rising(), c.n, c.fref, c.t0, {8e-6, 9e-6}); });
    expect_error("phase: no edges -> error", [&] { phase_error({}, c.n, c.fref, c.t0, {}); });
}

static void test_counts() {
    std::mt19937 rng(11);
    std::uniform_int_distribution<int> m(14, 22);
    const double T = 1.0 / 1.0e9, delay = 180e-12;
    std::vector<long> mod;
    std::vector<double> div_r, div_f;
    long idx = 5;
    for (int j = 0; j < 120; ++j) {
        long mj = m(rng);
        div_r.push_back(0.1e-9 + idx * T + delay);
        div_f.push_back(0.1e-9 + (idx + mj / 2) * T + delay);
        mod.push_back(mj);
        idx += mj;
    }
    std::vector<double> dco_r, dco_f;
    for (long k = 0; k < idx + 5; ++k) { dco_r.push_back(0.1e-9 + k * T); dco_f.push_back(0.1e-9 + (k + 0.5) * T); }
    const double t_end = 0.1e-9 + (idx + 5) * T;
    Wave dco = trapezoid(dco_r, dco_f, t_end, 20e-12, 60e-12, 8, false, "dco");
    Wave dv = trapezoid(div_r, div_f, t_end, 20e-12, 60e-12, 8, false, "div");
    auto c = cycle_counts(find_edges(dco, 0.9).rising, find_edges(dv, 0.9).rising);
    std::vector<long> expect(mod.begin(), mod.end() - 1);  // cycle j: modulus between div edges j, j+1
    kat("counts: cycles", double(c.size()), 119.0, 0.5);
    CountCheck k = check_counts(c, expect);
    kat("counts: count_errors vs known moduli", double(k.errors), 0.0, 0.5);
    std::vector<long> bad = expect;
    bad[37] += 1;
    CountCheck kb = check_counts(c, bad);
    kat("counts: one wrong expected modulus -> 1 error", double(kb.errors), 1.0, 0.5);
    kat("counts: first error at cycle 37", double(kb.first_error), 37.0, 0.5);
    CountCheck ko = check_counts(c, mod, 1);
    caught("counts: alignment off by one caught", double(ko.errors), 0.0, 0.5);
    // factor 2: DCO at twice the frequency
    std::vector<double> d2;
    for (double t : dco_r) { d2.push_back(t); d2.push_back(t + T / 2); }
    CountCheck k2 = check_counts(cycle_counts(d2, find_edges(dv, 0.9).rising), expect);
    caught("counts: doubled DCO frequency caught", double(k2.errors), 0.0, 0.5);
    // swapped edge: divider falling edges taken as its rising edges
    CountCheck ks = check_counts(cycle_counts(find_edges(dco, 0.9).rising, find_edges(dv, 0.9).falling), expect);
    caught("counts: divider falling edges for rising caught", double(ks.errors), 0.0, 0.5);
    expect_error("counts: expected list too short -> error",
                 [&] { check_counts(c, std::vector<long>(expect.begin(), expect.begin() + 50)); });
    expect_error("counts: one divider edge -> error",
                 [&] { cycle_counts(dco_r, {div_r[0]}); });
    expect_error("counts: DCO edges not covering the divider -> error",
                 [&] { cycle_counts(std::vector<double>(dco_r.begin(), dco_r.begin() + 100), div_r); });
    // CLI with an expected-moduli file
    write_table(g_tmp + "/counts.txt", {"time", "v(xdco.out)", "v(xdiv.out)"}, dco.t, {dco.v, dv.v});
    {
        std::ofstream f(g_tmp + "/expect.txt");
        for (long x : expect) f << x << "\n";
    }
    {
        std::ofstream f(g_tmp + "/expect_bad.txt");
        for (std::size_t i = 0; i < expect.size(); ++i) f << (i == 5 ? "x17" : std::to_string(expect[i])) << "\n";
    }
    std::map<std::string, std::string> kv;
    int rc = run_cli("counts " + g_tmp + "/counts.txt xdco.out xdiv.out --expect " + g_tmp + "/expect.txt", kv);
    check("cli counts: exit 0", rc == 0, stderr_text());
    kat("cli counts: cycles", kvnum(kv, "cycles"), 119, 0.5);
    kat("cli counts: count_errors", kvnum(kv, "count_errors"), 0, 0.5);
    rc = run_cli("counts " + g_tmp + "/counts.txt xdco.out xdiv.out --expect " + g_tmp + "/expect.txt --offset 1", kv);
    check("cli counts: --offset 1 runs past the list -> error exit", rc != 0 && !kv.count("count_errors"), stderr_text());
    rc = run_cli("counts " + g_tmp + "/counts.txt xdco.out xdiv.out", kv);
    check("cli counts: no --expect -> no count_errors line", rc == 0 && !kv.count("count_errors"));
    rc = run_cli("counts " + g_tmp + "/counts.txt xdco.out xdiv.out --expect " + g_tmp + "/expect_bad.txt", kv);
    check("cli counts: garbled expect file -> error exit", rc != 0 && !kv.count("count_errors"), stderr_text());
    rc = run_cli("counts " + g_tmp + "/counts.txt xdco.out xdiv.out --expect " + g_tmp + "/missing.txt", kv);
    check("cli counts: missing expect file -> error exit", rc != 0 && !kv.count("count_errors"), stderr_text());
}

static void test_compare() {
    StepCase c;
    PhaseSeq s = phase_error(c.rising(), c.n, c.fref, c.t0, {});
    Seq a, b, b2, bh, bo;
    double ss = 0;
    for (std::size_t k = 0; k < s.t.size(); ++k) {
        const double t = s.t[k] - s.t0, v = s.err[k] - c.ef;  // response relative to final
        a.t.push_back(t); a.v.push_back(v);
        b.t.push_back(t); b.v.push_back(1.1 * v);
        b2.t.push_back(t); b2.v.push_back(2 * v);
        bh.t.push_back(t + 0.5 / c.fref); bh.v.push_back(v);
        bo.t.push_back(t); bo.v.push_back(v + 0.37);
        ss += v * v;
    }
    const double rms_a = std::sqrt(ss / double(a.t.size()));
    kat("compare: identical -> 0%", compare(a, a, {}, c.A).rms_pct, 0.0, 1e-9);
    kat("compare: b = 1.1 a, scale = step (%)", compare(a, b, {}, c.A).rms_pct, 10.0 * rms_a / c.A, 1e-6);
    kat("compare: b = 1.1 a, scale = max|a| (%)", compare(a, b, {}, 0).rms_pct, 10.0 * rms_a / c.A, 1e-3);
    caught("compare: b = 2 a caught against 1.1 a answer", compare(a, b2, {}, c.A).rms_pct, 10.0 * rms_a / c.A, 1.0);
    kat("compare: offset removed by hold means (%)", compare(a, bo, {}, c.A, 2e-6).rms_pct, 0.0, 1e-3);
    caught("compare: offset without hold caught (%)", compare(a, bo, {}, c.A).rms_pct, 0.0, 1.0);
    expect_error("compare: sequences half a sample apart -> error", [&] { compare(a, bh, {}, c.A); });
    Seq z{a.t, std::vector<double>(a.t.size(), 0.0)};
    expect_error("compare: flat reference with scale=ref -> error", [&] { compare(z, z, {}, 0); });
}

static void test_spur() {
    const double fs = 50e6;
    const std::size_t N = 4096;
    const double fbin = fs / N, fsp = 107 * fbin, amp = 0.01;  // UI
    Seq s, s2, so;
    for (std::size_t i = 0; i < N; ++i) {
        double t = i / fs;
        s.t.push_back(t); s.v.push_back(0.2 + amp * std::sin(2 * M_PI * fsp * t));
        s2.t.push_back(t); s2.v.push_back(0.2 + 2 * amp * std::sin(2 * M_PI * fsp * t));
        so.t.push_back(t); so.v.push_back(0.2 + amp * std::sin(2 * M_PI * (fsp + 0.37 * fbin) * t));
    }
    const double want = 20 * std::log10(2 * M_PI * amp / 2);  // -30.06 dBc
    SpurResult r = spur(s, 100e3);
    kat("spur: on-bin tone level (dBc)", r.spur_dbc, want, 0.05);
    kat("spur: on-bin tone frequency (Hz)", r.spur_hz, fsp, 0.5 * fbin);
    kat("spur: off-bin tone level (dBc)", spur(so, 100e3).spur_dbc, want, 0.6);
    caught("spur: doubled amplitude caught (dBc)", spur(s2, 100e3).spur_dbc, want, 0.6);
    Seq nu = s;
    nu.t[100] += 0.1 / fs;
    expect_error("spur: non-uniform samples -> error", [&] { spur(nu, 100e3); });
}

static void test_jitter() {
    std::vector<double> f{1e3, 1e8}, flat{-100, -100};
    const double want = std::sqrt(2 * 1e-10 * (25e6 - 1e4)) / (2 * M_PI * 1e9);
    kat("jitter: flat -100 dBc/Hz, 10k-25M, 1 GHz (ps)", integrate_jitter(f, flat, 1e4, 25e6, 1e9) * 1e12, want * 1e12, 1e-6);
    // -20 dB/decade: L = -60 at 10 kHz; integral S1*f1*(1 - f1/f2)
    std::vector<double> f2{1e4, 1e5, 1e6, 1e7, 1e8}, l2{-60, -80, -100, -120, -140};
    const double want2 = std::sqrt(2 * 1e-6 * 1e4 * (1 - 1e4 / 25e6)) / (2 * M_PI * 1e9);
    kat("jitter: -20 dB/dec profile (ps)", integrate_jitter(f2, l2, 1e4, 25e6, 1e9) * 1e12, want2 * 1e12, 1e-6 * want2 * 1e12);
    caught("jitter: doubled carrier caught (ps)", integrate_jitter(f2, l2, 1e4, 25e6, 2e9) * 1e12, want2 * 1e12, 0.01 * want2 * 1e12);
    expect_error("jitter: band outside the profile -> error", [&] { integrate_jitter(f2, l2, 1e3, 25e6, 1e9); });
}

// Garbled files: every one must end in an error, in the library and the CLI.
static void test_garbled() {
    Wave w = clock(1e9, 0.5, 0.2e-9, 50e-9, 20e-12, 60e-12, 9);
    std::vector<double> other(w.v.size(), 0.5);
    const std::string good = g_tmp + "/good.txt";
    write_table(good, {"time", "v(out)", "v(other)"}, w.t, {w.v, other});
    std::map<std::string, std::string> kv;
    int rc = run_cli("freq " + good + " out", kv);
    check("cli good file: exit 0", rc == 0, stderr_text());
    kat("cli good file: freq_hz", kvnum(kv, "freq_hz"), 1e9, 1e3);
    rc = run_cli("duty " + good + " 'v(out)' --thr 0.9", kv);
    kat("cli good file: duty_pct", rc == 0 ? kvnum(kv, "duty_pct") : NAN, 50.0, 1e-3);

    const auto L = read_lines(good);
    struct G { std::string name; std::vector<std::string> lines; bool final_nl; std::string vec; };
    std::vector<G> cases;
    auto with = [&](const std::string& n, std::function<void(std::vector<std::string>&)> f, bool nl = true,
                    std::string vec = "out") {
        auto v = L;
        f(v);
        cases.push_back({n, v, nl, vec});
    };
    with("shuffled times (two rows swapped)", [](auto& v) { std::swap(v[400], v[401]); });
    with("shuffled times (block moved)", [](auto& v) { std::rotate(v.begin() + 100, v.begin() + 150, v.begin() + 900); });
    with("truncated last line (one field)", [](auto& v) { v.back() = v.back().substr(0, 17); }, false);
    // row layout: " t  v(out)  v(other)", fields at columns 1, 21, 41 (19 wide)
    with("truncated number (last line cut inside an exponent)",
         [](auto& v) { v.back() = v.back().substr(0, v.back().size() - 2); }, false);
    with("truncated number (mid-file)", [](auto& v) { v[500] = v[500].substr(0, 36) + "  5.000000000000e-01"; });
    with("NaN value", [](auto& v) { v[600] = v[600].substr(0, 21) + "nan  5.000000000000e-01"; });
    with("-nan value", [](auto& v) { v[600] = v[600].substr(0, 21) + "-nan  5.000000000000e-01"; });
    with("inf value", [](auto& v) { v[600] = v[600].substr(0, 21) + "inf  5.000000000000e-01"; });
    with("NaN in the other column", [](auto& v) { v[600] = v[600].substr(0, 40) + " nan"; });
    with("NaN time", [](auto& v) { v[700] = " nan" + v[700].substr(20); });
    with("row with a column missing", [](auto& v) { v[300] = v[300].substr(0, 39); });
    with("row with an extra column", [](auto& v) { v[300] += "  1.0"; });
    with("missing named column", [](auto&) {}, true, "v(xdco.out)");
    with("no header line", [](auto& v) { v.erase(v.begin()); });
    with("header without wr_singlescale", [](auto& v) { v[0] = " time  v(out)  time"; });
    with("blank line inside the data", [](auto& v) { v[250] = ""; });
    with("header only", [](auto& v) { v.resize(1); });
    with("empty file", [](auto& v) { v.clear(); }, false);
    with("text in a data row", [](auto& v) { v[200] = "Warning: timestep too small"; });
    with("flat waveform (no edges)", [](auto& v) {
        for (std::size_t i = 1; i < v.size(); ++i) v[i] = v[i].substr(0, 20) + "  0.000000000000e+00  5.000000000000e-01";
    });
    // first rising edge at 0.2 ns, period 1 ns, rows ~20 ps apart: 40 rows
    // hold one rising edge
    with("one rising edge only (first 40 rows)", [](auto& v) { v.resize(40); });
    int i = 0;
    for (const auto& g : cases) {
        const std::string p = g_tmp + "/garbled_" + std::to_string(i++) + ".txt";
        write_lines(p, g.lines, g.final_nl);
        expect_error("garbled lib: " + g.name, [&] {
            Table tb = read_wrdata(p);
            Wave x = tb.wave(g.vec);
            measure_freq(find_edges(x, 0.9).rising);
        });
        rc = run_cli("freq " + p + " '" + g.vec + "' --thr 0.9", kv);
        check("garbled cli: " + g.name + " -> exit " + std::to_string(rc),
              rc == 1 && !kv.count("freq_hz") && !stderr_text().empty(), stderr_text());
    }
    // CLI usage errors
    rc = run_cli("freq " + good + " out --thr nan", kv);
    check("cli: --thr nan -> usage error", rc == 2 && !kv.count("freq_hz"), stderr_text());
    rc = run_cli("freq " + good + " out --bogus 1", kv);
    check("cli: unknown option -> usage error", rc == 2, stderr_text());
    rc = run_cli("freq " + g_tmp + "/does_not_exist.txt out", kv);
    check("cli: missing file -> error", rc == 1 && !kv.count("freq_hz"), stderr_text());
    rc = run_cli("phase " + good + " out --n 20 --fref 50e6 --t0 0 --window 0.02", kv);
    check("cli: phase without --hold -> usage error", rc == 2, stderr_text());
}

static void test_cli_phase() {
    StepCase c;
    auto R = c.rising(0), F = c.rising(0.5);
    Wave w = trapezoid(R, F, c.t_end, 50e-12, 200e-12, 10);
    std::vector<double> rr, rf;
    for (int k = -40; k < 300; ++k) {
        double t = c.t0 + k / c.fref;
        if (t > 0.2e-9 && t + 10e-9 < c.t_end) { rr.push_back(t); rf.push_back(t + 10e-9); }
    }
    Wave ref = trapezoid(rr, rf, c.t_end, 50e-12, 200e-12, 10);
    std::vector<double> ref_on_w;  // REF resampled on the DCO grid
    {
        std::size_t j = 0;
        for (double t : w.t) {
            while (j + 1 < ref.t.size() && ref.t[j + 1] <= t) ++j;
            double v = ref.v[j];
            if (j + 1 < ref.t.size())
                v += (ref.v[j + 1] - ref.v[j]) * (t - ref.t[j]) / (ref.t[j + 1] - ref.t[j]);
            ref_on_w.push_back(v);
        }
    }
    const std::string p = g_tmp + "/phase.txt";
    write_table(p, {"time", "v(xdco.out)", "v(ref)"}, w.t, {w.v, ref_on_w});
    std::map<std::string, std::string> kv;
    const std::string base = "phase " + p + " 'v(xdco.out)' --n 20 --fref 50e6 --t0 1e-6 --window 0.02 --hold 2";
    int rc = run_cli(base + " --dump " + g_tmp + "/dump_a.txt", kv);
    check("cli phase: exit 0", rc == 0, stderr_text());
    const double ts = std::floor(c.tau * std::log(c.A / 0.02) * c.fref) / c.fref;
    kat("cli phase: settle_us", kvnum(kv, "settle_us"), ts * 1e6, 1e-6);
    kat("cli phase: final_ui", kvnum(kv, "final_ui"), c.ef, 1e-3);
    kat("cli phase: freq_err_ppm", kvnum(kv, "freq_err_ppm"), 0.0, 0.01);
    rc = run_cli(base + " --ref ref --dump " + g_tmp + "/dump_b.txt", kv);
    check("cli phase --ref: exit 0", rc == 0, stderr_text());
    kat("cli phase --ref: settle_us", kvnum(kv, "settle_us"), ts * 1e6, 1e-3);
    kat("cli phase --ref: final_ui", kvnum(kv, "final_ui"), c.ef, 1e-3);
    // a window starting after t0 must not move the edge-count origin
    rc = run_cli(base + " --from 3e-6 --allow-settled", kv);
    check("cli phase --from 3e-6: exit 0", rc == 0, stderr_text());
    kat("cli phase --from 3e-6: final_ui unchanged", kvnum(kv, "final_ui"), c.ef, 1e-3);
    kat("cli phase --from 3e-6: first sample (us)", kvnum(kv, "first_sample_us"), 3.0, 1e-6);
    check("cli phase --allow-settled: no settle_us line, flagged", !kv.count("settle_us") && kv.count("settled_from_start"));
    rc = run_cli(base + " --ref ref --from 3e-6 --allow-settled", kv);
    check("cli phase --ref --from 3e-6: exit 0", rc == 0, stderr_text());
    kat("cli phase --ref --from 3e-6: final_ui unchanged", kvnum(kv, "final_ui"), c.ef, 1e-3);
    rc = run_cli("compare " + g_tmp + "/dump_a.txt " + g_tmp + "/dump_b.txt --scale 0.3", kv);
    check("cli compare: exit 0", rc == 0, stderr_text());
    kat("cli compare: timeline vs ref dumps rms_pct", kvnum(kv, "rms_pct"), 0.0, 0.01);
    rc = run_cli("compare " + g_tmp + "/dump_a.txt " + g_tmp + "/dump_b.txt --scale ref --hold 2", kv);
    kat("cli compare --scale ref: rms_pct", rc == 0 ? kvnum(kv, "rms_pct") : NAN, 0.0, 0.05);
    {
        std::ofstream f(g_tmp + "/sine_dump.txt");
        f << "t_rel err_ui\n";
        char b[80];
        for (int i = 0; i < 1024; ++i) {
            std::snprintf(b, sizeof b, "%.15e %.15e\n", i / 50e6, 0.3 + 0.005 * std::sin(2 * M_PI * 40 * (50e6 / 1024) * i / 50e6));
            f << b;
        }
    }
    rc = run_cli("spur " + g_tmp + "/sine_dump.txt --min-hz 100e3", kv);
    kat("cli spur: 0.005 UI tone (dBc)", rc == 0 ? kvnum(kv, "spur_dbc") : NAN, 20 * std::log10(M_PI * 0.005), 0.05);
    kat("cli spur: tone at 40 bins (Hz)", kvnum(kv, "spur_hz"), 40 * 50e6 / 1024, 1.0);
    // not settled within the run: hold 5.5 us leaves no room -> error exit,
    // but the frequency figures are printed first
    rc = run_cli("phase " + p + " 'v(xdco.out)' --n 20 --fref 50e6 --t0 1e-6 --window 0.02 --hold 5.5", kv);
    check("cli phase: settling not reached -> exit 1, no settle_us", rc == 1 && !kv.count("settle_us"), stderr_text());
    // a wrong N (factor 2): no settling, huge frequency error
    rc = run_cli("phase " + p + " 'v(xdco.out)' --n 10 --fref 50e6 --t0 1e-6 --window 0.02 --hold 2", kv);
    check("cli phase: N halved -> exit 1", rc == 1 && !kv.count("settle_us"), stderr_text());
    caught("cli phase: N halved freq_err_ppm caught", kvnum(kv, "freq_err_ppm"), 0.0, 0.01);
}

// v = c0 + c1*t + amp*sin(2*pi*f*t + ph) at the given times
static Seq tone_seq(const std::vector<double>& t, double f, double amp, double ph, double c0, double c1) {
    Seq s;
    for (double x : t) {
        s.t.push_back(x);
        s.v.push_back(c0 + c1 * x + amp * std::sin(2 * M_PI * f * x + ph));
    }
    return s;
}
// n times from t_start, steps drawn from [0.5, 1.5]*dt
static std::vector<double> jittered_times(double t_start, double dt, std::size_t n, unsigned seed) {
    std::mt19937 rng(seed);
    std::uniform_real_distribution<double> u(0.5, 1.5);
    std::vector<double> t;
    double x = t_start;
    for (std::size_t i = 0; i < n; ++i, x += dt * u(rng)) t.push_back(x);
    return t;
}

static void test_tone() {
    const double f = 1e6, A = 0.3, ph = 0.7, c0 = 0.25, c1 = 2e4;
    std::vector<double> t = jittered_times(3e-6, 1 / (64 * f), 640, 21);  // ~10 periods
    Seq s = tone_seq(t, f, A, ph, c0, c1);
    ToneFit r = tone_fit(s, f);
    kat("tone: amplitude", r.amp, A, 1e-9);
    kat("tone: phase (rad)", r.phase_rad, ph, 1e-9);
    kat("tone: c0", r.c0, c0, 1e-9);
    kat("tone: c1 (1/s)", r.c1, c1, 1e-3);
    kat("tone: samples", double(r.samples), 640, 0.5);
    // negative amplitude coefficient: sin(x - 2.5) has phase -2.5
    kat("tone: phase -2.5 rad", tone_fit(tone_seq(t, f, A, -2.5, c0, c1), f).phase_rad, -2.5, 1e-9);
    // window: the samples inside it only
    std::size_t nin = 0;
    for (double x : t) nin += (x >= 5e-6 && x <= 9e-6);
    ToneFit rw = tone_fit(s, f, {5e-6, 9e-6});
    kat("tone: windowed samples", double(rw.samples), double(nin), 0.5);
    kat("tone: windowed amplitude", rw.amp, A, 1e-9);
    // factor 2: doubled signal doubles the amplitude; a tone at 2f is not one at f
    Seq s2 = s;
    for (double& v : s2.v) v *= 2;
    kat("tone: doubled input -> amplitude 2A", tone_fit(s2, f).amp, 2 * A, 1e-9);
    caught("tone: doubled input caught against A", tone_fit(s2, f).amp, A, 1e-6);
    caught("tone: tone at 2f caught at f", tone_fit(tone_seq(t, 2 * f, A, ph, c0, c1), f).amp, A, 1e-3);
    // garbled
    Seq sw = s;
    std::swap(sw.t[100], sw.t[101]);
    std::swap(sw.v[100], sw.v[101]);
    expect_error("tone: swapped pair of samples -> error", [&] { tone_fit(sw, f); });
    Seq sn = s;
    sn.v[300] = NAN;
    expect_error("tone: NaN value -> error", [&] { tone_fit(sn, f); });
    expect_error("tone: 7 samples -> error", [&] { tone_fit(s, f, {s.t[10], s.t[16]}); });
    expect_error("tone: window shorter than one period -> error", [&] { tone_fit(s, f, {4e-6, 4.9e-6}); });
    expect_error("tone: window outside the samples -> error", [&] { tone_fit(s, f, {1e-3, 2e-3}); });
    std::vector<double> tn;
    for (int i = 0; i < 64; ++i) tn.push_back(i * 0.5 / f);
    expect_error("tone: f at the Nyquist frequency -> error", [&] { tone_fit(tone_seq(tn, f, A, ph, c0, 0), f); });
    // CLI
    write_table(g_tmp + "/tone.txt", {"t", "v"}, s.t, {s.v});
    std::map<std::string, std::string> kv;
    int rc = run_cli("tone " + g_tmp + "/tone.txt v --f 1e6", kv);
    kat("cli tone: amp", rc == 0 ? kvnum(kv, "amp") : NAN, A, 1e-8);
    kat("cli tone: phase_rad", kvnum(kv, "phase_rad"), ph, 1e-8);
    rc = run_cli("tone " + g_tmp + "/tone.txt v --f 1e6 --from 4e-6 --to 4.9e-6", kv);
    check("cli tone: window under one period -> exit 1", rc == 1 && !kv.count("amp"), stderr_text());
    rc = run_cli("tone " + g_tmp + "/tone.txt v", kv);
    check("cli tone: missing --f -> usage error", rc == 2, stderr_text());
}

static void test_transfer() {
    const double f = 250e3;
    std::vector<double> t = jittered_times(0, 1 / (40 * f), 400, 22);
    Seq in = tone_seq(t, f, 0.1, -2.0, 0.5, 3e3), out = tone_seq(t, f, 0.37, 2.5, -0.2, -1e4);
    TransferPoint p = transfer(in, out, f);
    kat("transfer: mag", p.mag, 3.7, 1e-8);
    // 2.5 - (-2.0) = 4.5 rad wraps to 4.5 - 2 pi
    kat("transfer: phase wrapped (rad)", p.phase_rad, 4.5 - 2 * M_PI, 1e-8);
    kat("transfer: f", p.f_hz, f, 0);
    Seq lag = tone_seq(t, f, 0.05, -2.0 - 0.4, 0, 0);
    kat("transfer: lag 0.4 rad, mag 0.5", transfer(in, lag, f).phase_rad, -0.4, 1e-8);
    Seq out2 = out;
    for (double& v : out2.v) v *= 2;
    kat("transfer: doubled output -> mag 7.4", transfer(in, out2, f).mag, 7.4, 1e-8);
    caught("transfer: doubled output caught against 3.7", transfer(in, out2, f).mag, 3.7, 1e-3);
    Seq sw = out;
    std::swap(sw.t[50], sw.t[51]);
    expect_error("transfer: swapped pair of output samples -> error", [&] { transfer(in, sw, f); });
    Seq flat = tone_seq(t, f, 0, 0, 0.5, 3e3);
    expect_error("transfer: no input tone -> error", [&] { transfer(flat, out, f); });
    Seq nan = in;
    nan.v[7] = NAN;
    expect_error("transfer: NaN in the input -> error", [&] { transfer(nan, out, f); });
    write_table(g_tmp + "/tf_in.txt", {"t", "ph"}, in.t, {in.v});
    write_table(g_tmp + "/tf_out.txt", {"t", "ph"}, out.t, {out.v});
    std::map<std::string, std::string> kv;
    int rc = run_cli("transfer " + g_tmp + "/tf_in.txt " + g_tmp + "/tf_out.txt ph --f 250e3", kv);
    kat("cli transfer: mag", rc == 0 ? kvnum(kv, "mag") : NAN, 3.7, 1e-7);
    kat("cli transfer: phase_rad", kvnum(kv, "phase_rad"), 4.5 - 2 * M_PI, 1e-7);
}

// |H| of wn^2/(s^2 + 2 zeta wn s + wn^2) at f / fn = u
static double h2(double u, double zeta) {
    return 1 / std::sqrt((1 - u * u) * (1 - u * u) + 4 * zeta * zeta * u * u);
}

static void test_bw() {
    const double fn = 100e3;
    // zeta = 0.707: |H|^2 = 1/2 at u^2 = 1 - 2 z^2 + sqrt((1 - 2 z^2)^2 + 1)
    auto bw2 = [&](double z) {
        const double a = 1 - 2 * z * z;
        return fn * std::sqrt(a + std::sqrt(a * a + 1));
    };
    std::vector<double> f, m;
    for (int k = -400; k <= 200; ++k) {
        f.push_back(fn * std::pow(10.0, k / 100.0));
        m.push_back(h2(f.back() / fn, 0.707));
    }
    BwResult r = bandwidth(f, m);
    kat("bw: 2nd order zeta 0.707 -3 dB (Hz)", r.bw_hz, bw2(0.707), 2e-5 * bw2(0.707));
    kat("bw: 2nd order zeta 0.707 peaking (dB)", r.peaking_db, 0.0, 1e-6);
    kat("bw: ref_mag", r.ref_mag, m[0], 0);
    // zeta = 0.3, grid through the peak u_p = sqrt(1 - 2 z^2): Mp = 1/(2 z sqrt(1 - z^2))
    const double z = 0.3, fp = fn * std::sqrt(1 - 2 * z * z);
    std::vector<double> f3, m3;
    for (int k = -400; k <= 200; ++k) {
        f3.push_back(fp * std::pow(10.0, k / 100.0));
        m3.push_back(h2(f3.back() / fn, z));
    }
    BwResult r3 = bandwidth(f3, m3);
    const double pk = 20 * std::log10(1 / (2 * z * std::sqrt(1 - z * z)) / m3[0]);
    kat("bw: 2nd order zeta 0.3 peaking (dB)", r3.peaking_db, pk, 1e-9);
    kat("bw: 2nd order zeta 0.3 -3 dB (Hz)", r3.bw_hz, bw2(z), 2e-5 * bw2(z));
    // first order 1/(1 + j f/fc): -3 dB at fc, no peaking
    std::vector<double> f1, m1;
    for (int k = -300; k <= 100; k += 5) {
        f1.push_back(20e3 * std::pow(10.0, k / 100.0));
        m1.push_back(1 / std::hypot(1.0, f1.back() / 20e3));
    }
    BwResult r1 = bandwidth(f1, m1);
    kat("bw: 1st order -3 dB (Hz)", r1.bw_hz, 20e3, 1e-5 * 20e3);
    kat("bw: 1st order peaking (dB)", r1.peaking_db, 0.0, 0);
    // factor 2: frequencies doubled double the bandwidth; |H| doubled leaves it
    std::vector<double> fd = f;
    for (double& x : fd) x *= 2;
    kat("bw: doubled frequencies -> 2 x bw (Hz)", bandwidth(fd, m).bw_hz, 2 * bw2(0.707), 4e-5 * bw2(0.707));
    caught("bw: doubled frequencies caught (Hz)", bandwidth(fd, m).bw_hz, bw2(0.707), 2e-5 * bw2(0.707));
    std::vector<double> md = m;
    for (double& x : md) x *= 2;
    kat("bw: doubled |H| -> ref_mag 2x", bandwidth(f, md).ref_mag, 2 * m[0], 1e-15);
    kat("bw: doubled |H| -> same bw (Hz)", bandwidth(f, md).bw_hz, r.bw_hz, 1e-6 * r.bw_hz);
    // garbled
    std::vector<double> fs = f;
    std::swap(fs[300], fs[301]);
    expect_error("bw: swapped pair of frequencies -> error", [&] { bandwidth(fs, m); });
    std::vector<double> mn = m;
    mn[100] = NAN;
    expect_error("bw: NaN magnitude -> error", [&] { bandwidth(f, mn); });
    std::vector<double> mz = m;
    mz[50] = 0;
    expect_error("bw: zero magnitude -> error", [&] { bandwidth(f, mz); });
    expect_error("bw: 3 points -> error", [&] { bandwidth({1e3, 1e4, 1e5}, {1, 0.9, 0.1}); });
    std::vector<double> fh(f.begin(), f.begin() + 390), mh(m.begin(), m.begin() + 390);
    expect_error("bw: table ends in band -> error", [&] { bandwidth(fh, mh); });
    // first order sampled at 0.8, 1.6, 3.2, 6.4 fc: the second point lies
    // 3.4 dB under the first, below its -3 dB level
    std::vector<double> fo, mo;
    for (double u : {0.8, 1.6, 3.2, 6.4}) { fo.push_back(u * 20e3); mo.push_back(1 / std::hypot(1.0, u)); }
    expect_error("bw: table starting on the roll-off -> error", [&] { bandwidth(fo, mo); });
    // at 0.4, 0.8, ... the second point is 1.7 dB above that level: accepted
    for (double& x : fo) x /= 2;
    for (std::size_t i = 0; i < fo.size(); ++i) mo[i] = 1 / std::hypot(1.0, fo[i] / 20e3);
    expect_ok("bw: second point 1.7 dB above the -3 dB level", [&] { bandwidth(fo, mo); });
    // CLI: table "f mag"
    write_table(g_tmp + "/bw.txt", {"f", "mag"}, f1, {m1});
    std::map<std::string, std::string> kv;
    int rc = run_cli("bw " + g_tmp + "/bw.txt", kv);
    kat("cli bw: bw_hz", rc == 0 ? kvnum(kv, "bw_hz") : NAN, 20e3, 0.2);
    kat("cli bw: peaking_db", kvnum(kv, "peaking_db"), 0.0, 1e-9);
    write_table(g_tmp + "/bw_short.txt", {"f", "mag"}, fh, {mh});
    rc = run_cli("bw " + g_tmp + "/bw_short.txt", kv);
    check("cli bw: table ends in band -> exit 1", rc == 1 && !kv.count("bw_hz"), stderr_text());
}

// Triangular spread: f(t) = fc*(1 - depth*tri((t - t0)/P)).
struct SpreadCase {
    double fc = 1e9, depth = 0.01, P = 10e-6, t0 = 0.3e-6, t_end = 12e-6;
    double f(double t) const {
        const double x = (t - t0) / P, y = x - std::floor(x);
        return fc * (1 - depth * (y < 0.5 ? 2 * y : 2 - 2 * y));
    }
    // cycles since t0: fc*(t - t0) minus fc*depth*P times the area under tri
    double phi(double t) const {
        const double x = (t - t0) / P, fl = std::floor(x), y = x - fl;
        const double area = 0.5 * fl + (y < 0.5 ? y * y : 0.25 + (y - 0.5) * (3 - 2 * y) / 2);
        return fc * (t - t0) - fc * depth * P * area;
    }
    // rising edges of a DCO following f(t - delay): phi(t - delay) integer
    std::vector<double> edges(double delay) const {
        std::vector<double> e;
        double t = 0;
        for (double k = std::ceil(phi(-delay));; k += 1) {
            for (int it = 0; it < 50; ++it) {
                const double dt = (phi(t - delay) - k) / f(t - delay);
                t -= dt;
                if (std::fabs(dt) < 1e-21) break;
            }
            if (t >= t_end) break;
            e.push_back(t);
            t += 1 / f(t - delay);
        }
        return e;
    }
    // mean of f over [a, b], trapezoid rule with m steps
    double mean_f(double a, double b, int m = 4000) const {
        double s = 0.5 * (f(a) + f(b));
        for (int i = 1; i < m; ++i) s += f(a + (b - a) * i / m);
        return s / m;
    }
};

static void test_spread() {
    SpreadCase c;
    const Window win{1e-6, 11e-6};
    const double avg = 0.25e-6, d = 20e-9;
    std::vector<double> e0 = c.edges(0);
    // linear interpolation between edges misses the phase by up to
    // f' T^2 / 8 cycles at each end of a window
    const double tol = 100 * 2 * (c.fc * c.depth * 2 / c.P) / (8 * c.fc * c.fc) / (avg * c.fc);
    SpreadResult r0 = spread_error(e0, win, avg, c.fc, c.depth, c.P, c.t0);
    kat("spread: exact triangle, worst error (%)", r0.err_pct_max, 0.0, tol);
    kat("spread: exact triangle, windows", double(r0.windows), 40, 0.5);
    // lagging by d: away from the corners the mean frequency is off by
    // slope * d = fc*depth*(2/P)*d
    std::vector<double> ed = c.edges(d);
    SpreadResult rd = spread_error(ed, win, avg, c.fc, c.depth, c.P, c.t0);
    const double want = 100 * c.depth * 2 * d / c.P;
    double ss = 0;
    for (int k = 0; k < 40; ++k) {
        const double a = win.from + k * avg, b = a + avg;
        const double x = 100 * (c.mean_f(a - d, b - d) - c.mean_f(a, b)) / c.fc;
        ss += x * x;
    }
    kat("spread: lag 20 ns, worst error (%)", rd.err_pct_max, want, tol);
    kat("spread: lag 20 ns, rms error (%)", rd.err_pct_rms, std::sqrt(ss / 40), tol);
    // factor 2: twice the lag, twice the error; depth doubled in the ideal
    SpreadResult r2 = spread_error(c.edges(2 * d), win, avg, c.fc, c.depth, c.P, c.t0);
    kat("spread: lag 40 ns, worst error 2x (%)", r2.err_pct_max, 2 * want, tol);
    caught("spread: lag 40 ns caught against 20 ns answer (%)", r2.err_pct_max, want, 0.01 * want);
    caught("spread: depth doubled in the ideal caught (%)",
           spread_error(e0, win, avg, c.fc, 2 * c.depth, c.P, c.t0).err_pct_max, 0.0, 1e-3);
    // garbled
    std::vector<double> es = e0;
    std::swap(es[5000], es[5001]);
    expect_error("spread: swapped edge -> error", [&] { spread_error(es, win, avg, c.fc, c.depth, c.P, c.t0); });
    std::vector<double> en = e0;
    en[3000] = NAN;
    expect_error("spread: NaN edge -> error", [&] { spread_error(en, win, avg, c.fc, c.depth, c.P, c.t0); });
    expect_error("spread: one window fits -> error", [&] { spread_error(e0, win, 6e-6, c.fc, c.depth, c.P, c.t0); });
    expect_error("spread: window outside the edges -> error",
                 [&] { spread_error(e0, {20e-6, 30e-6}, avg, c.fc, c.depth, c.P, c.t0); });
    // CLI on a 100 MHz trapezoid wave (ramps 1 ns, steps 0.1..0.3 ns)
    SpreadCase w;
    w.fc = 100e6;
    w.depth = 0.02;
    w.P = 2e-6;
    w.t0 = 0.1e-6;
    w.t_end = 3e-6;
    std::vector<double> R = w.edges(0), F;
    for (double t : R) F.push_back(t + 0.5 / w.f(t));
    R.pop_back();
    F.pop_back();
    Wave wv = trapezoid(R, F, w.t_end, 0.2e-9, 1e-9, 23, false, "dco");
    write_table(g_tmp + "/spread.txt", {"time", "v(dco)"}, wv.t, {wv.v});
    std::map<std::string, std::string> kv;
    const std::string base = "spread " + g_tmp + "/spread.txt dco --avg 0.1e-6 --fc 100e6 --period 2e-6 --t0 0.1e-6 --from 0.2e-6 --to 2.9e-6";
    const double tolw = 100 * 2 * (w.fc * w.depth * 2 / w.P) / (8 * w.fc * w.fc) / (0.1e-6 * w.fc);
    int rc = run_cli(base + " --depth 0.02", kv);
    kat("cli spread: err_pct_max", rc == 0 ? kvnum(kv, "err_pct_max") : NAN, 0.0, tolw);
    kat("cli spread: windows", kvnum(kv, "windows"), 27, 0.5);
    rc = run_cli(base + " --depth 0.04", kv);
    caught("cli spread: depth doubled caught (%)", rc == 0 ? kvnum(kv, "err_pct_max") : NAN, 0.0, tolw);
    rc = run_cli("spread " + g_tmp + "/spread.txt dco --avg 2e-6 --fc 100e6 --period 2e-6 --t0 0.1e-6 --depth 0.02", kv);
    check("cli spread: one window -> exit 1", rc == 1 && !kv.count("err_pct_max"), stderr_text());
    rc = run_cli("spread " + g_tmp + "/spread.txt dco --avg 0.1e-6 --period 2e-6 --t0 0.1e-6 --depth 0.02", kv);
    check("cli spread: missing --fc -> usage error", rc == 2, stderr_text());
}

// Uniform phase record at fs: sine PM of A UI at fm plus white noise of rms
// r UI (Box-Muller on mt19937, fixed seed).
static Seq phase_record(std::size_t n, double fs, double A, double fm, double r, unsigned seed) {
    std::mt19937 rng(seed);
    auto uni = [&] { return (double(rng()) + 0.5) / 4294967296.0; };
    Seq s;
    for (std::size_t i = 0; i < n; ++i) {
        const double t = double(i) / fs;
        const double g = std::sqrt(-2 * std::log(uni())) * std::cos(2 * M_PI * uni());
        s.t.push_back(t);
        s.v.push_back(0.3 + 1e3 * t + A * std::sin(2 * M_PI * fm * t) + r * g);
    }
    return s;
}

static void test_psd() {
    const double fs = 50e6, seg = 512 / fs, bin = fs / 512, A = 0.01;
    Seq s = phase_record(8192, fs, A, 40 * bin, 0, 0);
    Psd p = phase_psd(s, seg);
    kat("psd: segments", double(p.segments), 31, 0.5);
    kat("psd: bin (Hz)", p.bin_hz, bin, 1e-6);
    kat("psd: bins 1..n/2", double(p.f_hz.size()), 256, 0.5);
    // on-bin tone, periodic Hann: S = theta^2 / (3 bin) at the tone's bin
    const double th = 2 * M_PI * A, want = 10 * std::log10(th * th / (3 * bin) / 2);
    kat("psd: tone bin frequency (Hz)", p.f_hz.at(39), 40 * bin, 1e-6);
    kat("psd: L at the tone (dBc/Hz)", p.l_dbc.at(39), want, 0.01);
    double tot = 0;
    for (double x : p.s_phi) tot += x * p.bin_hz;
    kat("psd: total power = theta^2/2 (rad^2)", tot, th * th / 2, 1e-3 * th * th / 2);
    Psd p2 = phase_psd(phase_record(8192, fs, 2 * A, 40 * bin, 0, 0), seg);
    kat("psd: doubled tone -> +6.02 dB", p2.l_dbc.at(39), want + 20 * std::log10(2.0), 0.01);
    caught("psd: doubled tone caught (dBc/Hz)", p2.l_dbc.at(39), want, 0.1);
    // white phase noise: S_phi = (2 pi r)^2 / (fs/2)
    const double r = 0.002;
    Psd pw = phase_psd(phase_record(16384, fs, 0, 0, r, 31), seg);
    double sm = 0;
    for (std::size_t j = 4; j + 1 < pw.s_phi.size(); ++j) sm += pw.s_phi[j];
    sm /= double(pw.s_phi.size() - 5);
    const double sw = std::pow(2 * M_PI * r, 2) / (fs / 2);
    kat("psd: white noise level (dB)", 10 * std::log10(sm), 10 * std::log10(sw), 0.2);
    // garbled
    Seq sw2 = s;
    std::swap(sw2.t[1000], sw2.t[1001]);
    expect_error("psd: swapped pair of samples -> error", [&] { phase_psd(sw2, seg); });
    Seq sn = s;
    sn.v[2000] = NAN;
    expect_error("psd: NaN value -> error", [&] { phase_psd(sn, seg); });
    Seq su = s;
    su.t[500] += 0.1 / fs;
    expect_error("psd: non-uniform spacing -> error", [&] { phase_psd(su, seg); });
    Seq sh{std::vector<double>(s.t.begin(), s.t.begin() + 700), std::vector<double>(s.v.begin(), s.v.begin() + 700)};
    expect_error("psd: one segment fits -> error", [&] { phase_psd(sh, seg); });
    expect_error("psd: segment of 15 samples -> error", [&] { phase_psd(s, 15.5 / fs); });
}

static void test_phase_jitter() {
    const double fs = 50e6, seg = 512 / fs, bin = fs / 512, A = 0.01, f0 = 1e9;
    // sine PM inside [1, 10] MHz: A/sqrt(2)/f0; outside: ~0
    const double want = A / std::sqrt(2.0) / f0;
    JitterResult j = phase_jitter(phase_record(8192, fs, A, 3.3e6, 0, 0), 1e6, 10e6, f0, seg);
    kat("jitter rec: sine PM in band (s)", j.jitter_s, want, 0.03 * want);
    kat("jitter rec: sigma_rad", j.sigma_rad, 2 * M_PI * A / std::sqrt(2.0), 0.03 * 2 * M_PI * A / std::sqrt(2.0));
    JitterResult jo = phase_jitter(phase_record(8192, fs, A, 15e6, 0, 0), 1e6, 10e6, f0, seg);
    kat("jitter rec: sine PM out of band (s)", jo.jitter_s, 0.0, 0.01 * want);
    JitterResult j2 = phase_jitter(phase_record(8192, fs, 2 * A, 3.3e6, 0, 0), 1e6, 10e6, f0, seg);
    kat("jitter rec: doubled PM -> 2x (s)", j2.jitter_s, 2 * want, 0.06 * want);
    caught("jitter rec: doubled PM caught (s)", j2.jitter_s, want, 0.03 * want);
    kat("jitter rec: doubled f0 -> half (s)",
        phase_jitter(phase_record(8192, fs, A, 3.3e6, 0, 0), 1e6, 10e6, 2 * f0, seg).jitter_s, want / 2, 0.015 * want);
    // white noise of rms r: r*sqrt((f2 - f1)/(fs/2)) UI, band on bin edges
    const double r = 0.002, n256 = 256 / fs, b2 = fs / 256;
    const double f1 = 4.5 * b2, f2 = 100.5 * b2;
    JitterResult jw = phase_jitter(phase_record(16384, fs, 0, 0, r, 32), f1, f2, f0, n256);
    const double ww = r * std::sqrt((f2 - f1) / (fs / 2)) / f0;
    kat("jitter rec: white noise bins", double(jw.bins), 96, 0.5);
    kat("jitter rec: white noise (s)", jw.jitter_s, ww, 0.1 * ww);
    // garbled
    Seq s = phase_record(8192, fs, A, 3.3e6, 0, 0);
    Seq sw = s;
    std::swap(sw.t[10], sw.t[11]);
    expect_error("jitter rec: swapped pair of samples -> error", [&] { phase_jitter(sw, 1e6, 10e6, f0, seg); });
    Seq sn = s;
    sn.v[4000] = NAN;
    expect_error("jitter rec: NaN value -> error", [&] { phase_jitter(sn, 1e6, 10e6, f0, seg); });
    Seq su = s;
    su.t[4000] += 0.05 / fs;
    expect_error("jitter rec: non-uniform spacing -> error", [&] { phase_jitter(su, 1e6, 10e6, f0, seg); });
    expect_error("jitter rec: f2 above Nyquist -> error", [&] { phase_jitter(s, 1e6, 30e6, f0, seg); });
    expect_error("jitter rec: f1 under 2 bins -> error", [&] { phase_jitter(s, 1.5 * bin, 10e6, f0, seg); });
    expect_error("jitter rec: 3 bins in band -> error", [&] { phase_jitter(s, 2.5 * bin, 5.5 * bin, f0, seg); });
    Seq sh{std::vector<double>(s.t.begin(), s.t.begin() + 600), std::vector<double>(s.v.begin(), s.v.begin() + 600)};
    expect_error("jitter rec: too few samples -> error", [&] { phase_jitter(sh, 1e6, 10e6, f0, seg); });
    // CLI: record mode (--seg) and profile mode side by side
    write_table(g_tmp + "/jit_rec.txt", {"t_rel", "err_ui"}, s.t, {s.v});
    std::map<std::string, std::string> kv;
    int rc = run_cli("jitter " + g_tmp + "/jit_rec.txt err_ui --f1 1e6 --f2 10e6 --f0 1e9 --seg 10.24e-6", kv);
    kat("cli jitter rec: jitter_ps", rc == 0 ? kvnum(kv, "jitter_ps") : NAN, j.jitter_s * 1e12, 1e-6 * j.jitter_s * 1e12);
    rc = run_cli("jitter " + g_tmp + "/jit_rec.txt err_ui --f1 1e6 --f2 30e6 --f0 1e9 --seg 10.24e-6", kv);
    check("cli jitter rec: f2 above Nyquist -> exit 1", rc == 1 && !kv.count("jitter_ps"), stderr_text());
    write_table(g_tmp + "/jit_prof.txt", {"f", "l"}, {1e3, 1e8}, {{-100, -100}});
    rc = run_cli("jitter " + g_tmp + "/jit_prof.txt --f0 1e9 --f1 1e4 --f2 25e6", kv);
    kat("cli jitter profile: jitter_ps", rc == 0 ? kvnum(kv, "jitter_ps") : NAN,
        std::sqrt(2 * 1e-10 * (25e6 - 1e4)) / (2 * M_PI * 1e9) * 1e12, 1e-6);
}

int main(int argc, char** argv) {
    if (argc != 4) {
        std::fprintf(stderr, "usage: test_meas OLMEAS_BINARY DATA_DIR SCRATCH_DIR\n");
        return 2;
    }
    g_olmeas = argv[1];
    g_data = argv[2];
    g_tmp = argv[3];
    std::vector<std::pair<const char*, void (*)()>> tests = {
        {"ngspice fixture", test_ngspice_fixture}, {"freq", test_freq},      {"duty", test_duty},
        {"hysteresis", test_hysteresis},           {"phase", test_phase},    {"counts", test_counts},
        {"compare", test_compare},                 {"spur", test_spur},      {"jitter", test_jitter},
        {"garbled", test_garbled},                 {"cli phase", test_cli_phase},
        {"tone", test_tone},                       {"transfer", test_transfer},
        {"bw", test_bw},                           {"spread", test_spread},
        {"psd", test_psd},                         {"jitter rec", test_phase_jitter},
    };
    for (auto& t : tests) {
        std::printf("== %s\n", t.first);
        try {
            t.second();
        } catch (const std::exception& e) {
            check(std::string(t.first) + ": unexpected exception", false, e.what());
        }
    }
    std::printf("%d passed, %d failed\n", g_pass, g_fail);
    return g_fail == 0 ? 0 : 1;
}
