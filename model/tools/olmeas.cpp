#include <algorithm>
// olmeas: command-line front end of the Olispan measurement library.
// Prints "name = value" lines on stdout; exits 1 with a message on stderr on
// any error, 2 on a usage error. See kUsage and docs/notes/meas-library.md.
#include <cmath>
#include <cstdio>
#include <cstring>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "../meas/measure.hpp"

using namespace olmeas;

static const char* kUsage =
    "usage: olmeas SUBCOMMAND ...\n"
    "  freq   FILE VEC [--from T] [--to T] [--thr V] [--hyst V]\n"
    "  duty   FILE VEC [--from T] [--to T] [--thr V] [--hyst V]\n"
    "  phase  FILE VEC --n N --fref F --t0 T --window W_UI --hold H_US\n"
    "         [--ref REFVEC] [--ref-thr V] [--from T] [--to T] [--thr V] [--hyst V]\n"
    "         [--dump OUT] [--allow-settled]\n"
    "  counts FILE DCOVEC DIVVEC [--expect FILE] [--offset K] [--from T] [--to T]\n"
    "         [--thr V] [--div-thr V] [--hyst V]\n"
    "  compare A B --scale S|ref [--col NAME] [--from T] [--to T] [--hold H_US]\n"
    "  spur   DUMP [--col NAME] [--min-hz F] [--from T] [--to T]\n"
    "  jitter PROFILE --f0 F --f1 F --f2 F [--col NAME]\n"
    "  jitter DUMP COL --f1 F --f2 F --f0 F --seg S [--from T] [--to T]\n"
    "         (Welch estimate from a sampled phase record in UI)\n"
    "  tone   FILE COL --f F [--from T] [--to T]\n"
    "  transfer IN_FILE OUT_FILE COL --f F [--from T] [--to T]\n"
    "  bw     TABLE [--col NAME]   (first column f, a column of |H|)\n"
    "  spread FILE VEC --avg S --fc F --depth D --period S --t0 T\n"
    "         [--from T] [--to T] [--thr V] [--hyst V]\n"
    "  edges  FILE VEC [--from T] [--to T] [--thr V] [--hyst V]   (rising edges)\n"
    "  sample FILE VEC T...   (the vector, linearly interpolated, at each time)\n"
    "FILE: ngspice wrdata text written with 'set wr_singlescale' and\n"
    "'set wr_vecnames'. Times in seconds except --hold (microseconds).\n"
    "Thresholds default to (min+max)/2 of the vector over the window.\n";

struct Args {
    std::vector<std::string> pos;
    std::map<std::string, std::string> opt;
    std::set<std::string> flags;
};

struct Usage : Error {
    using Error::Error;
};

static Args parse(int argc, char** argv, const std::set<std::string>& valued,
                  const std::set<std::string>& flags) {
    Args a;
    for (int i = 2; i < argc; ++i) {
        std::string s = argv[i];
        if (s.rfind("--", 0) == 0) {
            std::string k = s.substr(2);
            if (flags.count(k)) {
                a.flags.insert(k);
            } else if (valued.count(k)) {
                if (i + 1 >= argc) throw Usage("option " + s + " needs a value");
                if (a.opt.count(k)) throw Usage("option " + s + " given twice");
                a.opt[k] = argv[++i];
            } else {
                throw Usage("unknown option " + s);
            }
        } else {
            a.pos.push_back(s);
        }
    }
    return a;
}

