// oltable: the sizing-table reader
//
// Reads the tables benches/tables.py writes (build/tables/<corner>/dev.txt
// and inv.txt) and answers sizing questions by interpolation, never by
// extrapolation. Every answer is printed as "name = value" lines (SI units,
// lengths in um); a question the table can't answer, or a table that is
// missing or not in the expected format, ends in a message on stderr, exit
// status 2 and nothing on stdout. C++17, standard library only.

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>
#include <unistd.h>

namespace {

const char* USAGE =
    "usage: oltable COMMAND [options]\n"
    "  width --dev D --l L --gmid G --id I     width, |Vgs|, gm, gds for I at gm/ID = G\n"
    "  vgs   --dev D --l L --w W --id I        |Vgs|, gm/ID, gm, gds for I in width W\n"
    "  ztc   --dev D --l L --cold C1 --hot C2 (--id I | --w W)\n"
    "                                          the current density where |Vgs| is the\n"
    "                                          same at corners C1 and C2, and at --corner\n"
    "                                          its |Vgs| and gm/ID (for I: the width too)\n"
    "  inv   --load C --k K                    delay and slew of the inverter n K*1 um /\n"
    "                                          p K*2 um (L = 0.15) into load C\n"
    "common options: --corner NAME (default tt), --tables DIR (default the build/tables\n"
    "  beside this program's build/tools folder)\n"
    "D: nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt (with or without sky130_fd_pr__);\n"
    "L, W in um (one finger; W between the table's widths, interpolated in 1/W;\n"
    "L one of the table's lengths); I in A and C in F, SPICE suffixes allowed (35u, 45f).\n";

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::string fmt(double x) {
    char buf[64];
    std::snprintf(buf, sizeof buf, "%.6g", x);
    return buf;
}

// number with an optional SPICE scale (f p n u m k meg g t) and unit letter
double parse_quantity(const std::string& text, const std::string& what, const std::string& unit) {
    const char* s = text.c_str();
    char* end = nullptr;
    errno = 0;
    double x = std::strtod(s, &end);
    if (end == s || errno != 0 || !std::isfinite(x))
        throw Error(what + ": '" + text + "' is not a number");
    std::string rest(end);
    std::string low;
    for (char c : rest) low += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    double scale = 1;
    if (low.rfind("meg", 0) == 0) {
        scale = 1e6;
        low = low.substr(3);
    } else if (!low.empty()) {
        static const std::map<char, double> scales = {{'f', 1e-15}, {'p', 1e-12}, {'n', 1e-9}, {'u', 1e-6},
                                                      {'m', 1e-3},  {'k', 1e3},   {'g', 1e9},  {'t', 1e12}};
        auto it = scales.find(low[0]);
        // as in SPICE a leading f is femto: 45F is 45 fF
        if (it != scales.end()) {
            scale = it->second;
            low = low.substr(1);
        }
    }
    if (!low.empty() && low != unit)
        throw Error(what + ": '" + text + "' has an unknown suffix (use a number, a SPICE scale f p n u m k meg g t" +
                    (unit.empty() ? "" : ", and the unit " + unit) + ")");
    return x * scale;
}

double parse_plain(const std::string& text, const std::string& what) {
    const char* s = text.c_str();
    char* end = nullptr;
    errno = 0;
    double x = std::strtod(s, &end);
    if (end == s || *end != '\0' || errno != 0 || !std::isfinite(x))
        throw Error(what + ": '" + text + "' is not a plain number");
    return x;
}

double lerp(double a, double b, double t) { return a + (b - a) * t; }

double loglerp(double a, double b, double t) { return std::exp(lerp(std::log(a), std::log(b), t)); }

// one table file, line by line, with its name for messages
struct Reader {
    std::string path;
    std::vector<std::string> lines;
    size_t at = 0;

