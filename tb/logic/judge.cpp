#include "judge.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <stdexcept>

namespace logic {

// LOCK

int lock_rise(const std::vector<bool>& lock, int from, int hold)
{
    int size = static_cast<int>(lock.size());
    from = std::max(from, 0);
    for (int k = from; k + hold <= size; ++k) {
        bool rises = lock[k] && (k == from || !lock[k - 1]);
        if (rises && held(lock, k, k + hold))
            return k;
    }
    return -1;
}

bool held(const std::vector<bool>& lock, int from, int to)
{
    if (from < 0 || to > static_cast<int>(lock.size()) || from >= to)
        return false;
    return std::all_of(lock.begin() + from, lock.begin() + to, [](bool high) { return high; });
}

int first_drop(const std::vector<bool>& lock, int from)
{
    for (int k = std::max(from, 0); k < static_cast<int>(lock.size()); ++k)
        if (!lock[k])
            return k;
    return -1;
}

// PERIOD STEPS

StepVerdict period_steps(const std::vector<double>& fb_ps, const std::vector<bool>& early,
                         const std::vector<double>& drift_ps, int n, int lag, double tolerance_ps)
{
    if (fb_ps.size() != early.size() || fb_ps.size() != drift_ps.size())
        throw std::invalid_argument("period_steps: sequences of different length");
    if (n <= 0 || lag < 2)
        throw std::invalid_argument("period_steps: N must be positive and the lag at least 2");
    StepVerdict verdict;
    int size = static_cast<int>(fb_ps.size());
    for (int j = 0; j + lag < size; ++j) {
        int k = j + lag;
        if (!std::isfinite(fb_ps[k]) || !std::isfinite(fb_ps[k - 1]) || !std::isfinite(fb_ps[k - 2]))
            continue;
        double period = (fb_ps[k] - fb_ps[k - 1]) / n;
        double before = (fb_ps[k - 1] - fb_ps[k - 2]) / n;
        double change = period - before - drift_ps[k];
        // early: the ring was fast, so its period must not fall
        double against = early[j] ? -change : change;
        ++verdict.checked;
        if (against > tolerance_ps) {
            ++verdict.wrong;
            if (against > verdict.worst_ps) {
                verdict.worst_ps = against;
                verdict.worst_cycle = k;
            }
        }
    }
    return verdict;
}

// KICK WINDOW

std::vector<Kick> find_kicks(const std::vector<Sample>& trace, const std::vector<double>& q4_ps,
                             double delay_ps, int threshold)
{
    constexpr double slack_ps = 0.5;
    std::vector<Kick> kicks;
    bool open = false;
    Kick current{};
    for (std::size_t k = 1; k < trace.size(); ++k) {
        int step = trace[k].ffine - trace[k - 1].ffine;
        if (std::abs(step) < threshold)
            continue;
        double edge = trace[k].t_ps - delay_ps;
        auto near = std::lower_bound(q4_ps.begin(), q4_ps.end(), edge - slack_ps);
        if (near == q4_ps.end() || *near > edge + slack_ps)
            continue;
        int sign = step > 0 ? 1 : -1;
        if (!open) {
            current = Kick{trace[k].t_ps, trace[k].t_ps, sign};
            open = true;
        } else if (sign != current.sign) {
            current.end_ps = trace[k].t_ps;
            kicks.push_back(current);
            open = false;
        }
    }
    return kicks;
}

std::vector<Kick> aligned_kicks(const std::vector<Kick>& kicks, const std::vector<double>& ref_ps,
                                const std::vector<double>& error_ps, double limit_ps)
{
    if (ref_ps.size() != error_ps.size())
        throw std::invalid_argument("aligned_kicks: ref edges and phase errors of different length");
    std::vector<Kick> kept;
    for (const Kick& kick : kicks) {
        auto after = std::upper_bound(ref_ps.begin(), ref_ps.end(), kick.start_ps);
        if (after == ref_ps.begin() || after == ref_ps.end())
            continue;
        std::size_t k = static_cast<std::size_t>(after - ref_ps.begin()) - 1;
        if (std::abs(error_ps[k]) <= limit_ps && std::abs(error_ps[k + 1]) <= limit_ps)
            kept.push_back(kick);
    }
    return kept;
}

KickVerdict judge_kicks(const std::vector<Kick>& kicks, const std::vector<double>& q4_ps,
                        const std::vector<double>& ref_ps, double delay_ps, int limit_q4)
{
    constexpr double slack_ps = 0.5;
    KickVerdict verdict;
    for (const Kick& kick : kicks) {
        if (kick.end_ps <= kick.start_ps)
            throw std::invalid_argument("judge_kicks: a kick that ends before it starts");
        (kick.sign > 0 ? verdict.up : verdict.down) += 1;
        double from = kick.start_ps - delay_ps - slack_ps;
        double to = kick.end_ps - delay_ps - slack_ps;
        int cycles = static_cast<int>(std::count_if(q4_ps.begin(), q4_ps.end(),
                                                    [&](double t) { return t >= from && t < to; }));
        verdict.longest_q4 = std::max(verdict.longest_q4, cycles);
        if (cycles > limit_q4)
            ++verdict.too_long;
        if (std::any_of(ref_ps.begin(), ref_ps.end(),
                        [&](double t) { return t > kick.start_ps && t < kick.end_ps; }))
            ++verdict.straddling;
    }
    return verdict;
}

// WORST CASE

void keep_worst(Worst& worst, double value, const std::string& name)
{
    if (!std::isfinite(value))
        throw std::invalid_argument("keep_worst: " + name + " is not a number");
    if (!worst.any || value > worst.value) {
        worst.value = value;
        worst.name = name;
        worst.any = true;
    }
}

std::optional<double> worst_of(const std::vector<double>& values)
{
    if (values.empty() || std::any_of(values.begin(), values.end(), [](double v) { return std::isnan(v); }))
        return std::nullopt;
    return *std::max_element(values.begin(), values.end());
}

// PLANT TABLES

namespace {

bool is_hash(const std::string& text)
{
    return text.size() == 64 &&
           std::all_of(text.begin(), text.end(), [](char c) { return (c >= '0' && c <= '9') || (c >= 'a' && c <= 'f'); });
}

}  // namespace

std::optional<std::string> table_hash(const std::string& first_line)
{
    const std::string key = "sha256 ";
    auto at = first_line.find(key);
    if (at == std::string::npos)
        return std::nullopt;
    std::string hash = first_line.substr(at + key.size(), 64);
    std::size_t end = at + key.size() + 64;
    bool ends = end == first_line.size() || !std::isxdigit(static_cast<unsigned char>(first_line[end]));
    if (!is_hash(hash) || !ends)
        return std::nullopt;
    return hash;
}

int hash_mismatches(const std::vector<std::string>& first_lines, const std::string& expected)
{
    int count = 0;
    for (const auto& line : first_lines) {
        auto hash = table_hash(line);
        if (!is_hash(expected) || !hash || *hash != expected)
            ++count;
    }
    return count;
}

}  // namespace logic