static double num_opt(const Args& a, const std::string& k) {
    double x;
    if (!parse_double(a.opt.at(k), x))
        throw Usage("--" + k + " '" + a.opt.at(k) + "' is not a finite number");
    return x;
}
static bool has(const Args& a, const std::string& k) { return a.opt.count(k) > 0; }
static double need(const Args& a, const std::string& k) {
    if (!has(a, k)) throw Usage("missing --" + k);
    return num_opt(a, k);
}
static double opt_or(const Args& a, const std::string& k, double d) {
    return has(a, k) ? num_opt(a, k) : d;
}
static Window window(const Args& a) {
    Window w;
    w.from = opt_or(a, "from", -kInf);
    w.to = opt_or(a, "to", kInf);
    if (!(w.to > w.from)) throw Usage("--to must be after --from");
    return w;
}
static void npos(const Args& a, std::size_t n) {
    if (a.pos.size() != n)
        throw Usage("expected " + std::to_string(n) + " positional arguments, got " +
                    std::to_string(a.pos.size()));
}
static void out(const char* name, double v) {
    if (!std::isfinite(v)) throw Error(std::string(name) + " is not finite");
    std::printf("%s = %.9g\n", name, v);
}
static void out_i(const char* name, long v) { std::printf("%s = %ld\n", name, v); }

// Edges of `vec`: the threshold defaults to the middle of the swing inside
// `thr_win`; edges are taken inside `edge_win`.
static Edges edges_of(const Table& tb, const std::string& vec, const Args& a, const char* thr_key,
                      Window thr_win, Window edge_win, double* thr_used) {
    Wave wv = tb.wave(vec);
    double thr = has(a, thr_key) ? num_opt(a, thr_key) : mid_threshold(wv, thr_win);
    if (thr_used) *thr_used = thr;
    return find_edges(wv, thr, opt_or(a, "hyst", 0.0), edge_win);
}

static int cmd_freq(int argc, char** argv, bool duty) {
    Args a = parse(argc, argv, {"from", "to", "thr", "hyst"}, {});
    npos(a, 2);
    Window w = window(a);
    Table tb = read_wrdata(a.pos[0]);
    double thr;
    Edges e = edges_of(tb, a.pos[1], a, "thr", w, w, &thr);
    out("thr", thr);
    if (!duty) {
        FreqResult f = measure_freq(e.rising);
        out("freq_hz", f.freq_hz);
        out("freq_mhz", f.freq_hz * 1e-6);
        out("period_mean_s", f.period_mean);
        out("period_min_s", f.period_min);
        out("period_max_s", f.period_max);
        out("period_std_s", f.period_std);
        out_i("edges", long(f.edges));
    } else {
        DutyResult d = measure_duty(e);
        out("duty_pct", 100 * d.duty_mean);
        out("duty_min_pct", 100 * d.duty_min);
        out("duty_max_pct", 100 * d.duty_max);
        out_i("cycles", long(d.cycles));
    }
    return 0;
}

static int cmd_phase(int argc, char** argv) {
    Args a = parse(argc, argv,
                   {"n", "fref", "t0", "window", "hold", "ref", "ref-thr", "from", "to", "thr",
                    "hyst", "dump"},
                   {"allow-settled"});
    npos(a, 2);
    Window w = window(a);
    const double n = need(a, "n"), fref = need(a, "fref"), t0 = need(a, "t0");
    const double W = need(a, "window"), H = need(a, "hold") * 1e-6;
    Table tb = read_wrdata(a.pos[0]);
    double thr;
    // Edges over the whole file: the edge count from t0 must not depend on
    // the sampling window (docs/notes/meas-phase-origin.md).
    Edges e = edges_of(tb, a.pos[1], a, "thr", w, Window{}, &thr);
    out("thr", thr);
    std::vector<double> ref;
    if (has(a, "ref")) {
        double rthr;
        Edges r = edges_of(tb, a.opt["ref"], a, "ref-thr", w, Window{}, &rthr);
        out("ref_thr", rthr);
        ref = r.rising;
    }
    PhaseSeq s = phase_error(e.rising, n, fref, t0, w, has(a, "ref") ? &ref : nullptr);
    if (has(a, "dump")) write_phase_dump(a.opt["dump"], s);
    out_i("samples", long(s.t.size()));
    out("t0_us", s.t0 * 1e6);
    out("first_sample_us", s.t.front() * 1e6);
    out("last_sample_us", s.t.back() * 1e6);
    SettleResult r = settle(s, n, fref, W, H);
    out("final_ui", r.final_ui);
    out("final_ui_wrapped", r.final_ui - std::floor(r.final_ui + 0.5));
    out("hold_dev_ui", r.hold_dev_ui);
    out_i("hold_samples", long(r.hold_samples));
    out("freq_err_ppm", r.freq_err_ppm);
    out("freq_err_ppm_ends", r.freq_err_ppm_ends);
    if (!r.settled) {
        if (!r.any_outside && a.flags.count("allow-settled")) {
            // no settle_us line: a settling time was not measured
            std::printf("settled_from_start = 1\n");
            return 0;
        }
        throw Error("phase: " + r.why);
    }
    out("settle_us", r.settle_s * 1e6);
    out("settle_abs_us", r.t_settle * 1e6);
    return 0;
}

