#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace olmeas {

static std::string num(double x) {
    char b[64];
    std::snprintf(b, sizeof b, "%.9g", x);
    return b;
}

static void require_finite(double x, const char* what) {
    if (!std::isfinite(x)) throw Error(std::string(what) + " is not finite");
}

double mid_threshold(const Wave& w, Window win) {
    double lo = kInf, hi = -kInf;
    std::size_t n = 0;
    for (std::size_t i = 0; i < w.t.size(); ++i) {
        if (w.t[i] < win.from || w.t[i] > win.to) continue;
        lo = std::min(lo, w.v[i]);
        hi = std::max(hi, w.v[i]);
        ++n;
    }
    if (n < 2) throw Error(w.name + ": fewer than 2 samples in the window");
    if (!(hi > lo)) throw Error(w.name + ": no swing in the window (flat at " + num(lo) + ")");
    return 0.5 * (lo + hi);
}

Edges find_edges(const Wave& w, double thr, double hyst, Window win) {
    require_finite(thr, "threshold");
    if (!(hyst >= 0) || !std::isfinite(hyst)) throw Error("hysteresis must be >= 0");
    if (w.t.size() != w.v.size()) throw Error(w.name + ": time and value lengths differ");
    const double lo = thr - 0.5 * hyst, hi = thr + 0.5 * hyst;
    Edges e;
    enum { Unknown, Low, High } state = Unknown;
    double last_up = NAN, last_dn = NAN;  // last crossings of thr itself
    bool first = true;
    double tp = 0, vp = 0;
    for (std::size_t i = 0; i < w.t.size(); ++i) {
        const double t = w.t[i], v = w.v[i];
        if (t < win.from || t > win.to) continue;
        if (!first) {
            if (vp < thr && v >= thr)
                last_up = (t > tp) ? tp + (thr - vp) * (t - tp) / (v - vp) : t;
            else if (vp >= thr && v < thr)
                last_dn = (t > tp) ? tp + (thr - vp) * (t - tp) / (v - vp) : t;
        }
        if (hyst == 0.0) {
            if (!first && vp < thr && v >= thr) e.rising.push_back(last_up);
            if (!first && vp >= thr && v < thr) e.falling.push_back(last_dn);
        } else {
            if (v >= hi) {
                if (state == Low) e.rising.push_back(last_up);
                state = High;
            } else if (v < lo) {
                if (state == High) e.falling.push_back(last_dn);
                state = Low;
            }
        }
        first = false;
        tp = t;
        vp = v;
    }
    return e;
}

std::vector<double> in_window(const std::vector<double>& e, Window win) {
    std::vector<double> out;
    for (double x : e)
        if (x >= win.from && x <= win.to) out.push_back(x);
    return out;
}

std::vector<double> periods(const std::vector<double>& r) {
    if (r.size() < 2)
        throw Error("fewer than 2 rising edges (" + std::to_string(r.size()) + ")");
    std::vector<double> p;
    for (std::size_t i = 1; i < r.size(); ++i) {
        double d = r[i] - r[i - 1];
        if (!(d > 0)) throw Error("rising edges not increasing at " + num(r[i]));
        p.push_back(d);
    }
    return p;
}

FreqResult measure_freq(const std::vector<double>& r) {
    auto p = periods(r);
    FreqResult f{};
    f.edges = r.size();
    f.freq_hz = double(r.size() - 1) / (r.back() - r.front());
    f.period_mean = (r.back() - r.front()) / double(r.size() - 1);
    f.period_min = *std::min_element(p.begin(), p.end());
    f.period_max = *std::max_element(p.begin(), p.end());
    double ss = 0;
    for (double x : p) ss += (x - f.period_mean) * (x - f.period_mean);
    f.period_std = std::sqrt(ss / double(p.size()));
    return f;
}

DutyResult measure_duty(const Edges& e) {
    const auto& r = e.rising;
    const auto& f = e.falling;
    if (r.size() < 2)
        throw Error("duty: fewer than 2 rising edges (" + std::to_string(r.size()) + ")");
    DutyResult d{};
    d.duty_min = kInf;
    d.duty_max = -kInf;
    double sum_h = 0, sum_p = 0;
    std::size_t k = 0;
    for (std::size_t i = 0; i + 1 < r.size(); ++i) {
        while (k < f.size() && f[k] <= r[i]) ++k;
        std::size_t n = 0;
        double fall = 0;
        for (std::size_t m = k; m < f.size() && f[m] < r[i + 1]; ++m) {
            ++n;
            fall = f[m];
        }
        if (n != 1)
            throw Error("duty: " + std::to_string(n) + " falling edges between rising edges at " +
                        num(r[i]) + " and " + num(r[i + 1]) + " (expected 1)");
        double h = fall - r[i], p = r[i + 1] - r[i];
        sum_h += h;
        sum_p += p;
        d.duty_min = std::min(d.duty_min, h / p);
        d.duty_max = std::max(d.duty_max, h / p);
        ++d.cycles;
    }
    d.duty_mean = sum_h / sum_p;
    return d;
}

