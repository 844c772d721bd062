#pragma once

#include <vector>

#include "noise.hpp"

namespace model {

// rms of x (equally spaced at rate fs) between f_low and f_high, from the Hann-windowed
// periodogram of its longest power-of-two head, after a straight line is removed.
double band_rms(const std::vector<double>& x, double fs_hz, double f_low_hz, double f_high_hz);

// rms time error of a train of edges in a band, in the edges' own unit. The ideal edges are the
// least-squares line through them, and the sample rate is the mean edge rate.
double edge_jitter(const std::vector<double>& edges_ps, double f_low_hz, double f_high_hz);

// rms jitter in s of a phase-noise curve, moved to f0, between f_low and f_high,
// sigma_phi^2 = 2 integral L(f) df.
double phase_noise_jitter_s(const PhaseNoise& noise, double f0_hz, double f_low_hz, double f_high_hz);

// Least-squares tone a cos(2 pi f t) + b sin(2 pi f t) with a constant and a slope beside it
struct Tone {
    double amplitude;
    double phase_rad;
};
Tone fit_tone(const std::vector<double>& t_s, const std::vector<double>& x, double f_hz);

}  // namespace model
