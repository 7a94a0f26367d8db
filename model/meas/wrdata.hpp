// Olispan measurement library: reading ngspice wrdata text.
//
// Format (ngspice `wrdata FILE vec...` after `set wr_singlescale` and
// `set wr_vecnames`): one header line of whitespace-separated vector names,
// the first being the scale ("time"), then one row per time point: the scale
// value then one value per vector. Every row must hold exactly as many numbers
// as the header has names, every number must parse completely and be finite,
// and the scale must never decrease (equal consecutive values are allowed:
// ngspice prints 9 significant digits and may repeat a time near a
// breakpoint). Blank lines are allowed only at the end of the file. Anything
// else is an error (olmeas::Error), never a skipped line.
#pragma once
#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace olmeas {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// One named waveform: sample times and values.
struct Wave {
    std::string name;
    std::vector<double> t, v;
};

struct Table {
    std::string label;               // file name, for messages
    std::vector<std::string> names;  // names[0] is the scale (time)
    std::vector<double> time;
    std::vector<std::vector<double>> cols;  // cols[j] belongs to names[j+1]

    // Index into cols of the vector called `name`. Match order: exact; then
    // case-insensitive; then "v(x)" <-> "x" (case-insensitive). More than one
    // match at the first level that matches, or none, is an error.
    std::size_t column(const std::string& name) const;
    Wave wave(const std::string& name) const;
};

Table parse_wrdata(std::istream& in, const std::string& label);
Table read_wrdata(const std::string& path);

// Strict number parsing shared by the readers and the CLI: the whole token
// must parse and be finite.
bool parse_double(const std::string& tok, double& out);

// A file of integers, one a line (blank lines only at the end; '#' starts a
// comment line). Used for expected divider moduli.
std::vector<long> read_int_list(const std::string& path);

}  // namespace olmeas