double dco_phase(const std::vector<double>& e, std::size_t j0, double t) {
    if (e.size() < 2) throw Error("phase: fewer than 2 DCO edges");
    if (t < e.front() || t >= e.back())
        throw Error("phase: time " + num(t) + " outside the DCO edges [" + num(e.front()) +
                    ", " + num(e.back()) + ")");
    std::size_t j = std::upper_bound(e.begin(), e.end(), t) - e.begin() - 1;
    double frac = (t - e[j]) / (e[j + 1] - e[j]);
    return double(j) - double(j0) + frac;
}

PhaseSeq phase_error(const std::vector<double>& e, double n, double fref, double t0,
                     Window win, const std::vector<double>* ref) {
    require_finite(n, "N");
    require_finite(fref, "f_ref");
    require_finite(t0, "t0");
    if (!(n > 0) || !(fref > 0)) throw Error("phase: N and f_ref must be > 0");
    if (e.size() < 2) throw Error("phase: fewer than 2 DCO edges");
    for (std::size_t i = 1; i < e.size(); ++i)
        if (!(e[i] > e[i - 1])) throw Error("phase: DCO edges not increasing at " + num(e[i]));
    PhaseSeq s;
    const double lo = std::max(win.from, e.front());
    const double hi = std::min(win.to, e.back());
    if (ref) {
        // origin: the REF rising edge nearest to t0 (within half a period)
        const std::vector<double>& r = *ref;
        if (r.empty()) throw Error("phase: no REF rising edges");
        std::size_t o = std::lower_bound(r.begin(), r.end(), t0) - r.begin();
        if (o == r.size() || (o > 0 && t0 - r[o - 1] < r[o] - t0)) --o;
        if (std::fabs(r[o] - t0) > 0.5 / fref)
            throw Error("phase: no REF edge within half a reference period of t0 = " + num(t0));
        s.t0 = r[o];
        for (std::size_t k = o; k < r.size() && r[k] < hi; ++k) {
            if (r[k] < lo) continue;
            s.t.push_back(r[k]);
            s.err.push_back(n * double(k - o));  // ideal; replaced below
        }
    } else {
        s.t0 = t0;
        double kmin = std::max(0.0, std::ceil((lo - t0) * fref - 1e-9));
        for (double k = kmin;; k += 1.0) {
            double tk = t0 + k / fref;
            if (tk >= hi) break;
            if (tk < lo) continue;
            s.t.push_back(tk);
            s.err.push_back(n * fref * (tk - t0));
        }
    }
    if (s.t.size() < 2)
        throw Error("phase: fewer than 2 samples between " + num(lo) + " and " + num(hi));
    const std::size_t j0 = std::lower_bound(e.begin(), e.end(), s.t0) - e.begin();
    for (std::size_t k = 0; k < s.t.size(); ++k) s.err[k] = dco_phase(e, j0, s.t[k]) - s.err[k];
    return s;
}

