// Olispan model: corner tables
//
// What the model knows of the analog blocks at one corner, as the model
// bench measured it (benches/model_fit.py writes model_table.txt): one line
// a figure, `key value...`, SI units. Every block's table sits here.
#pragma once
#include <array>
#include <string>
#include <vector>

namespace olmodel {

struct DcoTable {
    // period T(h, band, fine) = t0[h] * (1 + sum band_i * wband[h][i]
    //                                      + sum fine_j * wfine[h][j]),
    // band and fine as the DCO's pin bits (a set bit adds load)
    std::array<double, 4> t0{};
    std::array<std::array<double, 4>, 4> wband{};
    std::array<std::array<double, 8>, 4> wfine{};
    double duty = 0;           // high fraction of a period
    double hdr_tau = 0;        // header change: exponential settling
    double c_white = 0;        // white FM: period variance c * T (0: noiseless)
    double flicker_hz = 0;     // 1/f^3 corner (0: none)
    double period(int hdr, int band, int fine) const;
};

struct TdcTable {
    // flop i reports a rising DCO edge that came more than pos_rise[i]
    // before ref's rising edge, a falling one more than pos_fall[i] before
    std::vector<double> pos_rise, pos_fall;
    int taps() const { return static_cast<int>(pos_rise.size()); }
};

struct Delays {
    double ref = 0;                    // REF source to ref, dither 0
    std::array<double, 4> dith{};      // ref's extra delay at dither code d
    double ref_jitter = 0;             // rms, each ref edge
    double div = 0;                    // divider in to out
    double retime = 0;                 // DCO edge to ckr
    int retime_edges = 0;              // ckr follows ref on this DCO rising edge
    double code = 0;                   // a code pin's change to the DCO's
};

struct Table {
    std::string corner;
    double vdd = 0;
    DcoTable dco;
    TdcTable tdc;
    Delays dly;
};

// Reads the table; throws std::runtime_error on a missing, repeated or
// unparsed line, or a value out of its range.
Table read_table(const std::string& path);

}  // namespace olmodel
