#pragma once

#include <vector>

namespace strobe {

struct Spur {
    double spur_dbc;
    double subspur_dbc;
    double subspur_hz;  // offset of the largest line below fref
    int ref_periods;
    int edges;
};

// Amplitude in rad of the phase line at offset f, from phase samples phi at times t.
double phase_line(const std::vector<double>& t, const std::vector<double>& phi, double f);

// rising holds the clock edges in [from, from + ref_periods / fref).
Spur reference_spur(const std::vector<double>& rising, double fref, int ref_periods);

}  // namespace strobe
