#pragma once

#include <algorithm>
#include <cmath>
#include <fstream>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace signals {

constexpr double vdd = 1.2;
constexpr double ramp = 40e-12;  // 10-90 free linear edge, 0 to vdd

struct Trace {
    std::vector<double> time;
    std::vector<double> value;
};

// Piecewise-linear clock with a sample at each ramp corner, so a linear
// interpolation at vdd/2 lands exactly on the given crossing times.
inline Trace clock(const std::vector<double>& rising, const std::vector<double>& falling, double stop)
{
    Trace trace;
    std::vector<std::pair<double, bool>> edges;
    for (double t : rising)
        edges.push_back({t, true});
    for (double t : falling)
        edges.push_back({t, false});
    std::sort(edges.begin(), edges.end());

    double level = edges.empty() || edges.front().second ? 0 : vdd;
    trace.time.push_back(0);
    trace.value.push_back(level);
    for (const auto& [t, up] : edges) {
        trace.time.push_back(t - ramp / 2);
        trace.value.push_back(up ? 0 : vdd);
        trace.time.push_back(t + ramp / 2);
        trace.value.push_back(up ? vdd : 0);
        level = up ? vdd : 0;
    }
    trace.time.push_back(stop);
    trace.value.push_back(level);
    return trace;
}

// Regular clock: first rising edge at start, high for duty * period.
inline Trace square(double period, double duty, double start, double stop)
{
    std::vector<double> rising, falling;
    for (double t = start; t + period * duty < stop - ramp; t += period) {
        rising.push_back(t);
        falling.push_back(t + period * duty);
    }
    return clock(rising, falling, stop);
}

// Several traces resampled onto one time grid by linear interpolation.
inline strobe::Waveform merge(const std::vector<std::string>& names, const std::vector<Trace>& traces)
{
    std::vector<double> grid;
    for (const auto& trace : traces)
        grid.insert(grid.end(), trace.time.begin(), trace.time.end());
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end()), grid.end());

    strobe::Waveform wave;
    wave.names = names;
    wave.names.insert(wave.names.begin(), "time");
    wave.columns.push_back(grid);
    for (const auto& trace : traces) {
        std::vector<double> column;
        std::size_t i = 0;
        for (double t : grid) {
            while (i + 2 < trace.time.size() && trace.time[i + 1] <= t)
                ++i;
            double fraction = (t - trace.time[i]) / (trace.time[i + 1] - trace.time[i]);
            fraction = std::min(1.0, std::max(0.0, fraction));
            column.push_back(trace.value[i] + fraction * (trace.value[i + 1] - trace.value[i]));
        }
        wave.columns.push_back(column);
    }
    return wave;
}

// Written as ngspice wrdata lays it out, for the reader tests.
inline void write(const std::string& path, const strobe::Waveform& wave)
{
    std::ofstream out(path);
    out.precision(15);
    for (const auto& name : wave.names)
        out << " " << name << "            ";
    out << "\n";
    for (std::size_t row = 0; row < wave.time().size(); ++row) {
        for (const auto& column : wave.columns)
            out << " " << std::scientific << column[row] << " ";
        out << "\n";
    }
}

}  // namespace signals
