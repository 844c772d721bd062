#include <cmath>

#include "check.hpp"
#include "signals.hpp"
#include "spur.hpp"

using namespace strobe;

namespace {

std::string scratch;

constexpr double fref = 25e6;
constexpr double fck = 262.5e6;
constexpr int periods = 16;

struct Tone {
    double amplitude_rad;
    double offset_hz;
};

// Rising edges of a clock whose phase is 2 pi fck t + sum a sin(2 pi f t), solved by fixed point.
std::vector<double> pm_edges(const std::vector<Tone>& tones, double start, double stop)
{
    std::vector<double> edges;
    for (int k = 0;; ++k) {
        double t = k / fck;
        for (int pass = 0; pass < 50; ++pass) {
            double phase = 0;
            for (const auto& tone : tones)
                phase += tone.amplitude_rad * std::sin(2 * M_PI * tone.offset_hz * t);
            t = (k - phase / (2 * M_PI)) / fck;
        }
        if (t >= stop)
            break;
        if (t >= start)
            edges.push_back(t);
    }
    return edges;
}

double dbc(double amplitude_rad) { return 20 * std::log10(amplitude_rad / 2); }

void test_reference_line()
{
    double window = periods / fref;
    auto edges = pm_edges({{0.02, fref}, {0.005, 6 * fref / periods}, {0.003, 11 * fref / periods}}, 0, window);
    auto spur = reference_spur(edges, fref, periods);
    CHECK_NEAR(spur.spur_dbc, dbc(0.02), 0.15);

    // The line fit leaks into the low lines, about 0.4 dB here
    CHECK_NEAR(spur.subspur_dbc, dbc(0.005), 0.6);
    CHECK_NEAR(spur.subspur_hz, 6 * fref / periods, 1);
    CHECK(spur.edges == static_cast<int>(edges.size()));

    // Sub-reference tones the other way round
    edges = pm_edges({{0.02, fref}, {0.003, 6 * fref / periods}, {0.005, 11 * fref / periods}}, 0, window);
    spur = reference_spur(edges, fref, periods);
    CHECK_NEAR(spur.subspur_dbc, dbc(0.005), 0.6);
    CHECK_NEAR(spur.subspur_hz, 11 * fref / periods, 1);

    // A tone of 0.04 rad reads 6 dB up
    edges = pm_edges({{0.04, fref}}, 0, window);
    CHECK_NEAR(reference_spur(edges, fref, periods).spur_dbc, dbc(0.04), 0.15);

    // No modulation
    edges = pm_edges({}, 0, window);
    spur = reference_spur(edges, fref, periods);
    CHECK(spur.spur_dbc < -200);
    CHECK(spur.subspur_dbc < -200);
}

void test_line_amplitude()
{
    // Uniform samples, tone on the grid
    std::vector<double> t, phi;
    for (int k = 0; k < 400; ++k) {
        t.push_back(k * 1e-9);
        phi.push_back(0.01 * std::cos(2 * M_PI * 5e6 * t.back() + 0.7));
    }
    CHECK_NEAR(phase_line(t, phi, 5e6), 0.01, 1e-12);
    CHECK_NEAR(phase_line(t, phi, 7.5e6), 0, 1e-12);
}

void test_through_file()
{
    // pm.txt, a 262.5 MHz clock with -40 dBc at 25 MHz, is written here for the command test
    double window = periods / fref;
    auto rising = pm_edges({{0.02, fref}}, 1e-9, window + 3e-9);
    std::vector<double> falling;
    for (std::size_t i = 0; i + 1 < rising.size(); ++i)
        falling.push_back((rising[i] + rising[i + 1]) / 2);
    auto trace = signals::clock(rising, falling, window + 4e-9);
    signals::write(scratch + "/pm.txt", signals::merge({"v(ck)"}, {trace}));
}

void test_bad_window()
{
    auto edges = pm_edges({}, 0, 2 / fref);
    CHECK_THROWS(reference_spur(edges, fref, 1));
    CHECK_THROWS(reference_spur(edges, 0, 2));
    CHECK_THROWS(reference_spur({1e-9, 2e-9}, fref, 2));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::printf("usage: test_spur SCRATCH_DIR\n");
        return 1;
    }
    scratch = argv[1];
    test_reference_line();
    test_line_amplitude();
    test_through_file();
    test_bad_window();
    return check::finish();
}
