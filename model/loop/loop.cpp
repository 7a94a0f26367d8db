// Olispan model: the loop
#include "loop.hpp"

#include <cmath>
#include <stdexcept>

#include "Volispan_ctrl.h"
#include "Volispan_ctrl___024root.h"
#include "verilated.h"

namespace olmodel {

namespace {
constexpr double kTpclk0 = 3.1e-9;   // pclk's first rising edge
constexpr int kHist = 48;            // DCO edges kept for the TDC
}  // namespace

Loop::Loop(const Table& tab, const Settings& s)
    : tab_(tab), set_(s), ctx_(std::make_unique<VerilatedContext>()), rng_(s.seed) {
    ctx_->randSeed(static_cast<int>(s.seed));
    top_ = std::make_unique<Volispan_ctrl>(ctx_.get(), "olispan_ctrl");
    const int n = tab_.tdc.taps();
    if (n != static_cast<int>(sizeof(top_->tdc_q) * 8) && (n + 31) / 32 * 32 != static_cast<int>(sizeof(top_->tdc_q) * 8))
        throw std::runtime_error("the table's TDC has " + std::to_string(n) + " taps; the logic was built for another");
    if (tab_.dly.retime_edges < 1) throw std::runtime_error("retime_edges must be at least 1");
    top_->rst_n = 0;
    top_->ckr = 0;
    top_->div = 0;
    top_->pclk = 0;
    top_->psel = 0;
    top_->penable = 0;
    top_->pwrite = 0;
    top_->paddr = 0;
    top_->pwdata = 0;
    eval_logic();
    at(ref_source(0), REF_SRC_RISE);
    at(kTpclk0, PCLK, 1);
}

Loop::~Loop() { top_->final(); }

double Loop::pm_at(double t) const {
    return t < set_.pm_from ? 0.0 : set_.pm_amp * std::sin(2 * M_PI * set_.pm_hz * (t - set_.pm_from));
}

double Loop::ref_source(long k) const {
    const double t = kTref0 + k * kTref;
    return t + pm_at(t);
}

void Loop::at(double t, Kind k, int a) { q_.push(Event{t, k, a, seq_++}); }

void Loop::write(double t, uint8_t addr, uint32_t data) { apb_.push_back(Write{t, addr, data}); }

bool Loop::lock() const { return top_->lock; }

int Loop::cause() const { return top_->rootp->olispan_ctrl__DOT__s_cause; }

double Loop::kinv_meas() const { return top_->rootp->olispan_ctrl__DOT__kinv_meas / 256.0; }

void Loop::eval_logic() {
    top_->eval();
    outputs_changed();
}

// the logic's code pins reach the DCO through kit buffers
void Loop::outputs_changed() {
    const int word = (top_->en << 14) | (top_->hdr << 12) | (top_->band << 8) | top_->fine;
    if (word != out_word_) {
        out_word_ = word;
        at(t_ + tab_.dly.code, CODE, word);
    }
    const bool l = top_->lock;
    if (l && !lock_lvl_) lock_rose_ = t_;
    lock_lvl_ = l;
}

void Loop::run_until(double t_end) {
    while (!q_.empty() && q_.top().t <= t_end) {
        const Event e = q_.top();
        q_.pop();
        if (!rst_done_ && e.t >= set_.t_reset) {
            t_ = set_.t_reset;
            top_->rst_n = 1;
            rst_done_ = true;
            eval_logic();
        }
        t_ = e.t;
        switch (e.kind) {
        case REF_SRC_RISE: ref_src_edge(true); break;
        case REF_SRC_FALL: ref_src_edge(false); break;
        case REF_RISE: ref_edge(true); break;
        case REF_FALL: ref_edge(false); break;
        case DCO_RISE: dco_edge(true, e.a); break;
        case DCO_FALL: dco_edge(false, e.a); break;
        case CODE: dco_codes(e.a); break;
        case CKR: {
            ckr_lvl_ = e.a;
            top_->ckr = e.a;
            eval_logic();
            if (e.a) {
                const auto* r = top_->rootp;
                if (sweep_start_ < 0 && r->olispan_ctrl__DOT__c_sweeping) sweep_start_ = t_last_ref_src_;
                if (trace_on_)
                    cyc_.push_back(CycleTrace{t_last_ref_src_, static_cast<int>(r->olispan_ctrl__DOT__eps),
                                              static_cast<int>(static_cast<int32_t>(r->olispan_ctrl__DOT__phi_e << 12) >> 12),
                                              static_cast<int>(top_->fine), static_cast<int>(r->olispan_ctrl__DOT__g),
                                              static_cast<bool>(top_->lock), static_cast<bool>(r->olispan_ctrl__DOT__phi_ok),
                                              static_cast<bool>(r->olispan_ctrl__DOT__loop_on),
                                              dith_applied_, static_cast<int>(r->olispan_ctrl__DOT__s_state),
                                              r->olispan_ctrl__DOT__n_read / 1048576.0});
            }
            break;
        }
        case DIV:
            top_->div = e.a;
            eval_logic();
            break;
        case PCLK:
            pclk_lvl_ = e.a;
            top_->pclk = e.a;
            eval_logic();
            if (e.a) {
                // APB: setup, access, idle
                if (apb_phase_ == 0 && !apb_.empty() && apb_.front().t <= t_) {
                    top_->psel = 1;
                    top_->penable = 0;
                    top_->pwrite = 1;
                    top_->paddr = apb_.front().addr;
                    top_->pwdata = apb_.front().data;
                    apb_phase_ = 1;
                } else if (apb_phase_ == 1) {
                    top_->penable = 1;
                    apb_phase_ = 2;
                } else if (apb_phase_ == 2) {
                    top_->psel = 0;
                    top_->penable = 0;
                    top_->pwrite = 0;
                    apb_.pop_front();
                    apb_phase_ = 0;
                }
                eval_logic();
            }
            at(t_ + kTpclk / 2, PCLK, !e.a);
            break;
        }
    }
    t_ = t_end;
}

// ---------------------------------------------------------------- REF, refbuf
// ref = REF source + refbuf's delay + the dither step of the code applied
void Loop::ref_src_edge(bool rise) {
    if (rise) {
        t_last_ref_src_ = kTref0 + k_ref_ * kTref;
        dith_applied_ = top_->dith;
        ++k_ref_;
        at(ref_source(k_ref_), REF_SRC_RISE);
        at(t_ + kTref / 2, REF_SRC_FALL);
    }
    double t = t_ + tab_.dly.ref + tab_.dly.dith[dith_applied_];
    if (set_.noise) t += tab_.dly.ref_jitter * gauss_(rng_);
    at(t, rise ? REF_RISE : REF_FALL);
}

void Loop::ref_edge(bool rise) {
    ref_lvl_ = rise;
    if (rise) tdc_sample(t_);
}

// ---------------------------------------------------------------- TDC
// flop i reads 1 when the last rising edge it can see is newer than the
// last falling edge it can see
void Loop::tdc_sample(double t) {
    const int n = tab_.tdc.taps();
    const int words = (n + 31) / 32;
    std::vector<uint32_t> w(words, 0);
    for (int i = 0; i < n; ++i) {
        const double tr = t - tab_.tdc.pos_rise[i], tf = t - tab_.tdc.pos_fall[i];
        double last_r = -1, last_f = -1;
        for (auto it = hist_.rbegin(); it != hist_.rend() && (last_r < 0 || last_f < 0); ++it) {
            if (it->rise && last_r < 0 && it->t <= tr) last_r = it->t;
            if (!it->rise && last_f < 0 && it->t <= tf) last_f = it->t;
        }
        if (last_r >= 0 && last_r > last_f) w[i / 32] |= 1u << (i % 32);
    }
    for (int k = 0; k < words; ++k) top_->tdc_q[k] = w[k];
}

// ---------------------------------------------------------------- DCO
double Loop::dco_f_now() {
    double f = f_tgt_;
    if (t_hdr_ >= 0 && tab_.dco.hdr_tau > 0) f += (f_from_ - f_tgt_) * std::exp(-(t_ - t_hdr_) / tab_.dco.hdr_tau);
    return f / (1 + cyc_noise_);
}

void Loop::dco_schedule() {
    ++gen_;
    if (!dco_on_) return;
    const double target = dco_lvl_ ? std::floor(ph_) + tab_.dco.duty : std::floor(ph_ + 1e-12) + 1;
    const double dt = std::max(0.0, (target - ph_) / f_);
    at(t_ph_ + dt, dco_lvl_ ? DCO_FALL : DCO_RISE, gen_);
}

void Loop::dco_codes(int word) {
    const bool en = (word >> 14) & 1;
    const int h = (word >> 12) & 3, b = (word >> 8) & 15, fi = word & 255;
    if (dco_on_) ph_ += f_ * (t_ - t_ph_);
    t_ph_ = t_;
    const double f_new = 1.0 / tab_.dco.period(h, b, fi);
    if (en && !dco_on_) {
        // the ring starts at the bias's start, 10% slow, or settled
        dco_on_ = true;
        ph_ = 0.5 + set_.dco_phase0;
        dco_lvl_ = ph_ - std::floor(ph_) < tab_.dco.duty;
        f_from_ = set_.dco_settled ? f_new : 0.9 * f_new;
        t_hdr_ = t_;
    } else if (!en) {
        dco_on_ = false;
        dco_lvl_ = false;
    } else if (h != code_hdr_) {
        f_from_ = dco_f_now();
        t_hdr_ = t_;
    }
    code_hdr_ = h;
    code_band_ = b;
    code_fine_ = fi;
    f_tgt_ = f_new;
    f_ = dco_f_now();
    dco_schedule();
}

void Loop::dco_edge(bool rise, int gen) {
    if (gen != gen_) return;
    ph_ = rise ? std::floor(ph_ + 1e-12) + 1 : std::floor(ph_) + tab_.dco.duty;
    t_ph_ = t_;
    dco_lvl_ = rise;
    hist_.push_back(Edge{t_, rise});
    if (hist_.size() > kHist) hist_.pop_front();
    if (rise) {
        dco_rise_.push_back(t_);
        if (set_.noise) dco_noise();
        f_ = dco_f_now();
        if (f_ > f_max) f_max = f_;
        if (f_ < f_min) f_min = f_;
        divider_count();
        retime_clock();
    } else {
        f_ = dco_f_now();
    }
    dco_schedule();
}

// white FM: a period's variance c*T; flicker FM: one-sided 2*c*fc/f in
// fractional frequency, as Lorentzians that each carry 2*c*fc*ln(r)
void Loop::dco_noise() {
    const double c = tab_.dco.c_white, fc = tab_.dco.flicker_hz;
    const double tp = tab_.dco.period(code_hdr_, code_band_, code_fine_);
    double y = std::sqrt(c / tp) * gauss_(rng_);
    if (fc > 0) {
        const double r = std::sqrt(10.0);
        if (fl_x_.empty())
            for (double f = 1e3; f < 1.01e8; f *= r) {
                fl_tau_.push_back(1 / (2 * M_PI * f));
                fl_sigma_.push_back(std::sqrt(2 * c * fc * std::log(r)));
                fl_x_.push_back(fl_sigma_.back() * gauss_(rng_));
            }
        for (std::size_t i = 0; i < fl_x_.size(); ++i) {
            const double a = std::exp(-tp / fl_tau_[i]);
            fl_x_[i] = a * fl_x_[i] + std::sqrt(1 - a * a) * fl_sigma_[i] * gauss_(rng_);
            y += fl_x_[i];
        }
    }
    cyc_noise_ = y;
}

// ---------------------------------------------------------------- divider
// out rises every M DCO rising edges, M read three DCO periods before the
// end of the count; out falls four periods after it rises
void Loop::divider_count() {
    if (div_left_ == 3) div_next_ = top_->mod < 8 ? 8 : top_->mod;
    --div_left_;
    ++div_since_;
    if (div_left_ == 0) {
        at(t_ + tab_.dly.div, DIV, 1);
        div_left_ = div_next_;
        div_since_ = 0;
    } else if (div_since_ == 4) {
        at(t_ + tab_.dly.div, DIV, 0);
    }
}

// ---------------------------------------------------------------- retime
// ref through a shift register clocked by the DCO's rising edges
void Loop::retime_clock() {
    const int k = tab_.dly.retime_edges;
    rt_shift_ = ((rt_shift_ << 1) | (ref_lvl_ ? 1 : 0)) & ((1 << k) - 1);
    const bool q = (rt_shift_ >> (k - 1)) & 1;
    if (q != ckr_lvl_) {
        ckr_lvl_ = q;
        at(t_ + tab_.dly.retime, CKR, q);
    }
}

}  // namespace olmodel