static int cmd_counts(int argc, char** argv) {
    Args a = parse(argc, argv, {"expect", "offset", "from", "to", "thr", "div-thr", "hyst"}, {});
    npos(a, 3);
    Window w = window(a);
    Table tb = read_wrdata(a.pos[0]);
    double thr, dthr;
    Edges e = edges_of(tb, a.pos[1], a, "thr", w, Window{}, &thr);
    Edges d = edges_of(tb, a.pos[2], a, "div-thr", w, w, &dthr);
    out("thr", thr);
    out("div_thr", dthr);
    std::vector<long> c = cycle_counts(e.rising, d.rising, w);
    out_i("cycles", long(c.size()));
    long lo = c[0], hi = c[0];
    for (long x : c) { lo = std::min(lo, x); hi = std::max(hi, x); }
    out_i("count_min", lo);
    out_i("count_max", hi);
    std::string seq;
    for (std::size_t i = 0; i < c.size() && i < 64; ++i) seq += (i ? " " : "") + std::to_string(c[i]);
    std::printf("counts = %s%s\n", seq.c_str(), c.size() > 64 ? " ..." : "");
    if (has(a, "expect")) {
        double off = opt_or(a, "offset", 0);
        if (off < 0 || off != std::floor(off)) throw Usage("--offset must be a whole number >= 0");
        CountCheck k = check_counts(c, read_int_list(a.opt["expect"]), std::size_t(off));
        out_i("count_errors", k.errors);
        out_i("first_error_cycle", k.first_error);
    }
    return 0;
}

static int cmd_compare(int argc, char** argv) {
    Args a = parse(argc, argv, {"scale", "col", "from", "to", "hold"}, {});
    npos(a, 2);
    Window w = window(a);
    if (!has(a, "scale")) throw Usage("missing --scale");
    double scale = 0;
    if (a.opt["scale"] != "ref") {
        scale = num_opt(a, "scale");
        if (!(scale > 0)) throw Usage("--scale must be > 0 or 'ref'");
    }
    std::string col = has(a, "col") ? a.opt["col"] : "err_ui";
    Seq A = read_seq(a.pos[0], col), B = read_seq(a.pos[1], col);
    CompareResult r = compare(A, B, w, scale, opt_or(a, "hold", 0) * 1e-6);
    out("rms_pct", r.rms_pct);
    out("rms_diff", r.rms_diff);
    out("scale", r.scale);
    out_i("samples", long(r.samples));
    return 0;
}

static int cmd_spur(int argc, char** argv) {
    Args a = parse(argc, argv, {"col", "min-hz", "from", "to"}, {});
    npos(a, 1);
    Window w = window(a);
    Seq s0 = read_seq(a.pos[0], has(a, "col") ? a.opt["col"] : "err_ui"), s;
    for (std::size_t i = 0; i < s0.t.size(); ++i)
        if (s0.t[i] >= w.from && s0.t[i] <= w.to) { s.t.push_back(s0.t[i]); s.v.push_back(s0.v[i]); }
    SpurResult r = spur(s, opt_or(a, "min-hz", 0));
    out("spur_dbc", r.spur_dbc);
    out("spur_hz", r.spur_hz);
    out("bin_hz", r.bin_hz);
    out_i("samples", long(r.samples));
    return 0;
}

