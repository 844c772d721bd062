#include "lock_judge.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>

#include "waveform.hpp"

namespace strobe {

double kick_bound_ps(double kick_ps, double drift_ps)
{
    if (!(kick_ps > 0))
        throw Error("the kick must be positive");
    return 2 * (kick_ps + std::abs(drift_ps));
}

int sign_changes(const std::vector<double>& errors_ps, double hysteresis_ps)
{
    int side = 0;
    int changes = 0;
    for (double e : errors_ps) {
        int now = e > hysteresis_ps ? 1 : e < -hysteresis_ps ? -1 : 0;
        if (now == 0)
            continue;
        if (side != 0 && now != side)
            ++changes;
        side = now;
    }
    return changes;
}

LoopFit fit_loop(const std::vector<ClosedEdge>& edges)
{
    int last = static_cast<int>(edges.size()) - 2;
    if (last < 1)
        throw Error("fewer than three edges to fit the loop");
    // the last edge's decision and kick act past the run
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (!std::isfinite(edges[k].error_ps))
            throw Error("every error must be finite");
        if (k + 1 == edges.size())
            continue;
        if (!std::isfinite(edges[k].kick_ps) || edges[k].kick_ps < 0)
            throw Error("every kick must be finite and none negative");
        if (edges[k].early != 0 && edges[k].early != 1)
            throw Error("a decision is neither 0 nor 1");
    }

    // acting edges, from the first frame with a kick
    int begin = 1;
    while (begin <= last && !(edges[begin].kick_ps > 0))
        ++begin;
    int count = last - begin + 1;
    if (count < least_acting_edges)
        throw Error("fewer than " + std::to_string(least_acting_edges) + " acting edges to fit the loop");
    std::vector<double> x, y;
    for (int k = begin; k <= last; ++k) {
        x.push_back(edges[k].kick_ps * (edges[k - 1].early ? 1 : -1));
        y.push_back(edges[k + 1].error_ps - edges[k].error_ps);
    }

    // least squares of y = D - g x
    double mean_x = 0, mean_y = 0, square = 0;
    for (int i = 0; i < count; ++i) {
        mean_x += x[i] / count;
        mean_y += y[i] / count;
        square += x[i] * x[i];
    }
    double sxx = 0, sxy = 0;
    for (int i = 0; i < count; ++i) {
        sxx += (x[i] - mean_x) * (x[i] - mean_x);
        sxy += (x[i] - mean_x) * (y[i] - mean_y);
    }
    if (!(sxx > 1e-9 * square))
        throw Error("the kicks and decisions never vary, so the drift and the gain cannot be told apart");
    LoopFit fit{};
    fit.acting = count;
    fit.gain = -sxy / sxx;
    fit.drift_ps = mean_y + fit.gain * mean_x;

    // last stage
    fit.kick_last_ps = edges[last].kick_ps;
    int first = last;
    while (first > begin && std::abs(edges[first - 1].kick_ps - fit.kick_last_ps) <= 1e-9 * (1 + fit.kick_last_ps))
        --first;
    fit.last_stage = last - first + 1;
    if (fit.last_stage < least_last_stage_edges)
        throw Error("the last stage holds fewer than " + std::to_string(least_last_stage_edges) + " acting edges");
    double sum = 0;
    for (int k = first; k <= last; ++k)
        sum += y[k - begin] + fit.gain * x[k - begin];
    fit.drift_last_ps = sum / fit.last_stage;
    return fit;
}

ClosedJudgement judge_closed(const std::vector<ClosedEdge>& edges, double bound_ps, double hysteresis_ps)
{
    if (!(bound_ps > 0) || !(hysteresis_ps >= 0) || hysteresis_ps >= bound_ps)
        throw Error("the bound must be positive and above the hysteresis");

    ClosedJudgement result{};
    result.fit = fit_loop(edges);
    result.bound_ps = bound_ps;
    std::vector<double> errors;
    for (const auto& edge : edges)
        errors.push_back(edge.error_ps);
    result.sign_changes = sign_changes(errors, hysteresis_ps);
    for (double e : errors)
        result.swing_ps = std::max(result.swing_ps, std::abs(e));
    result.correction_last_ps = result.fit.gain * result.fit.kick_last_ps;

    // A bang-bang loop holds phase only while its kick outruns the drift a cycle
    bool bounded = result.sign_changes >= 2 && result.swing_ps <= bound_ps;
    bool correcting = result.fit.gain >= gain_low && result.fit.gain <= gain_high;
    result.locked = bounded && correcting && result.correction_last_ps > std::abs(result.fit.drift_last_ps);
    return result;
}

