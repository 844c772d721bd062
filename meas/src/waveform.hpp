#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace strobe {

// Every input or measurement failure; the tool maps it to exit code 2.
class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Table written by ngspice wrdata with wr_singlescale and wr_vecnames.
// Column 0 is always the time scale.
struct Waveform {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
};

Waveform read_waveform(const std::string& path);

// Whole-token number parse; false for garbage, trailing characters, nan or inf.
bool parse_number(const std::string& token, double& value);

std::vector<std::string> split_fields(const std::string& line, char separator = 0);

}  // namespace strobe
