#include "runs.hpp"

#include <algorithm>
#include <cmath>

namespace model {

bool LockWatch::cycle(int cycle, double time_us, bool lock, int band, int fine)
{
    if (decided())
        return true;
    if (run_.lock_cycle < 0) {
        if (!lock)
            return false;
        run_.lock_cycle = cycle;
        run_.lock_time_us = time_us;
        run_.band = band;
        run_.fine = fine;
    }
    if (!lock) {
        run_.fell_cycle = cycle;
        return true;
    }
    run_.held = ++held_ >= hold_cycles_;
    return run_.held;
}

std::optional<double> worst_lock_time_us(const std::vector<LockRun>& runs)
{
    if (runs.empty())
        return std::nullopt;
    double worst = 0;
    for (const LockRun& run : runs) {
        if (!run.held || !std::isfinite(run.lock_time_us))
            return std::nullopt;
        worst = std::max(worst, run.lock_time_us);
    }
    return worst;
}

std::optional<double> corner_frequency_mhz(const std::vector<std::pair<double, double>>& points)
{
    const double corner_gain = 1 / std::sqrt(2.0);
    for (const auto& [f, h] : points)
        if (!(f > 0) || !std::isfinite(f) || !std::isfinite(h))
            return std::nullopt;
    for (std::size_t i = points.size(); i-- > 0;) {
        auto [f_low, h_low] = points[i];
        if (h_low < corner_gain)
            continue;
        if (i + 1 == points.size())
            return std::nullopt;
        auto [f_high, h_high] = points[i + 1];
        double x = (h_low - corner_gain) / (h_low - h_high);
        return std::exp(std::log(f_low) + x * (std::log(f_high) - std::log(f_low)));
    }
    return std::nullopt;
}

std::optional<double> worst_bandwidth_mhz(const std::vector<std::optional<double>>& per_n)
{
    if (per_n.empty())
        return std::nullopt;
    double worst = 0;
    for (const auto& bandwidth : per_n) {
        if (!bandwidth || !std::isfinite(*bandwidth))
            return std::nullopt;
        worst = std::max(worst, *bandwidth);
    }
    return worst;
}

}  // namespace model