std::vector<double> read_errors(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");
    std::vector<double> errors;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto fields = split_fields(line);
        if (fields.empty())
            continue;
        double value;
        if (fields.size() != 1 || !parse_number(fields[0], value))
            throw Error(path + ":" + std::to_string(number) + ": not a single number");
        errors.push_back(value);
    }
    return errors;
}

std::vector<ClosedEdge> read_closed_edges(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");
    std::vector<ClosedEdge> edges;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        auto fields = split_fields(line);
        if (fields.empty())
            continue;
        if (edges.size() && std::isnan(edges.back().kick_ps))
            throw Error(path + ":" + std::to_string(number) + ": an edge follows the one with its error alone");
        double values[3];
        if (fields.size() == 1 && parse_number(fields[0], values[0])) {
            edges.push_back({values[0], -1, std::nan("")});
            continue;
        }
        if (fields.size() != 3 || !parse_number(fields[0], values[0]) || !parse_number(fields[1], values[1]) ||
            !parse_number(fields[2], values[2]))
            throw Error(path + ":" + std::to_string(number) + ": not three numbers (error, early, kick) or the last error alone");
        if (values[1] != 0 && values[1] != 1)
            throw Error(path + ":" + std::to_string(number) + ": early is neither 0 nor 1");
        if (values[2] < 0)
            throw Error(path + ":" + std::to_string(number) + ": negative kick");
        edges.push_back({values[0], static_cast<int>(values[1]), values[2]});
    }
    if (edges.empty())
        throw Error(path + ": no edges");
    return edges;
}

namespace {

double value_at(const Waveform& wave, const std::vector<double>& value, double t)
{
    const auto& time = wave.time();
    auto after = std::upper_bound(time.begin(), time.end(), t);
    if (after == time.begin() || after == time.end())
        throw Error(wave.path + ": no sample around " + std::to_string(t * 1e9) + " ns");
    std::size_t i = static_cast<std::size_t>(after - time.begin()) - 1;
    double share = (t - time[i]) / (time[i + 1] - time[i]);
    return value[i] + share * (value[i + 1] - value[i]);
}

}  // namespace

std::vector<ClosedFrame> closed_frames(const Waveform& wave, Window window, const FrameReading& reading)
{
    const auto& time = wave.time();
    const auto& ref = wave.column("v(ref)");
    const auto& early = wave.column("v(early)");
    const auto& lines = wave.column("ffine_code");
    const auto& dither = wave.column("v(g63)");
    auto edges = crossings(time, ref, reading.level_v, Edge::rising);

    std::vector<ClosedFrame> frames;
    for (std::size_t k = 0; k + 1 < edges.size(); ++k) {
        double start = edges[k];
        if (!window.contains(start))
            continue;
        double decided = start + reading.decision_delay_s;
        if (decided >= time.back())
            throw Error(wave.path + ": the wave ends before the decision of the edge at " +
                        std::to_string(start * 1e9) + " ns");

        ClosedFrame frame{start, 0, 0, 0};
        double level = value_at(wave, early, decided);
        if (level > 0.8 * reading.vdd)
            frame.early = 1;
        else if (level >= 0.2 * reading.vdd)
            throw Error(wave.path + ": v(early) is " + std::to_string(level) + " V at " + std::to_string(decided * 1e9) +
                        " ns, between the levels");

        // time held at each count
        std::map<long, double> held;
        double from = start + reading.settle_s, to = edges[k + 1];
        for (std::size_t i = 0; i + 1 < time.size(); ++i) {
            double span = std::min(time[i + 1], to) - std::max(time[i], from);
            if (span > 0)
                held[std::lround(lines[i] - dither[i] / reading.vdd)] += span;
        }
        std::vector<std::pair<double, long>> counts;
        for (auto [count, span] : held)
            if (span >= reading.least_hold_s)
                counts.push_back({span, count});
        std::sort(counts.rbegin(), counts.rend());
        if (counts.empty() || counts.size() > 2)
            throw Error(wave.path + ": the frame from " + std::to_string(start * 1e9) + " ns holds " +
                        std::to_string(counts.size()) + " fine-fine counts, not a base and at most one kick");
        frame.base = static_cast<int>(counts[0].second);
        if (counts.size() == 2)
            frame.kick_units = static_cast<int>(counts[1].second - counts[0].second);
        frames.push_back(frame);
    }
    if (frames.empty())
        throw Error(wave.path + ": no whole frame between reference edges in the window");
    return frames;
}

int limit_cycle_window(const std::vector<double>& errors_ps, double hysteresis_ps)
{
    int side = 0, first = -1, last = -1, changes = 0;
    for (std::size_t k = 0; k < errors_ps.size(); ++k) {
        double e = errors_ps[k];
        int now = e > hysteresis_ps ? 1 : e < -hysteresis_ps ? -1 : 0;
        if (now == 0)
            continue;
        if (side != 0 && now != side) {
            if (first < 0)
                first = static_cast<int>(k);
            last = static_cast<int>(k);
            ++changes;
        }
        side = now;
    }
    if (changes < 2)
        throw Error("fewer than two sign changes, so no limit cycle to average over");
    return std::max(2, static_cast<int>(std::lround(2.0 * (last - first) / (changes - 1))));
}

