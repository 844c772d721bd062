#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "error.hpp"
#include "figures.hpp"
#include "judge.hpp"
#include "probe.hpp"
#include "loop.hpp"

namespace {

using model::CycleRecord;
using model::Loop;
using model::Registers;

// LIMITS
constexpr double lock_limit_ps = 20e6;        // the specification's lock time
constexpr int lock_hold = 24;                  // cycles lock must hold once it rises
constexpr int drop_within = 200;               // cycles for a disturbance to drop lock
constexpr int acquisition_limit = 150 + 32;    // hand-over to lock: acquisition and 32 cycles of lock detection
constexpr double step_tolerance_ps = 1.5;      // mean period change against a decision
constexpr int decision_lag = 2;                // decision to the fb interval it moves
constexpr int midway_n = 18;                   // the midway table is placed for this N
constexpr int kick_threshold = 8;              // fine-fine units that mark a kick of stages 1 and 2
constexpr double kick_aligned_ps = 2000.0;     // phase error within which kicks are judged
constexpr int carry_hysteresis = 3;            // fine-fine units the logic adds to R between its carry edges

// CASE RECORD
struct Case {
    std::string name;
    std::vector<std::string> misses;
    std::vector<std::string> notes;

    void expect(bool ok, const std::string& what)
    {
        if (!ok)
            misses.push_back(what);
    }
    void note(const std::string& text) { notes.push_back(text); }
};

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::vector<bool> locks(const std::vector<CycleRecord>& records)
{
    std::vector<bool> out;
    for (const auto& record : records)
        out.push_back(record.codes.lock);
    return out;
}

bool any_cal_fail(const std::vector<CycleRecord>& records)
{
    return std::any_of(records.begin(), records.end(), [](const CycleRecord& r) { return r.codes.cal_fail; });
}

double first_ref_ps(unsigned seed)
{
    return 10000.0 + std::fmod(seed * 7919.0, model::ref_period_ps);
}

void append(std::vector<CycleRecord>& to, const std::vector<CycleRecord>& more)
{
    to.insert(to.end(), more.begin(), more.end());
}

// Runs until lock has held lock_hold cycles from a rise at or after record from, or the
// lock-time limit has passed since the start (reset release, or the record from), and returns
// the index of the rising lock, or -1.
int run_to_lock(Loop& loop, std::vector<CycleRecord>& records, int from = 0)
{
    double origin = from == 0 ? loop.reset_release_ps() : records[from - 1].ref_ps;
    while (true) {
        records.push_back(loop.cycle());
        int rise = logic::lock_rise(locks(records), from, lock_hold);
        if (rise >= 0)
            return rise;
        double since = records.back().ref_ps - origin;
        if (since > lock_limit_ps + lock_hold * model::ref_period_ps || records.size() > 100000)
            return -1;
    }
}

// Runs until the sequencer pulses restart, which follows a write of N once its frames are
// through, and returns the index of that record, or -1 after 500 cycles.
template <class Runner>
int run_to_restart(Runner& runner, std::vector<CycleRecord>& records)
{
    for (int k = 0; k < 500; ++k) {
        records.push_back(runner.run(1).front());
        if (records.back().codes.restart)
            return static_cast<int>(records.size()) - 1;
    }
    return -1;
}

// LOCK FROM RESET

Case lock_from_reset(const std::string& name, const model::Corner& corner, int n, unsigned seed,
                     std::vector<double>& times)
{
    Case result{name, {}, {}};
    Loop loop(corner, seed);
    Registers registers;
    registers.set("n", n);
    loop.write(registers);
    loop.start(first_ref_ps(seed));

    std::vector<CycleRecord> records;
    int rise = run_to_lock(loop, records);
    result.expect(rise >= 0, "no lock that held 24 cycles");
    if (rise >= 0) {
        double time = records[rise].ref_ps - loop.reset_release_ps();
        times.push_back(time);
        result.note(format("lock at %.2f us", time * 1e-6));
        result.expect(time <= lock_limit_ps, format("lock at %.2f us, past 20 us", time * 1e-6));
        int handover = -1;
        for (int k = 0; k < rise; ++k)
            if (records[k].codes.restart)
                handover = k;
        result.expect(handover >= 0, "no restart before lock");
        if (handover >= 0) {
            result.note(std::to_string(rise - handover) + " cycles from the hand-over");
            result.expect(rise - handover <= acquisition_limit,
                          std::to_string(rise - handover) + " cycles from the hand-over to lock, past 182");
        }
        append(records, loop.run(200));
        result.expect(logic::held(locks(records), rise, static_cast<int>(records.size())),
                      "lock fell within 200 cycles of its rise");
    }
    result.expect(!any_cal_fail(records), "cal_fail raised");
    return result;
}

// A WRITE OF N SOON AFTER RESET
// The loop starts at from_n and N is written delay cycles after reset release, while the band
// search or the FLL of from_n runs. Lock must follow inside the lock-time limit from the write,
// at the new N, and cal_fail must stay low.

Case write_after_reset(const std::string& name, const model::Corner& corner, int from_n, int n, int delay,
                       std::vector<double>& times)
{
    Case result{name, {}, {}};
    Loop loop(corner, 19);
    Registers registers;
    if (from_n != registers.get("n")) {
        registers.set("n", from_n);
        loop.write(registers);
    }
    loop.start(first_ref_ps(19));

    std::vector<CycleRecord> records;
    while (records.empty() || records.back().ref_ps < loop.reset_release_ps() + delay * model::ref_period_ps)
        records.push_back(loop.cycle());
    registers.set("n", n);
    loop.write(registers);
    double written = loop.now_ps();
    int from = static_cast<int>(records.size());

    int rise = run_to_lock(loop, records, from);
    result.expect(rise >= 0, "no lock that held 24 cycles after the write");
    if (rise >= 0) {
        double time = records[rise].ref_ps - written;
        times.push_back(time);
        result.note(format("lock %.2f us after the write", time * 1e-6));
        result.expect(time <= lock_limit_ps, format("lock %.2f us after the write, past 20 us", time * 1e-6));
        double error = loop.dco_period_ps() * n / model::ref_period_ps - 1.0;
        result.expect(std::abs(error) < 0.005, format("locked %.2f%% off the new N", error * 100.0));
        append(records, loop.run(200));
        result.expect(logic::held(locks(records), rise, static_cast<int>(records.size())),
                      "lock fell within 200 cycles of its rise");
    }
    std::vector<CycleRecord> after(records.begin() + from, records.end());
    result.expect(!any_cal_fail(after), "cal_fail raised");
    return result;
}

// AN N THAT NO BAND REACHES

// The target must lie at least 1% beyond the table's fastest code (band 15, fine 0) or its slowest
// (band 0, fine 63), at either end of fine-fine, so that a faster dco fails the case instead of
// passing a reachable N.
Case unreachable(const std::string& name, const model::Corner& corner, int n, bool& raised)
{
    Case result{name, {}, {}};
    double target = model::ref_period_ps / n;
    double fastest = std::min(corner.table.period_ps(15, 0, 0), corner.table.period_ps(15, 0, 64));
    double slowest = std::max(corner.table.period_ps(0, 63, 0), corner.table.period_ps(0, 63, 64));
    result.note(format("target %.1f ps", target) + format(", table %.1f", fastest) + format(" to %.1f ps", slowest));
    result.expect(target < 0.99 * fastest || target > 1.01 * slowest, "N is within 1% of the table's range");
    Loop loop(corner, 1);
    Registers registers;
    registers.set("n", n);
    loop.write(registers);
    loop.start(first_ref_ps(1));
    auto records = loop.run(1200);

    int when = -1;
    for (int k = 0; k < static_cast<int>(records.size()) && when < 0; ++k)
        if (records[k].codes.cal_fail)
            when = k;
    raised = when >= 0;
    result.expect(raised, "cal_fail stayed low over 1200 cycles");
    if (raised)
        result.note(format("cal_fail at %.2f us", (records[when].ref_ps - loop.reset_release_ps()) * 1e-6));
    auto lock = locks(records);
    result.expect(std::none_of(lock.begin(), lock.end(), [](bool high) { return high; }), "lock rose");
    return result;
}

// LOCKED DRIFT ACROSS A FINE STEP

struct Step {
    int band;
    int code;          // the step from code to code + 1
    double size_ps;
};

// The band whose fine tier holds the most measured codes
int swept_band(const std::vector<model::DcoRow>& rows)
{
    std::map<int, int> count;
    for (const auto& row : rows)
        if (row.ffine == 32)
            ++count[row.band];
    return std::max_element(count.begin(), count.end(), [](auto a, auto b) { return a.second < b.second; })->first;
}

// Largest and smallest steps between neighbouring codes, with a code to spare at each end
std::pair<Step, Step> extreme_steps(const model::DcoTable& table, int band)
{
    Step largest{band, -1, 0.0}, smallest{band, -1, 1e9};
    for (int code = 1; code < 62; ++code) {
        double size = table.period_ps(band, code + 1, 32) - table.period_ps(band, code, 32);
        if (size > largest.size_ps)
            largest = {band, code, size};
        if (size < smallest.size_ps)
            smallest = {band, code, size};
    }
    return {largest, smallest};
}

Case drift(const std::string& name, model::Corner corner, const Step& step, int r_offset)
{
    Case result{name, {}, {}};
    const int n = 21;
    double unit = -corner.table.ffine_step_ps(step.band);
    int r_true = static_cast<int>(std::lround(step.size_ps / unit));
    int r_set = std::clamp(r_true + r_offset, 4, 63);
    result.note(format("step %.2f ps", step.size_ps) + " at fine " + std::to_string(step.code) + ", R " +
                std::to_string(r_true) + " true, " + std::to_string(r_set) + " set");

    // The table moves so that the target sits at the lower code of the step with the base at 32.
    double target = model::ref_period_ps / n;
    corner.table.shift_ps = target - corner.table.period_ps(step.band, step.code, 32);

    // Lock through the searches, then start again in tracking at the lower code of the step.
    Loop loop(corner, 3);
    Registers registers;
    registers.set("n", n);
    registers.set("r_carry", r_set);
    loop.write(registers);
    loop.start(first_ref_ps(3));
    std::vector<CycleRecord> records;
    result.expect(run_to_lock(loop, records) >= 0, "no lock through the searches");

    registers.set("ovr_en", 1);
    registers.set("ovr_track", 1);
    registers.set("ovr_band", step.band);
    registers.set("ovr_fine", step.code);
    registers.set("ovr_ffine", 32);
    loop.write(registers);
    loop.align_after_restart(10.0);
    int restart = run_to_restart(loop, records);
    result.expect(restart >= 0, "no restart after the override was written");
    if (restart < 0)
        return result;
    int rise = run_to_lock(loop, records, restart);
    result.expect(rise >= 0, "no lock in tracking before the drift");
    if (rise < 0)
        return result;

    // Down across the step and back: a faster ring takes keepers on, so fine moves up one code.
    // The way down takes the base half a step past the low carry edge, so fine carries up once
    // and the base ends half a step inside. The way back spans both edges, which takes the base
    // half a step past the high edge and carries fine down again. The edges follow R as the
    // logic places them.
    Registers window;
    int low = window.get("track_low"), high = window.get("track_high"), centre = (low + high) / 2;
    int low_edge = std::min(low, centre - (r_set + carry_hysteresis) / 2);
    int high_edge = std::max(high, centre + (std::max(r_set, r_true) + carry_hysteresis) / 2);
    double down_ps = (32 - low_edge) * unit + 0.5 * step.size_ps;
    double up_ps = (high_edge - low_edge) * unit;
    double rate = 0.004;                       // ps a cycle, a quarter of the tracking slew
    std::vector<double> drift_ps(records.size(), 0.0);
    int first = static_cast<int>(records.size());
    for (double direction : {-1.0, 1.0}) {
        int ramp = static_cast<int>((direction < 0 ? down_ps : up_ps) / rate);
        for (int k = 0; k < ramp; ++k) {
            loop.period_step(direction * rate);
            records.push_back(loop.cycle());
            drift_ps.push_back(direction * rate);
        }
        auto settle = loop.run(1200);
        append(records, settle);
        drift_ps.resize(records.size(), 0.0);
    }

    // Fine codes seen as the most common code of each 64-cycle window, which passes over the ramp dither
    int up = 0, down = 0;
    bool crossed_up = false, crossed_back = false;
    int last = -1;
    for (int from = first; from + 64 <= static_cast<int>(records.size()); from += 64) {
        std::map<int, int> votes;
        for (int k = from; k < from + 64; ++k)
            ++votes[records[k].codes.fine];
        int code = std::max_element(votes.begin(), votes.end(),
                                    [](auto a, auto b) { return a.second < b.second; })->first;
        if (last >= 0 && code > last) {
            ++up;
            crossed_up |= last <= step.code && code > step.code;
        }
        if (last >= 0 && code < last) {
            ++down;
            crossed_back |= crossed_up && last > step.code && code <= step.code;
        }
        last = code;
    }
    result.note("carries " + std::to_string(up) + " up, " + std::to_string(down) + " down");
    result.expect(crossed_up, "no carry up across the step");
    result.expect(crossed_back, "no carry back across the step");
    result.expect(logic::held(locks(records), rise, static_cast<int>(records.size())), "lock fell during the drift");

    std::vector<double> fb;
    std::vector<bool> early;
    // Steps are judged in lock only, where the nearest fb edge is the one of the same cycle.
    for (const auto& record : records) {
        fb.push_back(record.codes.lock ? record.ref_ps - record.error_ps : std::nan(""));
        early.push_back(record.early);
    }
    std::vector<double> tail_fb(fb.begin() + first, fb.end());
    std::vector<bool> tail_early(early.begin() + first, early.end());
    std::vector<double> tail_drift(drift_ps.begin() + first, drift_ps.end());
    auto steps = logic::period_steps(tail_fb, tail_early, tail_drift, n, decision_lag, step_tolerance_ps);
    result.expect(steps.wrong == 0, std::to_string(steps.wrong) + " period steps of the wrong sign, worst " +
                                        format("%.2f ps", steps.worst_ps));
    return result;
}

// DISTURBANCES IN LOCK

struct Locked {
    Loop loop;
    std::vector<CycleRecord> records;
    int rise;
    Locked(const model::Corner& corner, int n, unsigned seed) : loop(corner, seed)
    {
        Registers registers;
        registers.set("n", n);
        loop.write(registers);
        loop.start(first_ref_ps(seed));
        rise = run_to_lock(loop, records);
    }
};

Case jump(const std::string& name, const model::Corner& corner, int n, double percent)
{
    Case result{name, {}, {}};
    Locked locked(corner, n, 5);
    result.expect(locked.rise >= 0, "no lock before the jump");
    if (locked.rise < 0)
        return result;
    locked.loop.period_step(percent / 100.0 * locked.loop.dco_period_ps());
    auto after = locked.loop.run(drop_within);
    int drop = logic::first_drop(locks(after), 0);
    result.expect(drop >= 0, "lock held 200 cycles after the jump");
    if (drop >= 0)
        result.note("lock fell after " + std::to_string(drop + 1) + " cycles");
    return result;
}

Case wrong_modulus(const std::string& name, const model::Corner& corner, int modulus)
{
    Case result{name, {}, {}};
    Locked locked(corner, 21, 7);
    result.expect(locked.rise >= 0, "no lock before the divider slipped");
    if (locked.rise < 0)
        return result;
    locked.loop.force_modulus(modulus);
    auto after = locked.loop.run(800);
    auto lock = locks(after);
    int drop = logic::first_drop(lock, 0);
    result.expect(drop >= 0 && drop < drop_within, "lock held 200 cycles with the divider at " +
                                                        std::to_string(modulus));
    if (drop >= 0) {
        result.note("lock fell after " + std::to_string(drop + 1) + " cycles");
        int again = logic::lock_rise(lock, drop, 1);
        result.expect(again < 0, "lock rose again after " + std::to_string(again + 1) + " cycles at the wrong N");
    }
    return result;
}

// Lock must hold 200 cycles with ref present before the stop, so the watch does not fire on a
// running reference either.
Case ref_stop(const std::string& name, const model::Corner& corner, int n)
{
    Case result{name, {}, {}};
    Locked locked(corner, n, 9);
    result.expect(locked.rise >= 0, "no lock before ref stopped");
    if (locked.rise < 0)
        return result;
    auto before = locked.loop.run(drop_within);
    result.expect(logic::first_drop(locks(before), 0) < 0, "lock fell with ref present");
    locked.loop.ref_gap(10);
    auto after = locked.loop.run(600);
    result.expect(!after.front().codes.lock, "lock high at the first ref edge after 400 ns without ref");
    auto lock = locks(after);
    int again = logic::lock_rise(lock, 0, lock_hold);
    result.expect(again >= 0, "lock not regained within 600 cycles");
    if (again >= 0)
        result.note("lock again after " + std::to_string(again) + " cycles");
    return result;
}

// The divider runs at the wrong N from reset, so the searches and the loop settle the ring
// at that N with fb on time. Only the count of CK can keep lock low.
Case wrong_modulus_from_reset(const std::string& name, const model::Corner& corner, int modulus)
{
    Case result{name, {}, {}};
    Loop loop(corner, 15);
    Registers registers;
    registers.set("n", 21);
    loop.write(registers);
    loop.force_modulus(modulus);
    loop.start(first_ref_ps(15));
    auto records = loop.run(1000);
    int rise = logic::lock_rise(locks(records), 0, 1);
    result.expect(rise < 0, "lock rose at " + format("%.2f us", (rise < 0 ? 0.0 : records[rise].ref_ps -
                                                                     loop.reset_release_ps()) * 1e-6) +
                                " with the divider at " + std::to_string(modulus));
    const auto& last = records.back();
    result.note(format("period at the end %.1f ps", loop.dco_period_ps()) + ", band " +
                std::to_string(last.codes.band) + ", fine " + std::to_string(last.codes.fine));
    return result;
}

// A REFERENCE GAP DURING ACQUISITION

Case acquisition_gap(const std::string& name, const model::Corner& corner)
{
    Case result{name, {}, {}};
    Loop loop(corner, 11);
    Registers registers;
    registers.set("n", 21);
    loop.write(registers);
    loop.start(first_ref_ps(11));

    // hand-over, then 20 cycles into acquisition
    std::vector<CycleRecord> records;
    bool handed = false;
    while (records.size() < 1000 && !handed) {
        records.push_back(loop.cycle());
        handed = records.back().codes.restart;
    }
    result.expect(handed, "no restart within 1000 cycles");
    if (!handed)
        return result;
    append(records, loop.run(20));
    result.expect(!records.back().codes.lock, "lock already high 20 cycles after the hand-over");

    // 1 us without ref
    loop.ref_gap(25);
    auto after = loop.run(700);
    double resumed = after.front().ref_ps;
    int rise = logic::lock_rise(locks(after), 0, lock_hold);
    result.expect(rise >= 0, "no lock within 700 cycles after the gap");
    if (rise >= 0) {
        double time = after[rise].ref_ps - resumed;
        result.note(format("lock %.2f us after the gap", time * 1e-6));
        result.expect(time <= lock_limit_ps, format("lock %.2f us after the gap, past 20 us", time * 1e-6));
    }
    result.expect(!any_cal_fail(after), "cal_fail raised");
    return result;
}

// PROBE RUNS

// Runs the probe from reset until lock has held lock_hold cycles, and returns its records.
std::vector<CycleRecord> probe_to_lock(logic::Probe& probe, int limit)
{
    std::vector<CycleRecord> records;
    while (static_cast<int>(records.size()) < limit) {
        auto more = probe.run(16);
        append(records, more);
        if (logic::lock_rise(locks(records), 0, lock_hold) >= 0)
            break;
    }
    return records;
}

// KICK WINDOW

Case kick_window(const std::string& name, const model::Corner& corner, int n)
{
    Case result{name, {}, {}};
    int p = n >> 2;
    logic::Probe probe(corner, 13);
    Registers registers;
    registers.set("n", n);
    probe.write(registers);
    probe.start();
    auto records = probe_to_lock(probe, 1000);
    result.expect(logic::lock_rise(locks(records), 0, lock_hold) >= 0, "no lock through the searches");

    // Start again in stage 1 with the longest kick the fields allow, so the P - 1 limit is what
    // holds it, at the code the searches found, and judge the kicks from the fourth cycle of RUN.
    const auto& codes = records.back().codes;
    registers.set("ovr_en", 1);
    registers.set("ovr_stage", 1);
    registers.set("ovr_band", codes.band);
    registers.set("ovr_fine", codes.fine);
    registers.set("ovr_ffine", std::clamp(codes.ffine, 16, 48));
    registers.set("m_acq", 7);
    registers.set("m_len", 7);
    registers.set("settle_run", 0);            // no run counts as settled, so stage 1 holds
    probe.write(registers);
    probe.align(20.0);
    result.expect(run_to_restart(probe, records) >= 0, "no restart after the override was written");
    double from = probe.run(7).back().ref_ps;
    probe.run(160);

    std::vector<logic::Sample> trace;
    for (const auto& sample : probe.trace())
        if (sample.t_ps >= from)
            trace.push_back(sample);
    auto kicks = logic::find_kicks(trace, probe.q4_edges(), probe.code_delay_ps(), kick_threshold);
    const auto& errors = probe.errors_ps();
    std::vector<double> decided(probe.ref_rises().begin(), probe.ref_rises().begin() + errors.size());
    auto verdict = logic::judge_kicks(logic::aligned_kicks(kicks, decided, errors, kick_aligned_ps),
                                      probe.q4_rises(), probe.ref_rises(), probe.code_delay_ps(), p - 1);
    result.note(std::to_string(verdict.up) + " kicks up, " + std::to_string(verdict.down) + " down, longest " +
                std::to_string(verdict.longest_q4) + " q4 cycles against " + std::to_string(p - 1));
    result.expect(verdict.up >= 5 && verdict.down >= 5, "fewer than 5 kicks of each sign");
    result.expect(verdict.too_long == 0, std::to_string(verdict.too_long) + " kicks longer than P - 1 q4 cycles");
    result.expect(verdict.straddling == 0, std::to_string(verdict.straddling) + " kicks over a ref edge");
    return result;
}

// DUTY TRIM
// The flip lies at flip_code, and the comparator offset moves it by offset codes one way with
// dchop low and the other way with dchop high. The search must cancel the offset to one code.
Case duty_trim(const std::string& name, const model::Corner& corner, int flip_code, int offset)
{
    Case result{name, {}, {}};
    logic::Probe probe(corner, 17);
    probe.dcc(flip_code, offset);
    Registers registers;
    registers.set("n", 21);
    probe.write(registers);
    probe.start();
    auto records = probe_to_lock(probe, 1000);
    int rise = logic::lock_rise(locks(records), 0, lock_hold);
    result.expect(rise >= 0, "no lock, which waits for the trim search");
    if (rise < 0)
        return result;
    // The decision reads high from flip_code up, so the crossing lies half a code below it.
    int dtrim = records[rise].codes.dtrim;
    bool dhalf = records[rise].codes.dhalf;
    double trim = dtrim + (dhalf ? 0.5 : 0.0);
    std::ostringstream text;
    text << "trim " << trim << " for a flip at " << flip_code << " and an offset of " << offset << " codes";
    result.note(text.str());
    result.expect(std::abs(trim - (flip_code - 0.5)) <= 0.5, "trim more than half a code from the crossing");
    result.expect(!records[rise].codes.dchop, "dchop high in lock");
    bool moved = false;
    for (int k = rise; k < static_cast<int>(records.size()); ++k)
        moved |= records[k].codes.dtrim != dtrim || records[k].codes.dhalf != dhalf;
    result.expect(!moved, "trim moved in lock");
    return result;
}

// RUN

// A case whose run stops stays in as a miss.
Case guarded(const std::string& name, const std::function<Case()>& body)
{
    try {
        return body();
    } catch (const std::exception& error) {
        return Case{name, {std::string("the run stopped: ") + error.what()}, {}};
    }
}

// The worst time is withheld when a run behind it did not lock, so its row fails.
void worst(const char* figure, const std::vector<double>& times)
{
    auto value = logic::worst_of(times);
    if (value)
        std::printf("%s = %.3f\n", figure, *value * 1e-6);
    else
        std::fprintf(stderr, "logic bench: %s withheld, a run behind it gave no lock time\n", figure);
}

model::Corner load(const std::string& folder, const std::string& table, const std::string& figures)
{
    return model::read_corner(folder + "/" + table, folder + "/" + figures);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: logic-bench CASE_FOLDER DCO_SHA256\n");
        return 1;
    }
    std::string folder = argv[1];

