#include <algorithm>
#include <cmath>
#include <fstream>

#include "check.hpp"
#include "dco_table.hpp"
#include "waveform.hpp"

using namespace strobe;

namespace {

std::string scratch;
std::string cases;

struct Table {
    double fast[16];
    double slow[16];
    std::vector<double> fine_low, fine_high;    // bands 3 and 12, fine 0..63 at ffine 32
    std::vector<double> ffine_low, ffine_high;  // bands 3 and 12, ffine 0..64 at fine 31
    std::vector<double> duty_low, duty_high;    // fine tier duty, bands 3 and 12
};

// Coarse step 100 ps, band 15 fastest, every band overlapping the next by 50 ps
Table baseline()
{
    Table table;
    for (int b = 0; b < 16; ++b) {
        table.fast[b] = 3000 - 100 * b;
        table.slow[b] = table.fast[b] + 150;
    }
    for (int k = 0; k < 64; ++k) {
        table.fine_low.push_back(2700 + 2.5 * k);
        table.fine_high.push_back(1800 + 2.0 * k);
        table.duty_low.push_back(50.0);
        table.duty_high.push_back(50.0);
    }
    for (int k = 0; k <= 64; ++k) {
        table.ffine_low.push_back(2750 - 0.5 * k);
        table.ffine_high.push_back(1850 - 0.35 * k);
    }
    return table;
}

std::vector<DcoPoint> points_of(const Table& table)
{
    std::vector<DcoPoint> points;
    for (int b = 0; b < 16; ++b) {
        points.push_back({"band", b, 0, 64, table.fast[b], 50.0});
        points.push_back({"band", b, 63, 0, table.slow[b], 50.0});
    }
    for (int k = 0; k < 64; ++k) {
        points.push_back({"fine", 3, k, 32, table.fine_low[k], table.duty_low[k]});
        points.push_back({"fine", 12, k, 32, table.fine_high[k], table.duty_high[k]});
    }
    for (int k = 0; k <= 64; ++k) {
        points.push_back({"ffine", 3, 31, k, table.ffine_low[k], 55.0 - 0.1 * k});
        points.push_back({"ffine", 12, 31, k, table.ffine_high[k], 45.0 + 0.1 * k});
    }
    return points;
}

void write_csv(const std::string& path, const std::vector<DcoPoint>& points)
{
    std::ofstream out(path);
    out << "# dco table written by test_dco\n";
    out << "tier,band,fine,ffine,period_ps,duty_pct\n";
    out.precision(10);
    for (const auto& p : points)
        out << p.tier << "," << p.band << "," << p.fine << "," << p.ffine << "," << p.period_ps << ","
            << p.duty_pct << "\n";
}

void test_baseline()
{
    auto fig = dco_figures(points_of(baseline()));
    CHECK(fig.whole_band_tier);
    CHECK_NEAR(fig.fmin_mhz, 1e6 / 3150, 1e-9);
    CHECK_NEAR(fig.fmax_mhz, 1e6 / 1500, 1e-9);
    CHECK_NEAR(fig.overlap_min_mhz, 1e6 / 3000 - 1e6 / 3050, 1e-9);
    CHECK_NEAR(fig.coarse_step_ps, 100, 1e-9);
    CHECK(fig.fine_reversals == 0);
    CHECK_NEAR(fig.fine_step_ps, 2.5, 1e-9);
    CHECK_NEAR(fig.fine_span_steps, 126.0 / 100, 1e-9);
    CHECK(fig.finefine_reversals == 0);
    CHECK_NEAR(fig.finefine_span_steps, 22.4 / 2.5, 1e-9);
    CHECK(fig.fast_band == 12);
    CHECK_NEAR(fig.finefine_step_ps, 0.35, 1e-9);
    CHECK_NEAR(fig.duty_pct, 45 + 3.2, 1e-9);
    CHECK_NEAR(fig.duty_min_pct, 50, 1e-9);
    CHECK_NEAR(fig.duty_max_pct, 50, 1e-9);
    CHECK_NEAR(fig.duty_code_step_pct, 0, 1e-9);
    CHECK_NEAR(fig.fine_step_ratio, 1, 1e-9);
    CHECK_NEAR(fig.finefine_step_spread, 1, 1e-9);

    // Through the file
    write_csv(scratch + "/dco_table.csv", points_of(baseline()));
    auto read = dco_figures(read_dco_table(scratch + "/dco_table.csv"));
    CHECK_NEAR(read.overlap_min_mhz, fig.overlap_min_mhz, 1e-9);
    CHECK_NEAR(read.finefine_step_ps, 0.35, 1e-9);
}

void test_worst_picks()
{
    // Coarse: worst step and overlap at band 0 from the fast end
    auto bottom = baseline();
    bottom.fast[0] = 3070;
    auto fig = dco_figures(points_of(bottom));
    CHECK_NEAR(fig.coarse_step_ps, 170, 1e-9);
    CHECK_NEAR(fig.overlap_min_mhz, 1e6 / 3070 - 1e6 / 3050, 1e-9);

    // and at band 14 from the slow end
    auto top = baseline();
    top.slow[15] = 1595;
    fig = dco_figures(points_of(top));
    CHECK_NEAR(fig.coarse_step_ps, 155, 1e-9);
    CHECK_NEAR(fig.overlap_min_mhz, 1e6 / 1600 - 1e6 / 1595, 1e-9);
    CHECK(fig.overlap_min_mhz < 0);

    // Fine: one reversal a band, the largest step in the lower band
    auto fine = baseline();
    fine.fine_high[10] -= 3;
    fine.fine_low[40] -= 4;
    fig = dco_figures(points_of(fine));
    CHECK(fig.fine_reversals == 2);
    CHECK_NEAR(fig.fine_step_ps, 6.5, 1e-9);

    // and in the upper band, with the narrower span there too
    fine = baseline();
    fine.fine_high[10] -= 5;
    fine.fine_low[40] -= 1;
    fig = dco_figures(points_of(fine));
    CHECK(fig.fine_reversals == 1);
    CHECK_NEAR(fig.fine_step_ps, 7, 1e-9);
    CHECK_NEAR(fig.fine_span_steps, 1.26, 1e-9);

    // Narrower fine span in the lower band
    fine = baseline();
    for (int k = 0; k < 64; ++k)
        fine.fine_low[k] = 2700 + 1.5 * k;
    fig = dco_figures(points_of(fine));
    CHECK_NEAR(fig.fine_span_steps, 0.945, 1e-9);

    // Fine-fine: a bump in each band, only the faster band sets the step
    auto ffine = baseline();
    ffine.ffine_high[20] += 0.2;
    ffine.ffine_low[50] += 0.8;
    fig = dco_figures(points_of(ffine));
    CHECK(fig.finefine_reversals == 1);
    CHECK_NEAR(fig.finefine_step_ps, 0.55, 1e-9);

    // With band 3 made the faster one, its bump and its duty count
    for (int k = 0; k <= 64; ++k)
        ffine.ffine_low[k] -= 1000;
    fig = dco_figures(points_of(ffine));
    CHECK(fig.fast_band == 3);
    CHECK_NEAR(fig.finefine_step_ps, 1.3, 1e-9);
    CHECK_NEAR(fig.duty_pct, 55 - 3.2, 1e-9);

    // Narrower fine-fine span in the lower band
    ffine = baseline();
    for (int k = 0; k <= 64; ++k)
        ffine.ffine_low[k] = 2750 - 0.2 * k;
    fig = dco_figures(points_of(ffine));
    CHECK_NEAR(fig.finefine_span_steps, 12.8 / 2.5, 1e-9);
}

// Adds delta to every period above code k, which changes step k alone
void shift_above(std::vector<double>& period, int k, double delta)
{
    for (std::size_t i = k + 1; i < period.size(); ++i)
        period[i] += delta;
}

void test_fine_shape()
{
    // One wide step in band 12 and one narrow step in band 3, the narrow one sets the ratio
    auto table = baseline();
    shift_above(table.fine_high, 10, 1.0);
    shift_above(table.fine_low, 40, -1.0);
    auto fig = dco_figures(points_of(table));
    CHECK_NEAR(fig.fine_step_ratio, 2.5 / 1.5, 1e-9);

    // and the other way round, band 12 worse
    table = baseline();
    shift_above(table.fine_high, 10, 2.0);
    shift_above(table.fine_low, 40, 0.5);
    fig = dco_figures(points_of(table));
    CHECK_NEAR(fig.fine_step_ratio, 4.0 / 2.0, 1e-9);

    // A flat step counts as a thousandth of the largest
    table = baseline();
    shift_above(table.fine_low, 5, -2.5);
    fig = dco_figures(points_of(table));
    CHECK_NEAR(fig.fine_step_ratio, 1000, 1e-6);
    CHECK(fig.fine_reversals == 0);

    // Duty over the fine tier: a rising band, a falling band and one jump
    table = baseline();
    for (int k = 0; k < 64; ++k) {
        table.duty_low[k] = 50 + 0.01 * k + (k > 20 ? 0.1 : 0.0);
        table.duty_high[k] = 48 - 0.02 * k;
    }
    fig = dco_figures(points_of(table));
    CHECK_NEAR(fig.duty_min_pct, 48 - 0.02 * 63, 1e-9);
    CHECK_NEAR(fig.duty_max_pct, 50 + 0.63 + 0.1, 1e-9);
    CHECK_NEAR(fig.duty_code_step_pct, 0.11, 1e-9);

    // the jump falling in the other band
    for (int k = 0; k < 64; ++k) {
        table.duty_low[k] = 52 - 0.01 * k;
        table.duty_high[k] = 47 + 0.02 * k - (k > 40 ? 0.3 : 0.0);
    }
    fig = dco_figures(points_of(table));
    CHECK_NEAR(fig.duty_min_pct, 47, 1e-9);
    CHECK_NEAR(fig.duty_max_pct, 52, 1e-9);
    CHECK_NEAR(fig.duty_code_step_pct, 0.28, 1e-9);
}

void test_finefine_spread()
{
    // A double step in the faster band (12)
    auto table = baseline();
    shift_above(table.ffine_high, 20, -0.35);
    auto fig = dco_figures(points_of(table));
    double mean = (22.4 + 0.35) / 64;
    CHECK_NEAR(fig.finefine_step_spread, 0.7 / mean, 1e-9);

    // A narrow step, where the mean over the step sets the spread
    table = baseline();
    shift_above(table.ffine_high, 30, 0.25);
    fig = dco_figures(points_of(table));
    mean = (22.4 - 0.25) / 64;
    CHECK_NEAR(fig.finefine_step_spread, mean / 0.1, 1e-9);

    // Bumps in the slower band do not count
    table = baseline();
    shift_above(table.ffine_low, 30, 0.4);
    fig = dco_figures(points_of(table));
    CHECK_NEAR(fig.finefine_step_spread, 1, 1e-9);

    // A reversal gives the thousandth clamp
    table = baseline();
    shift_above(table.ffine_high, 30, 0.5);
    fig = dco_figures(points_of(table));
    CHECK(fig.finefine_reversals == 1);
    CHECK_NEAR(fig.finefine_step_spread, 1000, 1e-6);
}

// Samples of a sine of period 1 ns, 20 samples a cycle, starting at phase -pi/2 + 0.3
std::vector<double> sine_time, sine_value;

void make_sine()
{
    for (int i = 0; i <= 100; ++i) {
        double t = i * 50e-12;
        sine_time.push_back(t);
        sine_value.push_back(0.6 + 0.6 * std::sin(2 * M_PI * (t / 1e-9) - M_PI / 2 + 0.3));
    }
}

// One swept band with its neighbours, as the bench of the 350 MHz band writes it
void test_one_band()
{
    auto table = baseline();
    table.fast[11] = 1900, table.slow[11] = 2090;
    std::vector<DcoPoint> points;
    for (int b = 11; b <= 13; ++b) {
        points.push_back({"band", b, 0, 64, table.fast[b], 50.0});
        points.push_back({"band", b, 63, 0, table.slow[b], 50.0});
    }
    for (int k = 0; k < 64; ++k)
        points.push_back({"fine", 12, k, 32, table.fine_high[k], 50.0 + 0.01 * k});
    for (int k = 0; k <= 64; ++k)
        points.push_back({"ffine", 12, 31, k, table.ffine_high[k], 50.0});

    auto fig = dco_figures(points);
    CHECK(!fig.whole_band_tier);
    CHECK_NEAR(fig.coarse_step_ps, 140, 1e-9);
    CHECK_NEAR(fig.overlap_min_mhz, 1e6 / 1900.0 - 1e6 / table.slow[12], 1e-9);
    CHECK_NEAR(fig.fine_span_steps, 126.0 / 140, 1e-9);
    CHECK_NEAR(fig.fine_step_ps, 2.0, 1e-9);
    CHECK_NEAR(fig.finefine_span_steps, 22.4 / 2.0, 1e-9);
    CHECK(fig.fast_band == 12);
    CHECK_NEAR(fig.duty_code_step_pct, 0.01, 1e-9);

    // Bands that are not neighbours give no coarse step
    auto apart = points;
    apart.erase(std::remove_if(apart.begin(), apart.end(),
                               [](const DcoPoint& p) { return p.tier == "band" && p.band == 12; }),
                apart.end());
    CHECK_THROWS(dco_figures(apart));

    // The fine-fine sweep must be of the fine sweep's band
    auto moved = points;
    for (auto& p : moved)
        if (p.tier == "ffine")
            p.band = 13;
    CHECK_THROWS(dco_figures(moved));
}

void test_cubic_crossings()
{
    make_sine();

    // rising crossings at phase 0: t = (k + 0.25 - 0.3 / 2pi) ns, falling half a period later
    double first = (0.25 - 0.3 / (2 * M_PI)) * 1e-9;
    auto rising = cubic_crossings(sine_time, sine_value, 0.6, Edge::rising);
    auto falling = cubic_crossings(sine_time, sine_value, 0.6, Edge::falling);
    CHECK(rising.size() == 5);
    CHECK(falling.size() == 5);
    for (std::size_t k = 0; k < rising.size(); ++k) {
        CHECK_NEAR(rising[k], first + k * 1e-9, 0.05e-12);
        CHECK_NEAR(falling[k], first + (k + 0.5) * 1e-9, 0.05e-12);
    }

    // At another level the crossing moves the right way on both edges
    auto high = cubic_crossings(sine_time, sine_value, 1.0, Edge::rising);
    double shift = std::asin(0.4 / 0.6) / (2 * M_PI) * 1e-9;

    // where a linear crossing of the same samples is far off, so the test sees the cubic
    auto linear = crossings(sine_time, sine_value, 1.0, Edge::rising);
    CHECK(std::abs(linear[0] - (first + shift)) > 1e-12);
    CHECK_NEAR(high[0], first + shift, 0.05e-12);
    auto high_falling = cubic_crossings(sine_time, sine_value, 1.0, Edge::falling);
    CHECK_NEAR(high_falling[0], first + 0.5e-9 - shift, 0.05e-12);
}

void test_segment_result()
{
    // 40% duty, period 2 ns, rising at 1, 3, 5, 7 ns
    std::vector<double> rising{1e-9, 3e-9, 5e-9, 7e-9};
    std::vector<double> falling{1.8e-9, 3.8e-9, 5.8e-9, 7.8e-9};
    auto result = segment_result(rising, falling, {0.5e-9, 7.5e-9});
    CHECK_NEAR(result.period_s, 2e-9, 1e-21);
    CHECK_NEAR(result.duty_pct, 40, 1e-9);
    CHECK(result.cycles == 3);

    // the falling edges carry half the period information
    falling = {1.8e-9, 3.7e-9, 5.6e-9, 7.8e-9};
    result = segment_result(rising, falling, {0.5e-9, 7.5e-9});
    CHECK_NEAR(result.period_s, (6e-9 + 3.8e-9) / 5, 1e-21);
    CHECK_NEAR(result.duty_pct, 100 * (0.8 + 0.7 + 0.6) / 6, 1e-9);

    // a window that starts after the first edge drops it
    falling = {1.8e-9, 3.8e-9, 5.8e-9, 7.8e-9};
    result = segment_result(rising, falling, {1.5e-9, 7.5e-9});
    CHECK(result.cycles == 2);

    // too few edges, and a cycle with two falling edges
    CHECK_THROWS(segment_result(rising, falling, {5.5e-9, 7.5e-9}));
    CHECK_THROWS(segment_result(rising, {1.8e-9, 2.5e-9, 3.8e-9, 5.8e-9}, {0.5e-9, 7.5e-9}));
    CHECK_THROWS(segment_result(rising, {1.8e-9, 5.8e-9}, {0.5e-9, 7.5e-9}));

    // every edge: a rising and a falling cycle from four edges
    result = edge_result(rising, falling, {0.5e-9, 4e-9});
    CHECK_NEAR(result.period_s, 2e-9, 1e-21);
    CHECK_NEAR(result.duty_pct, 40, 1e-9);
    CHECK(result.cycles == 2);

    // falling first, with one high phase between the two rising edges
    result = edge_result(rising, {1.8e-9, 3.7e-9, 5.8e-9}, {1.5e-9, 5.5e-9});
    CHECK_NEAR(result.period_s, (2e-9 + 1.9e-9) / 2, 1e-21);
    CHECK_NEAR(result.duty_pct, 100 * 0.7 / 1.95, 1e-9);

    // too few edges of one kind, and two falling edges in a row
    CHECK_THROWS(edge_result(rising, falling, {0.5e-9, 3.5e-9}));
    CHECK_THROWS(edge_result(rising, {1.8e-9, 2.5e-9, 3.8e-9, 5.8e-9}, {0.5e-9, 4e-9}));

    // Segment files
    std::ofstream(scratch + "/dco_segments.txt") << "# windows\n1e-9 3e-9\n\n4e-9 6e-9\n";
    auto segments = read_segments(scratch + "/dco_segments.txt");
    CHECK(segments.size() == 2);
    CHECK_NEAR(segments[1].from, 4e-9, 1e-21);
    CHECK_NEAR(segments[1].to, 6e-9, 1e-21);
    CHECK_THROWS(read_segments(scratch + "/no_such_segments.txt"));
    CHECK_THROWS(read_segments(cases + "/empty.txt"));
    CHECK_THROWS(read_segments(cases + "/dco_segments_garbled.txt"));
    CHECK_THROWS(read_segments(cases + "/dco_segments_backwards.txt"));
}

// Span rows at band 13 fine 4 (steps 8 and 10 ps either side, span 15 ps) and band 9 fine 0 (one
// side only, step 9 ps, span 20 ps)
std::vector<DcoPoint> span_rows()
{
    return {{"span", 13, 3, 32, 1000, 47}, {"span", 13, 4, 32, 1008, 47}, {"span", 13, 5, 32, 1018, 47},
            {"span", 13, 4, 0, 1020, 47},  {"span", 13, 4, 64, 1005, 47}, {"span", 9, 0, 32, 900, 47},
            {"span", 9, 1, 32, 909, 47},   {"span", 9, 0, 0, 910, 47},    {"span", 9, 0, 64, 890, 47}};
}

void test_span_codes()
{
    auto spans = span_codes(span_rows());
    CHECK(spans.size() == 2);
    CHECK(spans[0].band == 9 && spans[0].fine == 0);
    CHECK_NEAR(spans[0].span_ps, 20, 1e-9);
    CHECK_NEAR(spans[0].step_ps, 9, 1e-9);
    CHECK_NEAR(spans[0].ratio, 20.0 / 9, 1e-9);
    CHECK(spans[1].band == 13 && spans[1].fine == 4);
    CHECK_NEAR(spans[1].span_ps, 15, 1e-9);
    CHECK_NEAR(spans[1].step_ps, 10, 1e-9);
    CHECK_NEAR(spans[1].ratio, 1.5, 1e-9);

    // The larger step is taken on either side, and a step of either sign counts by its size
    auto rows = span_rows();
    rows[2].period_ps = 1012;  // fine 5 now 4 ps above, so fine 3 (8 ps) is the larger
    CHECK_NEAR(span_codes(rows)[1].ratio, 15.0 / 8, 1e-9);
    rows[0].period_ps = 1020;  // fine 3 now 12 ps above fine 4, a reversal
    CHECK_NEAR(span_codes(rows)[1].ratio, 15.0 / 12, 1e-9);

    // A fine-fine tier that lengthens the period gives a span below zero
    rows = span_rows();
    rows[3].period_ps = 1000;
    CHECK_NEAR(span_codes(rows)[1].ratio, -0.5, 1e-9);

    // The top fine code has only its lower neighbour
    std::vector<DcoPoint> top{{"span", 2, 62, 32, 3000, 47}, {"span", 2, 63, 32, 3011, 47},
                              {"span", 2, 63, 0, 3020, 47},  {"span", 2, 63, 64, 2998, 47}};
    CHECK_NEAR(span_codes(top)[0].ratio, 2.0, 1e-9);

    // Other tiers are left alone, and a table without span rows gives none
    auto points = points_of(baseline());
    CHECK(span_codes(points).empty());
    auto whole = points;
    for (const auto& p : span_rows())
        whole.push_back(p);
    CHECK_NEAR(dco_figures(whole).finefine_span_steps, dco_figures(points).finefine_span_steps, 1e-12);
    CHECK(span_codes(whole).size() == 2);
    write_csv(scratch + "/dco_span.csv", whole);
    CHECK_NEAR(span_codes(read_dco_table(scratch + "/dco_span.csv"))[1].ratio, 1.5, 1e-9);

    // The worst code is the least ratio, a negative one included, and the first on a tie
    CHECK(worst_span({}) == nullptr);
    auto two = span_codes(span_rows());
    CHECK(worst_span(two) == &two[1]);  // 1.5 against 20/9
    two[0].ratio = -0.5;
    CHECK(worst_span(two) == &two[0]);
    two[1].ratio = -0.5;
    CHECK(worst_span(two) == &two[0]);
    two[0].ratio = 3.0;
    CHECK(worst_span(two) == &two[1]);

    // Incomplete or doubled codes
    auto without = [](int index) {
        auto kept = span_rows();
        kept.erase(kept.begin() + index);
        return kept;
    };
    CHECK_THROWS(span_codes(without(0)));  // fine 3 missing beside fine 4
    CHECK_THROWS(span_codes(without(1)));  // fine 4 at fine-fine 32
    CHECK_THROWS(span_codes(without(3)));  // fine-fine 0 without its 64
    CHECK_THROWS(span_codes(without(4)));  // fine-fine 64 without its 0
    rows = span_rows();
    rows.push_back({"span", 13, 4, 64, 1004, 47});
    CHECK_THROWS(span_codes(rows));
    rows = span_rows();
    rows[0].period_ps = rows[2].period_ps = 1008;  // no fine step either side
    CHECK_THROWS(span_codes(rows));
    rows = {{"span", 13, 4, 32, 1008, 47}, {"span", 13, 5, 32, 1018, 47}};
    CHECK_THROWS(span_codes(rows));  // span rows, but no code at both fine-fine ends
    rows = span_rows();
    rows[0].ffine = 65;
    CHECK_THROWS(span_codes(rows));
}

void test_incomplete()
{
    auto points = points_of(baseline());
    auto without = [&](auto drop) {
        std::vector<DcoPoint> kept;
        for (const auto& p : points)
            if (!drop(p))
                kept.push_back(p);
        return kept;
    };

    CHECK_THROWS(dco_figures(without([](const DcoPoint& p) { return p.tier == "band" && p.band == 7 && p.fine == 63; })));
    CHECK_THROWS(dco_figures(without([](const DcoPoint& p) { return p.tier == "fine"; })));
    CHECK_THROWS(dco_figures(without([](const DcoPoint& p) { return p.tier == "ffine"; })));
    CHECK_THROWS(dco_figures(without([](const DcoPoint& p) { return p.tier == "fine" && p.band == 12 && p.fine == 63; })));
    CHECK_THROWS(dco_figures(without([](const DcoPoint& p) { return p.tier == "ffine" && p.band == 3 && p.ffine == 64; })));
    CHECK_THROWS(dco_figures(without([](const DcoPoint& p) { return p.tier == "ffine" && p.band == 12; })));

    auto extra = points;
    extra.push_back({"band", 4, 0, 64, 2600, 50});
    CHECK_THROWS(dco_figures(extra));
    extra = points;
    extra.push_back({"band", 4, 31, 32, 2650, 50});
    CHECK_THROWS(dco_figures(extra));
    extra = points;
    for (int k = 0; k < 64; ++k)
        extra.push_back({"fine", 8, k, 32, 2200 + 2.0 * k, 50});
    CHECK_THROWS(dco_figures(extra));
    extra = points;
    for (auto& p : extra)
        if (p.tier == "ffine" && p.band == 3 && p.ffine == 10)
            p.fine = 30;
    CHECK_THROWS(dco_figures(extra));

    // Files
    CHECK_THROWS(read_dco_table(scratch + "/no_such_table.csv"));
    CHECK_THROWS(read_dco_table(cases + "/empty.txt"));
    CHECK_THROWS(read_dco_table(cases + "/dco_no_duty_column.csv"));
    CHECK_THROWS(read_dco_table(cases + "/dco_garbled_period.csv"));
    CHECK_THROWS(read_dco_table(cases + "/dco_short_row.csv"));
    std::ofstream(scratch + "/dco_comments_only.csv") << "# nothing\n";
    CHECK_THROWS(read_dco_table(scratch + "/dco_comments_only.csv"));
    std::ofstream(scratch + "/dco_bad_tier.csv") << "tier,band,fine,ffine,period_ps,duty_pct\ncoarse,0,0,64,2000,50\n";
    CHECK_THROWS(read_dco_table(scratch + "/dco_bad_tier.csv"));
    std::ofstream(scratch + "/dco_bad_code.csv") << "tier,band,fine,ffine,period_ps,duty_pct\nband,0,0.5,64,2000,50\n";
    CHECK_THROWS(read_dco_table(scratch + "/dco_bad_code.csv"));
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::printf("usage: test_dco SCRATCH_DIR CASES_DIR\n");
        return 1;
    }
    scratch = argv[1];
    cases = argv[2];
    test_baseline();
    test_worst_picks();
    test_fine_shape();
    test_finefine_spread();
    test_one_band();
    test_cubic_crossings();
    test_segment_result();
    test_incomplete();
    test_span_codes();
    return check::finish();
}