SettleResult settle(const PhaseSeq& s, double n, double fref, double W, double H) {
    if (s.t.size() != s.err.size() || s.t.empty()) throw Error("settle: empty sequence");
    if (!(W > 0) || !(H > 0)) throw Error("settle: window and hold must be > 0");
    SettleResult r{};
    const double t_end = s.t.back();
    const double t_hold = t_end - H * (1 + 1e-12);
    std::vector<std::size_t> idx;
    for (std::size_t k = 0; k < s.t.size(); ++k)
        if (s.t[k] >= t_hold) idx.push_back(k);
    if (idx.size() < 3)
        throw Error("settle: fewer than 3 samples in the last " + num(H * 1e6) + " us");
    if (s.t.front() > t_hold)
        throw Error("settle: the sequence (" + num((t_end - s.t.front()) * 1e6) +
                    " us) is not longer than the hold");
    r.hold_samples = idx.size();
    double sum = 0;
    for (auto k : idx) sum += s.err[k];
    r.final_ui = sum / double(idx.size());
    r.hold_dev_ui = 0;
    for (auto k : idx) r.hold_dev_ui = std::max(r.hold_dev_ui, std::fabs(s.err[k] - r.final_ui));
    // least-squares slope over the hold
    double mt = 0, me = 0;
    for (auto k : idx) { mt += s.t[k]; me += s.err[k]; }
    mt /= double(idx.size());
    me /= double(idx.size());
    double sxy = 0, sxx = 0;
    for (auto k : idx) {
        sxy += (s.t[k] - mt) * (s.err[k] - me);
        sxx += (s.t[k] - mt) * (s.t[k] - mt);
    }
    if (!(sxx > 0)) throw Error("settle: hold samples share one time");
    r.freq_err_ppm = sxy / sxx / (n * fref) * 1e6;
    const std::size_t a = idx.front(), b = idx.back();
    r.freq_err_ppm_ends = (s.err[b] - s.err[a]) / (s.t[b] - s.t[a]) / (n * fref) * 1e6;
    // settling
    long last = -1;
    for (std::size_t k = 0; k < s.t.size(); ++k)
        if (std::fabs(s.err[k] - r.final_ui) > W) last = long(k);
    r.any_outside = last >= 0;
    if (!r.any_outside) {
        r.settled = false;
        r.why = "no sample outside +-" + num(W) + " UI of the final value: no step in the window";
        r.t_settle = NAN;
        r.settle_s = NAN;
        return r;
    }
    r.t_settle = s.t[std::size_t(last)];
    r.settle_s = r.t_settle - s.t0;
    if (r.t_settle >= t_hold) {
        r.settled = false;
        r.why = "settling not reached: sample at " + num(r.t_settle * 1e6) + " us lies " +
                num(s.err[std::size_t(last)] - r.final_ui) + " UI from the final value, inside the last " +
                num(H * 1e6) + " us";
        return r;
    }
    r.settled = true;
    return r;
}

std::vector<long> cycle_counts(const std::vector<double>& e, const std::vector<double>& d0,
                               Window win) {
    auto d = in_window(d0, win);
    if (d.size() < 2)
        throw Error("counts: fewer than 2 divider rising edges (" + std::to_string(d.size()) + ")");
    if (e.empty()) throw Error("counts: no DCO rising edges");
    if (e.front() > d.front() || e.back() < d.back())
        throw Error("counts: DCO edges [" + num(e.front()) + ", " + num(e.back()) +
                    "] do not cover the divider cycles [" + num(d.front()) + ", " +
                    num(d.back()) + "]");
    std::vector<long> c;
    for (std::size_t j = 0; j + 1 < d.size(); ++j) {
        auto a = std::upper_bound(e.begin(), e.end(), d[j]);
        auto b = std::upper_bound(e.begin(), e.end(), d[j + 1]);
        c.push_back(long(b - a));
    }
    return c;
}

CountCheck check_counts(const std::vector<long>& c, const std::vector<long>& x,
                        std::size_t offset) {
    if (c.empty()) throw Error("counts: no cycles");
    if (x.size() < offset + c.size())
        throw Error("counts: " + std::to_string(x.size()) + " expected values, need " +
                    std::to_string(offset + c.size()) + " (offset " + std::to_string(offset) +
                    " + " + std::to_string(c.size()) + " cycles)");
    CountCheck r{c.size(), 0, -1};
    for (std::size_t i = 0; i < c.size(); ++i)
        if (c[i] != x[i + offset]) {
            if (r.first_error < 0) r.first_error = long(i);
            ++r.errors;
        }
    return r;
}

Seq read_seq(const std::string& path, const std::string& col) {
    Table tb = read_wrdata(path);
    Seq s;
    s.t = tb.time;
    s.v = tb.cols[tb.column(col)];
    return s;
}

void write_phase_dump(const std::string& path, const PhaseSeq& s) {
    std::ofstream f(path);
    if (!f) throw Error(path + ": cannot write");
    f << "t_rel err_ui\n";
    char b[96];
    for (std::size_t k = 0; k < s.t.size(); ++k) {
        std::snprintf(b, sizeof b, "%.15e %.15e\n", s.t[k] - s.t0, s.err[k]);
        f << b;
    }
    if (!f) throw Error(path + ": write failed");
}

static double median_spacing(const std::vector<double>& t) {
    std::vector<double> d;
    for (std::size_t i = 1; i < t.size(); ++i) d.push_back(t[i] - t[i - 1]);
    std::nth_element(d.begin(), d.begin() + d.size() / 2, d.end());
    return d[d.size() / 2];
}

static double tail_mean(const Seq& s, Window win, double hold) {
    double t_end = -kInf;
    for (double t : s.t)
        if (t >= win.from && t <= win.to) t_end = std::max(t_end, t);
    double sum = 0;
    std::size_t n = 0;
    for (std::size_t i = 0; i < s.t.size(); ++i)
        if (s.t[i] >= t_end - hold && s.t[i] <= t_end) { sum += s.v[i]; ++n; }
    if (n < 3) throw Error("compare: fewer than 3 samples in the hold");
    return sum / double(n);
}

