#include <cmath>
#include <cstdio>
#include <limits>
#include <stdexcept>

#include "judge.hpp"

namespace {

int failures = 0;
int checks = 0;

void expect(bool ok, const char* what, int line)
{
    ++checks;
    if (!ok) {
        ++failures;
        std::printf("FAIL line %d: %s\n", line, what);
    }
}

#define EXPECT(condition) expect((condition), #condition, __LINE__)

template <class F>
bool throws(F f)
{
    try {
        f();
    } catch (const std::invalid_argument&) {
        return true;
    }
    return false;
}

std::vector<bool> levels(const char* text)
{
    std::vector<bool> out;
    for (const char* c = text; *c; ++c)
        out.push_back(*c == '1');
    return out;
}

// fb edges of a ring whose period is period_ps[k] in reference cycle k
std::vector<double> fb_from(const std::vector<double>& period_ps, int n)
{
    std::vector<double> fb{0.0};
    for (std::size_t k = 1; k < period_ps.size(); ++k)
        fb.push_back(fb.back() + n * period_ps[k]);
    return fb;
}

void lock_tests()
{
    auto lock = levels("0001111000111111");
    EXPECT(logic::lock_rise(lock, 0, 4) == 3);
    EXPECT(logic::lock_rise(lock, 0, 5) == 10);
    EXPECT(logic::lock_rise(lock, 0, 7) == -1);
    EXPECT(logic::lock_rise(lock, 4, 3) == 4);        // high at the start of the search
    EXPECT(logic::lock_rise(levels("0000"), 0, 1) == -1);
    EXPECT(logic::lock_rise(levels("1111"), 0, 4) == 0);

    EXPECT(logic::held(lock, 10, 16));
    EXPECT(!logic::held(lock, 3, 11));
    EXPECT(!logic::held(lock, 10, 17));               // past the end
    EXPECT(!logic::held(lock, 5, 5));

    EXPECT(logic::first_drop(lock, 3) == 7);
    EXPECT(logic::first_drop(lock, 10) == -1);
    EXPECT(logic::first_drop(levels("0111"), 0) == 0);
}

void step_tests()
{
    const int n = 20;
    // a loop that lengthens the period after each early decision, two cycles later
    std::vector<bool> early = levels("1100110011001100");
    std::vector<double> period(early.size(), 2000.0);
    for (std::size_t k = 2; k < early.size(); ++k)
        period[k] = period[k - 1] + (early[k - 2] ? 0.3 : -0.3);
    std::vector<double> none(early.size(), 0.0);
    auto right = logic::period_steps(fb_from(period, n), early, none, n, 2, 0.1);
    EXPECT(right.checked == 14);
    EXPECT(right.wrong == 0);

    // the same loop with a period that falls 2 ps at cycle 10 after an early decision
    auto falling = period;
    for (std::size_t k = 10; k < falling.size(); ++k)
        falling[k] -= 2.0;
    auto slipped = logic::period_steps(fb_from(falling, n), early, none, n, 2, 0.5);
    EXPECT(early[8]);
    EXPECT(slipped.wrong == 1 && slipped.worst_cycle == 10);
    EXPECT(std::abs(slipped.worst_ps - 1.7) < 1e-9);

    // and one that rises 2 ps after a late decision
    auto rising = period;
    for (std::size_t k = 12; k < rising.size(); ++k)
        rising[k] += 2.0;
    auto risen = logic::period_steps(fb_from(rising, n), early, none, n, 2, 0.5);
    EXPECT(!early[10]);
    EXPECT(risen.wrong == 1 && risen.worst_cycle == 12);

    // a step the bench applied is taken out, in both signs
    std::vector<double> drift(early.size(), 0.0);
    drift[10] = -2.0;
    EXPECT(logic::period_steps(fb_from(falling, n), early, drift, n, 2, 0.5).wrong == 0);
    drift[10] = 0.0;
    drift[12] = 2.0;
    EXPECT(logic::period_steps(fb_from(rising, n), early, drift, n, 2, 0.5).wrong == 0);

    // a factor of N: the same step read with N = 10 doubles
    auto doubled = logic::period_steps(fb_from(falling, n), early, none, 10, 2, 0.5);
    EXPECT(std::abs(doubled.worst_ps - 2 * 1.7) < 1e-9);

    // steps that follow the opposite decision are all wrong
    std::vector<bool> swapped;
    for (bool e : early)
        swapped.push_back(!e);
    EXPECT(logic::period_steps(fb_from(period, n), swapped, none, n, 2, 0.1).wrong == 14);

    // unknown phase is passed over, garbled input fails
    auto gap = fb_from(period, n);
    gap[5] = std::numeric_limits<double>::quiet_NaN();
    EXPECT(logic::period_steps(gap, early, none, n, 2, 0.1).checked == 11);
    EXPECT(throws([&] { logic::period_steps(gap, levels("10"), none, n, 2, 0.1); }));
    EXPECT(throws([&] { logic::period_steps(gap, early, none, 0, 2, 0.1); }));
    EXPECT(throws([&] { logic::period_steps(gap, early, none, n, 1, 0.1); }));
}

void kick_tests()
{
    // q4 every 8 ns, ref every 40 ns, 0.2 ns from a logic edge to the ring
    std::vector<double> q4, ref;
    for (int k = 0; k < 20; ++k)
        q4.push_back(8000.0 * k);
    for (int k = 0; k < 4; ++k)
        ref.push_back(40000.0 * k + 100.0);

    // up kick of 2 q4 cycles from 8.2 ns, a base step of 20 units after the ref edge at 40.1 ns,
    // dither of one unit, down kick of 3 q4 cycles from 48.2 ns
    std::vector<logic::Sample> trace = {
        {0.0, 32},     {8200.0, 48},  {24200.0, 32}, {30000.0, 33}, {32200.0, 32},
        {40300.0, 52}, {48200.0, 36}, {72200.0, 52}, {80300.0, 53},
    };
    auto kicks = logic::find_kicks(trace, q4, 200.0, 8);
    EXPECT(kicks.size() == 2);
    EXPECT(kicks[0].sign == 1 && kicks[0].start_ps == 8200.0 && kicks[0].end_ps == 24200.0);
    EXPECT(kicks[1].sign == -1 && kicks[1].start_ps == 48200.0 && kicks[1].end_ps == 72200.0);

    // with the delay wrong by 100 ps no step meets a q4 edge
    EXPECT(logic::find_kicks(trace, q4, 300.0, 8).empty());

    auto inside = logic::judge_kicks(kicks, q4, ref, 200.0, 3);
    EXPECT(inside.up == 1 && inside.down == 1);
    EXPECT(inside.longest_q4 == 3);
    EXPECT(inside.too_long == 0 && inside.straddling == 0);
    auto short_limit = logic::judge_kicks(kicks, q4, ref, 200.0, 2);
    EXPECT(short_limit.too_long == 1);

    // a kick that runs over the ref edge at 80.1 ns, in each sign
    for (int sign : {1, -1}) {
        std::vector<logic::Sample> late = {{0.0, 32}, {64200.0, 32 + 16 * sign}, {88200.0, 32}};
        auto over = logic::judge_kicks(logic::find_kicks(late, q4, 200.0, 8), q4, ref, 200.0, 3);
        EXPECT(over.straddling == 1 && over.too_long == 0);
        EXPECT((sign > 0 ? over.up : over.down) == 1);
    }

    // a kick whose end is masked by a base step at the ref edge still ends at its q4 step
    std::vector<logic::Sample> masked = {{0.0, 32}, {8200.0, 48}, {40300.0, 60}, {48200.0, 44}};
    auto found = logic::find_kicks(masked, q4, 200.0, 8);
    EXPECT(found.size() == 1 && found[0].end_ps == 48200.0);

    // a kick cut at a falling q4 edge 4 ns before the ref edge at 40.1 ns is found only when the
    // falling edges are given; its length still counts rising edges
    std::vector<double> both;
    for (double t : q4) {
        both.push_back(t);
        both.push_back(t + 4000.0);
    }
    for (int sign : {1, -1}) {
        std::vector<logic::Sample> cut = {{0.0, 32}, {16200.0, 32 + 16 * sign}, {36200.0, 32}};
        auto edges = logic::find_kicks(cut, both, 200.0, 8);
        EXPECT(edges.size() == 1 && edges[0].sign == sign && edges[0].end_ps == 36200.0);
        auto verdict = logic::judge_kicks(edges, q4, ref, 200.0, 3);
        EXPECT(verdict.longest_q4 == 3 && verdict.too_long == 0 && verdict.straddling == 0);
        EXPECT(logic::find_kicks(cut, q4, 200.0, 8).empty());
    }

    // only kicks between two aligned ref edges are judged; NaN counts as unaligned
    std::vector<double> errors = {5.0, -900.0, 3000.0, std::nan("")};
    std::vector<logic::Kick> spread = {{10000.0, 20000.0, 1}, {50000.0, 60000.0, -1},
                                       {90000.0, 95000.0, 1}, {130000.0, 131000.0, -1}};
    auto kept = logic::aligned_kicks(spread, ref, errors, 1000.0);
    EXPECT(kept.size() == 1 && kept[0].start_ps == 10000.0);
    EXPECT(logic::aligned_kicks(spread, ref, errors, 3000.0).size() == 2);
    EXPECT(throws([&] { logic::aligned_kicks(spread, ref, {1.0}, 1000.0); }));

    std::vector<logic::Kick> backwards = {{100.0, 50.0, 1}};
    EXPECT(throws([&] { logic::judge_kicks(backwards, q4, ref, 0.0, 3); }));
}

void worst_tests()
{
    logic::Worst worst;
    logic::keep_worst(worst, 12.0, "a");
    logic::keep_worst(worst, 15.0, "b");
    EXPECT(worst.name == "b" && worst.value == 15.0);
    logic::Worst other;
    logic::keep_worst(other, 15.0, "b");
    logic::keep_worst(other, 12.0, "a");
    EXPECT(other.name == "b" && other.value == 15.0);
    logic::Worst negative;
    logic::keep_worst(negative, -3.0, "c");
    logic::keep_worst(negative, -5.0, "d");
    EXPECT(negative.name == "c");
    EXPECT(throws([&] { logic::keep_worst(worst, std::nan(""), "e"); }));

    // withheld on a run without a value, or without runs
    EXPECT(logic::worst_of({14.2, 15.9, 13.0}).value_or(0.0) == 15.9);
    EXPECT(logic::worst_of({-3.0, -5.0}).value_or(0.0) == -3.0);
    EXPECT(!logic::worst_of({14.2, std::nan(""), 13.0}).has_value());
    EXPECT(!logic::worst_of({std::nan("")}).has_value());
    EXPECT(!logic::worst_of({}).has_value());
}

void hash_tests()
{
    const std::string a(64, 'a');
    const std::string b = std::string(63, 'a') + "b";
    const std::string line = "# Generated by python3 tb/logic/dco_tables.py --corner tt from circuits/dco.sp sha256 " + a +
                             ": transistor dco points";
    EXPECT(logic::table_hash(line).value_or("") == a);
    EXPECT(!logic::table_hash("# Generated by python3 tb/logic/dco_tables.py --corner tt: transistor dco points"));
    EXPECT(!logic::table_hash("# from circuits/dco.sp sha256 " + a.substr(0, 63) + ": short"));
    EXPECT(!logic::table_hash("# from circuits/dco.sp sha256 " + a + "0: long"));
    EXPECT(!logic::table_hash("# from circuits/dco.sp sha256 " + std::string(64, 'A')));
    EXPECT(logic::hash_mismatches({line, line}, a) == 0);
    EXPECT(logic::hash_mismatches({line, line}, b) == 2);
    EXPECT(logic::hash_mismatches({line, "tier,band,fine,ffine,period_ps,duty_pct"}, a) == 1);
    EXPECT(logic::hash_mismatches({line, ""}, a) == 1);
    EXPECT(logic::hash_mismatches({line}, "") == 1);
    EXPECT(logic::hash_mismatches({}, a) == 0);
}

}  // namespace

int main()
{
    lock_tests();
    step_tests();
    kick_tests();
    worst_tests();
    hash_tests();
    std::printf("%d checks, %d failed\n", checks, failures);
    return failures == 0 ? 0 : 1;
}