StepComparison compare_steps(const std::vector<double>& deck_ps, const std::vector<double>& model_ps,
                             double hysteresis_ps)
{
    if (deck_ps.size() != model_ps.size())
        throw Error("the trajectories differ in length");
    StepComparison result{};
    result.window = limit_cycle_window(deck_ps, hysteresis_ps);
    int count = static_cast<int>(deck_ps.size()) - result.window + 1;
    if (count < 2)
        throw Error("the trajectories are shorter than two limit-cycle windows");

    auto average = [&](const std::vector<double>& e, int from) {
        double sum = 0;
        for (int k = from; k < from + result.window; ++k)
            sum += e[k];
        return sum / result.window;
    };
    double deck_settled = average(deck_ps, count - 1);
    double model_settled = average(model_ps, count - 1);
    for (int k = 0; k < count; ++k) {
        double deck = average(deck_ps, k) - deck_settled;
        double model = average(model_ps, k) - model_settled;
        result.response_ps = std::max(result.response_ps, std::abs(deck));
        result.difference_ps = std::max(result.difference_ps, std::abs(deck - model));
    }
    if (!(result.response_ps > 0))
        throw Error("the deck trajectory shows no response to compare against");
    result.error_pct = 100 * result.difference_ps / result.response_ps;
    return result;
}

SettleScan scan_settle(const std::vector<TraceRow>& rows, int expected_cycles, int hold_cycles,
                       double ref_period_s)
{
    if (expected_cycles < 1 || hold_cycles < 1 || !(ref_period_s > 0))
        throw Error("cycles, hold and reference period must be positive");
    if (rows.empty())
        throw Error("the trace holds no cycles");

    SettleScan scan{};
    scan.cycles = rows.back().cycle;
    scan.lock_cycle = -1;

    // One row a reference edge, numbered from 1, each a period after the last
    bool whole = rows.front().cycle == 1;
    for (std::size_t k = 1; k < rows.size(); ++k) {
        double gap = rows[k].time_s - rows[k - 1].time_s;
        if (rows[k].cycle != rows[k - 1].cycle + 1 || std::abs(gap - ref_period_s) > 0.025 * ref_period_s)
            whole = false;
    }
    scan.complete = whole && scan.cycles >= expected_cycles;

    for (std::size_t k = 0; k < rows.size(); ++k) {
        bool high = rows[k].lock != 0;
        bool before = k > 0 && rows[k - 1].lock != 0;
        if (high && scan.lock_cycle < 0)
            scan.lock_cycle = rows[k].cycle;
        if (!high && before)
            ++scan.drops;
    }
    scan.held = scan.complete && scan.lock_cycle >= 0 && scan.drops == 0 && rows.back().lock != 0 &&
                scan.cycles - scan.lock_cycle >= hold_cycles;
    return scan;
}

std::vector<TraceRow> read_trace(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");
    std::string line;
    if (!std::getline(in, line))
        throw Error(path + ": empty");
    auto names = split_fields(line);
    auto find = [&](const std::string& name) {
        auto it = std::find(names.begin(), names.end(), name);
        if (it == names.end())
            throw Error(path + ": no column " + name);
        return static_cast<std::size_t>(it - names.begin());
    };
    std::size_t cycle = find("cycle"), time = find("time_fs"), lock = find("lock");

    std::vector<TraceRow> rows;
    int number = 1;
    while (std::getline(in, line)) {
        ++number;
        auto fields = split_fields(line);
        if (fields.empty())
            continue;
        if (fields.size() != names.size())
            throw Error(path + ":" + std::to_string(number) + ": " + std::to_string(fields.size()) +
                        " fields, the header names " + std::to_string(names.size()));
        double values[3];
        std::size_t columns[3] = {cycle, time, lock};
        for (int i = 0; i < 3; ++i)
            if (!parse_number(fields[columns[i]], values[i]) || values[i] != std::floor(values[i]))
                throw Error(path + ":" + std::to_string(number) + ": '" + fields[columns[i]] +
                            "' is not a whole number");
        if (values[2] != 0 && values[2] != 1)
            throw Error(path + ":" + std::to_string(number) + ": lock is neither 0 nor 1");
        rows.push_back({static_cast<int>(values[0]), values[1] * 1e-15, static_cast<int>(values[2])});
    }
    if (rows.empty())
        throw Error(path + ": no cycles traced");
    return rows;
}

}  // namespace strobe
