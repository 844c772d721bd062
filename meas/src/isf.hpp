#pragma once

#include <map>
#include <string>
#include <vector>

#include "clock.hpp"
#include "waveform.hpp"

namespace strobe {

// Test charge injected into one ring node, positive into the node.
struct Kick {
    std::string node;
    double time_s;
    double charge_c;
    double weight;  // quadrature weight of its phase, in cycles
};

// Impulse sensitivity of one node at one phase of the free-running cycle.
struct IsfPoint {
    std::string node;
    double phase;        // cycles after the reference rising edge of the first series
    double weight;
    double sensitivity;  // phase advance per injected charge, rad/C
    int kicks;
};

struct Isf {
    double period_s;
    std::vector<IsfPoint> points;
};

// Free-running grid: crossing n of series s at intercepts[s] + n period_s.
struct RingReference {
    double period_s = 0;
    std::vector<double> intercepts;
};

// Least-squares grid through the crossings of every series in the window, one period for all.
RingReference fit_ring(const std::vector<std::vector<double>>& series, Window window);

// Kicks closer than this in time form one slot, and slots closer than this in phase share one point.
constexpr double simultaneous_s = 1e-12;
constexpr double same_phase = 1e-3;

// Crossing time series of the ring (each node's rising and its falling edges apart), the first
// series rising. The reference window holds no kick and fixes the free-running period and phases.
// Kicks at one instant may fall on several nodes, and each phase needs one more slot than it has
// nodes, with charges that separate them.
Isf extract_isf(const std::vector<std::vector<double>>& series, const std::vector<Kick>& kicks,
                Window reference);

// Share of the level that an edge must pass beyond it before its crossing counts.
constexpr double hysteresis = 0.05;

// Crossings of every column but time, by a cubic through the four samples around each crossing.
std::vector<std::vector<double>> ring_series(const Waveform& wave, double level);

// Comma-separated rows under a header line of names, '#' lines skipped.
std::vector<std::map<std::string, std::string>> read_table(const std::string& path,
                                                           const std::vector<std::string>& needed);

double table_number(const std::map<std::string, std::string>& row, const std::string& name,
                    const std::string& path);

std::vector<Kick> read_kicks(const std::string& path);

void write_isf(const std::string& path, const Isf& isf);

std::vector<IsfPoint> read_isf(const std::string& path);

}  // namespace strobe
