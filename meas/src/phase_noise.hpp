#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "isf.hpp"

namespace strobe {

// Noise current that one device drives into one ring node at one bias point of the cycle,
// single-sided: S(f) = white + flicker / f.
struct NoiseSample {
    std::string node;
    double phase;
    std::string device;
    std::string type;
    double white_a2_hz;
    double flicker_a2;
};

// Free-running phase noise L(f) = white / f^2 + flicker / f^3, single sideband, linear.
struct PhaseNoise {
    double white_hz2 = 0;
    double flicker_hz3 = 0;

    double level_dbc_hz(double offset_hz) const;

    // Variance of the phase over [from, to], from S_phi = 2 L
    double phase_variance_rad2(double from_hz, double to_hz) const;
};

struct PhaseNoiseEstimate {
    PhaseNoise total;
    std::map<std::string, PhaseNoise> by_type;
};

// White noise adds in power at each phase, weighted by the ISF squared. Each device's flicker is
// one slow source whose bias modulation sets its amplitude over the cycle, so its amplitudes add
// with the ISF's sign over the cycle before devices add in power.
PhaseNoiseEstimate estimate_phase_noise(const std::vector<IsfPoint>& isf, const std::vector<NoiseSample>& noise);

// Variance of the phase over [from, to] from a tabulated L(f) in dBc/Hz, a power law between points.
double phase_variance_rad2(const std::vector<std::pair<double, double>>& curve_dbc_hz, double from_hz,
                           double to_hz);

double rms_jitter_s(double phase_variance_rad2, double carrier_hz);

double dbc(double linear);

std::vector<NoiseSample> read_noise(const std::string& path);

}  // namespace strobe