    explicit Reader(const std::string& p) : path(p) {
        std::ifstream in(p);
        if (!in) throw Error("can't read the table " + p + " (run make tables)");
        std::string line;
        while (std::getline(in, line)) lines.push_back(line);
        if (lines.empty()) throw Error(p + " is empty");
    }
    [[noreturn]] void fail(const std::string& why) const {
        throw Error(path + ":" + std::to_string(at) + ": " + why);
    }
    // the next line that is not a comment, split in words; false at the end
    bool next(std::vector<std::string>& words) {
        while (at < lines.size()) {
            const std::string& line = lines[at++];
            if (line.empty() || line[0] == '#') continue;
            std::istringstream ss(line);
            words.clear();
            std::string w;
            while (ss >> w) words.push_back(w);
            if (!words.empty()) return true;
        }
        return false;
    }
    double number(const std::string& word) const {
        const char* s = word.c_str();
        char* end = nullptr;
        errno = 0;
        double x = std::strtod(s, &end);
        if (end == s || *end != '\0' || errno != 0 || !std::isfinite(x))
            fail("'" + word + "' is not a finite number");
        return x;
    }
    void magic(const std::string& kind) {
        if (lines[0] != "# oltable " + kind + " 1")
            throw Error(path + ": not an oltable " + kind + " table (its first line must be '# oltable " + kind + " 1')");
        at = 1;
    }
    // "corner NAME PROCESS VDD TEMP RES", NAME the one asked for
    std::string corner(const std::string& want) {
        std::vector<std::string> w;
        if (!next(w) || w[0] != "corner" || w.size() != 6) fail("expected 'corner NAME PROCESS VDD TEMP RES'");
        if (w[1] != want) fail("the table is corner " + w[1] + ", not " + want);
        number(w[3]);
        number(w[4]);
        return w[2] + ", " + w[3] + " V, " + w[4] + " C, res/cap " + w[5];
    }
};

struct Curve {
    std::string dev;
    double l = 0, w = 0;
    std::vector<double> v, id, gm, gds, gmid;
    size_t first = 0;  // from this row up |ID| rises and gm, gds are positive
};

struct DevTable {
    std::string path, corner_text;
    double vds = 0;
    std::vector<Curve> curves;
};

// the rows above the leakage floor
size_t valid_from(const Curve& c) {
    size_t i = c.v.size() - 1;
    auto good = [&](size_t j) { return c.gm[j] > 0 && c.gds[j] > 0 && c.gmid[j] > 0; };
    if (!good(i)) return i + 1;
    while (i >= 1 && good(i - 1) && c.id[i - 1] < c.id[i]) --i;
    return i;
}

DevTable read_dev(const std::string& dir, const std::string& corner) {
    DevTable t;
    t.path = dir + "/" + corner + "/dev.txt";
    Reader r(t.path);
    r.magic("dev");
    t.corner_text = r.corner(corner);
    std::vector<std::string> w;
    if (!r.next(w) || w.size() != 2 || w[0] != "vds") r.fail("expected 'vds VALUE'");
    t.vds = r.number(w[1]);
    if (t.vds <= 0) r.fail("vds must be positive");
    while (r.next(w)) {
        if (w[0] != "curve" || w.size() != 5) r.fail("expected 'curve DEVICE L_UM W_UM NPOINTS'");
        Curve c;
        c.dev = w[1];
        c.l = r.number(w[2]);
        c.w = r.number(w[3]);
        double n = r.number(w[4]);
        if (c.l <= 0 || c.w <= 0 || n < 4 || n != std::floor(n) || n > 100000) r.fail("bad length, width or point count");
        for (const Curve& o : t.curves)
            if (o.dev == c.dev && std::fabs(o.l - c.l) <= 1e-9 * c.l && std::fabs(o.w - c.w) <= 1e-9 * c.w)
                r.fail("curve " + c.dev + " L " + w[2] + " W " + w[3] + " appears twice");
        for (int i = 0; i < static_cast<int>(n); ++i) {
            if (!r.next(w)) r.fail("curve " + c.dev + " L " + fmt(c.l) + " W " + fmt(c.w) + " ends after " + std::to_string(i) + " of " + fmt(n) + " rows");
            if (w.size() != 5) r.fail("a row needs 5 numbers: |Vgs| |ID|/W gm/W gds/W gm/ID");
            double v = r.number(w[0]), id = r.number(w[1]), gm = r.number(w[2]), gds = r.number(w[3]), gmid = r.number(w[4]);
            if (v < 0 || id <= 0) r.fail("|Vgs| must not be negative and |ID| must be positive");
            if (!c.v.empty() && v <= c.v.back()) r.fail("|Vgs| must rise from row to row");
            if (std::fabs(gm / id - gmid) > 2e-3 * std::fabs(gmid) + 1e-9) r.fail("gm/ID " + w[4] + " is not gm/|ID| (" + fmt(gm / id) + ")");
            c.v.push_back(v);
            c.id.push_back(id);
            c.gm.push_back(gm);
            c.gds.push_back(gds);
            c.gmid.push_back(gmid);
        }
        c.first = valid_from(c);
        if (c.first + 3 > c.v.size()) r.fail("curve " + c.dev + " L " + fmt(c.l) + " W " + fmt(c.w) + " has fewer than 3 rows where |ID| rises with |Vgs|");
        if (!t.curves.empty() && t.curves.front().v != c.v) r.fail("every curve must share the first curve's |Vgs| points");
        t.curves.push_back(std::move(c));
    }
    if (t.curves.empty()) r.fail("the table holds no curve");
    return t;
}

std::string device_name(std::string d) {
    const std::string prefix = "sky130_fd_pr__";
    if (d.rfind(prefix, 0) == 0) d = d.substr(prefix.size());
    return d;
}

// the curves of one device and length, by width
std::vector<const Curve*> find_curves(const DevTable& t, const std::string& dev, double l) {
    std::vector<const Curve*> out;
    std::vector<std::string> names;
    std::vector<double> lengths;
    for (const Curve& c : t.curves) {
        if (std::find(names.begin(), names.end(), c.dev) == names.end()) names.push_back(c.dev);
        if (c.dev != dev) continue;
        if (std::fabs(c.l - l) <= 1e-6 * l) out.push_back(&c);
        else if (std::find(lengths.begin(), lengths.end(), c.l) == lengths.end()) lengths.push_back(c.l);
    }
    if (!out.empty()) {
        std::sort(out.begin(), out.end(), [](const Curve* a, const Curve* b) { return a->w < b->w; });
        return out;
    }
    std::string have;
    if (std::find(names.begin(), names.end(), dev) == names.end()) {
        for (const std::string& n : names) have += " " + n;
        throw Error(t.path + " has no device " + dev + " (it has:" + have + ")");
    }
    std::sort(lengths.begin(), lengths.end());
    for (double x : lengths) have += " " + fmt(x);
    throw Error(dev + " L = " + fmt(l) + " um is not in " + t.path + " (lengths:" + have + "); no interpolation in L");
}

// the curve at width w: the current, gm and gds a micron follow 1/W between the widths swept
Curve at_width(const std::vector<const Curve*>& cs, double w) {
    double lo = cs.front()->w, hi = cs.back()->w;
    if (w < lo * (1 - 1e-9) || w > hi * (1 + 1e-9))
        throw Error("W = " + fmt(w) + " um is outside the table's widths, " + fmt(lo) + " to " + fmt(hi) +
                    " um (below: the kit's minimum; above: use m devices in parallel); no extrapolation");
    size_t j = 1;
    while (j < cs.size() - 1 && w > cs[j]->w) ++j;
    const Curve &a = *cs[j - 1], &b = *cs[j];
    if (std::fabs(w - a.w) <= 1e-9 * w) return a;
    if (std::fabs(w - b.w) <= 1e-9 * w) return b;
    double q = (1 / w - 1 / a.w) / (1 / b.w - 1 / a.w);
    Curve c = a;
    c.w = w;
    for (size_t i = 0; i < c.v.size(); ++i) {
        c.id[i] = lerp(a.id[i], b.id[i], q);
        c.gm[i] = lerp(a.gm[i], b.gm[i], q);
        c.gds[i] = lerp(a.gds[i], b.gds[i], q);
        c.gmid[i] = c.gm[i] / c.id[i];
    }
    c.first = std::max(std::max(a.first, b.first), valid_from(c));
    if (c.first + 3 > c.v.size()) throw Error("the curve at W = " + fmt(w) + " um has too few rows above the leakage floor");
    return c;
}

// cubic Hermite on segment i-1..i at fraction t
double hermite(double y0, double y1, double d0, double d1, double h, double t) {
    double t2 = t * t, t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y0 + (t3 - 2 * t2 + t) * h * d0 + (-2 * t3 + 3 * t2) * y1 + (t3 - t2) * h * d1;
}

// the slope of y at row j (central differences, one-sided at the ends of the valid rows)
double slope(const Curve& c, const std::vector<double>& y, size_t j) {
    size_t a = j > c.first ? j - 1 : j, b = j + 1 < c.v.size() ? j + 1 : j;
    return (y[b] - y[a]) / (c.v[b] - c.v[a]);
}

// Catmull-Rom on y, segment i-1..i at fraction t
double catmull(const Curve& c, const std::vector<double>& y, size_t i, double t) {
    return hermite(y[i - 1], y[i], slope(c, y, i - 1), slope(c, y, i), c.v[i] - c.v[i - 1], t);
}

struct Point {
    double v, id, gm, gds, gmid;
};

// segment i-1..i at fraction t: ln ID by Hermite with gm/ID as its slope,
// gm/ID and ln gds by Catmull-Rom
double ln_id(const Curve& c, size_t i, double t) {
    return hermite(std::log(c.id[i - 1]), std::log(c.id[i]), c.gmid[i - 1], c.gmid[i], c.v[i] - c.v[i - 1], t);
}

double gmid_at(const Curve& c, size_t i, double t) { return catmull(c, c.gmid, i, t); }

Point at(const Curve& c, size_t i, double t) {
    Point p;
    p.v = lerp(c.v[i - 1], c.v[i], t);
    p.id = std::exp(ln_id(c, i, t));
    p.gmid = gmid_at(c, i, t);
    p.gm = p.gmid * p.id;
    std::vector<double> lg(c.gds.size(), 0.0);
    for (size_t j = c.first; j < lg.size(); ++j) lg[j] = std::log(c.gds[j]);
    p.gds = std::exp(catmull(c, lg, i, t));
    return p;
}

// the root of f on [0, 1], f(0) and f(1) of opposite signs (or zero)
template <class F>
double bisect(F f) {
    double a = 0, b = 1, fa = f(0.0);
    if (fa == 0) return 0;
    for (int k = 0; k < 60; ++k) {
        double m = 0.5 * (a + b), fm = f(m);
        if (fm == 0) return m;
        if ((fm < 0) == (fa < 0)) {
            a = m;
            fa = fm;
        } else {
            b = m;
        }
    }
    return 0.5 * (a + b);
}

// the highest |Vgs| where gm/ID = g (searching down from strong inversion)
Point by_gmid(const Curve& c, double g) {
    for (size_t i = c.v.size() - 1; i >= c.first + 1; --i) {
        double a = c.gmid[i - 1], b = c.gmid[i];
        if (g >= std::min(a, b) && g <= std::max(a, b))
            return at(c, i, bisect([&](double t) { return gmid_at(c, i, t) - g; }));
    }
    double peak = *std::max_element(c.gmid.begin() + c.first, c.gmid.end());
    if (g > peak) throw Error("gm/ID " + fmt(g) + " /V is above this curve's peak, " + fmt(peak) + " /V (W = " + fmt(c.w) + " um)");
    throw Error("gm/ID " + fmt(g) + " /V is below this curve's lowest, " + fmt(c.gmid.back()) + " /V at |Vgs| = " + fmt(c.v.back()) + " V");
}

// the |Vgs| where |ID|/W = d, above the leakage floor
Point by_density(const Curve& c, double d) {
    if (d > c.id.back()) throw Error("|ID|/W " + fmt(d) + " A/um is above the table's top, " + fmt(c.id.back()) + " A/um at |Vgs| = " + fmt(c.v.back()) + " V (W = " + fmt(c.w) + " um)");
    for (size_t i = c.v.size() - 1; i >= c.first + 1; --i)
        if (d >= c.id[i - 1]) return at(c, i, bisect([&](double t) { return ln_id(c, i, t) - std::log(d); }));
    throw Error("|ID|/W " + fmt(d) + " A/um is below the leakage floor of the curve (rows from " + fmt(c.id[c.first]) + " A/um)");
}

// the density at which |Vgs| is equal in two curves (one crossing looked for, from the top)
double crossing(const Curve& a, const Curve& b) {
    double lo = std::max(a.id[a.first], b.id[b.first]), hi = std::min(a.id.back(), b.id.back());
    if (!(lo < hi)) throw Error("the two curves share no range of current density");
    std::vector<double> xs;
    for (const Curve* c : {&a, &b})
        for (double d : c->id)
            if (d > lo && d < hi) xs.push_back(std::log(d));
    xs.push_back(std::log(lo));
    xs.push_back(std::log(hi));
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    auto diff = [&](double x) {
        double d = std::min(std::max(std::exp(x), lo), hi);
        return by_density(a, d).v - by_density(b, d).v;
    };
    for (size_t j = xs.size() - 1; j >= 1; --j) {
        double x0 = xs[j - 1], x1 = xs[j], d0 = diff(x0), d1 = diff(x1);
        if (d1 == 0) return std::exp(x1);
        if ((d0 < 0) != (d1 < 0) || d0 == 0)
            return std::exp(lerp(x0, x1, bisect([&](double t) { return diff(lerp(x0, x1, t)); })));
    }
    throw Error("|Vgs| is not equal at the two corners anywhere in their common range of density, " + fmt(lo) + " to " + fmt(hi) + " A/um");
}

// the width that carries id at gm/ID = g: W * |ID|/W (W) = id, between the widths swept
double width_for(const std::vector<const Curve*>& cs, double g, double id) {
    auto excess = [&](double w) { return w * by_gmid(at_width(cs, w), g).id - id; };
    double lo = cs.front()->w, hi = cs.back()->w;
    double flo = excess(lo), fhi = excess(hi);
    if (flo > 0) throw Error("the smallest width in the table, " + fmt(lo) + " um, already carries " + fmt(flo + id) + " A at gm/ID " + fmt(g) + " (use a longer L, or a lower gm/ID)");
    if (fhi < 0) throw Error("the widest device in the table, " + fmt(hi) + " um, carries only " + fmt(fhi + id) + " A at gm/ID " + fmt(g) + " (size one of m devices in parallel: ask for I/m)");
    for (size_t j = 1; j < cs.size(); ++j) {
        double a = cs[j - 1]->w, b = cs[j]->w, fb = excess(b);
        if (fb >= 0) {
            // bisection in 1/W, the variable the table is linear in
            double t = bisect([&](double s) { return excess(1 / lerp(1 / a, 1 / b, s)); });
            return 1 / lerp(1 / a, 1 / b, t);
        }
    }
    return hi;
}

struct InvRow {
    double k, cl, cload, cin, fanout, tpf, tpr, sof, sor, sif, sir;
};

struct InvTable {
    std::string path, corner_text;
    std::vector<double> ks, cls;
    std::vector<InvRow> rows;  // k-major, cl-minor
};

InvTable read_inv(const std::string& dir, const std::string& corner) {
    InvTable t;
    t.path = dir + "/" + corner + "/inv.txt";
    Reader r(t.path);
    r.magic("inv");
    t.corner_text = r.corner(corner);
    std::vector<std::string> w;
    if (!r.next(w) || w.size() != 2 || w[0] != "rows") r.fail("expected 'rows N'");
    double n = r.number(w[1]);
    if (n < 4 || n != std::floor(n) || n > 100000) r.fail("bad row count");
    for (int i = 0; i < static_cast<int>(n); ++i) {
        if (!r.next(w)) r.fail("the table ends after " + std::to_string(i) + " of " + fmt(n) + " rows");
        if (w.size() != 11) r.fail("a row needs 11 numbers");
        InvRow x;
        double* f[] = {&x.k, &x.cl, &x.cload, &x.cin, &x.fanout, &x.tpf, &x.tpr, &x.sof, &x.sor, &x.sif, &x.sir};
        for (int j = 0; j < 11; ++j) *f[j] = r.number(w[j]);
        if (x.k <= 0 || x.cl < 0 || x.cin <= 0 || x.tpf <= 0 || x.tpr <= 0 || x.sof <= 0 || x.sor <= 0 || x.sif <= 0 || x.sir <= 0)
            r.fail("k, input capacitance, delays and slews must be positive, the load not negative");
        if (std::fabs(x.cload - x.k * x.cl) > 1e-3 * std::max(1.0, x.cload)) r.fail("load is not k times the load a unit");
        t.rows.push_back(x);
    }
    if (r.next(w)) r.fail("more rows than 'rows' says");
    for (const InvRow& x : t.rows) {
        if (std::find(t.ks.begin(), t.ks.end(), x.k) == t.ks.end()) t.ks.push_back(x.k);
        if (std::find(t.cls.begin(), t.cls.end(), x.cl) == t.cls.end()) t.cls.push_back(x.cl);
    }
    std::sort(t.ks.begin(), t.ks.end());
    std::sort(t.cls.begin(), t.cls.end());
    if (t.ks.size() < 2 || t.cls.size() < 2 || t.ks.size() * t.cls.size() != t.rows.size())
        throw Error(t.path + ": the rows are not a full grid of k and load");
    std::vector<InvRow> grid(t.rows.size());
    std::vector<bool> seen(t.rows.size(), false);
    for (const InvRow& x : t.rows) {
        size_t i = std::find(t.ks.begin(), t.ks.end(), x.k) - t.ks.begin();
        size_t j = std::find(t.cls.begin(), t.cls.end(), x.cl) - t.cls.begin();
        size_t at = i * t.cls.size() + j;
        if (seen[at]) throw Error(t.path + ": k " + fmt(x.k) + " load " + fmt(x.cl) + " appears twice");
        seen[at] = true;
        grid[at] = x;
    }
    t.rows = grid;
    return t;
}

size_t bracket(const std::vector<double>& xs, double x, const std::string& what, const std::string& unit) {
    if (x < xs.front() || x > xs.back())
        throw Error(what + " " + fmt(x) + unit + " is outside the table (" + fmt(xs.front()) + " to " + fmt(xs.back()) + unit + "); no extrapolation");
    size_t i = 1;
    while (i < xs.size() - 1 && x > xs[i]) ++i;
    return i;
}

std::map<std::string, std::string> options(int argc, char** argv, const std::vector<std::string>& allowed) {
    std::map<std::string, std::string> o;
    for (int i = 2; i < argc; ++i) {
        std::string a = argv[i];
        if (a.rfind("--", 0) != 0 || i + 1 >= argc) throw Error("expected '--option value', got '" + a + "'");
        std::string name = a.substr(2);
        if (std::find(allowed.begin(), allowed.end(), name) == allowed.end()) throw Error("unknown option --" + name + " for " + argv[1]);
        if (o.count(name)) throw Error("--" + name + " given twice");
        o[name] = argv[++i];
    }
    return o;
}

std::string need(const std::map<std::string, std::string>& o, const std::string& name) {
    auto it = o.find(name);
    if (it == o.end()) throw Error("missing --" + name);
    return it->second;
}

std::string default_tables() {
    char buf[4096];
    ssize_t n = readlink("/proc/self/exe", buf, sizeof buf - 1);
    if (n <= 0) return "build/tables";
    buf[n] = '\0';
    std::string exe(buf);
    std::string dir = exe.substr(0, exe.rfind('/'));
    // build/tools/oltable reads build/tables
    if (dir.size() >= 6 && dir.compare(dir.size() - 6, 6, "/tools") == 0) return dir.substr(0, dir.size() - 6) + "/tables";
    return dir + "/../tables";
}

struct Out {
    std::vector<std::string> lines;
    void put(const std::string& name, double x) {
        if (!std::isfinite(x)) throw Error("internal: " + name + " is not finite");
        lines.push_back(name + " = " + fmt(x));
    }
    void note(const std::string& s) { lines.push_back("# " + s); }
    void print() const {
        for (const std::string& l : lines) std::printf("%s\n", l.c_str());
    }
};

void device_lines(Out& out, const Point& p, double id, double w) {
    out.put("w_um", w);
    out.put("vgs_v", p.v);
    out.put("id_a", id);
    out.put("id_per_um_a", p.id);
    out.put("gmid_per_v", p.gmid);
    out.put("gm_s", p.gmid * id);
    out.put("gds_s", p.gds * w);
    out.put("gm_over_gds", p.gmid * id / (p.gds * w));
}

int run(int argc, char** argv) {
    if (argc < 2 || std::string(argv[1]) == "help" || std::string(argv[1]) == "--help") {
        std::fputs(USAGE, argc < 2 ? stderr : stdout);
        return argc < 2 ? 2 : 0;
    }
    std::string cmd = argv[1];
    Out out;
    if (cmd == "width" || cmd == "vgs") {
        auto o = options(argc, argv, {"corner", "tables", "dev", "l", "gmid", "id", "w"});
        std::string corner = o.count("corner") ? o["corner"] : "tt";
        std::string dir = o.count("tables") ? o["tables"] : default_tables();
        std::string dev = device_name(need(o, "dev"));
        double l = parse_plain(need(o, "l"), "--l (um)");
        double id = parse_quantity(need(o, "id"), "--id", "a");
        if (id <= 0 || l <= 0) throw Error("--id and --l must be positive");
        if (cmd == "width" && o.count("w")) throw Error("width takes --gmid, not --w");
        if (cmd == "vgs" && o.count("gmid")) throw Error("vgs takes --w, not --gmid");
        DevTable t = read_dev(dir, corner);
        std::vector<const Curve*> cs = find_curves(t, dev, l);
        out.note(cmd + ": " + dev + " L = " + fmt(l) + " um, one finger, |Vds| = " + fmt(t.vds) + " V, corner " + corner + " (" +
                 t.corner_text + "), " + t.path);
        if (cmd == "width") {
            double g = parse_plain(need(o, "gmid"), "--gmid (1/V)");
            if (g <= 0) throw Error("--gmid must be positive");
            double w = width_for(cs, g, id);
            Point p = by_gmid(at_width(cs, w), g);
            device_lines(out, p, id, w);
        } else {
            double w = parse_plain(need(o, "w"), "--w (um)");
            if (w <= 0) throw Error("--w must be positive");
            Point p = by_density(at_width(cs, w), id / w);
            device_lines(out, p, id, w);
        }
    } else if (cmd == "ztc") {
        auto o = options(argc, argv, {"corner", "tables", "dev", "l", "cold", "hot", "id", "w"});
        std::string corner = o.count("corner") ? o["corner"] : "tt";
        std::string dir = o.count("tables") ? o["tables"] : default_tables();
        std::string dev = device_name(need(o, "dev"));
        double l = parse_plain(need(o, "l"), "--l (um)");
        if (o.count("id") == o.count("w")) throw Error("ztc takes one of --id (the width is solved for) and --w");
        DevTable tc = read_dev(dir, need(o, "cold")), th = read_dev(dir, need(o, "hot")), tm = read_dev(dir, corner);
        std::vector<const Curve*> cc = find_curves(tc, dev, l), ch = find_curves(th, dev, l), cm = find_curves(tm, dev, l);
        double id = 0, w = 0, d = 0;
        if (o.count("w")) {
            w = parse_plain(o["w"], "--w (um)");
            d = crossing(at_width(cc, w), at_width(ch, w));
        } else {
            // the width and the density agree: W = I / density(W)
            id = parse_quantity(o["id"], "--id", "a");
            if (id <= 0) throw Error("--id must be positive");
            w = std::min(std::max(1.0, cm.front()->w), cm.back()->w);
            bool done = false;
            for (int k = 0; k < 100 && !done; ++k) {
                d = crossing(at_width(cc, w), at_width(ch, w));
                double next = id / d;
                done = std::fabs(next - w) <= 1e-9 * w;
                w = next;
            }
            if (!done) throw Error("the width for " + fmt(id) + " A at the crossing does not settle");
        }
        Point pc = by_density(at_width(cc, w), d), ph = by_density(at_width(ch, w), d), pm = by_density(at_width(cm, w), d);
        out.note("ztc: " + dev + " L = " + fmt(l) + " um, one finger, |Vgs| equal at " + need(o, "cold") + " (" + tc.corner_text + ") and " +
                 need(o, "hot") + " (" + th.corner_text + "); figures at " + corner + " (" + tm.corner_text + ")");
        out.put("vgs_cold_v", pc.v);
        out.put("vgs_hot_v", ph.v);
        out.put("gmid_cold_per_v", pc.gmid);
        out.put("gmid_hot_per_v", ph.gmid);
        if (o.count("id")) {
            device_lines(out, pm, id, w);
        } else {
            out.put("w_um", w);
            out.put("id_per_um_a", d);
            out.put("vgs_v", pm.v);
            out.put("gmid_per_v", pm.gmid);
        }
    } else if (cmd == "inv") {
        auto o = options(argc, argv, {"corner", "tables", "load", "k"});
        std::string corner = o.count("corner") ? o["corner"] : "tt";
        std::string dir = o.count("tables") ? o["tables"] : default_tables();
        double load = parse_quantity(need(o, "load"), "--load", "f");
        double k = parse_plain(need(o, "k"), "--k");
        if (load < 0 || k <= 0) throw Error("--load must not be negative and --k must be positive");
        InvTable t = read_inv(dir, corner);
        double u = load * 1e15 / k;
        size_t i = bracket(t.ks, k, "k", "");
        size_t j = bracket(t.cls, u, "load a unit of k", " fF");
        size_t nc = t.cls.size();
        double s = (std::log(k) - std::log(t.ks[i - 1])) / (std::log(t.ks[i]) - std::log(t.ks[i - 1]));
        double r = (u - t.cls[j - 1]) / (t.cls[j] - t.cls[j - 1]);
        auto field = [&](double InvRow::*f, bool logk) {
            double lo = lerp(t.rows[(i - 1) * nc + j - 1].*f, t.rows[(i - 1) * nc + j].*f, r);
            double hi = lerp(t.rows[i * nc + j - 1].*f, t.rows[i * nc + j].*f, r);
            return logk ? loglerp(lo, hi, s) : lerp(lo, hi, s);
        };
        double cin = field(&InvRow::cin, true);
        out.note("inv: n " + fmt(k) + " um / p " + fmt(2 * k) + " um, L = 0.15, into " + fmt(load * 1e15) + " fF, corner " +
                 corner + " (" + t.corner_text + "), " + t.path);
        out.put("tpd_fall_ps", field(&InvRow::tpf, false));
        out.put("tpd_rise_ps", field(&InvRow::tpr, false));
        out.put("tpd_ps", 0.5 * (field(&InvRow::tpf, false) + field(&InvRow::tpr, false)));
        out.put("slew_fall_ps", field(&InvRow::sof, false));
        out.put("slew_rise_ps", field(&InvRow::sor, false));
        out.put("slew_in_fall_ps", field(&InvRow::sif, false));
        out.put("slew_in_rise_ps", field(&InvRow::sir, false));
        out.put("cin_ff", cin);
        out.put("fanout", load * 1e15 / cin);
    } else {
        throw Error("unknown command '" + cmd + "'\n" + USAGE);
    }
    out.print();
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(argc, argv);
    } catch (const std::exception& e) {
        std::fprintf(stderr, "oltable: error: %s\n", e.what());
        return 2;
    }
}
