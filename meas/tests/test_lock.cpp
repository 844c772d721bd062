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
constexpr double bound = 2 * (kick + drift + 2 * ki);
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

void test_converging()
{
    for (double step : {drift, -drift}) {
        auto e = bang_bang(20, step, ki, 10);
        auto j = judge_closed(e, bound, hysteresis);
        CHECK(j.locked == 1);
        CHECK(j.sign_changes >= 2);
        CHECK(j.swing_ps <= bound);
        CHECK_NEAR(j.bound_ps, bound, 1e-12);

        auto mirrored = judge_closed(negate(e), bound, hysteresis);
        CHECK(mirrored.locked == 1);
    }
}

void test_no_correction()
{
    // frequency step with nothing pulling it back, from either side of zero
    for (double step : {drift, -drift}) {
        for (double start : {20.0, -20.0}) {
            auto e = ramp(start, step, 11, 0);
            CHECK(judge_closed(e, bound, hysteresis).locked == 0);
        }
    }

    // a small step that stays inside the bound still crosses zero at most once
    for (double step : {6.0, -6.0}) {
        auto e = ramp(-step * 5, step, 11, 0);
        auto j = judge_closed(e, bound, hysteresis);
        CHECK(j.swing_ps < bound);
        CHECK(j.sign_changes == 1);
        CHECK(j.locked == 0);
    }

    // proportional kick with the wrong sign
    std::vector<double> e{20};
    int late = 0;
    for (int k = 0; k < 10; ++k) {
        int now = e.back() > 0 ? 1 : -1;
        e.push_back(e.back() + drift + kick * late);
        late = now;
    }
    CHECK(judge_closed(e, bound, hysteresis).locked == 0);
}

void test_drift_with_noise()
{
    // 1.5 ps of noise on a slow drift through zero, both ways
    for (double slope : {3.0, -3.0}) {
        auto e = ramp(-slope * 5, slope, 11, 1.5);
        CHECK(sign_changes(e, 0) >= 1);
        auto j = judge_closed(e, bound, hysteresis);
        CHECK(j.sign_changes <= 1);
        CHECK(j.locked == 0);
    }

    // noise alone about a fixed offset never changes sign
    for (double offset : {10.0, -10.0}) {
        auto e = ramp(offset, 0, 11, 1.5);
        CHECK(judge_closed(e, bound, hysteresis).locked == 0);
    }
}

void test_diverging()
{
    for (double start : {10.0, -10.0}) {
        std::vector<double> e{start};
        for (int k = 0; k < 10; ++k)
            e.push_back(-1.6 * e.back());
        auto j = judge_closed(e, bound, hysteresis);
        CHECK(j.sign_changes >= 2);
        CHECK(j.swing_ps > bound);
        CHECK(j.locked == 0);
    }

    // integral of the wrong sign, which pushes the step further
    for (double step : {drift, -drift}) {
        auto e = bang_bang(20, step, -10 * ki, 10);
        CHECK(judge_closed(e, bound, hysteresis).locked == 0);
    }
}

void test_swing()
{
    std::vector<double> e{40, -90, 60, -20};
    CHECK_NEAR(judge_closed(e, bound, hysteresis).swing_ps, 90, 1e-12);
    std::vector<double> reversed(e.rbegin(), e.rend());
    CHECK_NEAR(judge_closed(reversed, bound, hysteresis).swing_ps, 90, 1e-12);

    // just outside the bound at either end of the run
    std::vector<double> late_peak{20, -40, 40, -bound - 0.5};
    std::vector<double> early_peak{bound + 0.5, -40, 40, -20};
    CHECK(judge_closed(late_peak, bound, hysteresis).locked == 0);
    CHECK(judge_closed(early_peak, bound, hysteresis).locked == 0);

    CHECK_THROWS(judge_closed({10, -10}, bound, hysteresis));
    CHECK_THROWS(judge_closed(e, 0, hysteresis));
    CHECK_THROWS(judge_closed(e, 1, hysteresis));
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
    auto closed = run("lock closed " + converging + " --kick-ps 45 --drift-ps 22", code);
    CHECK(code == 0);
    CHECK(closed["locked"] == 1);
    CHECK_NEAR(closed["bound_ps"], bound, 1e-9);
    CHECK(closed["sign_changes"] >= 2);

    std::string dead = scratch + "/errors_dead.txt";
    text.clear();
    for (double e : ramp(20, -drift, 11, 0))
        text += std::to_string(e) + "\n";
    write(dead, text);
    CHECK(run("lock closed " + dead + " --kick-ps 45 --drift-ps 22", code)["locked"] == 0);
    CHECK(code == 0);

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

    run("lock closed " + dead, code);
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
    test_converging();
    test_no_correction();
    test_drift_with_noise();
    test_diverging();
    test_swing();
    test_window();
    test_compare();
    test_settle_scan();
    test_files();
    test_command();
    return check::finish();
}
