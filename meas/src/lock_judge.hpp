#pragma once

#include <string>
#include <vector>

namespace strobe {

// CLOSED TRANSISTOR RUN

struct ClosedJudgement {
    int locked;
    int sign_changes;
    double swing_ps;  // largest |phase error|
    double bound_ps;
};

// Peak phase error of a bang-bang loop with a kick of kick_ps and a phase drift of drift_ps a
// reference cycle, when a decision acts one cycle late: 2 (kick + |drift|).
double kick_bound_ps(double kick_ps, double drift_ps);

// A sign change counts only once the error has crossed from beyond +hysteresis to beyond
// -hysteresis or back, so noise about a single zero crossing counts once.
int sign_changes(const std::vector<double>& errors_ps, double hysteresis_ps);

// locked = 1 when the error changes sign at least twice and never leaves the bound.
ClosedJudgement judge_closed(const std::vector<double>& errors_ps, double bound_ps, double hysteresis_ps);

std::vector<double> read_errors(const std::string& path);

// MODEL AGREEMENT

struct StepComparison {
    double error_pct;   // largest difference of the averaged trajectories over the deck's response
    double difference_ps;
    double response_ps;  // largest averaged excursion of the deck from its settled value
    int window;          // samples in one limit-cycle period of the deck
};

// Limit-cycle period of a phase-error sequence in samples: twice the mean spacing of its sign
// changes (counted with hysteresis). Needs two changes.
int limit_cycle_window(const std::vector<double>& errors_ps, double hysteresis_ps);

// Both trajectories start on the same reference edge. Each is averaged over a sliding window of one
// limit-cycle period of the deck and taken against its own last window (its settled value).
StepComparison compare_steps(const std::vector<double>& deck_ps, const std::vector<double>& model_ps,
                             double hysteresis_ps);

// SETTLING RUN

struct TraceRow {
    int cycle;
    double time_s;
    int lock;
};

struct SettleScan {
    int lock_cycle;   // first cycle with lock high, -1 if none
    int held;         // lock held for at least hold_cycles and to the end of a complete run
    int cycles;       // last cycle traced
    int complete;     // every cycle up to the requested length is there, one reference period apart
    int drops;        // falls of lock after its first rise
};

SettleScan scan_settle(const std::vector<TraceRow>& rows, int expected_cycles, int hold_cycles,
                       double ref_period_s);

// Logic trace of the settling image: a header of column names, then one row of integers a
// reference edge. Needs the columns cycle, time_fs and lock.
std::vector<TraceRow> read_trace(const std::string& path);

}  // namespace strobe
