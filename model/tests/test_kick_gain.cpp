#include <memory>
#include <vector>

#include "Vkick_gain.h"
#include "check.hpp"
#include "decisions.hpp"
#include "verilated.h"

namespace {

// kick_gain alone, clocked once a decision, with the filter's change flag and run count from
// DecisionRun
class Gain {
public:
    Gain(int kp, int target) : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vkick_gain>(context_.get()))
    {
        top_->kp = kp;
        top_->target = target;
        top_->n = 21;
        top_->kick_len = 1;
        top_->ki_shift = 7;
        top_->tracking = 1;
        top_->locked = 0;
        top_->rstb = 0;
        top_->eval();
        top_->rstb = 1;
        top_->eval();
    }

    ~Gain() { top_->final(); }

    // one decision; returns the kick after the edge
    int decide(bool early)
    {
        decisions_.next(early);
        top_->active = 1;
        top_->changed = decisions_.changed;
        top_->run_next = decisions_.length;
        top_->eval();
        top_->ref_clk = 1;
        top_->eval();
        top_->ref_clk = 0;
        top_->eval();
        return top_->kick;
    }

    // runs of equal decisions, each sign in turn, starting with the given sign
    void runs(bool first, int length, int decisions)
    {
        bool sign = first;
        for (int k = 0; k < decisions; ++k) {
            decide(sign);
            if ((k + 1) % length == 0)
                sign = !sign;
        }
    }

    // Mean kick over 32 short runs with tracking off, so the level holds while it is read. The
    // sigma-delta gives the level to 1/32 of a unit over 32 decisions.
    double level()
    {
        top_->tracking = 0;
        int sum = 0;
        for (int k = 0; k < 32; ++k)
            sum += decide(k % 4 < 2);
        top_->tracking = 1;
        return sum / 32.0;
    }

    Vkick_gain& top() { return *top_; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vkick_gain> top_;
    DecisionRun decisions_;
};

}  // namespace

int main()
{
    const double lsb = 1.0 / 32;

    // target 0 holds the kick at kp whatever the decisions do, in both signs
    for (bool sign : {true, false}) {
        Gain gain(3, 0);
        bool steady = true;
        for (int k = 0; k < 400; ++k)
            steady = gain.decide(k % 40 < 20 ? sign : !sign) == 3 && steady;
        CHECK(steady);
    }

    // Runs of 8 give 8 changes in 64 against a target of 11, so each window raises the level by
    // 3/32 of a unit, and the first by 4/32, as its first decision changes nothing. Both signs.
    for (bool sign : {true, false}) {
        Gain gain(2, 11);
        gain.runs(sign, 8, 640);
        CHECK_NEAR(gain.level(), 2 + (4 + 9 * 3) * lsb, lsb);
    }

    // Runs of 2 give 31 changes in the first window, so it lowers the level by 20/32, in both
    // signs.
    for (bool sign : {true, false}) {
        Gain gain(4, 11);
        gain.runs(sign, 2, 64);
        CHECK_NEAR(gain.level(), 4 - 20 * lsb, lsb);
    }

    // The level stays where the decisions change at the target: runs of 5 and 6 in turn give
    // 11 or 12 changes a window.
    {
        Gain gain(3, 11);
        bool sign = true;
        for (int k = 0; k < 120; ++k) {
            for (int j = 0; j < (k % 2 == 0 ? 5 : 6); ++j)
                gain.decide(sign);
            sign = !sign;
        }
        double level = gain.level();
        CHECK(level > 3 - 12 * lsb && level <= 3 + lsb);
    }

    // The floor: at N = 14, kick_len 1 and ki_shift 3 the level stops within one step above
    // 14/8 of a unit, and at ki_shift 2 above 14/4.
    for (int shift : {3, 2}) {
        Gain gain(5, 11);
        gain.top().n = 14;
        gain.top().ki_shift = shift;
        gain.runs(true, 2, 64 * 20);
        double floor = 14.0 / (1 << shift);
        double level = gain.level();
        CHECK(level >= floor - lsb && level < floor + 22 * lsb);
    }

    // A longer kick lowers that floor: kick_len 2 halves it.
    {
        Gain gain(5, 11);
        gain.top().n = 14;
        gain.top().ki_shift = 2;
        gain.top().kick_len = 2;
        gain.runs(false, 2, 64 * 20);
        double level = gain.level();
        CHECK(level >= 14.0 / 8 - lsb && level < 14.0 / 8 + 22 * lsb);
    }

    // Where the integral allows less, the level stops at one unit, in both signs.
    for (bool sign : {true, false}) {
        Gain gain(4, 11);
        gain.runs(sign, 2, 64 * 20);
        double level = gain.level();
        CHECK(level >= 1 - lsb && level < 1 + 22 * lsb);
    }

    // A run of 12 doubles the kick until the decision flips, and a run of 11 does not. Before lock
    // a run of 24 quadruples it, and a run of 23 only doubles it; in lock a run of 24 or more still
    // only doubles it. Both signs.
    for (bool sign : {true, false}) {
        for (bool locked : {false, true}) {
            Gain gain(2, 11);
            gain.top().locked = locked;
            gain.decide(!sign);
            std::vector<int> kicks;
            for (int k = 0; k < 30; ++k)
                kicks.push_back(gain.decide(sign));
            CHECK(kicks[10] == 2);  // run of 11
            CHECK(kicks[11] == 4);  // run of 12
            CHECK(kicks[22] == 4);  // run of 23
            CHECK(kicks[23] == (locked ? 4 : 8));  // run of 24
            CHECK(kicks[29] == (locked ? 4 : 8));
            CHECK(gain.decide(!sign) == 2);
        }
    }

    // The quadrupled kick stops at 15 units.
    for (bool sign : {true, false}) {
        Gain gain(5, 11);
        gain.decide(!sign);
        std::vector<int> kicks;
        for (int k = 0; k < 24; ++k)
            kicks.push_back(gain.decide(sign));
        CHECK(kicks[22] == 10);
        CHECK(kicks[23] == 15);
    }

    // outside tracking the level follows kp, and a new sequence returns an adapted level to kp
    {
        Gain gain(2, 11);
        gain.top().tracking = 0;
        gain.runs(true, 2, 640);
        CHECK_NEAR(gain.level(), 2, lsb);
        gain.top().kp = 5;
        gain.decide(true);
        CHECK_NEAR(gain.level(), 5, lsb);
    }
    {
        Gain gain(2, 11);
        gain.runs(true, 8, 640);
        CHECK(gain.level() > 2.5);
        gain.top().clear = 1;
        gain.decide(true);
        gain.top().clear = 0;
        CHECK_NEAR(gain.level(), 2, lsb);
    }

    return check::finish();
}