CompareResult compare(const Seq& a, const Seq& b, Window win, double scale, double hold) {
    for (const Seq* s : {&a, &b}) {
        if (s->t.size() < 2 || s->t.size() != s->v.size())
            throw Error("compare: sequence with fewer than 2 samples");
        for (std::size_t i = 1; i < s->t.size(); ++i)
            if (!(s->t[i] > s->t[i - 1])) throw Error("compare: times not increasing");
    }
    const double ma = hold > 0 ? tail_mean(a, win, hold) : 0.0;
    const double mb = hold > 0 ? tail_mean(b, win, hold) : 0.0;
    const double tol = 0.25 * median_spacing(a.t);
    double ss = 0, amax = 0;
    std::size_t n = 0;
    for (std::size_t i = 0; i < a.t.size(); ++i) {
        const double t = a.t[i];
        if (t < win.from || t > win.to) continue;
        auto it = std::lower_bound(b.t.begin(), b.t.end(), t);
        std::size_t j = std::size_t(it - b.t.begin());
        if (j == b.t.size() || (j > 0 && std::fabs(b.t[j - 1] - t) < std::fabs(b.t[j] - t))) --j;
        if (std::fabs(b.t[j] - t) > tol)
            throw Error("compare: no sample of B within " + num(tol) + " s of A's sample at " +
                        num(t));
        const double va = a.v[i] - ma, vb = b.v[j] - mb;
        ss += (va - vb) * (va - vb);
        amax = std::max(amax, std::fabs(va));
        ++n;
    }
    if (n < 2) throw Error("compare: fewer than 2 samples in the window");
    CompareResult r{};
    r.samples = n;
    r.rms_diff = std::sqrt(ss / double(n));
    r.scale = scale > 0 ? scale : amax;
    if (!(r.scale > 0)) throw Error("compare: scale is zero (reference sequence is flat at 0)");
    r.rms_pct = 100.0 * r.rms_diff / r.scale;
    return r;
}

using cplx = std::complex<double>;

// In-place radix-2 FFT (size a power of 2); inverse without the 1/n.
static void fft2(std::vector<cplx>& a, bool inverse) {
    const std::size_t n = a.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(a[i], a[j]);
    }
    const double sgn = inverse ? 1.0 : -1.0;
    for (std::size_t len = 2; len <= n; len <<= 1) {
        std::vector<cplx> w(len / 2);
        for (std::size_t k = 0; k < len / 2; ++k)
            w[k] = std::polar(1.0, sgn * 2 * M_PI * double(k) / double(len));
        for (std::size_t i = 0; i < n; i += len)
            for (std::size_t k = 0; k < len / 2; ++k) {
                const cplx u = a[i + k], v = a[i + k + len / 2] * w[k];
                a[i + k] = u + v;
                a[i + k + len / 2] = u - v;
            }
    }
}

// DFT of a real sequence of any length (Bluestein when not a power of 2).
static std::vector<cplx> dft(const std::vector<double>& x) {
    const std::size_t n = x.size();
    if ((n & (n - 1)) == 0) {
        std::vector<cplx> a(x.begin(), x.end());
        fft2(a, false);
        return a;
    }
    std::size_t m = 1;
    while (m < 2 * n - 1) m <<= 1;
    std::vector<cplx> c(n), a(m), b(m);
    for (std::size_t k = 0; k < n; ++k) {
        const unsigned long long k2 = (static_cast<unsigned long long>(k) * k) % (2ULL * n);
        c[k] = std::polar(1.0, -M_PI * double(k2) / double(n));
        a[k] = x[k] * c[k];
        b[k] = std::conj(c[k]);
        if (k) b[m - k] = b[k];
    }
    fft2(a, false);
    fft2(b, false);
    for (std::size_t k = 0; k < m; ++k) a[k] *= b[k];
    fft2(a, true);
    std::vector<cplx> out(n);
    for (std::size_t k = 0; k < n; ++k) out[k] = c[k] * a[k] / double(m);
    return out;
}

