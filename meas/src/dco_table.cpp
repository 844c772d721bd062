#include "dco_table.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <set>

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

// Period against one code for every band of a tier, in code order.
std::map<int, std::vector<double>> tier_sweeps(const std::vector<DcoPoint>& points,
                                                const std::string& tier, int codes)
{
    std::map<int, std::map<int, double>> by_band;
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
        if (!by_band[p.band].emplace(code, p.period_ps).second)
            throw Error(tier + " tier, band " + std::to_string(p.band) + ": code " +
                        std::to_string(code) + " given twice");
    }

    if (by_band.size() != 2)
        throw Error(tier + " tier holds " + std::to_string(by_band.size()) + " bands, expected 2");

    std::map<int, std::vector<double>> sweeps;
    for (const auto& [band, rows] : by_band) {
        if (static_cast<int>(rows.size()) != codes)
            throw Error(tier + " tier, band " + std::to_string(band) + ": " +
                        std::to_string(rows.size()) + " of " + std::to_string(codes) + " codes");
        for (const auto& row : rows)
            sweeps[band].push_back(row.second);
    }
    return sweeps;
}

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
        if (p.tier != "band" && p.tier != "fine" && p.tier != "ffine")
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

    // Coarse tier
    std::vector<double> fast(bands, 0), slow(bands, 0);
    std::set<std::pair<int, bool>> seen;
    for (const auto& p : points) {
        if (p.tier != "band")
            continue;
        bool is_fast = p.fine == 0 && p.ffine == 64;
        bool is_slow = p.fine == 63 && p.ffine == 0;
        if (!is_fast && !is_slow)
            throw Error("band tier row at fine " + std::to_string(p.fine) + ", ffine " +
                        std::to_string(p.ffine) + " is neither end of the band");
        if (!seen.insert({p.band, is_fast}).second)
            throw Error("band tier, band " + std::to_string(p.band) + " given twice");
        (is_fast ? fast : slow)[p.band] = p.period_ps;
    }
    if (seen.size() != 2 * bands)
        throw Error("band tier holds " + std::to_string(seen.size()) + " of " +
                    std::to_string(2 * bands) + " rows");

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
    for (int b = 0; b + 1 < bands; ++b) {
        fig.overlap_min_mhz = std::min(fig.overlap_min_mhz, 1e6 / fast[b] - 1e6 / slow[b + 1]);
        fig.coarse_step_ps = std::max({fig.coarse_step_ps, fast[b] - fast[b + 1], slow[b] - slow[b + 1]});
    }
    if (!(fig.coarse_step_ps > 0))
        throw Error("coarse step is not positive, bands do not speed up with the band code");

    // Fine tier, period rises with the count
    auto fine = tier_sweeps(points, "fine", fine_codes);
    fig.fine_span_steps = std::numeric_limits<double>::infinity();
    for (const auto& [band, period] : fine) {
        for (int k = 0; k + 1 < fine_codes; ++k) {
            if (period[k + 1] < period[k])
                ++fig.fine_reversals;
            fig.fine_step_ps = std::max(fig.fine_step_ps, std::abs(period[k + 1] - period[k]));
        }
        fig.fine_span_steps = std::min(fig.fine_span_steps, (period[63] - period[0]) / fig.coarse_step_ps);
    }
    if (!(fig.fine_step_ps > 0))
        throw Error("fine tier does not move the period");

    // Fine-fine tier, period falls with the count
    auto ffine = tier_sweeps(points, "ffine", ffine_codes);
    fig.finefine_span_steps = std::numeric_limits<double>::infinity();
    for (const auto& [band, period] : ffine) {
        for (int k = 0; k + 1 < ffine_codes; ++k)
            if (period[k + 1] > period[k])
                ++fig.finefine_reversals;
        fig.finefine_span_steps = std::min(fig.finefine_span_steps, (period[0] - period[64]) / fig.fine_step_ps);
    }

    // Faster band by its period at mid count
    fig.fast_band = -1;
    for (const auto& [band, period] : ffine)
        if (fig.fast_band < 0 || period[32] < ffine[fig.fast_band][32])
            fig.fast_band = band;
    const auto& fast_sweep = ffine[fig.fast_band];
    for (int k = 0; k + 1 < ffine_codes; ++k)
        fig.finefine_step_ps = std::max(fig.finefine_step_ps, std::abs(fast_sweep[k + 1] - fast_sweep[k]));

    for (const auto& p : points)
        if (p.tier == "ffine" && p.band == fig.fast_band && p.ffine == 32)
            fig.duty_pct = p.duty_pct;
    return fig;
}

}  // namespace strobe