static int cmd_jitter(int argc, char** argv) {
    Args a = parse(argc, argv, {"f0", "f1", "f2", "col"}, {});
    npos(a, 1);
    Table tb = read_wrdata(a.pos[0]);
    std::vector<double> l = has(a, "col") ? tb.cols[tb.column(a.opt["col"])] : tb.cols.at(0);
    if (!has(a, "col") && tb.cols.size() != 1)
        throw Usage("profile has several columns: name one with --col");
    double j = integrate_jitter(tb.time, l, need(a, "f1"), need(a, "f2"), need(a, "f0"));
    out("jitter_ps", j * 1e12);
    std::printf("jitter_kind = estimate from a phase-noise profile\n");
    return 0;
}

// A column of a table, restricted to the window.
static Seq seq_of(const std::string& path, const std::string& col, Window w) {
    Seq s0 = read_seq(path, col), s;
    for (std::size_t i = 0; i < s0.t.size(); ++i)
        if (s0.t[i] >= w.from && s0.t[i] <= w.to) { s.t.push_back(s0.t[i]); s.v.push_back(s0.v[i]); }
    return s;
}

// Jitter integrated from a sampled phase record (UI of f0).
static int cmd_jitter_seq(int argc, char** argv) {
    Args a = parse(argc, argv, {"f0", "f1", "f2", "seg", "from", "to"}, {});
    npos(a, 2);
    Window w = window(a);
    Seq s = seq_of(a.pos[0], a.pos[1], w);
    JitterResult j = phase_jitter(s, need(a, "f1"), need(a, "f2"), need(a, "f0"), need(a, "seg"));
    out("jitter_ps", j.jitter_s * 1e12);
    out("sigma_rad", j.sigma_rad);
    out_i("bins", long(j.bins));
    out("bin_hz", j.bin_hz);
    out_i("segments", long(j.segments));
    std::printf("jitter_kind = integrated from a sampled phase record\n");
    return 0;
}

static int cmd_tone(int argc, char** argv) {
    Args a = parse(argc, argv, {"f", "from", "to"}, {});
    npos(a, 2);
    Window w = window(a);
    const double f = need(a, "f");
    ToneFit r = tone_fit(read_seq(a.pos[0], a.pos[1]), f, w);
    out("amp", r.amp);
    out("phase_rad", r.phase_rad);
    out("c0", r.c0);
    out("c1", r.c1);
    out_i("samples", long(r.samples));
    return 0;
}

static int cmd_transfer(int argc, char** argv) {
    Args a = parse(argc, argv, {"f", "from", "to"}, {});
    npos(a, 3);
    Window w = window(a);
    const double f = need(a, "f");
    TransferPoint p = transfer(read_seq(a.pos[0], a.pos[2]), read_seq(a.pos[1], a.pos[2]), f, w);
    out("f_hz", p.f_hz);
    out("mag", p.mag);
    out("mag_db", 20 * std::log10(p.mag));
    out("phase_rad", p.phase_rad);
    out("phase_deg", p.phase_rad * 180 / M_PI);
    return 0;
}

static int cmd_bw(int argc, char** argv) {
    Args a = parse(argc, argv, {"col"}, {});
    npos(a, 1);
    Table tb = read_wrdata(a.pos[0]);
    if (!has(a, "col") && tb.cols.size() != 1)
        throw Usage("table has several columns: name one with --col");
    const std::vector<double>& m = has(a, "col") ? tb.cols[tb.column(a.opt["col"])] : tb.cols.at(0);
    BwResult r = bandwidth(tb.time, m);
    out("bw_hz", r.bw_hz);
    out("peaking_db", r.peaking_db);
    out("ref_mag", r.ref_mag);
    return 0;
}

