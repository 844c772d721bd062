#pragma once

#include <optional>
#include <string>
#include <vector>

namespace logic {

// LOCK

// First cycle from which lock stays high for hold cycles, or -1
int lock_rise(const std::vector<bool>& lock, int from, int hold);

// lock high at every cycle of [from, to)
bool held(const std::vector<bool>& lock, int from, int to);

// First cycle at or after from with lock low, or -1
int first_drop(const std::vector<bool>& lock, int from);

// PERIOD STEPS
// The mean oscillator period of reference cycle k is the time between the fb edges nearest
// ref edges k - 1 and k, over N. A decision early[j] (fb ahead, the ring fast) must not shorten
// the period of cycle j + lag against cycle j + lag - 1 by more than the tolerance. drift_ps
// is the natural period change the bench applied in each cycle, which is taken out first.
struct StepVerdict {
    int checked = 0;
    int wrong = 0;
    int worst_cycle = -1;
    double worst_ps = 0.0;   // largest period change against its decision
};

StepVerdict period_steps(const std::vector<double>& fb_ps, const std::vector<bool>& early,
                         const std::vector<double>& drift_ps, int n, int lag, double tolerance_ps);

// KICK WINDOW
// A trace of the fine-fine count as the ring sees it, with the q4 and rising ref edges.
struct Sample {
    double t_ps;
    int ffine;
};

struct Kick {
    double start_ps;
    double end_ps;
    int sign;                // +1 when the kick adds enables (ring faster)
};

// A kick starts with a step of at least threshold units that the ring sees delay_ps after one of
// the q4 edges given, and ends with the next such step of the other sign. The logic starts a kick
// on a rising q4 edge and can cut it on a falling one, so both are given. Steps that follow a ref
// edge are the base moving with the integral, and are passed over.
std::vector<Kick> find_kicks(const std::vector<Sample>& trace, const std::vector<double>& q4_ps,
                             double delay_ps, int threshold);

// Kicks that start in a reference cycle whose phase error, and that of the next, lie within
// limit_ps. Only there does the kick window have a fixed place against ref.
std::vector<Kick> aligned_kicks(const std::vector<Kick>& kicks, const std::vector<double>& ref_ps,
                                const std::vector<double>& error_ps, double limit_ps);

struct KickVerdict {
    int up = 0;
    int down = 0;
    int too_long = 0;        // kicks longer than the q4 limit
    int straddling = 0;      // kicks that hold a ref edge
    int longest_q4 = 0;
};

// The length of a kick counts the q4 rising edges from its start to its end. delay_ps is the
// delay from a logic edge to the ring, taken off the kick's times to meet the q4 edges.
KickVerdict judge_kicks(const std::vector<Kick>& kicks, const std::vector<double>& q4_ps,
                        const std::vector<double>& ref_ps, double delay_ps, int limit_q4);

// WORST CASE
struct Worst {
    double value = 0.0;
    std::string name;
    bool any = false;
};

// Larger is worse.
void keep_worst(Worst& worst, double value, const std::string& name);

// Largest of the runs' values, or nothing when there is no run or a run gave no value (NaN),
// so that a figure behind a failed run is withheld.
std::optional<double> worst_of(const std::vector<double>& values);

// PLANT TABLES
// The sha256 of the dco netlist that a table's first line names ("sha256 " and 64 lowercase hex
// digits), or nothing.
std::optional<std::string> table_hash(const std::string& first_line);

// Tables whose first line names no hash or another one than expected. Every table counts when
// expected is not a hash itself.
int hash_mismatches(const std::vector<std::string>& first_lines, const std::string& expected);

}  // namespace logic
