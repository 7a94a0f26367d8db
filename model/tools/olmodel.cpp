// olmodel: the Olispan loop model
//
// olmodel TABLE MODE [options]: runs the model on one corner's table
// (benches/model_fit.py) and prints "name = value" lines; exits 1 with a
// message on stderr when a figure can't be given.
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "../loop/loop.hpp"
#include "../meas/measure.hpp"

using namespace olmodel;

static const char* kUsage =
    "usage: olmodel TABLE MODE [--n N] [--seed S] [--trace FILE] [--out FILE]\n"
    "  lock      from reset, spread off: lock_us (the logic's lock and the DCO's edges)\n"
    "  transfer  from reset, then REF phase modulated at --fm HZ: h_mag, h_phase\n"
    "  spread    from reset with spread on: spread_err_pct over a whole period\n"
    "  spur      from reset, spread off: spur_dbc of the phase error\n"
    "  jitter    from reset, spread off, noise on: jitter_ps, 10 kHz-25 MHz\n"
    "  step      a build with the loop bench's presets (CAL_EN clear): from reset,\n"
    "            the ring settled at its preset word and started at --phase0;\n"
    "            --dump FILE: the phase error at each REF edge from edge 0\n"
    "options: --dither off, --noise, --pm PS (transfer: amplitude), --fm HZ,\n"
    "         --t-end US, --psd FILE (jitter: phase noise profile),\n"
    "         --phase0 UI, --dump FILE (step)\n";