static int cmd_spread(int argc, char** argv) {
    Args a = parse(argc, argv,
                   {"avg", "fc", "depth", "period", "t0", "from", "to", "thr", "hyst"}, {});
    npos(a, 2);
    Window w = window(a);
    const double avg = need(a, "avg"), fc = need(a, "fc"), depth = need(a, "depth");
    const double period = need(a, "period"), t0 = need(a, "t0");
    Table tb = read_wrdata(a.pos[0]);
    double thr;
    Edges e = edges_of(tb, a.pos[1], a, "thr", w, Window{}, &thr);
    out("thr", thr);
    SpreadResult r = spread_error(e.rising, w, avg, fc, depth, period, t0);
    out("err_pct_max", r.err_pct_max);
    out("err_pct_rms", r.err_pct_rms);
    out_i("windows", long(r.windows));
    return 0;
}

// Rising-edge times, one "edge = T" line each.
static int cmd_edges(int argc, char** argv) {
    Args a = parse(argc, argv, {"from", "to", "thr", "hyst"}, {});
    npos(a, 2);
    Window w = window(a);
    Table tb = read_wrdata(a.pos[0]);
    Edges e = edges_of(tb, a.pos[1], a, "thr", w, w, nullptr);
    if (e.rising.empty()) throw Error("no rising edge of " + a.pos[1]);
    for (double t : e.rising) out("edge", t);
    return 0;
}

// Linear interpolation of a vector at given times, one "value = V" line each;
// a time outside the waveform is an error.
static int cmd_sample(int argc, char** argv) {
    Args a = parse(argc, argv, {}, {});
    if (a.pos.size() < 3) throw Usage("sample needs FILE VEC and at least one time");
    Table tb = read_wrdata(a.pos[0]);
    Wave wv = tb.wave(a.pos[1]);
    for (std::size_t i = 2; i < a.pos.size(); ++i) {
        double t;
        if (!parse_double(a.pos[i], t)) throw Usage("time '" + a.pos[i] + "' is not a number");
        if (t < wv.t.front() || t > wv.t.back()) throw Error("time " + a.pos[i] + " is outside the waveform");
        std::size_t k = std::upper_bound(wv.t.begin(), wv.t.end(), t) - wv.t.begin();
        if (k >= wv.t.size()) k = wv.t.size() - 1;
        std::size_t j = k == 0 ? 0 : k - 1;
        double dt = wv.t[k] - wv.t[j];
        double v = dt > 0 ? wv.v[j] + (wv.v[k] - wv.v[j]) * (t - wv.t[j]) / dt : wv.v[k];
        out("value", v);
    }
    return 0;
}

int main(int argc, char** argv) {
    if (argc < 2) {
        std::fputs(kUsage, stderr);
        return 2;
    }
    std::string c = argv[1];
    try {
        if (c == "freq") return cmd_freq(argc, argv, false);
        if (c == "duty") return cmd_freq(argc, argv, true);
        if (c == "phase") return cmd_phase(argc, argv);
        if (c == "counts") return cmd_counts(argc, argv);
        if (c == "compare") return cmd_compare(argc, argv);
        if (c == "spur") return cmd_spur(argc, argv);
        if (c == "jitter") {
            // --seg selects the sampled phase record, else a phase-noise profile
            for (int i = 2; i < argc; ++i)
                if (std::strcmp(argv[i], "--seg") == 0) return cmd_jitter_seq(argc, argv);
            return cmd_jitter(argc, argv);
        }
        if (c == "tone") return cmd_tone(argc, argv);
        if (c == "transfer") return cmd_transfer(argc, argv);
        if (c == "bw") return cmd_bw(argc, argv);
        if (c == "spread") return cmd_spread(argc, argv);
        if (c == "edges") return cmd_edges(argc, argv);
        if (c == "sample") return cmd_sample(argc, argv);
        if (c == "-h" || c == "--help" || c == "help") {
            std::fputs(kUsage, stdout);
            return 0;
        }
        std::fprintf(stderr, "olmeas: unknown subcommand '%s'\n%s", c.c_str(), kUsage);
        return 2;
    } catch (const Usage& e) {
        std::fprintf(stderr, "olmeas %s: %s\n%s", c.c_str(), e.what(), kUsage);
        return 2;
    } catch (const std::exception& e) {
        std::fflush(stdout);
        std::fprintf(stderr, "olmeas %s: error: %s\n", c.c_str(), e.what());
        return 1;
    }
}
