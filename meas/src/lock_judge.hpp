#pragma once

#include <string>
#include <vector>

#include "clock.hpp"
#include "waveform.hpp"

namespace strobe {

// CLOSED TRANSISTOR RUN

// One reference edge of the closed run: the phase error there (ref less fb), the deck's decision
// at that edge, and the phase kick of the frame that follows it, which a decision one edge back set.
struct ClosedEdge {
    double error_ps;
    int early;      // 1 early, 0 late
    double kick_ps; // designed phase kick of the frame's stage, 0 in the frames before the first one acts
};

// Fit of e(k+1) - e(k) = D - g kick(k) s(k-1) over the acting edges, s = +1 early and -1 late
struct LoopFit {
    double gain;            // g, 1 as designed
    double drift_ps;        // D over the whole run
    double drift_last_ps;   // mean of e(k+1) - e(k) + g kick(k) s(k-1) over the last stage
    double kick_last_ps;    // kick of the last stage
    int acting;             // edges in the fit
    int last_stage;         // of them, edges of the last stage
};

// Band of the fitted gain that a correcting loop must fall in (benches/loop.md, Lock judgement)
constexpr double gain_low = 0.5;
constexpr double gain_high = 2.0;
constexpr int least_acting_edges = 4;
constexpr int least_last_stage_edges = 2;

struct ClosedJudgement {
    int locked;
    int sign_changes;
    double swing_ps;  // largest |phase error|
    double bound_ps;
    LoopFit fit;
    double correction_last_ps;  // g kick of the last stage
};

// Peak phase error of a bang-bang loop with a kick of kick_ps and a phase drift of drift_ps a
// reference cycle, when a decision acts one cycle late: 2 (kick + |drift|).
double kick_bound_ps(double kick_ps, double drift_ps);

// A sign change counts only once the error has crossed from beyond +hysteresis to beyond
// -hysteresis or back, so noise about a single zero crossing counts once.
int sign_changes(const std::vector<double>& errors_ps, double hysteresis_ps);

// Frame k has its kick set by the decision at edge k - 1, and the edges act from the first frame
// with a kick to the second last edge. The last stage is the trailing run of acting edges with the
// kick of the second last.
LoopFit fit_loop(const std::vector<ClosedEdge>& edges);

// locked = 1 when the error changes sign at least twice and never leaves the bound, the fitted gain
// lies within [gain_low, gain_high], and the last stage's correction outruns its drift.
ClosedJudgement judge_closed(const std::vector<ClosedEdge>& edges, double bound_ps, double hysteresis_ps);

std::vector<double> read_errors(const std::string& path);

// One edge a line: error_ps, early (0 or 1), kick_ps. The last line may hold the error alone,
// because the run ends before its decision and frame.
std::vector<ClosedEdge> read_closed_edges(const std::string& path);

// Each reference edge of the closed run's wave that has the next one after it: the decision there and
// the fine-fine lines of the frame up to the next edge. The lines are counted without the dither
// line, so the frame holds the base and at most one kick.
struct ClosedFrame {
    double ref_s;
    int early;
    int base;
    int kick_units;  // against the base, + for more lines (faster ring), 0 without a kick
};

struct FrameReading {
    double level_v = 0.6;              // ref crossing
    double vdd = 1.2;
    double decision_delay_s = 30e-9;   // past the ref edge, after the bbpd retimes on the falling ref edge
    double settle_s = 2e-9;            // past the ref edge, for the lines registered on it
    double least_hold_s = 1e-9;        // a count held for less is a transition
};

// Columns v(ref), v(early), ffine_code (the line count) and v(g63) (the dither line)
std::vector<ClosedFrame> closed_frames(const Waveform& wave, Window window, const FrameReading& reading);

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
