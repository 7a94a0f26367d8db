// Olispan model: reading the corner tables
#include "table.hpp"

#include <cmath>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace olmodel {

double DcoTable::period(int hdr, int band, int fine) const {
    double w = 1.0;
    for (int i = 0; i < 4; ++i)
        if ((band >> i) & 1) w += wband[hdr][i];
    for (int j = 0; j < 8; ++j)
        if ((fine >> j) & 1) w += wfine[hdr][j];
    return t0[hdr] * w;
}

namespace {

[[noreturn]] void bad(const std::string& path, int line, const std::string& why) {
    throw std::runtime_error(path + ":" + std::to_string(line) + ": " + why);
}

double in_range(double v, double lo, double hi, const std::string& path, int line, const std::string& key) {
    if (!std::isfinite(v) || v < lo || v > hi) {
        std::ostringstream m;
        m << key << " = " << v << " outside " << lo << ".." << hi;
        bad(path, line, m.str());
    }
    return v;
}

}  // namespace

Table read_table(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    Table t;
    std::set<std::string> seen;
    std::map<int, std::pair<double, double>> pos;
    int n_taps = -1;
    // lines the model does not use: the fit's own checks and notes
    const std::set<std::string> info = {"dco_check", "tdc_ck_s", "dith_step_s", "temp"};
    std::string line;
    int ln = 0;
    while (std::getline(in, line)) {
        ++ln;
        std::istringstream s(line);
        std::string key;
        if (!(s >> key) || key[0] == '#') continue;
        if (info.count(key)) continue;
        std::vector<double> v;
        std::string word;
        while (s >> word) {
            char* end = nullptr;
            double x = std::strtod(word.c_str(), &end);
            if (end == word.c_str() || *end != '\0') {
                if (key == "corner" && v.empty()) {
                    t.corner = word;
                    continue;
                }
                bad(path, ln, "not a number: " + word);
            }
            v.push_back(x);
        }
        auto need = [&](std::size_t n) {
            if (v.size() != n) bad(path, ln, key + " takes " + std::to_string(n) + " values");
        };
        auto index = [&](double x, int hi) {
            int i = static_cast<int>(x);
            if (x != i || i < 0 || i > hi) bad(path, ln, key + ": index " + std::to_string(x));
            return i;
        };
        std::string id = key;
        for (std::size_t k = 0; k + 1 < v.size(); ++k) id += " " + std::to_string(static_cast<long>(v[k]));
        if (key != "corner" && !seen.insert(id).second) bad(path, ln, "repeated: " + id);
        if (key == "corner") {
            if (t.corner.empty()) bad(path, ln, "corner needs a name");
        } else if (key == "vdd") {
            need(1);
            t.vdd = in_range(v[0], 1.5, 2.0, path, ln, key);
        } else if (key == "dco_t0") {
            need(2);
            t.dco.t0[index(v[0], 3)] = in_range(v[1], 0.2e-9, 5e-9, path, ln, key);
        } else if (key == "dco_wband") {
            need(3);
            t.dco.wband[index(v[0], 3)][index(v[1], 3)] = in_range(v[2], 0, 1, path, ln, key);
        } else if (key == "dco_wfine") {
            need(3);
            t.dco.wfine[index(v[0], 3)][index(v[1], 7)] = in_range(v[2], 0, 0.5, path, ln, key);
        } else if (key == "dco_duty") {
            need(1);
            t.dco.duty = in_range(v[0], 0.3, 0.7, path, ln, key);
        } else if (key == "dco_hdr_tau_s") {
            need(1);
            t.dco.hdr_tau = in_range(v[0], 0, 1e-6, path, ln, key);
        } else if (key == "dco_c_s") {
            need(1);
            t.dco.c_white = in_range(v[0], 0, 1e-12, path, ln, key);
        } else if (key == "dco_flicker_hz") {
            need(1);
            t.dco.flicker_hz = in_range(v[0], 0, 1e8, path, ln, key);
        } else if (key == "ref_jitter_s") {
            need(1);
            t.dly.ref_jitter = in_range(v[0], 0, 1e-11, path, ln, key);
        } else if (key == "ref_dly_s") {
            need(1);
            t.dly.ref = in_range(v[0], 0, 5e-9, path, ln, key);
        } else if (key == "dith_delay_s") {
            need(2);
            t.dly.dith[index(v[0], 3)] = in_range(v[1], -1e-9, 1e-9, path, ln, key);
        } else if (key == "div_dly_s") {
            need(1);
            t.dly.div = in_range(v[0], 0, 5e-9, path, ln, key);
        } else if (key == "retime_dly_s") {
            need(1);
            t.dly.retime = in_range(v[0], 0, 2e-9, path, ln, key);
        } else if (key == "retime_edges") {
            need(1);
            t.dly.retime_edges = index(v[0], 8);
        } else if (key == "code_dly_s") {
            need(1);
            t.dly.code = in_range(v[0], 0, 2e-9, path, ln, key);
        } else if (key == "tdc_n") {
            need(1);
            n_taps = index(v[0], 1024);
        } else if (key == "tdc_pos") {
            need(3);
            pos[index(v[0], 1023)] = {in_range(v[1], -1e-9, 10e-9, path, ln, key),
                                      in_range(v[2], -1e-9, 10e-9, path, ln, key)};
        } else {
            bad(path, ln, "unknown key " + key);
        }
    }
    // every figure present
    const char* once[] = {"vdd", "dco_duty", "dco_hdr_tau_s", "ref_dly_s", "div_dly_s", "retime_dly_s",
                          "retime_edges", "code_dly_s", "tdc_n"};
    for (const char* k : once)
        if (!seen.count(k)) throw std::runtime_error(path + ": no " + k);
    if (t.corner.empty()) throw std::runtime_error(path + ": no corner");
    for (int h = 0; h < 4; ++h) {
        if (!seen.count("dco_t0 " + std::to_string(h))) throw std::runtime_error(path + ": no dco_t0 " + std::to_string(h));
        for (int i = 0; i < 4; ++i)
            if (!seen.count("dco_wband " + std::to_string(h) + " " + std::to_string(i)))
                throw std::runtime_error(path + ": no dco_wband " + std::to_string(h) + " " + std::to_string(i));
        for (int j = 0; j < 8; ++j)
            if (!seen.count("dco_wfine " + std::to_string(h) + " " + std::to_string(j)))
                throw std::runtime_error(path + ": no dco_wfine " + std::to_string(h) + " " + std::to_string(j));
    }
    for (int d = 0; d < 4; ++d)
        if (!seen.count("dith_delay_s " + std::to_string(d)))
            throw std::runtime_error(path + ": no dith_delay_s " + std::to_string(d));
    if (n_taps < 8 || static_cast<int>(pos.size()) != n_taps || pos.rbegin()->first != n_taps - 1)
        throw std::runtime_error(path + ": tdc_pos must list taps 0.." + std::to_string(n_taps - 1));
    for (auto& [i, p] : pos) {
        t.tdc.pos_rise.push_back(p.first);
        t.tdc.pos_fall.push_back(p.second);
    }
    // the dither delays as steps from code 0
    const double d0 = t.dly.dith[0];
    for (double& d : t.dly.dith) d -= d0;
    return t;
}

}  // namespace olmodel
