#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>

#include "check.hpp"
#include "isf.hpp"

using namespace strobe;

namespace {

std::string scratch;

constexpr double period = 1.9e-9;
constexpr double charge = 8e-15;
constexpr double reference_end = 6 * period;

// Known ISF of node k: a sinusoid placed at the node's own phase, on an offset
struct Node {
    std::string name;
    double offset;    // rising crossing, in cycles
    double duty;
    double amplitude; // rad/C
    double dc;
};

const std::vector<Node> nodes = {
    {"a", 0.00, 0.46, 4e12, 3e11},
    {"b", 0.37, 0.52, 2.5e12, -5e11},
    {"c", 0.71, 0.50, 1e12, 0},
};

double isf(const Node& node, double phase) { return node.amplitude * std::sin(2 * M_PI * (phase - node.offset)) + node.dc; }

// Time-step pattern that a kick's breakpoints leave, the same for either charge
double artifact(double phase) { return 0.3e-12 * std::cos(6 * M_PI * phase); }

struct Ring {
    std::vector<std::vector<double>> series;
    std::vector<Kick> kicks;
};

// Each node at three phases with +q and -q, one period and the phase step apart. Every edge more than
// a tenth of a period after a kick carries its shift.
Ring kicked_ring(double weight = 0.1)
{
    Ring ring;
    int slot = 8;
    double last = 0;
    for (const auto& node : nodes)
        for (double offset : {-0.05, 0.0, 0.05})
            for (double sign : {1.0, -1.0}) {
                double phase = node.offset + 0.25 + offset;
                phase -= std::floor(phase);
                while ((slot + phase) * period - last < period)
                    ++slot;
                last = (slot + phase) * period;
                ring.kicks.push_back({node.name, last, sign * charge, weight});
            }
    double stop = last + 3 * period;

    std::vector<double> shifts;
    for (const auto& kick : ring.kicks) {
        double phase = kick.time_s / period - std::floor(kick.time_s / period);
        const Node& node = *std::find_if(nodes.begin(), nodes.end(), [&](const Node& n) { return n.name == kick.node; });
        shifts.push_back(-isf(node, phase) * kick.charge_c * period / (2 * M_PI) + artifact(phase));
    }
    auto shifted = [&](double t) {
        double total = 0;
        for (std::size_t k = 0; k < ring.kicks.size(); ++k)
            if (t > ring.kicks[k].time_s + 0.1 * period)
                total += shifts[k];
        return t + total;
    };
    for (const auto& node : nodes) {
        std::vector<double> rising;
        std::vector<double> falling;
        for (int n = 0; (n + node.offset) * period < stop; ++n) {
            rising.push_back(shifted((n + node.offset) * period));
            falling.push_back(shifted((n + node.offset + node.duty) * period));
        }
        ring.series.push_back(rising);
        ring.series.push_back(falling);
    }
    return ring;
}

void test_known_sinusoid()
{
    auto ring = kicked_ring();
    auto result = extract_isf(ring.series, ring.kicks, {0, reference_end});
    CHECK_NEAR(result.period_s, period, 1e-18);
    CHECK(result.points.size() == 9);
    for (const auto& point : result.points) {
        const Node& node = *std::find_if(nodes.begin(), nodes.end(), [&](const Node& n) { return n.name == point.node; });
        CHECK(point.kicks == 2);
        CHECK_NEAR(point.weight, 0.1, 1e-15);
        CHECK_NEAR(point.sensitivity, isf(node, point.phase), 1e-6 * node.amplitude);
    }

    // Positive charge at the rising edge of a advances it, so the ISF there is positive
    auto rising_a = std::find_if(result.points.begin(), result.points.end(),
                                 [](const IsfPoint& p) { return p.node == "a" && std::abs(p.phase - 0.25) < 1e-6; });
    CHECK(rising_a != result.points.end());
    if (rising_a != result.points.end())
        CHECK_NEAR(rising_a->sensitivity, 4.3e12, 1e6);
}

// All three nodes at three shared phases: one slot kicks every node with +q, then one slot for each
// node with its own charge negative
Ring shared_ring()
{
    Ring ring;
    int slot = 8;
    for (double phase : {0.2, 0.5, 0.8})
        for (std::size_t minus = 0; minus <= nodes.size(); ++minus) {
            for (std::size_t n = 0; n < nodes.size(); ++n) {
                double sign = n + 1 == minus ? -1.0 : 1.0;
                ring.kicks.push_back({nodes[n].name, (slot + phase) * period, sign * charge * (1 + 0.5 * n), 0.05});
            }
            ++slot;
        }
    double stop = (slot + 3) * period;

    std::vector<double> shifts(ring.kicks.size(), 0.0);
    for (std::size_t k = 0; k < ring.kicks.size(); ++k) {
        double phase = ring.kicks[k].time_s / period - std::floor(ring.kicks[k].time_s / period);
        const Node& node = *std::find_if(nodes.begin(), nodes.end(), [&](const Node& n) { return n.name == ring.kicks[k].node; });
        shifts[k] = -isf(node, phase) * ring.kicks[k].charge_c * period / (2 * M_PI);
        if (ring.kicks[k].node == "a")
            shifts[k] += artifact(phase);
    }
    auto shifted = [&](double t) {
        double total = 0;
        for (std::size_t k = 0; k < ring.kicks.size(); ++k)
            if (t > ring.kicks[k].time_s + 0.1 * period)
                total += shifts[k];
        return t + total;
    };
    for (const auto& node : nodes) {
        std::vector<double> rising;
        std::vector<double> falling;
        for (int n = 0; (n + node.offset) * period < stop; ++n) {
            rising.push_back(shifted((n + node.offset) * period));
            falling.push_back(shifted((n + node.offset + node.duty) * period));
        }
        ring.series.push_back(rising);
        ring.series.push_back(falling);
    }
    return ring;
}

void test_shared_slots()
{
    auto ring = shared_ring();
    auto result = extract_isf(ring.series, ring.kicks, {0, reference_end});
    CHECK(result.points.size() == 9);
    for (const auto& point : result.points) {
        const Node& node = *std::find_if(nodes.begin(), nodes.end(), [&](const Node& n) { return n.name == point.node; });
        CHECK(point.kicks == 4);
        CHECK_NEAR(point.sensitivity, isf(node, point.phase), 1e-6 * node.amplitude);
    }

    // Nodes b and c always kicked alike cannot be told apart
    auto tied = ring;
    for (std::size_t k = 0; k < tied.kicks.size(); ++k)
        if (tied.kicks[k].node == "c")
            tied.kicks[k].charge_c = tied.kicks[k - 1].charge_c;
    CHECK_THROWS(extract_isf(tied.series, tied.kicks, {0, reference_end}));
}

void test_cubic_crossings()
{
    // A 1 GHz sine at 20 samples a cycle crosses mid-level at k/2 ns
    Waveform wave;
    wave.path = "sine";
    wave.names = {"time", "v(x)"};
    wave.columns.assign(2, {});
    for (int i = 0; i <= 200; ++i) {
        double t = i * 0.05e-9 + 0.013e-9;
        wave.columns[0].push_back(t);
        wave.columns[1].push_back(0.6 + 0.6 * std::sin(2 * M_PI * 1e9 * t));
    }
    auto series = ring_series(wave, 0.6);
    CHECK(series.size() == 2);
    CHECK(series[0].size() == 10);
    CHECK(series[1].size() == 10);
    double worst = 0;
    for (std::size_t k = 0; k < series[0].size(); ++k)
        worst = std::max(worst, std::abs(series[0][k] - (k + 1) * 1e-9));
    for (std::size_t k = 0; k < series[1].size(); ++k)
        worst = std::max(worst, std::abs(series[1][k] - (k + 0.5) * 1e-9));
    CHECK(worst < 0.05e-12);

    // A wiggle at the level on one rising edge still gives one crossing, its last
    Waveform wiggle;
    wiggle.path = "wiggle";
    wiggle.names = {"time", "v(x)"};
    wiggle.columns = {{0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12, 7e-12, 8e-12},
                      {0.0, 0.3, 0.59, 0.61, 0.595, 0.605, 0.9, 1.2, 1.2}};
    series = ring_series(wiggle, 0.6);
    CHECK(series[0].size() == 1);
    CHECK(series[1].empty());
    if (series[0].size() == 1)
        CHECK(series[0][0] > 4e-12 && series[0][0] < 5e-12);
}

void test_bad_inputs()
{
    auto ring = kicked_ring();
    Window reference{0, reference_end};

    // One charge only at a phase, so the breakpoint pattern cannot be taken out
    auto single = ring;
    single.kicks.erase(single.kicks.begin() + 1);
    single.kicks.erase(single.kicks.begin() + 2);
    CHECK_THROWS(extract_isf(single.series, single.kicks, reference));

    // Kicks closer than a period
    auto crowded = ring;
    crowded.kicks[1].time_s = crowded.kicks[0].time_s + 0.5 * period;
    CHECK_THROWS(extract_isf(crowded.series, crowded.kicks, reference));

    // Kick inside the reference window
    CHECK_THROWS(extract_isf(ring.series, ring.kicks, {0, ring.kicks.front().time_s + period}));

    // A node that stops after the reference window
    auto dead = ring;
    for (auto& s : dead.series)
        s.erase(std::remove_if(s.begin(), s.end(), [](double t) { return t > reference_end + period; }), s.end());
    CHECK_THROWS(extract_isf(dead.series, dead.kicks, reference));

    // A weight that is not positive
    auto unweighted = kicked_ring(0);
    CHECK_THROWS(extract_isf(unweighted.series, unweighted.kicks, reference));

    // Garbled kick list
    std::string path = scratch + "/kicks_garbled.csv";
    std::ofstream(path) << "node,time_s,charge_c,weight\nxdco.n1,1.2e-8,8e-15,0.03\nxdco.n1,1.4e-8,abc,0.03\n";
    CHECK_THROWS(read_kicks(path));
    std::ofstream(path) << "node,time_s,charge\nxdco.n1,1.2e-8,8e-15\n";
    CHECK_THROWS(read_kicks(path));
    CHECK_THROWS(read_kicks(scratch + "/no_such_file.csv"));
}

void test_file_round_trip()
{
    auto ring = kicked_ring();
    auto result = extract_isf(ring.series, ring.kicks, {0, reference_end});
    std::string path = scratch + "/isf.csv";
    write_isf(path, result);
    auto points = read_isf(path);
    CHECK(points.size() == result.points.size());
    for (std::size_t i = 0; i < points.size() && i < result.points.size(); ++i) {
        CHECK(points[i].node == result.points[i].node);
        CHECK_NEAR(points[i].sensitivity, result.points[i].sensitivity, 1e-8 * std::abs(result.points[i].sensitivity));
    }

    // A phase a hair below one comes back as zero
    write_isf(path, Isf{period, {{"a", 1 - 1e-12, 0.1, 1e12, 2}}});
    points = read_isf(path);
    CHECK(points.size() == 1 && points[0].phase == 0);
}

}  // namespace

int main(int argc, char** argv)
{
    scratch = argc > 1 ? argv[1] : ".";
    test_known_sinusoid();
    test_shared_slots();
    test_cubic_crossings();
    test_bad_inputs();
    test_file_round_trip();
    return check::finish();
}
