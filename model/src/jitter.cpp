#include "jitter.hpp"

#include <array>
#include <cmath>
#include <complex>

#include "error.hpp"
#include "linear.hpp"

namespace model {

namespace {

void fft(std::vector<std::complex<double>>& a)
{
    const std::size_t n = a.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(a[i], a[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        std::complex<double> root = std::polar(1.0, -2 * M_PI / length);
        for (std::size_t i = 0; i < n; i += length) {
            std::complex<double> w(1.0);
            for (std::size_t k = 0; k < length / 2; ++k) {
                auto u = a[i + k];
                auto v = a[i + k + length / 2] * w;
                a[i + k] = u + v;
                a[i + k + length / 2] = u - v;
                w *= root;
            }
        }
    }
}

}  // namespace

double band_rms(const std::vector<double>& x, double fs_hz, double f_low_hz, double f_high_hz)
{
    std::size_t n = 1;
    while (n * 2 <= x.size())
        n *= 2;
    if (n < 64)
        throw Error("band_rms: fewer than 64 samples");
    if (!(f_low_hz > 0 && f_high_hz > f_low_hz && f_high_hz <= fs_hz / 2))
        throw Error("band_rms: band outside 0 to fs/2");
    if (f_low_hz < 4 * fs_hz / n)
        throw Error("band_rms: record too short for the lower band edge");

    // straight line removed
    double mean_k = (n - 1) / 2.0, sxx = 0, sxy = 0, mean_x = 0;
    for (std::size_t k = 0; k < n; ++k)
        mean_x += x[k];
    mean_x /= n;
    for (std::size_t k = 0; k < n; ++k) {
        sxx += (k - mean_k) * (k - mean_k);
        sxy += (k - mean_k) * (x[k] - mean_x);
    }
    double slope = sxy / sxx;

    std::vector<std::complex<double>> a(n);
    double window_power = 0;
    for (std::size_t k = 0; k < n; ++k) {
        double w = 0.5 - 0.5 * std::cos(2 * M_PI * k / n);
        window_power += w * w;
        a[k] = w * (x[k] - mean_x - slope * (k - mean_k));
    }
    fft(a);

    // one-sided density 2 |X|^2 / (fs sum w^2), summed over the bins in the band
    double df = fs_hz / n, power = 0;
    for (std::size_t i = 1; i < n / 2; ++i) {
        double f = i * df;
        if (f >= f_low_hz && f <= f_high_hz)
            power += 2 * std::norm(a[i]) / (fs_hz * window_power) * df;
    }
    return std::sqrt(power);
}

double edge_jitter(const std::vector<double>& edges_ps, double f_low_hz, double f_high_hz)
{
    if (edges_ps.size() < 64)
        throw Error("edge_jitter: fewer than 64 edges");
    double mean_period_ps = (edges_ps.back() - edges_ps.front()) / (edges_ps.size() - 1);
    return band_rms(edges_ps, 1e12 / mean_period_ps, f_low_hz, f_high_hz);
}

double phase_noise_jitter_s(const PhaseNoise& noise, double f0_hz, double f_low_hz, double f_high_hz)
{
    PhaseNoise here = noise.at(f0_hz);
    double white = std::pow(10.0, here.white_dbc_hz2 / 10);
    double flicker = std::pow(10.0, here.flicker_dbc_hz3 / 10);
    double integral = white * (1 / f_low_hz - 1 / f_high_hz) +
                      flicker / 2 * (1 / (f_low_hz * f_low_hz) - 1 / (f_high_hz * f_high_hz));
    return std::sqrt(2 * integral) / (2 * M_PI * f0_hz);
}

Tone fit_tone(const std::vector<double>& t_s, const std::vector<double>& x, double f_hz)
{
    if (t_s.size() != x.size() || t_s.size() < 8)
        throw Error("tone fit: needs at least 8 samples and as many times");
    double t0 = t_s.front();
    double span = t_s.back() - t0;
    std::array<std::array<double, 5>, 4> m{};
    for (std::size_t k = 0; k < x.size(); ++k) {
        double t = t_s[k] - t0;
        std::array<double, 4> basis = {std::cos(2 * M_PI * f_hz * t), std::sin(2 * M_PI * f_hz * t), 1.0,
                                       t / span};
        for (int r = 0; r < 4; ++r) {
            for (int c = 0; c < 4; ++c)
                m[r][c] += basis[r] * basis[c];
            m[r][4] += basis[r] * x[k];
        }
    }
    auto solution = solve<4>(m, "tone fit: singular, the record is too short for the frequency");
    // phase referred to t = 0 of the time axis
    double phase = std::atan2(-solution[1], solution[0]) - 2 * M_PI * f_hz * t0;
    return {std::hypot(solution[0], solution[1]), phase};
}

}  // namespace model