namespace {

constexpr double kLockWindowUi = 1.0 / 16;
constexpr double kHold = 1e-6;
constexpr double kTmeas = 30e-6;     // measurements start here, after lock

struct Opts {
    std::string table, mode, trace, out, psd, dump;
    double n = 19.875, pm_ps = 60, fm = 1e6, t_end_us = 0, phase0 = 0;
    uint64_t seed = 1;
    bool dither = true, noise = false;
};

uint32_t nfrac(double n) { return static_cast<uint32_t>(std::llround(n * (1 << 20))); }

uint32_t ctrl(bool dither, bool ssc) {
    uint32_t c = LOOP_EN | CAL_EN | LMS_EN;
    if (dither) c |= DITH_EN;
    if (ssc) c |= SSC_EN;
    return c;
}

// settings other than the reset values, written once reset is released;
// a new N or spread re-acquires
void program(Loop& lp, const Opts& o, double t_reset, bool ssc) {
    const double t = t_reset + 50e-9;
    const bool new_n = nfrac(o.n) != nfrac(19.875);
    if (new_n) lp.write(t, NFRAC, nfrac(o.n));
    if (new_n || ssc || !o.dither) lp.write(t, CTRL, ctrl(o.dither, ssc) | RECAL);
}

void write_trace(const Loop& lp, const std::string& path) {
    if (path.empty()) return;
    std::ofstream f(path);
    f << "# t_ref eps phi_e_ui fine_pins g_ui lock phi_ok loop_on dith state n_read\n";
    for (const auto& c : lp.cycles())
        f << c.t_ref << " " << c.eps << " " << c.phi_e / 1048576.0 << " " << c.fine << " " << c.g / 1048576.0
          << " " << c.lock << " " << c.phi_ok << " " << c.loop_on << " " << c.dith << " " << c.state << " " << c.n_read << "\n";
}

// phase error against the ideal timeline at the nominal REF times in win
olmeas::PhaseSeq phase_seq(const Loop& lp, double n, double from, double to) {
    long k0 = static_cast<long>(std::ceil((from - lp.ref_source(0)) / kTref));
    const double t0 = lp.ref_source(0) + k0 * kTref;
    return olmeas::phase_error(lp.dco_rising(), n, kFref, t0, olmeas::Window{t0, to});
}

void need_lock(const Loop& lp, const char* why) {
    if (!lp.lock())
        throw std::runtime_error(std::string("not locked ") + why + " (acquisition's cause " +
                                 std::to_string(lp.cause()) + ")");
}

// lock from reset: the last rise of the logic's lock, and the DCO's phase
// settled inside the window, held to the end
double lock_time(const Loop& lp, double n, double t_reset, double t_end) {
    need_lock(lp, "at the run's end");
    auto s = phase_seq(lp, n, 1e-6, t_end);
    auto r = olmeas::settle(s, n, kFref, kLockWindowUi, kHold);
    if (!r.settled) throw std::runtime_error("the DCO's phase did not settle: " + r.why);
    const double t_edges = r.any_outside ? r.t_settle : s.t.front();
    std::printf("lock_logic_us = %.4f\n", (lp.lock_rose() - t_reset) * 1e6);
    std::printf("lock_edges_us = %.4f\n", (t_edges - t_reset) * 1e6);
    std::printf("freq_err_ppm = %.3f\n", r.freq_err_ppm);
    return std::max(lp.lock_rose(), t_edges) - t_reset;
}


int run(const Opts& o) {
    const Table tab = read_table(o.table);
    Settings st;
    st.seed = o.seed;
    st.noise = o.noise;
    if (o.mode == "lock") {
        Loop lp(tab, st);
        lp.trace_cycles(!o.trace.empty());
        program(lp, o, st.t_reset, false);
        const double t_end = o.t_end_us > 0 ? o.t_end_us * 1e-6 : 40e-6;
        lp.run_until(t_end);
        write_trace(lp, o.trace);
        const double tl = lock_time(lp, o.n, st.t_reset, t_end);
        std::printf("hdr = %d\nband = %d\nkinv_meas = %.3f\n", lp.hdr(), lp.band(), lp.kinv_meas());
        std::printf("f_max_mhz = %.3f\nf_min_mhz = %.3f\n", lp.f_max / 1e6, lp.f_min / 1e6);
        std::printf("lock_us = %.4f\n", tl * 1e6);
        return 0;
    }
    if (o.mode == "transfer") {
        // REF phase modulation from kTmeas on, for whole periods of fm
        st.pm_amp = o.pm_ps * 1e-12;
        st.pm_hz = o.fm;
        st.pm_from = kTmeas;
        Loop lp(tab, st);
        lp.trace_cycles(!o.trace.empty());
        program(lp, o, st.t_reset, false);
        lp.run_until(kTmeas);
        need_lock(lp, "when the modulation starts");
        const double settle = std::max(2e-6, 3 / o.fm);
        const double span = std::ceil(std::max(20e-6, 4 / o.fm) * o.fm) / o.fm;
        const double from = kTmeas + settle, to = from + span;
        lp.run_until(to + 0.1e-6);
        write_trace(lp, o.trace);
        need_lock(lp, "at the run's end");
        auto s = phase_seq(lp, o.n, from, to);
        // the input, in the output's terms: a late REF makes the DCO late
        olmeas::Seq in, out;
        for (std::size_t k = 0; k < s.t.size(); ++k) {
            in.t.push_back(s.t[k]);
            in.v.push_back(-o.n * kFref * lp.pm_at(s.t[k]));
            out.t.push_back(s.t[k]);
            out.v.push_back(s.err[k]);
        }
        auto h = olmeas::transfer(in, out, o.fm);
        std::printf("h_mag = %.6f\nh_phase_rad = %.6f\n", h.mag, h.phase_rad);
        return 0;
    }
    if (o.mode == "spread") {
        Loop lp(tab, st);
        lp.trace_cycles(!o.trace.empty());
        program(lp, o, st.t_reset, true);
        const double period = 2 * 794 * kTref;
        lp.run_until(kTmeas);
        need_lock(lp, "before the measured period");
        if (lp.sweep_start() < 0) throw std::runtime_error("the triangle never started");
        // the first whole period that starts after kTmeas
        const double t_tri0 = lp.sweep_start() + kTref;   // n_eff is a register behind
        const double m = std::ceil((kTmeas - t_tri0) / period);
        const double from = t_tri0 + m * period, to = from + period;
        lp.run_until(to + 0.1e-6);
        write_trace(lp, o.trace);
        need_lock(lp, "at the run's end");
        auto r = olmeas::spread_error(lp.dco_rising(), olmeas::Window{from, to}, 1e-6, o.n * kFref, 0.005, period,
                                      t_tri0);
        std::printf("spread_windows = %zu\n", r.windows);
        std::printf("spread_rms_pct = %.6f\n", r.err_pct_rms);
        std::printf("spread_err_pct = %.6f\n", r.err_pct_max);
        return 0;
    }
    if (o.mode == "spur" || o.mode == "jitter") {
        Loop lp(tab, st);
        lp.trace_cycles(!o.trace.empty());
        program(lp, o, st.t_reset, false);
        lp.run_until(kTmeas);
        need_lock(lp, "when the record starts");
        const double rec = o.t_end_us > 0 ? o.t_end_us * 1e-6 : (o.mode == "spur" ? 660e-6 : 600e-6);
        lp.run_until(kTmeas + rec + 0.1e-6);
        write_trace(lp, o.trace);
        need_lock(lp, "at the record's end");
        if (o.mode == "spur") {
            auto s = phase_seq(lp, o.n, kTmeas, kTmeas + rec);
            olmeas::Seq q{s.t, s.err};
            auto r = olmeas::spur(q, 5e3);
            std::printf("spur_dbc = %.2f\nspur_hz = %.1f\n", r.spur_dbc, r.spur_hz);
            return 0;
        }
        // the output's phase on a 100 MHz grid, from its edges
        olmeas::Seq ph;
        const auto& e = lp.dco_rising();
        auto j0 = static_cast<std::size_t>(std::lower_bound(e.begin(), e.end(), kTmeas) - e.begin());
        for (double t = e[j0] + 1e-9; t < kTmeas + rec; t += 10e-9) {
            ph.t.push_back(t);
            ph.v.push_back(olmeas::dco_phase(e, j0, t) - o.n * kFref * (t - e[j0]));
        }
        auto r = olmeas::phase_jitter(ph, 10e3, 25e6, o.n * kFref, 200e-6);
        std::printf("jitter_ps = %.3f\n", r.jitter_s * 1e12);
        if (!o.psd.empty()) {
            auto p = olmeas::phase_psd(ph, 200e-6);
            std::ofstream f(o.psd);
            f << "# f_hz l_dbc_hz\n";
            for (std::size_t k = 0; k < p.f_hz.size(); ++k) f << p.f_hz[k] << " " << p.l_dbc[k] << "\n";
        }
        return 0;
    }
    if (o.mode == "step") {
        // reset released 10 ns after REF edge 0, as in the loop bench's runs
        st.t_reset = kTref0 + 10e-9;
        st.dco_phase0 = o.phase0;
        st.dco_settled = true;
        Loop lp(tab, st);
        lp.trace_cycles(true);
        const double t_end = o.t_end_us > 0 ? o.t_end_us * 1e-6 : 2e-6;
        lp.run_until(t_end + 0.1e-6);
        write_trace(lp, o.trace);
        auto close = std::find_if(lp.cycles().begin(), lp.cycles().end(), [](const CycleTrace& c) { return c.loop_on; });
        if (close == lp.cycles().end()) throw std::runtime_error("the loop never closed");
        auto s = olmeas::phase_error(lp.dco_rising(), o.n, kFref, lp.ref_source(0),
                                     olmeas::Window{lp.ref_source(0), t_end});
        if (!o.dump.empty()) olmeas::write_phase_dump(o.dump, s);
        std::printf("close_ref_edge = %ld\n", std::lround((close->t_ref - lp.ref_source(0)) / kTref));
        return 0;
    }
    throw std::runtime_error("unknown mode " + o.mode);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc < 3) {
        std::fputs(kUsage, stderr);
        return 2;
    }
    Opts o;
    o.table = argv[1];
    o.mode = argv[2];
    try {
        for (int i = 3; i < argc; ++i) {
            std::string a = argv[i];
            auto val = [&]() -> std::string {
                if (i + 1 >= argc) throw std::runtime_error(a + " needs a value");
                return argv[++i];
            };
            if (a == "--n") o.n = std::stod(val());
            else if (a == "--seed") o.seed = std::stoull(val());
            else if (a == "--trace") o.trace = val();
            else if (a == "--out") o.out = val();
            else if (a == "--psd") o.psd = val();
            else if (a == "--dump") o.dump = val();
            else if (a == "--phase0") o.phase0 = std::stod(val());
            else if (a == "--pm") o.pm_ps = std::stod(val());
            else if (a == "--fm") o.fm = std::stod(val());
            else if (a == "--t-end") o.t_end_us = std::stod(val());
            else if (a == "--noise") o.noise = true;
            else if (a == "--dither") {
                std::string v = val();
                if (v != "on" && v != "off") throw std::runtime_error("--dither takes on or off");
                o.dither = v == "on";
            } else throw std::runtime_error("unknown option " + a);
        }
        return run(o);
    } catch (const std::exception& ex) {
        std::fprintf(stderr, "olmodel %s: %s\n", o.mode.c_str(), ex.what());
        return 1;
    }
}