SpurResult spur(const Seq& s, double min_hz) {
    const std::size_t N = s.t.size();
    if (N < 16 || s.v.size() != N) throw Error("spur: fewer than 16 samples");
    const double dt = (s.t.back() - s.t.front()) / double(N - 1);
    if (!(dt > 0)) throw Error("spur: zero time span");
    for (std::size_t i = 1; i < N; ++i)
        if (std::fabs((s.t[i] - s.t[i - 1]) - dt) > 0.01 * dt)
            throw Error("spur: samples not uniform at " + num(s.t[i]));
    double mean = 0;
    for (double x : s.v) mean += x;
    mean /= double(N);
    std::vector<double> x(N), w(N);
    double wsum = 0;
    for (std::size_t i = 0; i < N; ++i) {
        w[i] = 0.5 - 0.5 * std::cos(2 * M_PI * double(i) / double(N));
        wsum += w[i];
        x[i] = 2 * M_PI * (s.v[i] - mean) * w[i];
    }
    SpurResult r{};
    r.samples = N;
    r.bin_hz = 1.0 / (dt * double(N));
    double best = -1;
    std::size_t best_k = 0;
    std::vector<double> mag(N / 2 + 1);
    const std::vector<cplx> X = dft(x);
    for (std::size_t k = 0; k <= N / 2; ++k) mag[k] = std::abs(X[k]);
    std::size_t kmin = 1;
    while (kmin <= N / 2 && double(kmin) * r.bin_hz < min_hz) ++kmin;
    for (std::size_t k = kmin; k <= N / 2; ++k) {
        // a local maximum (neighbours below min_hz do not count); power of
        // the Hann main lobe k-1..k+1
        const double below = k > kmin ? mag[k - 1] : 0.0, above = k < N / 2 ? mag[k + 1] : 0.0;
        if (mag[k] < below || mag[k] < above) continue;
        double p = mag[k] * mag[k] + mag[k - 1] * mag[k - 1] + above * above;
        if (p > best) {
            best = p;
            best_k = k;
        }
    }
    if (best < 0) throw Error("spur: no bin above " + num(min_hz) + " Hz");
    // Hann: sum of squares over the main lobe of a sine of amplitude A gives
    // (A*wsum/2)^2 * (1 + 2*(1/2)^2) = (A*wsum/2)^2 * 1.5
    const double amp = 2.0 * std::sqrt(best / 1.5) / wsum;  // theta peak, rad
    if (!(amp > 0)) throw Error("spur: phase error has no spectral content");
    r.spur_dbc = 20 * std::log10(amp / 2);
    r.spur_hz = double(best_k) * r.bin_hz;
    return r;
}

double integrate_jitter(const std::vector<double>& f, const std::vector<double>& l,
                        double f1, double f2, double f0) {
    if (f.size() < 2 || f.size() != l.size()) throw Error("jitter: fewer than 2 profile points");
    if (!(f1 > 0) || !(f2 > f1) || !(f0 > 0)) throw Error("jitter: need 0 < f1 < f2, f0 > 0");
    for (std::size_t i = 0; i < f.size(); ++i) {
        if (!(f[i] > 0)) throw Error("jitter: profile frequency <= 0");
        if (i && !(f[i] > f[i - 1])) throw Error("jitter: profile frequencies not increasing");
    }
    if (f1 < f.front() * (1 - 1e-12) || f2 > f.back() * (1 + 1e-12))
        throw Error("jitter: [" + num(f1) + ", " + num(f2) + "] Hz outside the profile [" +
                    num(f.front()) + ", " + num(f.back()) + "]");
    auto at = [&](double x) {  // L(x) in dB, linear in log f
        std::size_t i = std::upper_bound(f.begin(), f.end(), x) - f.begin();
        i = std::min(std::max<std::size_t>(i, 1), f.size() - 1);
        double u = std::log(x / f[i - 1]) / std::log(f[i] / f[i - 1]);
        return l[i - 1] + u * (l[i] - l[i - 1]);
    };
    std::vector<double> pts{f1};
    for (double x : f)
        if (x > f1 && x < f2) pts.push_back(x);
    pts.push_back(f2);
    double integral = 0;
    for (std::size_t i = 1; i < pts.size(); ++i) {
        const double a = pts[i - 1], b = pts[i];
        const double sa = std::pow(10.0, at(a) / 10), sb = std::pow(10.0, at(b) / 10);
        const double slope = std::log(sb / sa) / std::log(b / a);  // S ~ f^slope
        if (std::fabs(slope + 1) < 1e-9)
            integral += sa * a * std::log(b / a);
        else
            integral += sa * a / (slope + 1) * (std::pow(b / a, slope + 1) - 1);
    }
    const double sigma = std::sqrt(2 * integral);
    return sigma / (2 * M_PI * f0);
}

// Lengths match, every time and value finite, times strictly increasing.
static void check_seq(const Seq& s, const std::string& who) {
    if (s.t.size() != s.v.size()) throw Error(who + ": time and value lengths differ");
    for (std::size_t i = 0; i < s.t.size(); ++i) {
        if (!std::isfinite(s.t[i])) throw Error(who + ": time " + std::to_string(i) + " is not finite");
        if (!std::isfinite(s.v[i]))
            throw Error(who + ": value at t = " + num(s.t[i]) + " is not finite");
        if (i && !(s.t[i] > s.t[i - 1]))
            throw Error(who + ": times not strictly increasing at " + num(s.t[i]));
    }
}

