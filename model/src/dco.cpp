#include "dco.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <fstream>
#include <sstream>

#include "error.hpp"
#include "linear.hpp"

namespace model {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::stringstream stream(line);
    std::string field;
    while (std::getline(stream, field, ','))
        fields.push_back(field);
    return fields;
}

double number(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    while (used < text.size() && std::isspace(static_cast<unsigned char>(text[used])))
        ++used;
    if (used == 0 || used != text.size() || !std::isfinite(value))
        throw Error(where + ": '" + text + "' is not a number");
    return value;
}

}  // namespace

std::vector<DcoRow> read_dco_rows(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open");
    std::string line;
    std::vector<std::string> header;
    std::vector<DcoRow> rows;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.empty() || line[0] == '#')
            continue;
        auto fields = split(line);
        if (header.empty()) {
            header = fields;
            continue;
        }
        std::string where = path + ":" + std::to_string(line_number);
        if (fields.size() != header.size())
            throw Error(where + ": " + std::to_string(fields.size()) + " fields, header has " +
                        std::to_string(header.size()));
        std::map<std::string, std::string> row;
        for (std::size_t i = 0; i < header.size(); ++i)
            row[header[i]] = fields[i];
        for (const char* name : {"band", "fine", "ffine", "period_ps"})
            if (!row.count(name))
                throw Error(path + ": header has no " + name + " column");
        DcoRow point{static_cast<int>(number(row["band"], where)), static_cast<int>(number(row["fine"], where)),
                     static_cast<int>(number(row["ffine"], where)), number(row["period_ps"], where),
                     row.count("tier") && row["tier"] == "probe", row.count("tier") && row["tier"] == "deck"};
        if (point.band < 0 || point.band > 15 || point.fine < 0 || point.fine > 63 || point.ffine < 0 ||
            point.ffine > 64 || point.period_ps <= 0)
            throw Error(where + ": code or period out of range");
        rows.push_back(point);
    }
    if (header.empty() || rows.empty())
        throw Error(path + ": no rows");
    return rows;
}

// SWEEP

void Sweep::add(int code, double period_ps)
{
    points_[code] = period_ps;
}

double Sweep::slope() const
{
    if (points_.size() < 2)
        throw Error("a sweep needs two points for its slope");
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (const auto& [x, y] : points_) {
        n += 1;
        sx += x;
        sy += y;
        sxx += double(x) * x;
        sxy += x * y;
    }
    return (n * sxy - sx * sy) / (n * sxx - sx * sx);
}

double Sweep::at(double code) const
{
    if (points_.empty())
        throw Error("empty sweep");
    if (code <= first())
        return points_.begin()->second + (code - first()) * slope();
    if (code >= last())
        return points_.rbegin()->second + (code - last()) * slope();
    auto high = points_.upper_bound(static_cast<int>(std::floor(code)));
    auto low = std::prev(high);
    if (low->first == code)
        return low->second;
    double t = (code - low->first) / double(high->first - low->first);
    return low->second + t * (high->second - low->second);
}

// TABLE

DcoTable::DcoTable(const std::vector<DcoRow>& rows)
{
    std::map<int, std::vector<DcoRow>> by_band, deck_rows;
    std::vector<DcoRow> probes;
    for (const auto& row : rows) {
        if (row.deck)
            deck_rows[row.band].push_back(row);
        else
            (row.probe ? probes : by_band[row.band]).push_back(row);
    }

    for (auto& [band, list] : by_band) {
        // The base is the fine-fine count that most rows share, and the fine-fine sweep runs at
        // the fine code that most of the other rows share.
        std::map<int, int> ffine_votes, fine_votes;
        for (const auto& row : list)
            ++ffine_votes[row.ffine];
        int base = std::max_element(ffine_votes.begin(), ffine_votes.end(),
                                    [](auto a, auto b) { return a.second < b.second; })->first;
        for (const auto& row : list)
            if (row.ffine != base)
                ++fine_votes[row.fine];
        if (fine_votes.empty())
            continue;
        int fine_at = std::max_element(fine_votes.begin(), fine_votes.end(),
                                       [](auto a, auto b) { return a.second < b.second; })->first;

        // repeated codes are averaged
        std::map<int, std::pair<double, int>> fine_sum, ffine_sum;
        for (const auto& row : list) {
            if (row.ffine == base) {
                fine_sum[row.fine].first += row.period_ps;
                fine_sum[row.fine].second += 1;
            }
            if (row.fine == fine_at) {
                ffine_sum[row.ffine].first += row.period_ps;
                ffine_sum[row.ffine].second += 1;
            }
        }
        if (fine_sum.size() < 2 || ffine_sum.size() < 2 || !fine_sum.count(fine_at))
            continue;
        Band entry;
        entry.ffine_base = base;
        for (const auto& [code, sum] : fine_sum)
            entry.fine.add(code, sum.first / sum.second);
        for (const auto& [code, sum] : ffine_sum)
            entry.ffine.add(code, sum.first / sum.second);
        bands_[band] = entry;
    }
    if (bands_.empty())
        throw Error("dco table: no band holds both a fine and a fine-fine sweep");

    for (const auto& [band, list] : deck_rows)
        fit_deck(band, list);

    // anchors of the bands that only the searches visit
    for (const auto& [band, entry] : bands_) {
        mean_fine_ps_ += entry.fine.slope() / bands_.size();
        mean_ffine_ps_ += entry.ffine.slope() / bands_.size();
        anchors_[band] = period_ps(band, 32, 32);
    }
    std::map<int, std::pair<double, int>> probe_sum;
    for (const auto& row : probes) {
        if (bands_.count(row.band))
            continue;
        probe_sum[row.band].first += row.period_ps + (32 - row.fine) * mean_fine_ps_ + (32 - row.ffine) * mean_ffine_ps_;
        probe_sum[row.band].second += 1;
    }
    for (const auto& [band, sum] : probe_sum)
        anchors_[band] = sum.first / sum.second;
}

