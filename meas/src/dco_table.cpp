#include "dco_table.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <tuple>

#include "waveform.hpp"

namespace strobe {

namespace {

constexpr int bands = 16;
constexpr int fine_codes = 64;    // fine count 0..63
constexpr int ffine_codes = 65;   // fine-fine count 0..64

int parse_code(const std::string& token, const std::string& where)
{
    double value;
    if (!parse_number(token, value) || value != std::floor(value) || value < 0 || value > 1000)
        throw Error(where + "not a code: '" + token + "'");
    return static_cast<int>(value);
}

struct Sweep {
    std::vector<double> period;
    std::vector<double> duty;
};

// Period and duty against one code for every band of a tier, in code order.
std::map<int, Sweep> tier_sweeps(const std::vector<DcoPoint>& points, const std::string& tier, int codes)
{
    std::map<int, std::map<int, const DcoPoint*>> by_band;
    std::map<int, int> held_code;
    for (const auto& p : points) {
        if (p.tier != tier)
            continue;
        int code = tier == "fine" ? p.fine : p.ffine;
        int held = tier == "fine" ? p.ffine : p.fine;
        auto [it, added] = held_code.emplace(p.band, held);
        if (!added && it->second != held)
            throw Error(tier + " tier, band " + std::to_string(p.band) +
                        ": rows differ in the code held fixed");
        if (code >= codes)
            throw Error(tier + " tier, band " + std::to_string(p.band) + ": code " +
                        std::to_string(code) + " out of range");
        if (!by_band[p.band].emplace(code, &p).second)
            throw Error(tier + " tier, band " + std::to_string(p.band) + ": code " +
                        std::to_string(code) + " given twice");
    }

    if (by_band.empty())
        throw Error(tier + " tier holds no band");

    std::map<int, Sweep> sweeps;
    for (const auto& [band, rows] : by_band) {
        if (static_cast<int>(rows.size()) != codes)
            throw Error(tier + " tier, band " + std::to_string(band) + ": " +
                        std::to_string(rows.size()) + " of " + std::to_string(codes) + " codes");
        for (const auto& row : rows) {
            sweeps[band].period.push_back(row.second->period_ps);
            sweeps[band].duty.push_back(row.second->duty_pct);
        }
    }
    return sweeps;
}

// A step of zero or less counts as a thousandth of the reference, so a ratio stays finite
double ratio_to(double reference, double step) { return reference / std::max(step, 1e-3 * reference); }

}  // namespace

std::vector<DcoPoint> read_dco_table(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");

    const std::vector<std::string> wanted{"tier", "band", "fine", "ffine", "period_ps", "duty_pct"};
    std::vector<std::size_t> column(wanted.size());
    std::size_t width = 0;

    std::vector<DcoPoint> points;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        std::size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;
        auto fields = split_fields(line, ',');
        std::string where = path + ":" + std::to_string(line_number) + ": ";

        // Header
        if (width == 0) {
            width = fields.size();
            for (std::size_t i = 0; i < wanted.size(); ++i) {
                auto found = std::find(fields.begin(), fields.end(), wanted[i]);
                if (found == fields.end())
                    throw Error(where + "header has no column '" + wanted[i] + "'");
                column[i] = found - fields.begin();
            }
            continue;
        }

        if (fields.size() != width)
            throw Error(where + std::to_string(fields.size()) + " fields, expected " +
                        std::to_string(width));

        DcoPoint p;
        p.tier = fields[column[0]];
        if (p.tier != "band" && p.tier != "fine" && p.tier != "ffine" && p.tier != "span")
            throw Error(where + "unknown tier '" + p.tier + "'");
        p.band = parse_code(fields[column[1]], where);
        p.fine = parse_code(fields[column[2]], where);
        p.ffine = parse_code(fields[column[3]], where);
        if (!parse_number(fields[column[4]], p.period_ps) || !(p.period_ps > 0))
            throw Error(where + "not a period: '" + fields[column[4]] + "'");
        if (!parse_number(fields[column[5]], p.duty_pct))
            throw Error(where + "not a duty: '" + fields[column[5]] + "'");
        if (p.band >= bands)
            throw Error(where + "band " + std::to_string(p.band) + " out of range");
        points.push_back(p);
    }

    if (width == 0)
        throw Error(path + ": empty table");
    if (points.empty())
        throw Error(path + ": no data rows");
    return points;
}

