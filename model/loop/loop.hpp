// Olispan model: the loop
//
// Event-driven over REF, ref, DCO, div, ckr and pclk edges. The analog
// blocks come from the corner's tables (table.hpp); the logic is
// olispan_ctrl itself, Verilated from rtl/, stepped on its own clocks.
#pragma once
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <queue>
#include <random>
#include <vector>

#include "table.hpp"

class Volispan_ctrl;
class VerilatedContext;

namespace olmodel {

constexpr double kFref = 50e6;
constexpr double kTref = 1 / kFref;
constexpr double kTpclk = 25e-9;       // APB clock, 40 MHz
constexpr double kTref0 = 5e-9;        // REF's first rising edge

// Registers (docs/registers.md)
enum Reg : uint8_t { NFRAC = 0x00, FTUNE_LOCK = 0x04, BAND = 0x08, HDR = 0x0C, KINV = 0x10, CTRL = 0x14 };
enum Ctrl : uint32_t { DITH_EN = 1, LOOP_EN = 2, CAL_EN = 4, SSC_EN = 8, LMS_EN = 16, PD = 32, RECAL = 256 };

struct Settings {
    uint64_t seed = 1;
    bool noise = false;          // DCO and REF noise from the tables
    double pm_amp = 0;           // REF phase modulation, seconds
    double pm_hz = 0;
    double pm_from = 0;          // ... from this time on
    double t_reset = 100e-9;     // rst_n released
    double dco_phase0 = 0;       // the ring's phase at its start, cycles
    bool dco_settled = false;    // the ring starts at its code's frequency
};

// One reference cycle as the logic saw it and as the blocks made it
struct CycleTrace {
    double t_ref;                // REF source edge (no dither, no modulation)
    int eps, phi_e, fine, g;     // the logic's reading, phase error (Q0.20), fine pins, g (Q0.20)
    bool lock, phi_ok, loop_on;
    int dith;
    int state;                   // the sequencer's (docs/registers.md, STATUS.STATE)
    double n_read;               // acquisition's last reading
};

class Loop {
public:
    Loop(const Table& tab, const Settings& s);
    ~Loop();

    // APB write, issued at the first pclk edge at or after t
    void write(double t, uint8_t addr, uint32_t data);
    // runs until t_end
    void run_until(double t_end);
    double now() const { return t_; }

    // what the blocks made
    const std::vector<double>& dco_rising() const { return dco_rise_; }
    const std::vector<CycleTrace>& cycles() const { return cyc_; }
    bool lock() const;
    // the last time lock rose (-1 if it never has) and whether it fell since
    double lock_rose() const { return lock_rose_; }
    // the ckr copy of the triangle started sweeping at this REF source time (-1: not yet)
    double sweep_start() const { return sweep_start_; }
    int hdr() const { return code_hdr_; }
    int band() const { return code_band_; }
    // highest and lowest DCO frequency since t (for the divider's range)
    double f_max = 0, f_min = 1e12;
    void trace_cycles(bool on) { trace_on_ = on; }
    double ref_source(long k) const;
    // acquisition's outcome: STATUS.CAUSE and KINV_MEAS (8.8)
    int cause() const;
    double kinv_meas() const;
    double pm_at(double t) const;   // REF's phase modulation at nominal time t

private:
    enum Kind { REF_SRC_RISE, REF_SRC_FALL, REF_RISE, REF_FALL, DCO_RISE, DCO_FALL, CKR, DIV, PCLK, CODE };
    struct Event {
        double t;
        Kind kind;
        int a;            // level (clocks), code word (CODE), generation (DCO)
        uint64_t seq;
        bool operator>(const Event& o) const { return t != o.t ? t > o.t : seq > o.seq; }
    };
    void at(double t, Kind k, int a = 0);
    void eval_logic();
    void outputs_changed();

    // blocks
    void ref_src_edge(bool rise);
    void ref_edge(bool rise);
    void tdc_sample(double t);
    void dco_schedule();
    void dco_edge(bool rise, int gen);
    void dco_codes(int word);
    double dco_f_now();
    void divider_count();
    void retime_clock();

    const Table tab_;
    Settings set_;
    std::unique_ptr<VerilatedContext> ctx_;
    std::unique_ptr<Volispan_ctrl> top_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> q_;
    uint64_t seq_ = 0;
    double t_ = 0;
    std::mt19937_64 rng_;
    std::normal_distribution<double> gauss_{0.0, 1.0};

    // REF and refbuf
    long k_ref_ = 0;
    bool ref_lvl_ = false;
    int dith_applied_ = 0;

    // DCO: phase, in cycles, is ph_ at t_ph_, rising at whole cycles and
    // falling at whole + duty
    bool dco_on_ = false;
    int gen_ = 0;
    double ph_ = 0, t_ph_ = 0, f_ = 0;
    double f_tgt_ = 0, f_from_ = 0, t_hdr_ = -1;
    double cyc_noise_ = 0;         // this cycle's relative period error
    // flicker FM: Lorentzians a half decade apart, 1 kHz to 100 MHz
    std::vector<double> fl_x_, fl_tau_, fl_sigma_;
    void dco_noise();
    bool dco_lvl_ = false;
    int code_hdr_ = 0, code_band_ = 0, code_fine_ = 0;
    struct Edge { double t; bool rise; };
    std::deque<Edge> hist_;        // the last edges, for the TDC
    std::vector<double> dco_rise_;

    // divider and retime
    int div_left_ = 20, div_next_ = 20, div_since_ = 0;
    int rt_shift_ = 0;
    bool ckr_lvl_ = false;

    // pclk and APB
    bool pclk_lvl_ = false;
    struct Write { double t; uint8_t addr; uint32_t data; };
    std::deque<Write> apb_;
    int apb_phase_ = 0;
    bool rst_done_ = false;

    // logic outputs last seen
    int out_word_ = -1;
    bool lock_lvl_ = false;
    double lock_rose_ = -1;
    double sweep_start_ = -1;
    bool trace_on_ = false;
    std::vector<CycleTrace> cyc_;
    double t_last_ref_src_ = 0;
};

}  // namespace olmodel