ToneFit tone_fit(const Seq& s, double f, Window win) {
    if (!std::isfinite(f) || !(f > 0)) throw Error("tone: frequency must be finite and > 0");
    check_seq(s, "tone");
    std::vector<double> t, v;
    for (std::size_t i = 0; i < s.t.size(); ++i)
        if (s.t[i] >= win.from && s.t[i] <= win.to) { t.push_back(s.t[i]); v.push_back(s.v[i]); }
    const std::size_t n = t.size();
    if (n < 8) throw Error("tone: fewer than 8 samples in the window (" + std::to_string(n) + ")");
    const double span = t.back() - t.front();
    if (span * f < 1)
        throw Error("tone: samples span " + num(span) + " s, less than one period of " + num(f) +
                    " Hz");
    // columns 1, (t - tm)/h, sin, cos; trend centred and scaled
    const double tm = 0.5 * (t.front() + t.back()), h = 0.5 * span;
    std::vector<std::vector<double>> q(4, std::vector<double>(n));
    for (std::size_t i = 0; i < n; ++i) {
        const double ph = 2 * M_PI * f * t[i];
        q[0][i] = 1;
        q[1][i] = (t[i] - tm) / h;
        q[2][i] = std::sin(ph);
        q[3][i] = std::cos(ph);
    }
    auto dot = [n](const std::vector<double>& a, const std::vector<double>& b) {
        double d = 0;
        for (std::size_t i = 0; i < n; ++i) d += a[i] * b[i];
        return d;
    };
    // QR by modified Gram-Schmidt, each column orthogonalised twice
    // every column is O(1) per sample: one left with a norm under 1e-6 of
    // sqrt(n) is not independent of the others
    double R[4][4] = {};
    const double norm0 = std::sqrt(double(n));
    for (std::size_t j = 0; j < 4; ++j) {
        for (int pass = 0; pass < 2; ++pass)
            for (std::size_t i = 0; i < j; ++i) {
                const double r = dot(q[i], q[j]);
                R[i][j] += r;
                for (std::size_t k = 0; k < n; ++k) q[j][k] -= r * q[i][k];
            }
        R[j][j] = std::sqrt(dot(q[j], q[j]));
        if (!(R[j][j] > 1e-6 * norm0))
            throw Error("tone: sine, cosine and trend at " + num(f) +
                        " Hz cannot be told apart on these samples (f near the Nyquist frequency?)");
        for (std::size_t k = 0; k < n; ++k) q[j][k] /= R[j][j];
    }
    double z[4], x[4];
    std::vector<double> r = v;
    for (std::size_t i = 0; i < 4; ++i) {
        z[i] = dot(q[i], r);
        for (std::size_t k = 0; k < n; ++k) r[k] -= z[i] * q[i][k];
    }
    for (int i = 3; i >= 0; --i) {
        double acc = z[i];
        for (int j = i + 1; j < 4; ++j) acc -= R[i][j] * x[j];
        x[i] = acc / R[i][i];
    }
    ToneFit out{};
    out.amp = std::hypot(x[2], x[3]);
    out.phase_rad = std::atan2(x[3], x[2]);
    out.c1 = x[1] / h;
    out.c0 = x[0] - x[1] * tm / h;
    out.samples = n;
    return out;
}

TransferPoint transfer(const Seq& in, const Seq& out, double f, Window win) {
    const ToneFit a = tone_fit(in, f, win), b = tone_fit(out, f, win);
    double ss = 0;
    std::size_t n = 0;
    for (std::size_t i = 0; i < in.t.size(); ++i)
        if (in.t[i] >= win.from && in.t[i] <= win.to) { ss += in.v[i] * in.v[i]; ++n; }
    const double rms = std::sqrt(ss / double(n));
    if (!(a.amp > 1e-12 * rms))
        throw Error("transfer: no input tone at " + num(f) + " Hz (amplitude " + num(a.amp) +
                    ", samples rms " + num(rms) + ")");
    // phase difference wrapped to (-pi, pi]
    const double d = b.phase_rad - a.phase_rad;
    TransferPoint p{};
    p.f_hz = f;
    p.mag = b.amp / a.amp;
    p.phase_rad = d - 2 * M_PI * std::ceil((d - M_PI) / (2 * M_PI));
    return p;
}