    // PLANT TABLES
    // Each table must name the sha256 of today's circuits/dco.sp. A missing table has no first line.
    std::vector<std::string> first_lines;
    for (const char* table : {"dco_tt.csv", "dco_ss.csv", "dco_ff.csv", "dco_midway.csv", "figures_tt.txt",
                              "figures_ss.txt", "figures_ff.txt"}) {
        std::ifstream file(folder + "/" + table);
        std::string line;
        if (!file || !std::getline(file, line))
            line.clear();
        first_lines.push_back(line);
    }
    int plant_mismatches = logic::hash_mismatches(first_lines, argv[2]);
    std::vector<Case> cases;
    std::vector<double> lock_times, write_times;
    bool raised_all = true;

    try {
        std::map<std::string, model::Corner> corners;
        for (const char* corner : {"tt", "ss", "ff"})
            corners[corner] = load(folder, std::string("dco_") + corner + ".csv", std::string("figures_") + corner + ".txt");
        model::Corner midway = load(folder, "dco_midway.csv", "figures_tt.txt");
        const model::Corner& tt = corners["tt"];
        auto add = [&](const std::string& name, const std::function<Case(const std::string&)>& body) {
            cases.push_back(guarded(name, [&] { return body(name); }));
        };
        // A timed case that gives no time, because it did not lock or its run stopped, leaves a NaN.
        auto timed = [&](std::vector<double>& times, const std::string& name,
                         const std::function<Case(const std::string&)>& body) {
            std::size_t before = times.size();
            add(name, body);
            if (times.size() == before)
                times.push_back(std::nan(""));
        };

        for (const char* corner : {"tt", "ss", "ff"})
            for (int n = 14; n <= 21; ++n)
                timed(lock_times, std::string("lock_") + corner + "_n" + std::to_string(n), [&](const std::string& name) {
                    return lock_from_reset(name, corners[corner], n, 1, lock_times);
                });

        // Below the slowest band at tt and ff, above the fastest at ss. The ss case was N = 25
        // (625 MHz) until band 15 at ss reached 716 MHz, and N = 31 (775 MHz) now lies 7% beyond.
        for (const auto& entry : std::vector<std::pair<std::string, int>>{{"tt", 5}, {"ff", 8}, {"ss", 31}}) {
            std::string corner = entry.first;
            int n = entry.second;
            bool raised = false;
            std::string side = n < 14 ? "low" : "high";
            add("unreachable_" + side + "_" + corner + "_n" + std::to_string(n),
                [&](const std::string& name) { return unreachable(name, corners[corner], n, raised); });
            raised_all = raised_all && raised;
        }

        timed(lock_times, "midway_n" + std::to_string(midway_n),
            [&](const std::string& name) { return lock_from_reset(name, midway, midway_n, 1, lock_times); });

        // tt keeps its case names, and ss adds its own with the corner in the name
        for (const char* corner : {"tt", "ss"}) {
            std::string prefix = std::string("drift_") + (std::string(corner) == "tt" ? "" : std::string(corner) + "_");
            const model::Corner& table = corners[corner];
            int band = swept_band(model::read_dco_rows(folder + "/dco_" + corner + ".csv"));
            auto steps = extreme_steps(table.table, band);
            Step largest = steps.first, smallest = steps.second;
            add(prefix + "largest_step", [&](const std::string& name) { return drift(name, table, largest, 0); });
            add(prefix + "largest_step_r_low", [&](const std::string& name) { return drift(name, table, largest, -8); });
            add(prefix + "smallest_step", [&](const std::string& name) { return drift(name, table, smallest, 0); });
            add(prefix + "smallest_step_r_high", [&](const std::string& name) { return drift(name, table, smallest, 8); });
            for (int offset : {-10, -5, 5, 10}) {
                std::string suffix = std::string(offset < 0 ? "_r_minus" : "_r_plus") + std::to_string(std::abs(offset));
                add(prefix + "largest_step" + suffix,
                    [&](const std::string& name) { return drift(name, table, largest, offset); });
                add(prefix + "smallest_step" + suffix,
                    [&](const std::string& name) { return drift(name, table, smallest, offset); });
            }
        }

        add("ref_gap_acquisition", [&](const std::string& name) { return acquisition_gap(name, tt); });
        add("ref_stop_locked", [&](const std::string& name) { return ref_stop(name, tt, 21); });
        add("ref_stop_locked_n14", [&](const std::string& name) { return ref_stop(name, tt, 14); });

        for (const char* corner : {"tt", "ss", "ff"})
            for (int n : {14, 21})
                for (int delay : {0, 10, 50, 80, 120, 180, 250})
                    timed(write_times, std::string("write_") + corner + "_n" + std::to_string(n) + "_after_" + std::to_string(delay),
                        [&](const std::string& name) {
                            return write_after_reset(name, corners[corner], n == 14 ? 21 : 14, n, delay, write_times);
                        });

        for (int n : {14, 21})
            for (double percent : {3.75, -3.75})
                add(std::string("jump_n") + std::to_string(n) + (percent > 0 ? "_slower" : "_faster"),
                    [&](const std::string& name) { return jump(name, tt, n, percent); });
        for (int modulus : {20, 22}) {
            add("wrong_s_locked_divider_" + std::to_string(modulus),
                [&](const std::string& name) { return wrong_modulus(name, tt, modulus); });
            add("wrong_s_reset_divider_" + std::to_string(modulus),
                [&](const std::string& name) { return wrong_modulus_from_reset(name, tt, modulus); });
        }

        for (int n : {14, 15, 21})
            add("kick_window_n" + std::to_string(n), [&](const std::string& name) { return kick_window(name, tt, n); });

        add("duty_trim_offset_up", [&](const std::string& name) { return duty_trim(name, tt, 20, 6); });
        add("duty_trim_offset_down", [&](const std::string& name) { return duty_trim(name, tt, -17, -6); });
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic bench: %s\n", error.what());
        return 2;
    }

    int failures = 0, drift_failures = 0;
    for (const auto& c : cases) {
        if (c.name.rfind("drift_", 0) == 0)
            drift_failures += static_cast<int>(c.misses.size());
        std::string notes;
        for (const auto& text : c.notes)
            notes += (notes.empty() ? "" : ", ") + text;
        if (c.misses.empty()) {
            std::printf("case %s: pass%s\n", c.name.c_str(), notes.empty() ? "" : (" (" + notes + ")").c_str());
            continue;
        }
        failures += static_cast<int>(c.misses.size());
        std::string what;
        for (const auto& text : c.misses)
            what += (what.empty() ? "" : "; ") + text;
        std::printf("case %s: MISS: %s%s\n", c.name.c_str(), what.c_str(), notes.empty() ? "" : (" (" + notes + ")").c_str());
    }

    worst("lock_time_worst_us", lock_times);
    worst("write_lock_worst_us", write_times);
    std::printf("plant_hash_mismatches = %d\n", plant_mismatches);
    std::printf("drift_failures = %d\n", drift_failures);
    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", static_cast<int>(cases.size()));
    std::printf("cal_fail_raised = %d\n", raised_all ? 1 : 0);
    return 0;
}
