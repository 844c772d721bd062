#pragma once

#include <optional>
#include <utility>
#include <vector>

namespace model {

// One run from reset to lock and through its hold
struct LockRun {
    int n = 0;
    unsigned seed = 0;
    int lock_cycle = -1;       // first cycle with lock, -1 if none
    double lock_time_us = 0;
    int fell_cycle = -1;       // cycle at which lock fell within the hold
    bool held = false;         // lock rose and then held for the whole hold
    int band = -1;             // codes at lock
    int fine = -1;
};

// Follows lock cycle by cycle. The run is decided once lock has held for hold_cycles, or at the
// first cycle after lock without it.
class LockWatch {
public:
    explicit LockWatch(int hold_cycles) : hold_cycles_(hold_cycles) {}

    // true once the run is decided
    bool cycle(int cycle, double time_us, bool lock, int band = -1, int fine = -1);
    bool decided() const { return run_.held || run_.fell_cycle >= 0; }
    const LockRun& run() const { return run_; }

private:
    int hold_cycles_;
    int held_ = 0;
    LockRun run_;
};

// Worst lock time, none when there are no runs or any run did not hold lock
std::optional<double> worst_lock_time_us(const std::vector<LockRun>& runs);

// The highest tone frequency at which |H| still reaches 1/sqrt(2), interpolated in log frequency
// toward the next tone. Points are (MHz, |H|) in rising frequency. None when no tone reaches
// 1/sqrt(2) or the highest one still does, as the -3 dB point then lies outside the tones.
std::optional<double> corner_frequency_mhz(const std::vector<std::pair<double, double>>& points);

// Worst bandwidth over N, none when any N has no figure
std::optional<double> worst_bandwidth_mhz(const std::vector<std::optional<double>>& per_n);

}  // namespace model
