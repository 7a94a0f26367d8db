#include "wrdata.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace olmeas {

bool parse_double(const std::string& tok, double& out) {
    if (tok.empty()) return false;
    const char* s = tok.c_str();
    char* end = nullptr;
    errno = 0;
    double x = std::strtod(s, &end);
    if (end != s + tok.size()) return false;
    if (errno == ERANGE && std::fabs(x) > 1.0) return false;  // overflow
    if (!std::isfinite(x)) return false;
    out = x;
    return true;
}

static std::vector<std::string> split_ws(const std::string& line) {
    std::vector<std::string> out;
    std::istringstream ss(line);
    std::string tok;
    while (ss >> tok) out.push_back(tok);
    return out;
}

static bool blank(const std::string& line) {
    return std::all_of(line.begin(), line.end(),
                       [](unsigned char c) { return std::isspace(c); });
}

static std::string lower(std::string s) {
    for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return s;
}

// "v(x)" -> "x"; anything else unchanged (lowercased).
static std::string strip_v(const std::string& s) {
    std::string l = lower(s);
    if (l.size() > 3 && l[0] == 'v' && l[1] == '(' && l.back() == ')')
        return l.substr(2, l.size() - 3);
    return l;
}

Table parse_wrdata(std::istream& in, const std::string& label) {
    Table tb;
    tb.label = label;
    std::string line;
    std::size_t lineno = 0;
    bool have_header = false;
    std::size_t blank_at = 0;  // first blank line seen after the header
    while (std::getline(in, line)) {
        ++lineno;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (blank(line)) {
            if (!have_header)
                throw Error(label + ":" + std::to_string(lineno) +
                            ": blank line before the header");
            if (!blank_at) blank_at = lineno;
            continue;
        }
        if (blank_at)
            throw Error(label + ":" + std::to_string(lineno) +
                        ": data after a blank line at line " + std::to_string(blank_at));
        auto toks = split_ws(line);
        if (!have_header) {
            double dummy;
            if (parse_double(toks[0], dummy))
                throw Error(label + ":1: no header line of vector names "
                            "(write with 'set wr_vecnames')");
            if (toks.size() < 2)
                throw Error(label + ":1: header names no vector after the scale");
            for (std::size_t j = 1; j < toks.size(); ++j)
                if (toks[j] == toks[0])
                    throw Error(label + ":1: scale '" + toks[0] +
                                "' repeated in the header (write with 'set wr_singlescale')");
            tb.names = toks;
            tb.cols.assign(toks.size() - 1, {});
            have_header = true;
            continue;
        }
        if (toks.size() != tb.names.size())
            throw Error(label + ":" + std::to_string(lineno) + ": " +
                        std::to_string(toks.size()) + " fields, header has " +
                        std::to_string(tb.names.size()));
        double x;
        for (std::size_t j = 0; j < toks.size(); ++j) {
            if (!parse_double(toks[j], x))
                throw Error(label + ":" + std::to_string(lineno) + ": field " +
                            std::to_string(j + 1) + " ('" + toks[j] +
                            "') is not a finite number");
            if (j == 0) {
                if (!tb.time.empty() && x < tb.time.back())
                    throw Error(label + ":" + std::to_string(lineno) +
                                ": time decreases (" + toks[0] + " after previous row)");
                tb.time.push_back(x);
            } else {
                tb.cols[j - 1].push_back(x);
            }
        }
    }
    if (in.bad()) throw Error(label + ": read error");
    if (!have_header) throw Error(label + ": empty file");
    if (tb.time.size() < 2)
        throw Error(label + ": fewer than 2 data rows");
    return tb;
}

Table read_wrdata(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw Error(path + ": cannot open");
    return parse_wrdata(f, path);
}

std::size_t Table::column(const std::string& name) const {
    auto find = [&](auto&& eq) {
        std::vector<std::size_t> hits;
        for (std::size_t j = 1; j < names.size(); ++j)
            if (eq(names[j])) hits.push_back(j - 1);
        return hits;
    };
    std::vector<std::size_t> hits = find([&](const std::string& n) { return n == name; });
    if (hits.empty())
        hits = find([&](const std::string& n) { return lower(n) == lower(name); });
    if (hits.empty())
        hits = find([&](const std::string& n) { return strip_v(n) == strip_v(name); });
    if (hits.empty()) {
        std::string have;
        for (std::size_t j = 1; j < names.size(); ++j) have += " " + names[j];
        throw Error(label + ": no vector '" + name + "' (have:" + have + ")");
    }
    if (hits.size() > 1)
        throw Error(label + ": vector name '" + name + "' is ambiguous");
    return hits[0];
}

Wave Table::wave(const std::string& name) const {
    std::size_t j = column(name);
    Wave w;
    w.name = names[j + 1];
    w.t = time;
    w.v = cols[j];
    return w;
}

std::vector<long> read_int_list(const std::string& path) {
    std::ifstream f(path);
    if (!f) throw Error(path + ": cannot open");
    std::vector<long> out;
    std::string line;
    std::size_t lineno = 0, blank_at = 0;
    while (std::getline(f, line)) {
        ++lineno;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (blank(line)) {
            if (!blank_at) blank_at = lineno;
            continue;
        }
        auto toks = split_ws(line);
        if (toks[0][0] == '#') continue;
        if (blank_at)
            throw Error(path + ":" + std::to_string(lineno) + ": data after a blank line");
        if (toks.size() != 1)
            throw Error(path + ":" + std::to_string(lineno) + ": expected one integer");
        char* end = nullptr;
        errno = 0;
        long x = std::strtol(toks[0].c_str(), &end, 10);
        if (*end != '\0' || errno)
            throw Error(path + ":" + std::to_string(lineno) + ": '" + toks[0] +
                        "' is not an integer");
        out.push_back(x);
    }
    if (out.empty()) throw Error(path + ": no values");
    return out;
}

}  // namespace olmeas
