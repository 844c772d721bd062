#include <algorithm>
#include <cmath>
#include <fstream>

#include "check.hpp"
#include "phase_noise.hpp"

using namespace strobe;

namespace {

std::string scratch;

constexpr double sideband = 8 * M_PI * M_PI;

void test_closed_form()
{
    // 20 dBc Hz^2 is -100 dBc/Hz at 1 MHz
    PhaseNoise white{100, 0};
    CHECK_NEAR(white.level_dbc_hz(1e6), -100, 1e-9);
    CHECK_NEAR(white.phase_variance_rad2(1e4, 12.5e6), 2 * 100 * (1e-4 - 1 / 12.5e6), 1e-15);

    // 1/f^3 alone: integral of 2 B / f^3 is B (1/f1^2 - 1/f2^2)
    PhaseNoise flicker{0, 1e6};
    CHECK_NEAR(flicker.level_dbc_hz(1e4), 10 * std::log10(1e6 / 1e12), 1e-9);
    CHECK_NEAR(flicker.phase_variance_rad2(1e4, 12.5e6), 1e6 * (1e-8 - 1 / (12.5e6 * 12.5e6)), 1e-15);

    // rms jitter of 0.02 rad at 525 MHz
    CHECK_NEAR(rms_jitter_s(0.0004, 525e6), 0.02 / (2 * M_PI * 525e6), 1e-20);
    CHECK_THROWS(white.phase_variance_rad2(1e6, 1e4));
    CHECK_THROWS(rms_jitter_s(-1, 525e6));
}

void test_tabulated_curve()
{
    // A 1/f^2 curve given a point a decade integrates to the closed form
    std::vector<std::pair<double, double>> curve;
    for (double f = 1e3; f <= 1e8; f *= 10)
        curve.push_back({f, 10 * std::log10(100 / (f * f))});
    double expected = 2 * 100 * (1 / 1e4 - 1 / 12.5e6);
    CHECK_NEAR(phase_variance_rad2(curve, 1e4, 12.5e6), expected, 1e-9 * expected);

    // 1/f takes the logarithm branch
    curve.clear();
    for (double f = 1e3; f <= 1e8; f *= 10)
        curve.push_back({f, 10 * std::log10(1e-6 / f)});
    expected = 2 * 1e-6 * std::log(1e7 / 1e4);
    CHECK_NEAR(phase_variance_rad2(curve, 1e4, 1e7), expected, 1e-9 * expected);

    // Garbled curves and bands
    CHECK_THROWS(phase_variance_rad2({{1e4, -80}, {1e4, -90}}, 1e4, 1e4));
    CHECK_THROWS(phase_variance_rad2({{1e4, -80}, {1e6, NAN}}, 1e4, 1e5));
    CHECK_THROWS(phase_variance_rad2({{1e4, -80}, {1e6, -120}}, 1e3, 1e5));
}

// One node, ISF g0 sin + g_dc on 16 equal phases
std::vector<IsfPoint> sinusoid(double g0, double gdc)
{
    std::vector<IsfPoint> points;
    for (int n = 0; n < 16; ++n)
        points.push_back({"n1", n / 16.0, 1 / 16.0, g0 * std::sin(2 * M_PI * n / 16.0) + gdc, 2});
    return points;
}

// An nmos that carries noise in the first half of the cycle, a pmos in the second
std::vector<NoiseSample> halves(double white, double flicker)
{
    std::vector<NoiseSample> samples;
    for (int n = 0; n < 16; ++n) {
        bool first = n < 8;
        samples.push_back({"n1", n / 16.0, "xn1", "nmos", white, first ? flicker : 0});
        samples.push_back({"n1", n / 16.0, "xp1", "pmos", white, first ? 0 : flicker});
    }
    return samples;
}

void test_estimate()
{
    double g0 = 4e12;
    double gdc = 5e11;
    double white = 2e-23;
    double flicker = 3e-16;
    auto estimate = estimate_phase_noise(sinusoid(g0, gdc), halves(white, flicker));

    // White: <g^2> = g0^2/2 + gdc^2 on the equal grid, two devices
    CHECK_NEAR(estimate.total.white_hz2, (g0 * g0 / 2 + gdc * gdc) * 2 * white / sideband, 1e-9 * estimate.total.white_hz2);
    CHECK_NEAR(estimate.by_type["nmos"].white_hz2, estimate.total.white_hz2 / 2, 1e-9 * estimate.total.white_hz2);

    // Flicker: each half averages g0 S +- gdc/2, S = sum of sin over half the grid / 16, and the two devices add in power
    double half_sum = 0;
    for (int n = 0; n < 8; ++n)
        half_sum += std::sin(2 * M_PI * n / 16.0) / 16;
    double first = flicker * std::pow(g0 * half_sum + gdc / 2, 2) / sideband;
    double second = flicker * std::pow(-g0 * half_sum + gdc / 2, 2) / sideband;
    CHECK_NEAR(estimate.by_type["nmos"].flicker_hz3, first, 1e-9 * first);
    CHECK_NEAR(estimate.by_type["pmos"].flicker_hz3, second, 1e-9 * second);
    CHECK_NEAR(estimate.total.flicker_hz3, first + second, 1e-9 * first);

    // With the ISF's sign flipped the nmos and pmos parts trade places
    auto flipped = estimate_phase_noise(sinusoid(-g0, gdc), halves(white, flicker));
    CHECK_NEAR(flipped.by_type["nmos"].flicker_hz3, second, 1e-9 * first);
    CHECK_NEAR(flipped.by_type["pmos"].flicker_hz3, first, 1e-9 * first);

    // A device noisy over the whole cycle sees only the ISF's mean
    std::vector<NoiseSample> steady;
    for (int n = 0; n < 16; ++n)
        steady.push_back({"n1", n / 16.0, "xn1", "nmos", 0, flicker});
    auto mean_only = estimate_phase_noise(sinusoid(g0, gdc), steady);
    CHECK_NEAR(mean_only.total.flicker_hz3, flicker * gdc * gdc / sideband, 1e-6 * flicker * gdc * gdc / sideband);
}

void test_bad_inputs()
{
    auto isf = sinusoid(4e12, 0);
    auto noise = halves(1e-23, 1e-16);

    auto stray = noise;
    stray[3].phase = 0.51;
    CHECK_THROWS(estimate_phase_noise(isf, stray));

    auto missing = noise;
    missing.erase(std::remove_if(missing.begin(), missing.end(), [](const NoiseSample& s) { return s.phase == 0.25; }),
                  missing.end());
    CHECK_THROWS(estimate_phase_noise(isf, missing));

    auto negative = noise;
    negative[0].white_a2_hz = -1e-24;
    CHECK_THROWS(estimate_phase_noise(isf, negative));
    CHECK_THROWS(estimate_phase_noise({}, noise));

    std::string path = scratch + "/noise_garbled.csv";
    std::ofstream(path) << "node,phase,device,type,white_a2_hz,flicker_a2\nn1,0.1,xn1,nmos,1e-23,nan\n";
    CHECK_THROWS(read_noise(path));
    std::ofstream(path) << "node,phase,device,white_a2_hz,flicker_a2\nn1,0.1,xn1,1e-23,1e-16\n";
    CHECK_THROWS(read_noise(path));
}

}  // namespace

int main(int argc, char** argv)
{
    scratch = argc > 1 ? argv[1] : ".";
    test_closed_form();
    test_tabulated_curve();
    test_estimate();
    test_bad_inputs();
    return check::finish();
}
