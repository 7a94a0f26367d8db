// Olispan measurement library: edges, frequency, duty, phase against the
// ideal N*f_ref timeline (design review R1), settling, divider counts,
// step-response comparison, spur level and jitter integration.
//
// All times are seconds, frequencies hertz, phases UI (DCO periods). Every
// function throws olmeas::Error when it cannot give a figure (too few edges,
// samples outside the data, a sequence that never settles...): no function
// returns a zero or a default in place of a measurement.
#pragma once
#include <limits>
#include <string>
#include <vector>

#include "wrdata.hpp"

namespace olmeas {

constexpr double kInf = std::numeric_limits<double>::infinity();

// Closed time window [from, to].
struct Window {
    double from = -kInf, to = kInf;
};

struct Edges {
    std::vector<double> rising, falling;
};

// (min + max) / 2 of the samples in the window; error if the window holds
// fewer than 2 samples or the swing is zero.
double mid_threshold(const Wave& w, Window win = {});

// Threshold crossings with linear interpolation, over samples inside the
// window. Without hysteresis a rising edge is v[i-1] < thr <= v[i] and a
// falling edge v[i-1] >= thr > v[i]. With hysteresis h > 0 an edge counts only
// once the signal has gone from below thr - h/2 to at or above thr + h/2 (or
// back); its time is the last crossing of thr itself before that. The state
// before the signal first leaves the band [thr - h/2, thr + h/2) is unknown,
// and that first exit makes no edge.
Edges find_edges(const Wave& w, double thr, double hyst = 0.0, Window win = {});

// Edges (of one direction) restricted to [from, to].
std::vector<double> in_window(const std::vector<double>& e, Window win);

struct FreqResult {
    double freq_hz;      // (n-1) / (t_last - t_first), n rising edges
    double period_mean, period_min, period_max, period_std;
    std::size_t edges;
};
std::vector<double> periods(const std::vector<double>& rising);
FreqResult measure_freq(const std::vector<double>& rising);  // needs >= 2 edges

struct DutyResult {
    double duty_mean;          // sum(high) / sum(period) over whole cycles
    double duty_min, duty_max;  // per cycle
    std::size_t cycles;
};
// A cycle runs from one rising edge to the next and must hold exactly one
// falling edge; needs >= 1 whole cycle.
DutyResult measure_duty(const Edges& e);

// Sampled phase-error sequence: err[k] at absolute time t[k]; t0 is the origin
// of the ideal timeline.
struct PhaseSeq {
    std::vector<double> t, err;
    double t0 = 0.0;
};

// DCO phase at t in UI: j - j0 + (t - e[j]) / (e[j+1] - e[j]), e[j] <= t <
// e[j+1], j0 the index of the first rising edge at or after `origin`. Error
// if t is outside [e.front(), e.back()).
double dco_phase(const std::vector<double>& rising, std::size_t j0, double t);

// Phase error against the ideal timeline, sampled once a reference period.
// Without ref edges: samples at t0 + k/fref (k >= 0) inside the window and
// inside [first DCO edge, last DCO edge); error = phase(t) - n*fref*(t - t0).
// With ref edges (ref_rising non-null): the origin r_0 is the REF rising edge
// nearest to t0 (error if none within half a reference period); samples at
// the REF rising edges r_k, k >= 0, inside the same ranges; the ideal phase at
// r_k is n*k, and t0 becomes r_0. The DCO phase origin (UI 0) is
// the first DCO rising edge at or after t0, so err(t0) lies in (-1, 0].
// Needs >= 2 samples. dco_rising must hold every edge from before t0 on
// (edges taken only inside a window that starts after t0 move the origin by
// the edges left out); the window restricts only the sample times.
PhaseSeq phase_error(const std::vector<double>& dco_rising, double n, double fref,
                     double t0, Window win,
                     const std::vector<double>* ref_rising = nullptr);

struct SettleResult {
    double final_ui;           // mean of err over the last `hold` seconds
    double hold_dev_ui;        // largest |err - final| in the hold
    std::size_t hold_samples;
    double freq_err_ppm;       // least-squares phase slope over the hold / (n*fref)
    double freq_err_ppm_ends;  // (err_end - err_hold_start) / time / (n*fref)
    bool settled;              // false: settling not reached (see settle())
    bool any_outside;          // some sample lies outside +-window
    double t_settle;           // absolute time of the last sample outside +-window
    double settle_s;           // t_settle - t0
    std::string why;           // reason when !settled
};
// Final value, settling and frequency error. Settling is reached when the last
// sample outside +-window UI of the final value lies more than `hold` before
// the end of the sequence. Needs >= 3 samples in the hold. Never throws for a
// sequence that does not settle: it returns settled = false with `why`
// (callers turn that into an error after printing the frequency figures).
SettleResult settle(const PhaseSeq& s, double n, double fref, double window_ui,
                    double hold_s);

// Number of DCO rising edges in each divider cycle (d_j, d_{j+1}] for
// consecutive divider rising edges d_j within the window. Needs >= 2 divider
// edges and DCO edges covering every counted cycle.
std::vector<long> cycle_counts(const std::vector<double>& dco_rising,
                               const std::vector<double>& div_rising, Window win = {});

struct CountCheck {
    std::size_t cycles;
    long errors;
    long first_error;  // index of the first mismatching cycle, -1 if none
};
// Alignment rule: measured cycle i is compared with expected[i + offset]. The
// expected list must hold at least offset + cycles values (else error); extra
// expected values are ignored.
CountCheck check_counts(const std::vector<long>& counts, const std::vector<long>& expected,
                        std::size_t offset = 0);

// A sampled sequence (times need not be absolute).
struct Seq {
    std::vector<double> t, v;
};
// Reads a phase dump (first column t_rel, column `col`).
Seq read_seq(const std::string& path, const std::string& col = "err_ui");
void write_phase_dump(const std::string& path, const PhaseSeq& s);

struct CompareResult {
    double rms_diff;  // rms of (a - b) over matched samples
    double scale;
    double rms_pct;   // 100 * rms_diff / scale
    std::size_t samples;
};
// rms difference of b against reference a over samples of a in the window.
// Each a sample is matched to the b sample nearest in time; a match farther
// than a quarter of a's median sample spacing is an error. If hold > 0 each
// sequence first has its mean over its last `hold` seconds inside the window
// subtracted. scale > 0: the given scale (e.g. the step size); scale <= 0:
// the largest |a| in the window (after the subtraction).
CompareResult compare(const Seq& a, const Seq& b, Window win, double scale,
                      double hold = 0.0);

// Largest spur of a uniformly sampled phase-error sequence (UI), in dBc of the
// carrier: Hann-windowed DFT of 2*pi*err (mean removed), narrowband-PM level
// 20*log10(theta_peak/2), at the largest local maximum of the spectrum at or
// above min_hz (Hann main lobe power, k-1..k+1). Bins below min_hz are left
// out; a spectrum without a peak there is reported at its largest bin edge,
// which overstates rather than hides a spur. Needs >= 16 samples
// with uniform spacing (within 1%).
struct SpurResult {
    double spur_dbc, spur_hz;
    std::size_t samples;
    double bin_hz;
};
SpurResult spur(const Seq& s, double min_hz);

// rms jitter (seconds) from a single-sideband phase-noise profile L(f) in
// dBc/Hz at points f (increasing), integrated from f1 to f2 with L taken as a
// straight line in dB against log f between points: sigma_rad =
// sqrt(2 * integral 10^(L/10) df), jitter = sigma_rad / (2*pi*f0). [f1, f2]
// must lie inside the profile.
double integrate_jitter(const std::vector<double>& f, const std::vector<double>& l_dbc,
                        double f1, double f2, double f0);

// Least-squares fit of v = c0 + c1*t + a*sin(2*pi*f*t) + b*cos(2*pi*f*t) over
// the samples inside the window: amp = sqrt(a^2 + b^2), phase_rad = atan2(b,
// a), so v ~ c0 + c1*t + amp*sin(2*pi*f*t + phase_rad) with t absolute. Error
// if fewer than 8 samples, if they span less than one period of f, if the
// sine, cosine and trend cannot be told apart (f at or near the Nyquist
// frequency of the samples), or if any sample of s is not finite or its times
// are not strictly increasing.
struct ToneFit {
    double amp, phase_rad, c0, c1;
    std::size_t samples;
};
ToneFit tone_fit(const Seq& s, double f_hz, Window win = {});

// Response of `out` to a tone in `in` at f_hz, both fitted with tone_fit over
// the same window: mag = amp_out / amp_in, phase_rad = phase_out - phase_in
// wrapped to (-pi, pi]. Error if the input tone's amplitude is not above
// 1e-12 times the rms of the input samples in the window.
struct TransferPoint {
    double f_hz, mag, phase_rad;
};
TransferPoint transfer(const Seq& in, const Seq& out, double f_hz, Window win = {});

// Closed-loop -3 dB point and peaking from a table of |H| at f (strictly
// increasing, > 0, >= 4 points; mag finite and > 0). ref_mag = mag[0]; bw_hz =
// the first frequency going up where mag < ref_mag/sqrt(2), interpolated
// linearly in dB against log10(f) between the table points around it;
// peaking_db = 20*log10(max(mag)/ref_mag). Error if mag never falls below
// ref_mag/sqrt(2), or if the table does not start in band: its second point
// already lies within 1 dB of the -3 dB level (or below it).
struct BwResult {
    double bw_hz, peaking_db, ref_mag;
};
BwResult bandwidth(const std::vector<double>& f_hz, const std::vector<double>& mag);

// Frequency error of a triangular spread against its ideal profile f(t) =
// fc*(1 - depth*tri((t - t_tri0)/period_s)), tri 0 -> 1 -> 0 over one period.
// Consecutive windows of avg_s from the start of [win.from, win.to] clipped to
// the edges, each lying wholly inside it: measured mean = DCO phase (cycles,
// linear between rising edges) advance / avg_s; ideal mean = exact integral of
// f / avg_s; error_pct = 100*|measured - ideal|/fc, worst and rms over the
// windows. Error if fewer than 2 windows fit, or edges not finite or not
// strictly increasing.
struct SpreadResult {
    double err_pct_max, err_pct_rms;
    std::size_t windows;
};
SpreadResult spread_error(const std::vector<double>& dco_rising, Window win, double avg_s,
                          double fc_hz, double depth, double period_s, double t_tri0);

// Welch phase-noise estimate of a uniformly sampled phase sequence (UI of the
// carrier): mean and linear trend removed from the whole record, segments of
// seg_s (rounded down to whole samples), periodic Hann window, 50% overlap;
// one-sided S_phi of theta = 2*pi*phase in rad^2/Hz and L = 10*log10(S_phi/2)
// dBc/Hz at bins 1 .. n/2 (a bin without power gives L = -inf). Error if the
// sampling is not uniform within 1%, a value or time is not finite, the times
// are not strictly increasing, fewer than 2 segments fit or a segment holds
// fewer than 16 samples.
struct Psd {
    std::vector<double> f_hz, l_dbc;
    double bin_hz;
    std::size_t segments;
    std::vector<double> s_phi;  // rad^2/Hz at f_hz
};
Psd phase_psd(const Seq& phase_ui, double seg_s);

// rms jitter of a phase sequence (UI of f0) over [f1, f2]: the Welch S_phi of
// phase_psd summed over the bins whose centre lies in [f1, f2] times the bin
// width gives sigma_rad^2; jitter_s = sigma_rad / (2*pi*f0). Error if f2 is
// above the Nyquist frequency, f1 below 2 bin widths, or fewer than 4 bins
// fall in the band.
struct JitterResult {
    double jitter_s, sigma_rad;
    std::size_t bins;
    double bin_hz;
    std::size_t segments;
};
JitterResult phase_jitter(const Seq& phase_ui, double f1, double f2, double f0, double seg_s);

}  // namespace olmeas