DcoFigures dco_figures(const std::vector<DcoPoint>& points)
{
    DcoFigures fig{};

    // Coarse tier, every band or a few adjacent ones around a swept band
    std::map<int, double> fast, slow;
    for (const auto& p : points) {
        if (p.tier != "band")
            continue;
        bool is_fast = p.fine == 0 && p.ffine == 64;
        bool is_slow = p.fine == 63 && p.ffine == 0;
        if (!is_fast && !is_slow)
            throw Error("band tier row at fine " + std::to_string(p.fine) + ", ffine " +
                        std::to_string(p.ffine) + " is neither end of the band");
        if (!(is_fast ? fast : slow).emplace(p.band, p.period_ps).second)
            throw Error("band tier, band " + std::to_string(p.band) + " given twice");
    }
    for (const auto& [band, period] : fast)
        if (!slow.count(band))
            throw Error("band tier, band " + std::to_string(band) + " has no slow end");
    for (const auto& [band, period] : slow)
        if (!fast.count(band))
            throw Error("band tier, band " + std::to_string(band) + " has no fast end");
    fig.whole_band_tier = static_cast<int>(fast.size()) == bands;

    double period_min = points.front().period_ps;
    double period_max = period_min;
    for (const auto& p : points) {
        period_min = std::min(period_min, p.period_ps);
        period_max = std::max(period_max, p.period_ps);
    }
    fig.fmin_mhz = 1e6 / period_max;
    fig.fmax_mhz = 1e6 / period_min;

    fig.overlap_min_mhz = std::numeric_limits<double>::infinity();
    fig.coarse_step_ps = -std::numeric_limits<double>::infinity();
    int pairs = 0;
    for (const auto& [b, period] : fast) {
        if (!fast.count(b + 1))
            continue;
        ++pairs;
        fig.overlap_min_mhz = std::min(fig.overlap_min_mhz, 1e6 / fast[b] - 1e6 / slow[b + 1]);
        fig.coarse_step_ps = std::max({fig.coarse_step_ps, fast[b] - fast[b + 1], slow[b] - slow[b + 1]});
    }
    if (pairs == 0)
        throw Error("band tier holds no two adjacent bands");
    if (!(fig.coarse_step_ps > 0))
        throw Error("coarse step is not positive, bands do not speed up with the band code");

    // Fine tier, period rises with the count
    auto fine = tier_sweeps(points, "fine", fine_codes);
    fig.fine_span_steps = std::numeric_limits<double>::infinity();
    fig.duty_min_pct = std::numeric_limits<double>::infinity();
    fig.duty_max_pct = -std::numeric_limits<double>::infinity();
    for (const auto& [band, sweep] : fine) {
        const auto& period = sweep.period;
        double largest = -std::numeric_limits<double>::infinity();
        double smallest = std::numeric_limits<double>::infinity();
        for (int k = 0; k + 1 < fine_codes; ++k) {
            double step = period[k + 1] - period[k];
            if (step < 0)
                ++fig.fine_reversals;
            fig.fine_step_ps = std::max(fig.fine_step_ps, std::abs(step));
            largest = std::max(largest, step);
            smallest = std::min(smallest, step);
            fig.duty_code_step_pct = std::max(fig.duty_code_step_pct, std::abs(sweep.duty[k + 1] - sweep.duty[k]));
        }
        fig.fine_span_steps = std::min(fig.fine_span_steps, (period[63] - period[0]) / fig.coarse_step_ps);
        if (largest > 0)
            fig.fine_step_ratio = std::max(fig.fine_step_ratio, ratio_to(largest, smallest));
        for (double duty : sweep.duty) {
            fig.duty_min_pct = std::min(fig.duty_min_pct, duty);
            fig.duty_max_pct = std::max(fig.duty_max_pct, duty);
        }
    }
    if (!(fig.fine_step_ps > 0) || !(fig.fine_step_ratio > 0))
        throw Error("fine tier does not lengthen the period");

    // Fine-fine tier, period falls with the count
    auto ffine = tier_sweeps(points, "ffine", ffine_codes);
    if (ffine.size() != fine.size() ||
        !std::equal(ffine.begin(), ffine.end(), fine.begin(),
                    [](const auto& a, const auto& b) { return a.first == b.first; }))
        throw Error("fine and fine-fine tiers sweep different bands");
    fig.finefine_span_steps = std::numeric_limits<double>::infinity();
    for (const auto& [band, sweep] : ffine) {
        const auto& period = sweep.period;
        for (int k = 0; k + 1 < ffine_codes; ++k)
            if (period[k + 1] > period[k])
                ++fig.finefine_reversals;
        fig.finefine_span_steps = std::min(fig.finefine_span_steps, (period[0] - period[64]) / fig.fine_step_ps);
    }

    // Faster band by its period at mid count
    fig.fast_band = -1;
    for (const auto& [band, sweep] : ffine)
        if (fig.fast_band < 0 || sweep.period[32] < ffine[fig.fast_band].period[32])
            fig.fast_band = band;
    const auto& fast_sweep = ffine[fig.fast_band];
    double mean_step = (fast_sweep.period[0] - fast_sweep.period[64]) / 64;
    if (!(mean_step > 0))
        throw Error("fine-fine tier does not shorten the period at band " + std::to_string(fig.fast_band));
    for (int k = 0; k + 1 < ffine_codes; ++k) {
        double step = fast_sweep.period[k] - fast_sweep.period[k + 1];
        fig.finefine_step_ps = std::max(fig.finefine_step_ps, std::abs(step));
        fig.finefine_step_spread = std::max({fig.finefine_step_spread, step / mean_step, ratio_to(mean_step, step)});
    }
    fig.duty_pct = fast_sweep.duty[32];
    return fig;
}

