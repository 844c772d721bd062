#include <cmath>
#include <random>
#include <vector>

#include "check.hpp"
#include "error.hpp"
#include "jitter.hpp"
#include "noise.hpp"

using namespace model;

namespace {

constexpr double fs = 262.5e6;

std::vector<double> tone(double amplitude, double f, std::size_t n)
{
    std::vector<double> x(n);
    for (std::size_t k = 0; k < n; ++k)
        x[k] = amplitude * std::sin(2 * M_PI * f * k / fs + 0.3);
    return x;
}

// edges of a free-running ring at f0 with the period noise of the given phase noise
std::vector<double> ring_edges(const PhaseNoise& noise, double f0, std::size_t n, unsigned seed, double started_ps = 0)
{
    double period = 1e12 / f0;
    PeriodNoise source(noise, started_ps > 0 ? started_ps : period, seed);
    std::vector<double> edges(n);
    double t = 0;
    for (std::size_t k = 0; k < n; ++k) {
        edges[k] = t;
        t += period + source.next_ps(period);
    }
    return edges;
}

}  // namespace

int main()
{
    const std::size_t n = 1 << 18;

    // a tone inside the band gives amplitude over root 2, one outside gives next to nothing
    CHECK_NEAR(band_rms(tone(2.0, 1e6, n), fs, 10e3, 12.5e6), 2.0 / std::sqrt(2.0), 0.02);
    CHECK_NEAR(band_rms(tone(2.0, 12e6, n), fs, 10e3, 12.5e6), 2.0 / std::sqrt(2.0), 0.02);
    CHECK(band_rms(tone(2.0, 50e6, n), fs, 10e3, 12.5e6) < 0.01);
    CHECK(band_rms(tone(2.0, 2e3, n), fs, 10e3, 12.5e6) < 0.02);

    // white samples hold sigma^2 spread evenly to fs/2
    {
        std::mt19937_64 random(5);
        std::normal_distribution<double> normal;
        std::vector<double> x(n);
        for (double& v : x)
            v = 3.0 * normal(random);
        double expected = 3.0 * std::sqrt((12.5e6 - 10e3) / (fs / 2));
        CHECK_NEAR(band_rms(x, fs, 10e3, 12.5e6), expected, 0.04 * expected);
    }

    // a ramp is removed before the window
    {
        std::vector<double> x = tone(1.0, 1e6, n);
        for (std::size_t k = 0; k < n; ++k)
            x[k] += 1e9 + 3809.5 * k;
        CHECK_NEAR(band_rms(x, fs, 10e3, 12.5e6), 1.0 / std::sqrt(2.0), 0.02);
    }

    // Phase-noise integral by hand: L = 1e2 / f^2 from 1 MHz to 10 MHz is sigma_phi^2 = 2e2 (1e-6 - 1e-7),
    // and at 500 MHz that is sqrt(1.8e-4) / (2 pi 5e8) = 4.2706 ps. The flicker part alone, L = 1e8 / f^3,
    // is sigma_phi^2 = 1e8 (1e-12 - 1e-14) = 9.9e-5.
    {
        PhaseNoise noise{true, 20.0, -300.0, 5e8};
        CHECK_NEAR(phase_noise_jitter_s(noise, 5e8, 1e6, 1e7) * 1e12, std::sqrt(1.8e-4) / (2 * M_PI * 5e8) * 1e12, 1e-9);
        CHECK_NEAR(phase_noise_jitter_s(noise, 5e8, 1e6, 1e7) * 1e12, 4.2706, 1e-3);
        PhaseNoise flicker{true, -300.0, 80.0, 5e8};
        CHECK_NEAR(phase_noise_jitter_s(flicker, 5e8, 1e6, 1e7), std::sqrt(9.9e-5) / (2 * M_PI * 5e8), 1e-18);
        CHECK_NEAR(noise.l_dbc_hz(1e6), 20.0 - 120.0, 1e-6);
    }

    // The white period error has sigma = sqrt(L f^2 / f0^3): 20 dBc Hz^2 at 525 MHz is 0.8313 ps.
    {
        PhaseNoise noise{true, 20.0, -300.0};
        PeriodNoise source(noise, 1e12 / 525e6, 3);
        CHECK_NEAR(source.white_sigma_ps(1e12 / 525e6), 0.8313, 1e-3);
        double sum = 0, squares = 0;
        const int draws = 200000;
        for (int k = 0; k < draws; ++k) {
            double e = source.next_ps(1e12 / 525e6);
            sum += e;
            squares += e * e;
        }
        double sigma = std::sqrt(squares / draws - (sum / draws) * (sum / draws));
        CHECK_NEAR(sigma, 0.8313, 0.01);

        // a period half as long has 2^-0.5 of the error
        CHECK_NEAR(source.white_sigma_ps(0.5e12 / 525e6), 0.8313 / std::sqrt(2.0), 1e-3);
    }

    // edges of a free-running ring carry the jitter that its phase-noise curve integrates to
    {
        const double f0 = 262.5e6;
        PhaseNoise white{true, 10.0, -300.0, f0};
        double expected = phase_noise_jitter_s(white, f0, 100e3, 12.5e6) * 1e12;
        CHECK_NEAR(edge_jitter(ring_edges(white, f0, n, 11), 100e3, 12.5e6), expected, 0.1 * expected);

        PhaseNoise flicker{true, -300.0, 70.0, f0};
        expected = phase_noise_jitter_s(flicker, f0, 100e3, 12.5e6) * 1e12;
        CHECK_NEAR(edge_jitter(ring_edges(flicker, f0, n, 12), 100e3, 12.5e6), expected, 0.15 * expected);

        PhaseNoise quiet;
        CHECK(edge_jitter(ring_edges(quiet, f0, n, 13), 100e3, 12.5e6) < 1e-6);

        // A source set up at a period 1.7 times longer, as when the ring starts in a slow band,
        // still gives the noise of the period that it runs at.
        expected = phase_noise_jitter_s(white, f0, 100e3, 12.5e6) * 1e12;
        CHECK_NEAR(edge_jitter(ring_edges(white, f0, n, 14, 1.7e12 / f0), 100e3, 12.5e6), expected, 0.1 * expected);
        expected = phase_noise_jitter_s(flicker, f0, 100e3, 12.5e6) * 1e12;
        CHECK_NEAR(edge_jitter(ring_edges(flicker, f0, n, 15, 1.7e12 / f0), 100e3, 12.5e6), expected, 0.15 * expected);

        // An estimate made at twice the frequency is 6.02 dB higher there, and a ring at f0 runs
        // with the curve moved down by that.
        PhaseNoise high{true, 10.0 + 6.0206, 70.0 + 6.0206, 2 * f0};
        CHECK_NEAR(high.at(f0).white_dbc_hz2, 10.0, 1e-3);
        CHECK_NEAR(high.at(f0).flicker_dbc_hz3, 70.0, 1e-3);
        CHECK_NEAR(high.at(f0).estimate_hz, f0, 1e-3);
        PhaseNoise both{true, 10.0, 70.0, f0};
        expected = phase_noise_jitter_s(both, f0, 100e3, 12.5e6) * 1e12;
        CHECK_NEAR(phase_noise_jitter_s(high, f0, 100e3, 12.5e6) * 1e12, expected, 1e-3 * expected);
        CHECK_NEAR(edge_jitter(ring_edges(high, f0, n, 16), 100e3, 12.5e6), expected, 0.15 * expected);
    }

    // tone fit gives amplitude and phase, with an offset and a ramp beside it
    {
        std::vector<double> t, x;
        for (int k = 0; k < 3000; ++k) {
            t.push_back(k * 40e-9);
            x.push_back(5.0 + 2e6 * t.back() + 1.5 * std::cos(2 * M_PI * 1e6 * t.back() - 0.7));
        }
        Tone fitted = fit_tone(t, x, 1e6);
        CHECK_NEAR(fitted.amplitude, 1.5, 1e-6);
        CHECK_NEAR(fitted.phase_rad, -0.7, 1e-6);
    }

    // records too short or a band outside the sample rate fail
    CHECK_THROWS(band_rms(std::vector<double>(32, 0.0), fs, 10e3, 12.5e6));
    CHECK_THROWS(band_rms(std::vector<double>(4096, 0.0), fs, 10e3, 12.5e6));
    CHECK_THROWS(band_rms(std::vector<double>(n, 0.0), fs, 10e3, 200e6));
    CHECK_THROWS(fit_tone({0.0, 1.0}, {0.0, 1.0}, 1e6));

    return check::finish();
}