BwResult bandwidth(const std::vector<double>& f, const std::vector<double>& mag) {
    if (f.size() != mag.size()) throw Error("bw: frequency and magnitude lengths differ");
    if (f.size() < 4) throw Error("bw: fewer than 4 points (" + std::to_string(f.size()) + ")");
    for (std::size_t i = 0; i < f.size(); ++i) {
        if (!std::isfinite(f[i]) || !(f[i] > 0)) throw Error("bw: frequency " + std::to_string(i) + " not finite and > 0");
        if (i && !(f[i] > f[i - 1])) throw Error("bw: frequencies not strictly increasing at " + num(f[i]));
        if (!std::isfinite(mag[i]) || !(mag[i] > 0))
            throw Error("bw: |H| at " + num(f[i]) + " Hz not finite and > 0");
    }
    BwResult r{};
    r.ref_mag = mag[0];
    const double level = r.ref_mag / std::sqrt(2.0);
    // the second point must still lie more than 1 dB above the -3 dB level
    if (!(20 * std::log10(mag[1] / level) > 1.0))
        throw Error("bw: the table does not start in band (|H| at " + num(f[1]) +
                    " Hz is within 1 dB of the -3 dB level of |H(" + num(f[0]) + " Hz)|)");
    std::size_t i = 1;
    while (i < f.size() && !(mag[i] < level)) ++i;
    if (i == f.size())
        throw Error("bw: |H| never falls 3 dB below its value at " + num(f[0]) + " Hz (table ends at " +
                    num(f.back()) + " Hz)");
    // linear in dB against log10 f between points i-1 and i
    const double y0 = 20 * std::log10(mag[i - 1]), y1 = 20 * std::log10(mag[i]);
    const double yl = 20 * std::log10(level);
    const double x0 = std::log10(f[i - 1]), x1 = std::log10(f[i]);
    r.bw_hz = std::pow(10.0, x0 + (yl - y0) * (x1 - x0) / (y1 - y0));
    r.peaking_db = 20 * std::log10(*std::max_element(mag.begin(), mag.end()) / r.ref_mag);
    return r;
}

SpreadResult spread_error(const std::vector<double>& e, Window win, double avg_s, double fc,
                          double depth, double period, double t_tri0) {
    require_finite(avg_s, "spread: averaging time");
    require_finite(fc, "spread: fc");
    require_finite(depth, "spread: depth");
    require_finite(period, "spread: period");
    require_finite(t_tri0, "spread: triangle origin");
    if (!(avg_s > 0) || !(fc > 0) || !(period > 0))
        throw Error("spread: averaging time, fc and period must be > 0");
    if (e.size() < 2) throw Error("spread: fewer than 2 DCO edges");
    for (std::size_t i = 0; i < e.size(); ++i) {
        if (!std::isfinite(e[i])) throw Error("spread: edge " + std::to_string(i) + " is not finite");
        if (i && !(e[i] > e[i - 1])) throw Error("spread: DCO edges not increasing at " + num(e[i]));
    }
    const double lo = std::max(win.from, e.front()), hi = std::min(win.to, e.back());
    const double nw = hi > lo ? std::floor((hi - lo) / avg_s + 1e-9) : 0.0;
    if (nw < 2)
        throw Error("spread: fewer than 2 windows of " + num(avg_s) + " s fit in [" + num(lo) +
                    ", " + num(hi) + "]");
    // DCO phase in cycles, linear between edges, for t in [e.front(), e.back()]
    auto phase = [&](double t) {
        std::size_t j = std::upper_bound(e.begin(), e.end(), t) - e.begin();
        j = std::min(std::max<std::size_t>(j, 1), e.size() - 1) - 1;
        return double(j) + (t - e[j]) / (e[j + 1] - e[j]);
    };
    // integral of tri over [0, x]: 1/2 a period, y^2 rising, 2y - y^2 - 1/2 falling
    auto tri_int = [](double x) {
        const double fl = std::floor(x), y = x - fl;
        return 0.5 * fl + (y < 0.5 ? y * y : 2 * y - y * y - 0.5);
    };
    SpreadResult r{};
    double ss = 0;
    for (std::size_t k = 0; k < std::size_t(nw); ++k) {
        const double ta = lo + double(k) * avg_s, tb = std::min(lo + double(k + 1) * avg_s, hi);
        const double len = tb - ta;
        const double meas = (phase(tb) - phase(ta)) / len;
        const double di = tri_int((tb - t_tri0) / period) - tri_int((ta - t_tri0) / period);
        const double ideal = fc * (1 - depth * period * di / len);
        const double err = 100 * std::fabs(meas - ideal) / fc;
        r.err_pct_max = std::max(r.err_pct_max, err);
        ss += err * err;
    }
    r.windows = std::size_t(nw);
    r.err_pct_rms = std::sqrt(ss / nw);
    return r;
}