std::vector<SpanCode> span_codes(const std::vector<DcoPoint>& points)
{
    std::map<std::tuple<int, int, int>, double> period;
    for (const auto& p : points) {
        if (p.tier != "span")
            continue;
        if (p.fine >= fine_codes || p.ffine >= ffine_codes)
            throw Error("span tier, band " + std::to_string(p.band) + ": code out of range");
        if (!period.emplace(std::make_tuple(p.band, p.fine, p.ffine), p.period_ps).second)
            throw Error("span tier, band " + std::to_string(p.band) + " fine " + std::to_string(p.fine) +
                        " fine-fine " + std::to_string(p.ffine) + " given twice");
    }
    auto at = [&](int band, int fine, int ffine) {
        auto found = period.find(std::make_tuple(band, fine, ffine));
        if (found == period.end())
            throw Error("span tier, band " + std::to_string(band) + " fine " + std::to_string(fine) +
                        ": no row at fine-fine " + std::to_string(ffine));
        return found->second;
    };

    std::vector<SpanCode> codes;
    for (const auto& [code, value] : period) {
        auto [band, fine, ffine] = code;
        if (ffine != 0 && ffine != ffine_codes - 1)
            continue;
        if (ffine == ffine_codes - 1) {
            at(band, fine, 0);  // the other end, or a throw
            continue;
        }
        SpanCode span{band, fine, value - at(band, fine, ffine_codes - 1), 0.0, 0.0};
        double centre = at(band, fine, 32);
        for (int side : {-1, 1})
            if (fine + side >= 0 && fine + side < fine_codes)
                span.step_ps = std::max(span.step_ps, std::abs(at(band, fine + side, 32) - centre));
        if (!(span.step_ps > 0))
            throw Error("span tier, band " + std::to_string(band) + " fine " + std::to_string(fine) +
                        ": the fine codes either side hold the same period");
        span.ratio = span.span_ps / span.step_ps;
        codes.push_back(span);
    }
    if (codes.empty() && !period.empty())
        throw Error("span tier holds no code at both fine-fine ends");
    return codes;
}

const SpanCode* worst_span(const std::vector<SpanCode>& spans)
{
    const SpanCode* worst = nullptr;
    for (const auto& span : spans)
        if (!worst || span.ratio < worst->ratio)
            worst = &span;
    return worst;
}

