#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <string>
#include <vector>

#include "check.hpp"
#include "lock_judge.hpp"
#include "waveform.hpp"

using namespace strobe;

namespace {

std::string tool;
std::string scratch;

constexpr double kick = 45;     // ps, second acquisition stage
constexpr double drift = 19;    // ps a cycle, three fine-fine units at N = 21
constexpr double ki = 1.5;      // ps a cycle a decision
constexpr double hysteresis = 2;

// Uniform noise in [-amplitude, amplitude] from a fixed-seed LCG
struct Noise {
    unsigned state = 12345;
    double operator()(double amplitude)
    {
        state = state * 1103515245u + 12345u;
        return amplitude * (((state >> 8) & 0xffff) / 32767.5 - 1.0);
    }
};

// Bang-bang loop whose kick and integral act one cycle after each decision
std::vector<double> bang_bang(double start, double step, double gain, int cycles)
{
    std::vector<double> e{start};
    double rate = step;
    int late = 0;
    for (int k = 0; k < cycles; ++k) {
        int now = e.back() > 0 ? 1 : -1;
        e.push_back(e.back() + rate - kick * late);
        rate -= gain * late;
        late = now;
    }
    return e;
}

std::vector<double> ramp(double start, double slope, int count, double noise_amplitude)
{
    Noise noise;
    std::vector<double> e;
    for (int k = 0; k < count; ++k)
        e.push_back(start + slope * k + noise(noise_amplitude));
    return e;
}

std::vector<double> negate(std::vector<double> e)
{
    for (double& x : e)
        x = -x;
    return e;
}

void test_bound()
{
    CHECK_NEAR(kick_bound_ps(45, 19), 128, 1e-12);
    CHECK_NEAR(kick_bound_ps(45, -19), 128, 1e-12);
    CHECK_NEAR(kick_bound_ps(10, 0), 20, 1e-12);
    CHECK_THROWS(kick_bound_ps(0, 19));
    CHECK_THROWS(kick_bound_ps(-45, 19));
}

void test_sign_changes()
{
    std::vector<double> chatter{-5, -1, 1, -1, 1.5, 5, 6};
    CHECK(sign_changes(chatter, 0) == 3);
    CHECK(sign_changes(chatter, hysteresis) == 1);

    std::vector<double> swing{30, 10, -30, -10, 20, 1, -1, 25};
    CHECK(sign_changes(swing, hysteresis) == 2);
    CHECK(sign_changes(negate(swing), hysteresis) == 2);
}

// Closed run from e(k+1) = e(k) + D - g kick(k) s(k-1), with the step from stage 2 to stage 3
// at step_edge and decisions about a threshold
constexpr double kick2 = 48.5;  // ps, the tt run's stage-2 kick
constexpr double kick3 = kick2 / 4;
constexpr double closed_bound = 2 * (kick2 + drift);

std::vector<ClosedEdge> closed_run(double start, double drift_ps, double gain, int step_edge = 6,
                                   double noise_amplitude = 0, double threshold = 0, double last_kick = kick3,
                                   int free_frames = 1)
{
    Noise noise;
    std::vector<ClosedEdge> edges;
    double e = start;
    for (int k = 0; k < 12; ++k) {
        double kick = k < free_frames ? 0 : k < step_edge ? kick2 : last_kick;
        edges.push_back({e, e > threshold ? 1 : 0, kick});
        int s = k < free_frames ? 0 : edges[k - 1].early ? 1 : -1;
        e += drift_ps - gain * kick * s + noise(noise_amplitude);
    }
    return edges;
}

void test_tt_run()
{
    // The tt run that the old rule passed: it drifts away after the step to stage 3
    std::vector<double> e{16.4, 49.3, 60.5, 47.9, 13.7, -7.5, 40.9, 112.6, 119.3, 136.8, 140.3, 150.4};
    for (int step = 4; step <= 7; ++step) {
        std::vector<ClosedEdge> edges;
        for (std::size_t k = 0; k < e.size(); ++k)
            edges.push_back({e[k], e[k] > 0 ? 1 : 0, k == 0 ? 0 : static_cast<int>(k) < step ? kick2 : kick2 / 4});
        auto j = judge_closed(edges, 173.1, hysteresis);
        CHECK(j.sign_changes == 2);
        CHECK_NEAR(j.swing_ps, 150.4, 1e-9);
        CHECK(j.locked == 0);
        CHECK(j.correction_last_ps < std::abs(j.fit.drift_last_ps));
        CHECK(j.fit.last_stage == 11 - step);
        CHECK_NEAR(j.fit.kick_last_ps, kick2 / 4, 1e-12);
    }
}

void test_converging()
{
    for (double d : {8.0, -8.0}) {
        for (double start : {20.0, -20.0}) {
            auto edges = closed_run(start, d, 1);
            auto j = judge_closed(edges, closed_bound, hysteresis);
            CHECK(j.locked == 1);
            CHECK(j.sign_changes >= 2);
            CHECK(j.swing_ps <= closed_bound);
            CHECK_NEAR(j.bound_ps, closed_bound, 1e-12);
            CHECK_NEAR(j.fit.gain, 1, 1e-9);
            CHECK_NEAR(j.fit.drift_ps, d, 1e-9);
            CHECK_NEAR(j.fit.drift_last_ps, d, 1e-9);
            CHECK_NEAR(j.correction_last_ps, kick3, 1e-9);
            CHECK(j.fit.acting == 10);
            CHECK(j.fit.last_stage == 5);

            // 1.5 ps of noise on every frame, and the bbpd's threshold 15 ps off zero
            auto noisy = judge_closed(closed_run(start, d, 1, 6, 1.5, 15), closed_bound, hysteresis);
            CHECK(noisy.locked == 1);
            CHECK(std::abs(noisy.fit.gain - 1) < 0.1);
        }
    }
}

void test_dead_loop()
{
    for (double d : {8.0, -8.0}) {
        for (double start : {20.0, -20.0}) {
            auto j = judge_closed(closed_run(start, d, 0), closed_bound, hysteresis);
            CHECK(j.locked == 0);
            CHECK_NEAR(j.fit.gain, 0, 1e-9);
            CHECK_NEAR(j.fit.drift_last_ps, d, 1e-9);
        }
    }

    // noise about zero crosses it often enough for the old rule, within the bound
    auto wander = closed_run(0, 0.5, 0, 6, 8);
    auto mirrored = wander;
    for (auto& edge : mirrored) {
        edge.error_ps = -edge.error_ps;
        edge.early = edge.error_ps > 0;
    }
    for (const auto& edges : {wander, mirrored}) {
        auto j = judge_closed(edges, closed_bound, hysteresis);
        CHECK(j.sign_changes >= 2);
        CHECK(j.swing_ps < closed_bound);
        CHECK(j.fit.gain < gain_low);
        CHECK(j.locked == 0);
    }
}

void test_wrong_sign()
{
    for (double d : {8.0, -8.0}) {
        for (double start : {20.0, -20.0}) {
            auto j = judge_closed(closed_run(start, d, -1), closed_bound, hysteresis);
            CHECK(j.locked == 0);
            CHECK_NEAR(j.fit.gain, -1, 1e-9);
        }
    }

    // The wrong sign held within the bound still fails on its gain
    for (double start : {20.0, -20.0}) {
        auto edges = closed_run(start, 8, -1);
        auto j = judge_closed(edges, 1e4, hysteresis);
        CHECK(j.locked == 0);
        CHECK(j.swing_ps <= 1e4);
    }
}

void test_drift_past_the_last_kick()
{
    // The stage-2 kick holds a drift of 20 ps a cycle and the stage-3 kick of 12.1 ps does not
    for (double d : {20.0, -20.0}) {
        for (double start : {20.0, -20.0}) {
            auto j = judge_closed(closed_run(start, d, 1, 7), closed_bound, hysteresis);
            CHECK(j.locked == 0);
            CHECK_NEAR(j.fit.gain, 1, 1e-9);
            CHECK_NEAR(j.fit.drift_last_ps, d, 1e-9);
            CHECK(j.correction_last_ps < std::abs(j.fit.drift_last_ps));
        }
    }

    // the same loop with a last kick of half the stage-2 kick holds
    CHECK(judge_closed(closed_run(20, 20, 1, 7, 0, 0, kick2 / 2), closed_bound, hysteresis).locked == 1);
    CHECK(judge_closed(closed_run(-20, -20, 1, 7, 0, 0, kick2 / 2), closed_bound, hysteresis).locked == 1);
}

void test_fit_needs()
{
    auto edges = closed_run(20, 8, 1);
    CHECK_THROWS(fit_loop(std::vector<ClosedEdge>(edges.begin(), edges.begin() + 5)));
    CHECK(fit_loop(std::vector<ClosedEdge>(edges.begin(), edges.begin() + 6)).acting == 4);

    // one decision and one kick throughout: drift and gain cannot be told apart
    std::vector<ClosedEdge> same;
    for (int k = 0; k < 12; ++k)
        same.push_back({10.0 + 3 * k, 1, k == 0 ? 0 : kick2});
    CHECK_THROWS(fit_loop(same));

    // a stage that starts at the last acting edge
    CHECK_THROWS(fit_loop(closed_run(20, 8, 1, 10)));
    CHECK(fit_loop(closed_run(20, 8, 1, 9)).last_stage == 2);

    // the deck's two frames before the first decision acts
    auto deck_start = fit_loop(closed_run(20, 8, 1, 6, 0, 0, kick3, 2));
    CHECK(deck_start.acting == 9);
    CHECK_NEAR(deck_start.gain, 1, 1e-9);
    CHECK_NEAR(deck_start.drift_last_ps, 8, 1e-9);
    std::vector<ClosedEdge> unkicked(12, ClosedEdge{10, 1, 0});
    CHECK_THROWS(fit_loop(unkicked));

    auto ended = edges;
    ended.back().early = -1;
    ended.back().kick_ps = std::nan("");
    CHECK_NEAR(fit_loop(ended).gain, fit_loop(edges).gain, 1e-12);
    auto early_end = edges;
    early_end[10].kick_ps = std::nan("");
    CHECK_THROWS(fit_loop(early_end));

    auto negative = edges;
    negative[4].kick_ps = -kick2;
    CHECK_THROWS(fit_loop(negative));
    auto undecided = edges;
    undecided[3].early = 2;
    CHECK_THROWS(fit_loop(undecided));
    auto broken = edges;
    broken[5].error_ps = std::nan("");
    CHECK_THROWS(fit_loop(broken));
}

void test_swing()
{
    auto edges = closed_run(20, 8, 1);
    edges[3].error_ps = -90;
    CHECK_NEAR(judge_closed(edges, closed_bound, hysteresis).swing_ps, 90, 1e-12);

    // just outside the bound at either end of the run
    auto late_peak = closed_run(20, 8, 1);
    late_peak.back().error_ps = -closed_bound - 0.5;
    auto early_peak = closed_run(20, 8, 1);
    early_peak.front().error_ps = closed_bound + 0.5;
    CHECK(judge_closed(late_peak, closed_bound, hysteresis).locked == 0);
    CHECK(judge_closed(early_peak, closed_bound, hysteresis).locked == 0);

    // one sign change only
    auto once = closed_run(20, 8, 1);
    for (auto& edge : once)
        edge.error_ps = std::abs(edge.error_ps) + 3;
    once.back().error_ps = -10;
    auto j = judge_closed(once, closed_bound, hysteresis);
    CHECK(j.sign_changes == 1);
    CHECK(j.locked == 0);

    CHECK_THROWS(judge_closed(edges, 0, hysteresis));
    CHECK_THROWS(judge_closed(edges, 1, hysteresis));
}

// MODEL AGREEMENT

void test_window()
{
    std::vector<double> square{10, 12, -10, -12, 10, 12, -10, -12, 10, 12};
    CHECK(limit_cycle_window(square, hysteresis) == 4);
    std::vector<double> six{10, 12, 14, -10, -12, -14, 10, 12, 14, -10, -12, -14};
    CHECK(limit_cycle_window(six, hysteresis) == 6);
    CHECK(limit_cycle_window(negate(six), hysteresis) == 6);
    CHECK_THROWS(limit_cycle_window(ramp(-20, 10, 8, 0), hysteresis));
}

void test_compare()
{
    auto deck = bang_bang(20, drift, ki, 13);
    int window = limit_cycle_window(deck, hysteresis);

    // a constant offset is taken out by each trajectory's own settled value
    std::vector<double> shifted = deck;
    for (double& e : shifted)
        e += 7;
    auto same = compare_steps(deck, shifted, hysteresis);
    CHECK_NEAR(same.error_pct, 0, 1e-9);
    CHECK(same.window == window);
    CHECK(same.response_ps > 10);

    // twice the response about the same settled value
    double settled = 0;
    for (std::size_t k = deck.size() - window; k < deck.size(); ++k)
        settled += deck[k] / window;
    std::vector<double> doubled;
    for (double e : deck)
        doubled.push_back(settled + 2 * (e - settled));
    CHECK_NEAR(compare_steps(deck, doubled, hysteresis).error_pct, 100, 1e-9);

    // a known difference, early in the run and in the middle
    for (std::size_t at : {std::size_t(0), std::size_t(4)}) {
        std::vector<double> bumped = deck;
        for (std::size_t k = at; k < at + window; ++k)
            bumped[k] += 6;
        auto result = compare_steps(deck, bumped, hysteresis);
        CHECK_NEAR(result.difference_ps, 6, 1e-9);
        CHECK_NEAR(result.error_pct, 600 / result.response_ps, 1e-9);
    }

    // mirrored step
    auto mirrored = compare_steps(negate(deck), negate(shifted), hysteresis);
    CHECK_NEAR(mirrored.error_pct, 0, 1e-9);
    CHECK_NEAR(mirrored.response_ps, same.response_ps, 1e-9);

    std::vector<double> shorter(deck.begin(), deck.end() - 1);
    CHECK_THROWS(compare_steps(deck, shorter, hysteresis));
    CHECK_THROWS(compare_steps(ramp(-20, 10, 8, 0), ramp(-20, 10, 8, 0), hysteresis));
    std::vector<double> brief(deck.begin(), deck.begin() + 4);
    CHECK_THROWS(compare_steps(brief, brief, hysteresis));
}

// TRACES

std::vector<TraceRow> trace(int cycles, int rise, int fall = -1)
{
    std::vector<TraceRow> rows;
    for (int c = 1; c <= cycles; ++c)
        rows.push_back({c, 110e-9 + c * 40e-9, c >= rise && (fall < 0 || c < fall)});
    return rows;
}

void test_settle_scan()
{
    auto full = scan_settle(trace(200, 121), 200, 24, 40e-9);
    CHECK(full.complete == 1);
    CHECK(full.lock_cycle == 121);
    CHECK(full.held == 1);
    CHECK(full.drops == 0);
    CHECK(full.cycles == 200);

    // a run cut at cycle 150 of 200 fails even though lock held 29 cycles in it
    auto cut = scan_settle(trace(150, 121), 200, 24, 40e-9);
    CHECK(cut.complete == 0);
    CHECK(cut.lock_cycle == 121);
    CHECK(cut.held == 0);

    // lock that falls at cycle 180, after the 24 cycles
    auto dropped = scan_settle(trace(200, 121, 180), 200, 24, 40e-9);
    CHECK(dropped.drops == 1);
    CHECK(dropped.held == 0);

    // lock that falls and rises again
    auto rows = trace(200, 100);
    for (auto& row : rows)
        if (row.cycle >= 130 && row.cycle < 140)
            row.lock = 0;
    auto regained = scan_settle(rows, 200, 24, 40e-9);
    CHECK(regained.drops == 1);
    CHECK(regained.lock_cycle == 100);
    CHECK(regained.held == 0);

    auto late = scan_settle(trace(200, 190), 200, 24, 40e-9);
    CHECK(late.held == 0);
    auto just = scan_settle(trace(200, 176), 200, 24, 40e-9);
    CHECK(just.held == 1);

    auto never = scan_settle(trace(200, 500), 200, 24, 40e-9);
    CHECK(never.lock_cycle == -1);
    CHECK(never.held == 0);

    // a missed reference edge, and a cycle traced twice
    auto gap = trace(200, 121);
    gap.erase(gap.begin() + 60);
    CHECK(scan_settle(gap, 200, 24, 40e-9).complete == 0);
    auto slipped = trace(200, 121);
    for (std::size_t k = 60; k < slipped.size(); ++k)
        slipped[k].time_s += 40e-9;
    CHECK(scan_settle(slipped, 200, 24, 40e-9).complete == 0);

    CHECK_THROWS(scan_settle({}, 200, 24, 40e-9));
    CHECK_THROWS(scan_settle(trace(200, 121), 0, 24, 40e-9));
}

void write(const std::string& path, const std::string& text)
{
    std::ofstream(path) << text;
}

void test_files()
{
    std::string good = scratch + "/trace_good.txt";
    write(good, "cycle time_fs state lock\n1 150000000 5 0\n2 190000000 5 1\n\n3 230000000 5 1\n");
    auto rows = read_trace(good);
    CHECK(rows.size() == 3);
    CHECK(rows[1].lock == 1);
    CHECK_NEAR(rows[2].time_s, 230e-9, 1e-18);

    std::string short_row = scratch + "/trace_short.txt";
    write(short_row, "cycle time_fs state lock\n1 150000000 5 0\n2 190000000 5\n");
    CHECK_THROWS(read_trace(short_row));
    std::string no_lock = scratch + "/trace_nolock.txt";
    write(no_lock, "cycle time_fs state\n1 150000000 5\n");
    CHECK_THROWS(read_trace(no_lock));
    std::string bad_lock = scratch + "/trace_badlock.txt";
    write(bad_lock, "cycle time_fs lock\n1 150000000 2\n");
    CHECK_THROWS(read_trace(bad_lock));
    std::string text = scratch + "/trace_text.txt";
    write(text, "cycle time_fs lock\n1 15x 0\n");
    CHECK_THROWS(read_trace(text));
    std::string header_only = scratch + "/trace_header.txt";
    write(header_only, "cycle time_fs lock\n");
    CHECK_THROWS(read_trace(header_only));
    CHECK_THROWS(read_trace(scratch + "/no_such_trace.txt"));

    std::string errors = scratch + "/errors_good.txt";
    write(errors, "20.5\n-3\n\n12\n");
    auto values = read_errors(errors);
    CHECK(values.size() == 3);
    CHECK_NEAR(values[1], -3, 1e-12);
    std::string garbled = scratch + "/errors_garbled.txt";
    write(garbled, "20.5\n-3 4\n");
    CHECK_THROWS(read_errors(garbled));
    CHECK_THROWS(read_errors(scratch + "/no_such_errors.txt"));

    std::string edges = scratch + "/edges_good.txt";
    write(edges, "20.5 1 0\n\n-3 0 48.5\n12 1 12.125\n");
    auto read = read_closed_edges(edges);
    CHECK(read.size() == 3);
    CHECK(read[1].early == 0);
    CHECK_NEAR(read[2].kick_ps, 12.125, 1e-12);
    std::string two = scratch + "/edges_two.txt";
    write(two, "20.5 1 0\n-3 0\n");
    CHECK_THROWS(read_closed_edges(two));
    std::string half = scratch + "/edges_half.txt";
    write(half, "20.5 0.5 0\n");
    CHECK_THROWS(read_closed_edges(half));
    std::string negative = scratch + "/edges_negative.txt";
    write(negative, "20.5 1 -48.5\n");
    CHECK_THROWS(read_closed_edges(negative));
    std::string word = scratch + "/edges_word.txt";
    write(word, "20.5 early 48.5\n");
    CHECK_THROWS(read_closed_edges(word));
    std::string last = scratch + "/edges_last.txt";
    write(last, "20.5 1 0\n-3 0 48.5\n12\n");
    auto ended = read_closed_edges(last);
    CHECK(ended.size() == 3);
    CHECK(ended[2].early == -1);
    std::string inner = scratch + "/edges_inner.txt";
    write(inner, "20.5 1 0\n-3\n12 1 48.5\n");
    CHECK_THROWS(read_closed_edges(inner));
    std::string empty = scratch + "/edges_empty.txt";
    write(empty, "\n");
    CHECK_THROWS(read_closed_edges(empty));
    CHECK_THROWS(read_closed_edges(scratch + "/no_such_edges.txt"));
}

std::string edges_text(const std::vector<ClosedEdge>& edges)
{
    // the last error alone, as the bench writes it
    std::string text;
    for (std::size_t k = 0; k + 1 < edges.size(); ++k)
        text += std::to_string(edges[k].error_ps) + " " + std::to_string(edges[k].early) + " " +
                std::to_string(edges[k].kick_ps) + "\n";
    return text + std::to_string(edges.back().error_ps) + "\n";
}

// CLOSED RUN FRAMES

struct FramePlan {
    int early;
    int base;
    int kick;
};

// Reference edges every 40 ns from 10 ns, the decision set 20 ns after each edge, the base from the
// edge, the kick from 10 to 25 ns into the frame, and the dither line on in every other 7.6 ns slot
std::string frames_wave(const std::vector<FramePlan>& plan, double early_level = -1)
{
    std::string text = "time v(ref) v(early) ffine_code v(g63)\n";
    double vdd = 1.2;
    double end = 10e-9 + 40e-9 * plan.size() + 5e-9;
    for (int i = 0; i * 0.25e-9 <= end; ++i) {
        double t = i * 0.25e-9;
        int k = static_cast<int>(std::floor((t - 10e-9) / 40e-9));
        double into = t - 10e-9 - 40e-9 * k;
        bool inside = k >= 0 && k < static_cast<int>(plan.size());
        double ref = inside && into < 20e-9 ? vdd : 0;
        if (k == static_cast<int>(plan.size()) && into < 20e-9)
            ref = vdd;
        double early = 0;
        if (inside)
            early = into >= 20e-9 ? plan[k].early * vdd : k > 0 ? plan[k - 1].early * vdd : 0;
        if (early_level >= 0 && inside && k == 1 && into >= 20e-9)
            early = early_level;
        int count = inside ? plan[k].base + (into >= 10e-9 && into < 25e-9 ? plan[k].kick : 0) : 30;
        double g63 = static_cast<int>(t / 7.6e-9) % 2 ? vdd : 0;
        char line[160];
        std::snprintf(line, sizeof line, "%.6e %g %g %g %g\n", t, ref, early, count + g63 / vdd, g63);
        text += line;
    }
    return text;
}

void test_frames()
{
    std::vector<FramePlan> plan{{1, 30, 0}, {1, 30, -16}, {0, 29, -16}, {1, 29, 16}, {0, 30, -4}};
    std::string path = scratch + "/frames.txt";
    write(path, frames_wave(plan));
    auto frames = closed_frames(read_waveform(path), {}, FrameReading{});
    CHECK(frames.size() == plan.size());
    for (std::size_t k = 0; k < frames.size() && k < plan.size(); ++k) {
        CHECK_NEAR(frames[k].ref_s, 10e-9 + 40e-9 * k, 0.3e-9);
        CHECK(frames[k].early == plan[k].early);
        CHECK(frames[k].base == plan[k].base);
        CHECK(frames[k].kick_units == plan[k].kick);
    }

    Window later;
    later.from = 60e-9;
    CHECK(closed_frames(read_waveform(path), later, FrameReading{}).size() == 3);

    // a decision between the levels, a frame of three counts, and a wave without the dither line
    std::string undecided = scratch + "/frames_undecided.txt";
    write(undecided, frames_wave(plan, 0.6));
    CHECK_THROWS(closed_frames(read_waveform(undecided), {}, FrameReading{}));

    std::string text = frames_wave(plan);
    std::string three = scratch + "/frames_three.txt";
    std::string changed;
    std::size_t at = 0;
    int row = 0;
    while (at < text.size()) {
        std::size_t stop = text.find('\n', at);
        std::string line = text.substr(at, stop - at);
        at = stop + 1;
        // 60 to 62 ns, inside the second frame, at count 40
        if (row >= 240 && row < 248) {
            auto fields = split_fields(line);
            double g63;
            parse_number(fields[4], g63);
            line = fields[0] + " " + fields[1] + " " + fields[2] + " " + std::to_string(40 + g63 / 1.2) + " " + fields[4];
        }
        changed += line + "\n";
        ++row;
    }
    write(three, changed);
    CHECK_THROWS(closed_frames(read_waveform(three), {}, FrameReading{}));

    std::string plain = scratch + "/frames_plain.txt";
    write(plain, "time v(ref) v(early) ffine_code\n0 0 0 30\n1e-9 1.2 0 30\n");
    CHECK_THROWS(closed_frames(read_waveform(plain), {}, FrameReading{}));
}

// COMMAND

std::map<std::string, double> run(const std::string& arguments, int& code)
{
    std::map<std::string, double> figures;
    std::string command = "'" + tool + "' " + arguments + " 2>/dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    char buffer[256];
    while (pipe && std::fgets(buffer, sizeof buffer, pipe)) {
        std::string line = buffer;
        auto equals = line.find('=');
        double value;
        if (equals != std::string::npos && parse_number(split_fields(line.substr(equals + 1))[0], value))
            figures[split_fields(line.substr(0, equals))[0]] = value;
    }
    int status = pipe ? pclose(pipe) : -1;
    code = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return figures;
}

void test_command()
{
    std::string converging = scratch + "/errors_converging.txt";
    std::string text;
    for (double e : bang_bang(20, -drift, ki, 10))
        text += std::to_string(e) + "\n";
    write(converging, text);

    int code;
    std::string holding = scratch + "/edges_converging.txt";
    write(holding, edges_text(closed_run(-20, 8, 1)));
    auto closed = run("lock closed " + holding + " --kick-ps 48.5 --drift-ps 19", code);
    CHECK(code == 0);
    CHECK(closed["locked"] == 1);
    CHECK_NEAR(closed["bound_ps"], closed_bound, 1e-9);
    CHECK(closed["sign_changes"] >= 2);
    CHECK_NEAR(closed["gain"], 1, 1e-4);
    CHECK_NEAR(closed["drift_last_ps"], 8, 1e-3);
    CHECK_NEAR(closed["correction_last_ps"], kick3, 1e-3);

    std::string drifting = scratch + "/edges_drifting.txt";
    write(drifting, edges_text(closed_run(20, -20, 1, 7)));
    auto away = run("lock closed " + drifting + " --kick-ps 48.5 --drift-ps 19", code);
    CHECK(code == 0);
    CHECK(away["locked"] == 0);
    CHECK_NEAR(away["drift_last_ps"], -20, 1e-3);

    // the old file of errors alone, and a run too short to fit
    run("lock closed " + converging + " --kick-ps 48.5 --drift-ps 19", code);
    CHECK(code != 0);
    auto cut_edges = closed_run(-20, 8, 1);
    cut_edges.resize(5);
    std::string short_run = scratch + "/edges_short.txt";
    write(short_run, edges_text(cut_edges));
    run("lock closed " + short_run + " --kick-ps 48.5 --drift-ps 19", code);
    CHECK(code != 0);

    std::string dead = scratch + "/errors_dead.txt";
    text.clear();
    for (double e : ramp(20, -drift, 11, 0))
        text += std::to_string(e) + "\n";
    write(dead, text);

    std::string cut = scratch + "/trace_cut.txt";
    text = "cycle time_fs lock\n";
    for (auto& row : trace(150, 121))
        text += std::to_string(row.cycle) + " " + std::to_string(static_cast<long long>(row.time_s * 1e15 + 0.5)) +
                " " + std::to_string(row.lock) + "\n";
    write(cut, text);
    auto scan = run("lock settle " + cut + " --cycles 200 --hold 24", code);
    CHECK(code == 0);
    CHECK(scan["complete"] == 0);
    CHECK(scan["held"] == 0);
    CHECK(scan["lock_cycle"] == 121);

    std::string model = scratch + "/errors_model.txt";
    text.clear();
    for (double e : bang_bang(20, -drift, ki, 10))
        text += std::to_string(e + 5) + "\n";
    write(model, text);
    auto compared = run("lock compare " + converging + " " + model, code);
    CHECK(code == 0);
    CHECK(std::abs(compared["step_error_pct"]) < 1e-3);
    CHECK(compared["window"] >= 2);
    auto apart = run("lock compare " + converging + " " + dead, code);
    CHECK(code == 0);
    CHECK(apart["step_error_pct"] > 50);
    run("lock compare " + converging + " " + scratch + "/errors_good.txt", code);
    CHECK(code != 0);
    run("lock compare " + converging, code);
    CHECK(code != 0);

    run("lock closed " + holding, code);
    CHECK(code != 0);
    run("lock frames " + scratch + "/frames.txt --from 0 --to 1e-6", code);
    CHECK(code == 0);
    run("lock frames " + scratch + "/frames_plain.txt", code);
    CHECK(code != 0);
    run("lock settle " + scratch + "/no_such_trace.txt --cycles 200 --hold 24", code);
    CHECK(code != 0);
    run("lock sideways " + dead, code);
    CHECK(code != 0);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::printf("usage: test_lock STROBE_MEAS SCRATCH\n");
        return 2;
    }
    tool = argv[1];
    scratch = argv[2];
    test_bound();
    test_sign_changes();
    test_tt_run();
    test_converging();
    test_dead_loop();
    test_wrong_sign();
    test_drift_past_the_last_kick();
    test_fit_needs();
    test_swing();
    test_window();
    test_compare();
    test_settle_scan();
    test_files();
    test_frames();
    test_command();
    return check::finish();
}