Psd phase_psd(const Seq& s, double seg_s) {
    check_seq(s, "psd");
    const std::size_t N = s.t.size();
    if (N < 2) throw Error("psd: fewer than 2 samples");
    const double dt = (s.t.back() - s.t.front()) / double(N - 1);
    for (std::size_t i = 1; i < N; ++i)
        if (std::fabs((s.t[i] - s.t[i - 1]) - dt) > 0.01 * dt)
            throw Error("psd: samples not uniform at " + num(s.t[i]));
    if (!std::isfinite(seg_s) || !(seg_s > 0)) throw Error("psd: segment length must be > 0");
    const double nseg = std::floor(seg_s / dt * (1 + 1e-9));
    if (nseg < 16) throw Error("psd: a segment of " + num(seg_s) + " s holds fewer than 16 samples");
    const std::size_t n = std::size_t(nseg), step = n / 2;
    const std::size_t K = N >= n ? (N - n) / step + 1 : 0;
    if (K < 2)
        throw Error("psd: fewer than 2 segments of " + std::to_string(n) + " samples in " +
                    std::to_string(N) + " samples");
    // mean and linear trend of the whole record removed
    double tm = 0, vm = 0;
    for (std::size_t i = 0; i < N; ++i) { tm += s.t[i]; vm += s.v[i]; }
    tm /= double(N);
    vm /= double(N);
    double sxy = 0, sxx = 0;
    for (std::size_t i = 0; i < N; ++i) {
        sxy += (s.t[i] - tm) * (s.v[i] - vm);
        sxx += (s.t[i] - tm) * (s.t[i] - tm);
    }
    const double slope = sxy / sxx;
    std::vector<double> th(N);
    for (std::size_t i = 0; i < N; ++i) th[i] = 2 * M_PI * (s.v[i] - vm - slope * (s.t[i] - tm));
    // periodic Hann
    std::vector<double> w(n);
    double u = 0;
    for (std::size_t i = 0; i < n; ++i) {
        w[i] = 0.5 - 0.5 * std::cos(2 * M_PI * double(i) / double(n));
        u += w[i] * w[i];
    }
    std::vector<double> p(n / 2 + 1, 0.0), x(n);
    for (std::size_t k = 0; k < K; ++k) {
        for (std::size_t i = 0; i < n; ++i) x[i] = th[k * step + i] * w[i];
        const std::vector<cplx> X = dft(x);
        for (std::size_t j = 1; j <= n / 2; ++j) p[j] += std::norm(X[j]);
    }
    const double fs = 1 / dt;
    Psd r;
    r.bin_hz = fs / double(n);
    r.segments = K;
    for (std::size_t j = 1; j <= n / 2; ++j) {
        // one-sided: doubled except at the Nyquist bin of an even segment
        const double one = (2 * j == n) ? 1.0 : 2.0;
        const double sp = one * p[j] / double(K) / (fs * u);
        r.f_hz.push_back(double(j) * r.bin_hz);
        r.s_phi.push_back(sp);
        r.l_dbc.push_back(10 * std::log10(sp / 2));
    }
    return r;
}

JitterResult phase_jitter(const Seq& s, double f1, double f2, double f0, double seg_s) {
    require_finite(f1, "jitter: f1");
    require_finite(f2, "jitter: f2");
    require_finite(f0, "jitter: f0");
    if (!(f1 > 0) || !(f2 > f1) || !(f0 > 0)) throw Error("jitter: need 0 < f1 < f2, f0 > 0");
    const Psd p = phase_psd(s, seg_s);
    const double nyq = 0.5 * double(s.t.size() - 1) / (s.t.back() - s.t.front());
    if (f2 > nyq * (1 + 1e-12))
        throw Error("jitter: f2 = " + num(f2) + " Hz above the Nyquist frequency " + num(nyq) + " Hz");
    if (f1 < 2 * p.bin_hz)
        throw Error("jitter: f1 = " + num(f1) + " Hz below 2 bins of " + num(p.bin_hz) +
                    " Hz (segment too short)");
    JitterResult r{};
    double var = 0;
    for (std::size_t j = 0; j < p.f_hz.size(); ++j)
        if (p.f_hz[j] >= f1 && p.f_hz[j] <= f2) {
            var += p.s_phi[j] * p.bin_hz;
            ++r.bins;
        }
    if (r.bins < 4)
        throw Error("jitter: " + std::to_string(r.bins) + " bins of " + num(p.bin_hz) +
                    " Hz in [" + num(f1) + ", " + num(f2) + "] Hz, need 4");
    r.sigma_rad = std::sqrt(var);
    r.jitter_s = r.sigma_rad / (2 * M_PI * f0);
    r.bin_hz = p.bin_hz;
    r.segments = p.segments;
    return r;
}

}  // namespace olmeas
