#include <vector>

#include "check.hpp"
#include "prescaler.hpp"

using namespace model;

namespace {

struct Trace {
    std::vector<int> fb_rises, q4_rises;
};

Trace count(Prescaler& prescaler, int edges)
{
    Trace trace;
    for (int k = 1; k <= edges; ++k) {
        auto step = prescaler.edge();
        if (step.fb_rise)
            trace.fb_rises.push_back(k);
        if (step.q4_rise)
            trace.q4_rises.push_back(k);
    }
    return trace;
}

}  // namespace

int main()
{
    // every N from 14 to 21 counts N edges a frame, with S sub-cycles of 5
    for (int n = 14; n <= 21; ++n) {
        Prescaler prescaler;
        prescaler.set(n / 4, n % 4, false);
        prescaler.restart(true);
        prescaler.restart(false);
        Trace trace = count(prescaler, 5 * n + 1);
        CHECK(trace.fb_rises.size() == 5);
        CHECK(trace.fb_rises.front() == n);
        for (std::size_t i = 1; i < trace.fb_rises.size(); ++i)
            CHECK(trace.fb_rises[i] - trace.fb_rises[i - 1] == n);

        int fives = 0, fours = 0;
        for (std::size_t i = 1; i < trace.q4_rises.size(); ++i) {
            int gap = trace.q4_rises[i] - trace.q4_rises[i - 1];
            fives += gap == 5;
            fours += gap == 4;
            CHECK(gap == 4 || gap == 5);
        }
        // S long sub-cycles a frame of P
        CHECK(fives * (n / 4) >= (n % 4) * (fours + fives) - n / 4 && fives * (n / 4) <= (n % 4) * (fours + fives) + n / 4);
    }

    // with cal high q4 is exactly a quarter of the clock
    {
        Prescaler prescaler;
        prescaler.set(5, 3, true);
        Trace trace = count(prescaler, 200);
        for (std::size_t i = 1; i < trace.q4_rises.size(); ++i)
            CHECK(trace.q4_rises[i] - trace.q4_rises[i - 1] == 4);
        CHECK(prescaler.modulus() == 20);
    }

    // restart holds fb high and stops q4; the first fb edge follows N plus the extra latency
    {
        Prescaler prescaler;
        prescaler.set(5, 1, false);
        count(prescaler, 7);
        auto held = prescaler.restart(true);
        CHECK(prescaler.fb());
        Trace idle = count(prescaler, 30);
        CHECK(idle.fb_rises.empty() && idle.q4_rises.empty());
        (void)held;
        prescaler.latency_extra = 2;
        prescaler.restart(false);
        Trace trace = count(prescaler, 40);
        CHECK(!trace.fb_rises.empty() && trace.fb_rises.front() == 23);
    }

    // restart drops q4 at the next clk edge whatever its level, so the first q4 edge after the
    // release is the first of a frame: P of them before the first fb edge, the first at edge 1
    for (int n : {14, 15, 21}) {
        for (int phase = 0; phase < 4; ++phase) {
            Prescaler prescaler;
            prescaler.set(n / 4, n % 4, true);
            count(prescaler, 8 + phase);
            bool was_high = prescaler.q4();
            CHECK(was_high == (phase == 1 || phase == 2));
            prescaler.set(n / 4, n % 4, false);
            auto held = prescaler.restart(true);
            CHECK(!held.q4_fall && !held.q4_rise);
            auto first = prescaler.edge();
            CHECK(first.q4_fall == was_high && !first.q4_rise && !prescaler.q4());
            Trace idle = count(prescaler, 12);
            CHECK(idle.q4_rises.empty() && !prescaler.q4());
            prescaler.restart(false);
            Trace trace = count(prescaler, n + 2);
            CHECK(trace.fb_rises.size() == 1 && trace.fb_rises.front() == n);
            CHECK(!trace.q4_rises.empty() && trace.q4_rises.front() == 1);
            int before_fb = 0;
            for (int k : trace.q4_rises)
                before_fb += k < n;
            CHECK(before_fb == n / 4);
            CHECK(trace.q4_rises.back() == n + 1);
        }
    }

    // a forced modulus overrides p and s
    {
        Prescaler prescaler;
        prescaler.set(5, 1, false);
        prescaler.force_modulus(17);
        prescaler.restart(true);
        prescaler.restart(false);
        Trace trace = count(prescaler, 60);
        CHECK(trace.fb_rises.size() == 3 && trace.fb_rises[1] - trace.fb_rises[0] == 17);
    }

    return check::finish();
}
