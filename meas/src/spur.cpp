#include "spur.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>

#include "waveform.hpp"

namespace strobe {

// The spur is estimated from edge times, not from an FFT of the voltage. A
// straight line t_k = t0 + k T is fitted to the rising edges, the residual is
// the phase error phi_k = 2 pi (t_k - t0 - k T) / T sampled at t_k, and a tone
// of amplitude A rad in phi is narrow-band PM with two sidebands of A/2 each,
// so a line reads 20 log10(A / 2) dBc. The window must hold whole reference
// periods, so the lines at m fref / M fall on the DFT grid without leakage.
//
// The line fit also takes up the part of each tone that correlates with a
// ramp. A tone of A rad at m cycles a window leaks up to about
// 6 A / (pi^2 m n) rad into the line at n cycles, so the lowest sub-reference
// lines can read a few tenths of a dB off. A longer window lowers the error.

namespace {

const double pi = std::acos(-1.0);

// An ideal edge train leaves only rounding in phi; clamp at -300 dBc so it still prints a number.
double to_dbc(double amplitude)
{
    return 20 * std::log10(std::max(amplitude / 2, 1e-15));
}

}  // namespace

double phase_line(const std::vector<double>& t, const std::vector<double>& phi, double f)
{
    std::complex<double> sum = 0;
    for (std::size_t k = 0; k < t.size(); ++k)
        sum += phi[k] * std::polar(1.0, -2 * pi * f * t[k]);
    return std::abs(sum) * 2.0 / static_cast<double>(t.size());
}

Spur reference_spur(const std::vector<double>& rising, double fref, int ref_periods)
{
    if (!(fref > 0))
        throw Error("spur needs fref > 0");
    if (ref_periods < 2)
        throw Error("spur window holds " + std::to_string(ref_periods) +
                    " whole reference periods, needs at least 2");
    std::size_t n = rising.size();
    if (n < 4)
        throw Error("spur window holds " + std::to_string(n) + " rising edges");

    // Least-squares line over edge index
    double mean_k = (n - 1) / 2.0;
    double mean_t = 0;
    for (double t : rising)
        mean_t += t;
    mean_t /= n;
    double skk = 0, skt = 0;
    for (std::size_t k = 0; k < n; ++k) {
        skk += (k - mean_k) * (k - mean_k);
        skt += (k - mean_k) * (rising[k] - mean_t);
    }
    double period = skt / skk;
    double t0 = mean_t - mean_k * period;
    if (!(period > 0))
        throw Error("spur: edge times give no positive period");

    // Phase error, mean removed
    std::vector<double> phi(n);
    double mean_phi = 0;
    for (std::size_t k = 0; k < n; ++k) {
        phi[k] = 2 * pi * (rising[k] - t0 - k * period) / period;
        mean_phi += phi[k];
    }
    mean_phi /= n;
    for (double& p : phi)
        p -= mean_phi;

    Spur spur{};
    spur.ref_periods = ref_periods;
    spur.edges = static_cast<int>(n);
    spur.spur_dbc = to_dbc(phase_line(rising, phi, fref));

    double largest = -1;
    for (int m = 1; m < ref_periods; ++m) {
        double f = m * fref / ref_periods;
        double amplitude = phase_line(rising, phi, f);
        if (amplitude > largest) {
            largest = amplitude;
            spur.subspur_hz = f;
        }
    }
    spur.subspur_dbc = to_dbc(largest);
    return spur;
}

}  // namespace strobe
