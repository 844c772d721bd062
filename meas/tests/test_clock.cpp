#include "check.hpp"
#include "clock.hpp"
#include "signals.hpp"

using namespace strobe;

namespace {

constexpr double ps = 1e-12;
constexpr double ns = 1e-9;

std::vector<double> edges_of(const signals::Trace& trace, Edge edge, double level = 0.6, Window window = {})
{
    return crossings(trace.time, trace.value, level, edge, window);
}

void test_crossings()
{
    // 2 ns clock at 30% duty, rising at 1, 3, 5 ns
    auto clock = signals::square(2 * ns, 0.3, 1 * ns, 9 * ns);
    auto rising = edges_of(clock, Edge::rising);
    auto falling = edges_of(clock, Edge::falling);
    CHECK(rising.size() == 4);
    CHECK(falling.size() == 4);
    CHECK_NEAR(rising[0], 1 * ns, 1e-6 * ps);
    CHECK_NEAR(rising[3], 7 * ns, 1e-6 * ps);
    CHECK_NEAR(falling[0], 1.6 * ns, 1e-6 * ps);

    // A quarter-way level moves rising edges earlier and falling edges later
    auto low_rising = edges_of(clock, Edge::rising, 0.3);
    auto low_falling = edges_of(clock, Edge::falling, 0.3);
    CHECK_NEAR(low_rising[0], 1 * ns - signals::ramp / 4, 1e-6 * ps);
    CHECK_NEAR(low_falling[0], 1.6 * ns + signals::ramp / 4, 1e-6 * ps);

    auto windowed = edges_of(clock, Edge::rising, 0.6, {2.5 * ns, 7.5 * ns});
    CHECK(windowed.size() == 3);
    CHECK_NEAR(windowed.front(), 3 * ns, 1e-6 * ps);

    // Sampled sine, crossing between samples
    signals::Trace sine;
    double period = 2.5 * ns;
    for (int i = 0; i <= 4000; ++i) {
        double t = i * 2.5 * ps;
        sine.time.push_back(t);
        sine.value.push_back(0.6 + 0.6 * std::sin(2 * M_PI * t / period));
    }
    auto sine_rising = edges_of(sine, Edge::rising);
    auto sine_falling = edges_of(sine, Edge::falling);
    CHECK(sine_rising.size() == 3);  // t = 0 starts at the level, so it is not an edge
    CHECK_NEAR(sine_rising[0], period, 1e-3 * ps);
    CHECK_NEAR(sine_falling[0], period / 2, 1e-3 * ps);

    // A sample exactly at the level counts as high
    signals::Trace touch{{0, 1, 2, 3}, {0, 0.6, 0.0, 0.6}};
    auto touch_rising = edges_of(touch, Edge::rising);
    auto touch_falling = edges_of(touch, Edge::falling);
    CHECK(touch_rising.size() == 2);
    CHECK(touch_falling.size() == 1);
    CHECK_NEAR(touch_rising[1], 3, 1e-12);
    CHECK_NEAR(touch_falling[0], 1, 1e-12);

    // Window is half-open
    auto touch_window = edges_of(touch, Edge::rising, 0.6, {1, 3});
    CHECK(touch_window.size() == 1 && touch_window[0] == 1);
}

void test_period_and_duty()
{
    auto clock = signals::square(1.905 * ns, 0.44, 0.2 * ns, 40 * ns);
    auto rising = edges_of(clock, Edge::rising);
    auto falling = edges_of(clock, Edge::falling);
    auto period = mean_period(rising);
    CHECK_NEAR(period.period_s, 1.905 * ns, 1e-6 * ps);
    CHECK(period.cycles == static_cast<int>(rising.size()) - 1);
    CHECK_NEAR(duty_pct(rising, falling), 44.0, 1e-6);

    // Inverted clock reads the complement, so swapped edges fail
    auto inverted = signals::square(1.905 * ns, 0.56, 0.2 * ns + 0.44 * 1.905 * ns, 40 * ns);
    CHECK_NEAR(duty_pct(edges_of(inverted, Edge::rising), edges_of(inverted, Edge::falling)), 56.0, 1e-6);

    // Period varying cycle to cycle, mean is end to end
    auto jittered = signals::clock({1 * ns, 3.1 * ns, 4.9 * ns, 7.3 * ns}, {2 * ns, 4 * ns, 6 * ns}, 9 * ns);
    CHECK_NEAR(mean_period(edges_of(jittered, Edge::rising)).period_s, 6.3 * ns / 3, 1e-6 * ps);

    CHECK_THROWS(mean_period({1 * ns}));
    CHECK_THROWS(duty_pct({1 * ns}, {1.5 * ns}));
    CHECK_THROWS(duty_pct({1 * ns, 2 * ns}, {}));
    CHECK_THROWS(duty_pct({1 * ns, 2 * ns}, {1.2 * ns, 1.4 * ns}));
}

void test_steps()
{
    // 2 ns, then 2.5 ns, then 1.6 ns, each step with one odd cycle at its start
    std::vector<double> rising;
    for (double t = 0.5 * ns; t < 20 * ns; t += 2 * ns)
        rising.push_back(t);
    rising.push_back(20.5 * ns);
    for (double t = 22.7 * ns; t < 40 * ns; t += 2.5 * ns)
        rising.push_back(t);
    rising.push_back(40.3 * ns);
    for (double t = 41.9 * ns; t < 60 * ns; t += 1.6 * ns)
        rising.push_back(t);
    std::vector<double> falling;
    for (std::size_t i = 0; i + 1 < rising.size(); ++i)
        falling.push_back((rising[i] + rising[i + 1]) / 2);
    auto clock = signals::clock(rising, falling, 62 * ns);
    auto edges = edges_of(clock, Edge::rising);

    auto steps = step_periods(edges, 0, 20 * ns, 3, 1);
    CHECK(steps.size() == 3);
    CHECK_NEAR(steps[0].period_s, 2 * ns, 1e-6 * ps);
    CHECK(steps[0].cycles == 8);
    CHECK_NEAR(steps[1].period_s, 2.5 * ns, 1e-6 * ps);
    CHECK(steps[1].cycles == 6);
    CHECK_NEAR(steps[2].period_s, 1.6 * ns, 1e-6 * ps);
    CHECK(steps[2].cycles == 11);

    // Without the skip the odd cycle is averaged in
    auto unskipped = step_periods(edges, 0, 20 * ns, 3, 0);
    CHECK(unskipped[1].cycles == 7);
    CHECK_NEAR(unskipped[1].period_s, (37.7 - 20.5) * ns / 7, 1e-6 * ps);
    CHECK_NEAR(step_periods(edges, 20 * ns, 20 * ns, 1, 2)[0].period_s, 2.5 * ns, 1e-6 * ps);

    CHECK_THROWS(step_periods(edges, 0, 20 * ns, 4, 1));  // last window past the data
    CHECK_THROWS(step_periods(edges, 0, 3 * ns, 1, 1));   // one edge left after the skip
    CHECK_THROWS(step_periods(edges, 0, 0, 1, 1));
}

void test_phase()
{
    // B is A delayed by a quarter period
    auto a = signals::square(4 * ns, 0.5, 1 * ns, 41 * ns);
    auto b = signals::square(4 * ns, 0.5, 2 * ns, 41 * ns);
    auto forward = phase(edges_of(a, Edge::rising, 0.6, {0, 30 * ns}), edges_of(b, Edge::rising));
    CHECK_NEAR(forward.delay_s, 1 * ns, 1e-6 * ps);
    CHECK_NEAR(forward.phase_deg, 90.0, 1e-6);

    // Reversed, the next edge of A is three quarters on
    auto backward = phase(edges_of(b, Edge::rising, 0.6, {0, 30 * ns}), edges_of(a, Edge::rising));
    CHECK_NEAR(backward.delay_s, 3 * ns, 1e-6 * ps);
    CHECK_NEAR(backward.phase_deg, 270.0, 1e-6);

    // DQS90 from the falling clkp edge of a clock at 46% duty
    auto ck = signals::square(3.81 * ns, 0.5, 0.3 * ns, 60 * ns);
    auto dqs = signals::square(3.81 * ns, 0.5, 0.3 * ns + 0.46 * 1.905 * ns, 60 * ns);
    auto quad = phase(edges_of(ck, Edge::rising), edges_of(dqs, Edge::rising));
    CHECK_NEAR(quad.phase_deg, 360 * 0.46 * 1.905 / 3.81, 1e-6);

    // Mean over edges with unequal delays
    auto steady = signals::clock({1 * ns, 5 * ns, 9 * ns}, {3 * ns, 7 * ns}, 12 * ns);
    auto wobble = signals::clock({1.5 * ns, 5.9 * ns, 10 * ns}, {3 * ns, 7 * ns}, 12 * ns);
    auto mean = phase(edges_of(steady, Edge::rising), edges_of(wobble, Edge::rising));
    CHECK_NEAR(mean.delay_s, (0.5 + 0.9 + 1.0) * ns / 3, 1e-6 * ps);
    CHECK_NEAR(mean.phase_deg, 360 * 0.8 / 4, 1e-6);

    CHECK_THROWS(phase({1 * ns}, {2 * ns}));
    CHECK_THROWS(phase({1 * ns, 2 * ns}, {0.5 * ns}));
}

void test_phase_rate()
{
    // A DQS90 at twice the CK rate, a quarter of the CK period late, would read exactly 90 degrees
    auto ck = signals::square(4 * ns, 0.5, 1 * ns, 41 * ns);
    auto ck_edges = edges_of(ck, Edge::rising, 0.6, {0, 30 * ns});
    auto fast = signals::square(2 * ns, 0.5, 2 * ns, 41 * ns);
    CHECK_THROWS(phase(ck_edges, edges_of(fast, Edge::rising)));

    // At half the rate every other period of A holds no edge of B
    auto slow = signals::square(8 * ns, 0.5, 2 * ns, 41 * ns);
    CHECK_THROWS(phase(ck_edges, edges_of(slow, Edge::rising)));

    // The same two clocks the other way round: A slower than B, then A faster than B
    CHECK_THROWS(phase(edges_of(fast, Edge::rising, 0.6, {0, 30 * ns}), edges_of(ck, Edge::rising)));
    CHECK_THROWS(phase(edges_of(slow, Edge::rising, 0.6, {0, 30 * ns}), edges_of(ck, Edge::rising)));

    // One missing edge of B, then one extra edge of B
    std::vector<double> a{1 * ns, 5 * ns, 9 * ns, 13 * ns};
    CHECK_THROWS(phase(a, {2 * ns, 10 * ns, 14 * ns}));
    CHECK_THROWS(phase(a, {2 * ns, 6 * ns, 7 * ns, 10 * ns, 14 * ns}));

    // One edge of B in every period, including one on an edge of A, is measured
    auto right = phase(a, {2 * ns, 5 * ns, 10 * ns, 14 * ns});
    CHECK(right.edges == 4);
    CHECK_NEAR(right.delay_s, (1 + 0 + 1 + 1) * ns / 4, 1e-6 * ps);

    // Edges of B past the window still serve the last edge of A
    auto tail = phase({1 * ns, 5 * ns}, {2 * ns, 6 * ns, 10 * ns, 14 * ns});
    CHECK(tail.edges == 2);
    CHECK_NEAR(tail.delay_s, 1 * ns, 1e-6 * ps);
}

void test_count()
{
    // 40 ns reference, 14 then 15 clock edges, and the other way round
    std::vector<double> ref{0.1 * ns, 40.1 * ns, 80.1 * ns};
    std::vector<double> fourteen_first, fifteen_first;
    for (int i = 0; i < 14; ++i)
        fourteen_first.push_back(0.1 * ns + i * 40 * ns / 14);
    for (int i = 0; i < 15; ++i)
        fourteen_first.push_back(40.1 * ns + i * 40 * ns / 15);
    for (int i = 0; i < 15; ++i)
        fifteen_first.push_back(0.1 * ns + i * 40 * ns / 15);
    for (int i = 0; i < 14; ++i)
        fifteen_first.push_back(40.1 * ns + i * 40 * ns / 14);

    for (const auto& clk : {fourteen_first, fifteen_first}) {
        auto count = count_edges(ref, clk);
        CHECK(count.count_min == 14);
        CHECK(count.count_max == 15);
        CHECK(count.periods == 2);
    }

    // Clock edge on a reference edge belongs to the period it opens
    auto count = count_edges({0, 10}, {0, 5, 10});
    CHECK(count.count_min == 2 && count.count_max == 2);

    CHECK_THROWS(count_edges({1 * ns}, {1 * ns}));
}

}  // namespace

int main()
{
    test_crossings();
    test_period_and_duty();
    test_steps();
    test_phase();
    test_phase_rate();
    test_count();
    return check::finish();
}
