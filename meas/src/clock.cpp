#include "clock.hpp"

#include <algorithm>
#include <string>

#include "waveform.hpp"

namespace strobe {

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, Window window)
{
    std::vector<double> edges;
    for (std::size_t i = 0; i + 1 < time.size(); ++i) {
        bool high_before = value[i] >= level;
        bool high_after = value[i + 1] >= level;
        if (high_before == high_after || high_after != (edge == Edge::rising))
            continue;

        double fraction = (level - value[i]) / (value[i + 1] - value[i]);
        double t = time[i] + fraction * (time[i + 1] - time[i]);
        if (window.contains(t))
            edges.push_back(t);
    }
    return edges;
}

std::vector<double> inside(const std::vector<double>& edges, Window window)
{
    std::vector<double> kept;
    for (double t : edges)
        if (window.contains(t))
            kept.push_back(t);
    return kept;
}

Period mean_period(const std::vector<double>& rising)
{
    if (rising.size() < 2)
        throw Error("fewer than two rising edges, no whole cycle");
    int cycles = static_cast<int>(rising.size()) - 1;
    return {(rising.back() - rising.front()) / cycles, cycles};
}

std::vector<Period> step_periods(const std::vector<double>& rising, double t0, double dwell,
                                 int count, int skip)
{
    if (!(dwell > 0) || count < 1 || skip < 0)
        throw Error("steps needs dwell > 0, count >= 1 and skip >= 0");

    std::vector<Period> periods;
    for (int k = 0; k < count; ++k) {
        Window window{t0 + k * dwell, t0 + (k + 1) * dwell};
        auto edges = inside(rising, window);
        if (static_cast<int>(edges.size()) < skip + 2)
            throw Error("step window " + std::to_string(k) + " has " + std::to_string(edges.size()) +
                        " rising edges, no whole cycle after skipping " + std::to_string(skip));
        edges.erase(edges.begin(), edges.begin() + skip);
        periods.push_back(mean_period(edges));
    }
    return periods;
}

double duty_pct(const std::vector<double>& rising, const std::vector<double>& falling)
{
    if (rising.size() < 2)
        throw Error("fewer than two rising edges, no whole cycle for duty");

    double high = 0;
    double total = 0;
    for (std::size_t i = 0; i + 1 < rising.size(); ++i) {
        auto first = std::upper_bound(falling.begin(), falling.end(), rising[i]);
        auto last = std::lower_bound(falling.begin(), falling.end(), rising[i + 1]);
        if (last - first != 1)
            throw Error("cycle at " + std::to_string(rising[i]) + " s has " +
                        std::to_string(last - first) + " falling edges");
        high += *first - rising[i];
        total += rising[i + 1] - rising[i];
    }
    return 100 * high / total;
}

Phase phase(const std::vector<double>& rising_a, const std::vector<double>& rising_b)
{
    Period period_a = mean_period(rising_a);

    // B at another rate, or with a missing or extra edge, has no single phase to A
    for (std::size_t i = 0; i + 1 < rising_a.size(); ++i) {
        auto first = std::lower_bound(rising_b.begin(), rising_b.end(), rising_a[i]);
        auto last = std::lower_bound(rising_b.begin(), rising_b.end(), rising_a[i + 1]);
        if (last - first != 1)
            throw Error("period of A at " + std::to_string(rising_a[i]) + " s holds " +
                        std::to_string(last - first) + " rising edges of B");
    }

    // An A edge with no B edge after it (end of file) has no delay
    double sum = 0;
    int edges = 0;
    for (double t : rising_a) {
        auto next = std::lower_bound(rising_b.begin(), rising_b.end(), t);
        if (next == rising_b.end())
            break;
        sum += *next - t;
        ++edges;
    }
    if (edges == 0)
        throw Error("no rising edge of B follows an edge of A");

    double delay = sum / edges;
    return {delay, 360 * delay / period_a.period_s, edges};
}

Count count_edges(const std::vector<double>& rising_ref, const std::vector<double>& rising_clk)
{
    if (rising_ref.size() < 2)
        throw Error("fewer than two reference edges, no whole reference period");

    Count count{std::numeric_limits<int>::max(), 0, 0};
    for (std::size_t i = 0; i + 1 < rising_ref.size(); ++i) {
        auto first = std::lower_bound(rising_clk.begin(), rising_clk.end(), rising_ref[i]);
        auto last = std::lower_bound(rising_clk.begin(), rising_clk.end(), rising_ref[i + 1]);
        int n = static_cast<int>(last - first);
        count.count_min = std::min(count.count_min, n);
        count.count_max = std::max(count.count_max, n);
        ++count.periods;
    }
    return count;
}

}  // namespace strobe