std::vector<double> cubic_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                    double level, Edge edge)
{
    std::size_t n = time.size();
    std::vector<double> edges;
    for (std::size_t i = 0; i + 1 < n; ++i) {
        bool high_before = value[i] >= level;
        bool high_after = value[i + 1] >= level;
        if (high_before == high_after || high_after != (edge == Edge::rising))
            continue;

        // Lagrange cubic through four samples, shifted inward at either end of the record
        std::size_t first = i == 0 ? 0 : std::min(i - 1, n >= 4 ? n - 4 : 0);
        std::size_t count = std::min<std::size_t>(4, n);
        auto cubic = [&](double t) {
            double sum = 0;
            for (std::size_t a = first; a < first + count; ++a) {
                double term = value[a] - level;
                for (std::size_t b = first; b < first + count; ++b)
                    if (b != a)
                        term *= (t - time[b]) / (time[a] - time[b]);
                sum += term;
            }
            return sum;
        };

        // Illinois regula falsi on the bracketing samples
        double t_low = time[i], t_high = time[i + 1];
        double f_low = value[i] - level, f_high = value[i + 1] - level;
        double t = t_low;
        int side = 0;
        for (int iteration = 0; iteration < 60 && f_high != f_low; ++iteration) {
            t = (t_low * f_high - t_high * f_low) / (f_high - f_low);
            double f = cubic(t);
            if (f == 0 || t_high - t_low < 1e-9 * (time[i + 1] - time[i]))
                break;
            if ((f < 0) == (f_low < 0)) {
                t_low = t, f_low = f;
                if (side == -1)
                    f_high /= 2;
                side = -1;
            } else {
                t_high = t, f_high = f;
                if (side == 1)
                    f_low /= 2;
                side = 1;
            }
        }
        edges.push_back(t);
    }
    return edges;
}

SegmentResult segment_result(const std::vector<double>& rising, const std::vector<double>& falling,
                             Window window)
{
    auto up = inside(rising, window);
    if (up.size() < 2)
        throw Error("segment from " + std::to_string(window.from) + " s has " + std::to_string(up.size()) +
                    " rising edges, no whole cycle");
    int cycles = static_cast<int>(up.size()) - 1;

    // each whole cycle must hold exactly one falling edge
    std::vector<double> down;
    double high_s = 0;
    for (int k = 0; k < cycles; ++k) {
        auto in_cycle = inside(falling, {up[k], up[k + 1]});
        if (in_cycle.size() != 1)
            throw Error("cycle from " + std::to_string(up[k]) + " s holds " + std::to_string(in_cycle.size()) +
                        " falling edges");
        down.push_back(in_cycle.front());
        high_s += in_cycle.front() - up[k];
    }

    double span_s = up.back() - up.front();
    double sum_s = span_s;
    int intervals = cycles;
    if (down.size() >= 2) {
        sum_s += down.back() - down.front();
        intervals += static_cast<int>(down.size()) - 1;
    }
    return {sum_s / intervals, 100 * high_s / span_s, cycles};
}

SegmentResult edge_result(const std::vector<double>& rising, const std::vector<double>& falling, Window window)
{
    auto up = inside(rising, window);
    auto down = inside(falling, window);
    if (up.size() < 2 || down.size() < 2)
        throw Error("segment from " + std::to_string(window.from) + " s has " + std::to_string(up.size()) +
                    " rising and " + std::to_string(down.size()) + " falling edges, fewer than two of each");

    // edges must alternate, so the counts differ by one at most and the first edge sets the order
    bool rising_first = up.front() < down.front();
    const auto& first = rising_first ? up : down;
    const auto& second = rising_first ? down : up;
    if (first.size() < second.size() || first.size() > second.size() + 1)
        throw Error("segment from " + std::to_string(window.from) + " s: edges do not alternate");
    for (std::size_t k = 0; k < first.size(); ++k)
        if ((k < second.size() && !(first[k] < second[k])) || (k > 0 && !(second[k - 1] < first[k])))
            throw Error("segment from " + std::to_string(window.from) + " s: edges do not alternate");

    int intervals = static_cast<int>(up.size() + down.size()) - 2;
    double period_s = (up.back() - up.front() + down.back() - down.front()) / intervals;

    double high_s = 0;
    int highs = 0;
    for (std::size_t k = 0; k < up.size(); ++k) {
        std::size_t next = rising_first ? k : k + 1;
        if (next < down.size()) {
            high_s += down[next] - up[k];
            ++highs;
        }
    }
    return {period_s, 100 * high_s / highs / period_s, intervals};
}

std::vector<Window> read_segments(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");
    std::vector<Window> segments;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        std::size_t first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#')
            continue;
        auto fields = split_fields(line);
        Window window;
        if (fields.size() != 2 || !parse_number(fields[0], window.from) || !parse_number(fields[1], window.to) ||
            !(window.from < window.to))
            throw Error(path + ":" + std::to_string(line_number) + ": expected FROM TO with FROM < TO");
        segments.push_back(window);
    }
    if (segments.empty())
        throw Error(path + ": no segments");
    return segments;
}

}  // namespace strobe