// DECK ROWS

void DcoTable::fit_deck(int band, const std::vector<DcoRow>& rows)
{
    auto found = bands_.find(band);
    if (found == bands_.end())
        throw Error("dco table: deck rows for band " + std::to_string(band) + ", which has no sweeps");

    // repeated counts are averaged, then a least-squares quadratic about the mean count
    std::map<int, std::pair<double, int>> sums;
    for (const auto& row : rows) {
        sums[row.ffine].first += row.period_ps;
        sums[row.ffine].second += 1;
    }
    if (sums.size() < 3)
        throw Error("dco table: band " + std::to_string(band) + " has deck rows at fewer than three counts");
    double centre = 0;
    for (const auto& [count, sum] : sums)
        centre += double(count) / sums.size();
    double moments[5] = {}, targets[3] = {};
    for (const auto& [count, sum] : sums) {
        double x = count - centre, y = sum.first / sum.second, power = 1;
        for (int k = 0; k < 5; ++k, power *= x) {
            moments[k] += power;
            if (k < 3)
                targets[k] += power * y;
        }
    }
    std::array<std::array<double, 4>, 3> normal;
    for (int i = 0; i < 3; ++i) {
        for (int j = 0; j < 3; ++j)
            normal[i][j] = moments[i + j];
        normal[i][3] = targets[i];
    }
    auto [c0, c1, c2] = solve<3>(normal, "dco table: the deck rows of band " + std::to_string(band) + " give no fit");

    Sweep fitted;
    int low = sums.begin()->first, high = sums.rbegin()->first;
    for (int count = low; count <= high; ++count) {
        double x = count - centre;
        fitted.add(count, c0 + c1 * x + c2 * x * x);
    }
    for (int count = low + 1; count <= high; ++count)
        if (!(fitted.at(count) < fitted.at(count - 1)))
            throw Error("dco table: the fit to the deck rows of band " + std::to_string(band) +
                        " does not fall at every count from " + std::to_string(low) + " to " +
                        std::to_string(high));
    found->second.ffine = fitted;
}

double DcoTable::unswept_ps(int band, double fine, double ffine) const
{
    if (anchors_.size() < 2) {
        // One band alone: the others lie a coarse step apart, taken as the plan's fine span of 1.6
        // coarse steps. This only lets the searches run before an override start.
        double coarse_ps = 63 * mean_fine_ps_ / 1.6;
        const auto& [swept, at] = *anchors_.begin();
        return at + (swept - band) * coarse_ps + (fine - 32) * mean_fine_ps_ + (ffine - 32) * mean_ffine_ps_ +
               shift_ps;
    }
    auto high = anchors_.upper_bound(band);
    if (high == anchors_.begin())
        ++high;
    if (high == anchors_.end())
        --high;
    auto low = std::prev(high);
    double at = low->second + (band - low->first) * (high->second - low->second) / (high->first - low->first);
    return at + (fine - 32) * mean_fine_ps_ + (ffine - 32) * mean_ffine_ps_ + shift_ps;
}

bool DcoTable::has_band(int band) const
{
    return bands_.count(band) != 0;
}

const DcoTable::Band& DcoTable::band_of(int band) const
{
    auto found = bands_.find(band);
    if (found == bands_.end())
        throw Error("dco table: no sweeps for band " + std::to_string(band));
    return found->second;
}

void DcoTable::fit_finefine()
{
    for (auto& [band, entry] : bands_) {
        Sweep fitted;
        double mean_code = 0, mean_ps = 0;
        const auto& points = entry.ffine.points();
        for (const auto& [code, ps] : points) {
            mean_code += code;
            mean_ps += ps;
        }
        mean_code /= points.size();
        mean_ps /= points.size();
        for (const auto& [code, ps] : points)
            fitted.add(code, mean_ps + (code - mean_code) * entry.ffine.slope());
        entry.ffine = fitted;
    }
}

double DcoTable::period_ps(int band, double fine, double ffine) const
{
    if (!has_band(band))
        return unswept_ps(band, fine, ffine);
    const Band& entry = band_of(band);
    return entry.fine.at(fine) + entry.ffine.at(ffine) - entry.ffine.at(entry.ffine_base) + shift_ps;
}

double DcoTable::fine_step_ps(int band) const
{
    return band_of(band).fine.slope();
}

double DcoTable::ffine_step_ps(int band) const
{
    return band_of(band).ffine.slope();
}

DcoTable::Code DcoTable::code_for(double target_ps) const
{
    // Two codes past either end of a sweep are allowed, on its least-squares slope. The count may
    // run from 4 to 60, so a fine step wider than the 16 to 48 window leaves no gap, and the count
    // nearest the middle wins.
    bool found = false;
    Code best{};
    double best_distance = 0.0;
    for (const auto& [band, entry] : bands_) {
        for (int fine = std::max(0, entry.fine.first() - 2); fine <= std::min(63, entry.fine.last() + 2); ++fine) {
            double ffine = 32 + (target_ps - period_ps(band, fine, 32)) / ffine_step_ps(band);
            for (int pass = 0; pass < 4; ++pass)
                ffine += (target_ps - period_ps(band, fine, ffine)) / ffine_step_ps(band);
            if (ffine < 4 || ffine > 60)
                continue;
            double distance = std::abs(ffine - 32);
            if (!found || distance < best_distance) {
                found = true;
                best = {band, fine, ffine};
                best_distance = distance;
            }
        }
    }
    if (!found)
        throw Error("dco table: no measured code reaches " + std::to_string(target_ps) + " ps");
    return best;
}

}  // namespace model
