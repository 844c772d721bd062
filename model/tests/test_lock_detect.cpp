#include <memory>
#include <random>
#include <vector>

#include "Vlock_detect.h"
#include "check.hpp"
#include "decisions.hpp"
#include "verilated.h"

namespace {

// lock_detect alone, clocked once a decision, with the filter's run count from DecisionRun
class Detector {
public:
    Detector() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vlock_detect>(context_.get()))
    {
        top_->lock_window = 30;
        top_->lock_toggles = 2;
        top_->lol_run = 48;
        top_->freq_ok = 1;
        top_->ready = 1;
        top_->tracking = 1;
        top_->rstb = 0;
        top_->eval();
        top_->rstb = 1;
        top_->eval();
    }

    ~Detector() { top_->final(); }

    // one decision; returns lock after the edge
    bool decide(bool early)
    {
        decisions_.next(early);
        top_->active = 1;
        top_->changed = decisions_.changed;
        top_->run_next = decisions_.length;
        top_->eval();
        lose_ = lose_ || top_->lose;
        recover_ = recover_ || top_->recover;
        top_->ref_clk = 1;
        top_->eval();
        top_->ref_clk = 0;
        top_->eval();
        locked_ = locked_ || top_->lock;
        return top_->lock;
    }

    // a run of equal decisions; returns whether lock held through it
    bool run(bool early, int length)
    {
        bool held = true;
        for (int k = 0; k < length; ++k)
            held = decide(early) && held;
        return held;
    }

    Vlock_detect& top() { return *top_; }
    bool lost() const { return lose_; }
    bool locked() const { return locked_; }  // lock was high after any decision
    bool recovered() const { return recover_; }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vlock_detect> top_;
    DecisionRun decisions_;
    bool lose_ = false, recover_ = false, locked_ = false;
};

// alternating decisions until lock rises, at most this many
bool lock_up(Detector& detector, int decisions = 200)
{
    for (int k = 0; k < decisions; ++k)
        if (detector.decide(k % 4 < 2))
            return true;
    return false;
}

// Runs of a noisy locked loop: mostly short, with an isolated run of the given length between
// short ones, starting with the given sign
bool noisy_run_holds(bool first, int long_run)
{
    Detector detector;
    if (!lock_up(detector))
        return false;
    std::mt19937 random(7);
    std::uniform_int_distribution<int> short_run(1, 12);
    bool sign = first;
    bool held = true;
    for (int k = 0; k < 200; ++k) {
        int length = (k % 20 == 10) ? long_run : short_run(random);
        held = detector.run(sign, length) && held;
        sign = !sign;
    }
    return held && !detector.lost();
}

// Runs of one length, each sign in turn, from reset; returns whether lock rose
bool run_locks(bool first, int length)
{
    Detector detector;
    bool sign = first;
    for (int k = 0; k < 8; ++k) {
        detector.run(sign, length);
        sign = !sign;
    }
    return detector.locked();
}

// A slipping phase: every run is about 1 / (2 delta) decisions, each sign in turn
bool slip_holds(bool first, int length)
{
    Detector detector;
    if (!lock_up(detector))
        return false;
    bool sign = first;
    bool held = true;
    for (int k = 0; k < 8; ++k) {
        held = detector.run(sign, length) && held;
        sign = !sign;
    }
    return held;
}

}  // namespace

int main()
{
    // lock rises on two changes in a row within lock_window of each other and a right count, and
    // not without the count, the trim or tracking gains
    {
        Detector detector;
        CHECK(lock_up(detector, 40));
    }
    for (int off = 0; off < 3; ++off) {
        Detector detector;
        (off == 0 ? detector.top().freq_ok : off == 1 ? detector.top().ready : detector.top().tracking) = 0;
        CHECK(!lock_up(detector));
    }

    // Runs of 30, a slip of 1.7% that the q4 count refuses, lock in both signs. One decision
    // longer they never lock, and a long run starts the count again.
    CHECK(run_locks(true, 30));
    CHECK(run_locks(false, 30));
    CHECK(!run_locks(true, 31));
    CHECK(!run_locks(false, 31));
    CHECK(!run_locks(true, 48));
    for (bool sign : {true, false}) {
        Detector detector;
        detector.run(sign, 10);
        detector.run(!sign, 40);  // its first decision ends a short run
        detector.run(sign, 10);   // and this one's the long run
        detector.run(!sign, 10);
        CHECK(!detector.locked());
        CHECK(detector.decide(sign));
    }

    // A noisy locked loop keeps lock through isolated runs longer than lol_run, in both signs.
    // Twice lol_run (96) lies past the count, so a run that fills it (63) drops lock.
    CHECK(noisy_run_holds(true, 49));
    CHECK(noisy_run_holds(false, 49));
    CHECK(noisy_run_holds(true, 62));
    CHECK(noisy_run_holds(false, 62));
    CHECK(!noisy_run_holds(true, 63));
    CHECK(!noisy_run_holds(false, 63));

    // a slipping phase drops it once two runs in a row exceed lol_run, in both signs, and a
    // phase that turns within lol_run keeps it
    CHECK(!slip_holds(true, 49));
    CHECK(!slip_holds(false, 49));
    CHECK(slip_holds(true, 48));
    CHECK(slip_holds(false, 48));
    {
        Detector detector;
        lock_up(detector);
        detector.run(true, 55);
        detector.run(false, 3);
        CHECK(detector.run(true, 55));  // a short run between two long ones
        CHECK(!detector.run(false, 49));
    }

    // with a smaller lol_run one run of twice its length drops lock, in both signs
    for (bool sign : {true, false}) {
        Detector detector;
        detector.top().lol_run = 16;
        lock_up(detector);
        detector.run(!sign, 2);
        CHECK(detector.run(sign, 32));
        CHECK(!detector.run(sign, 1));
    }

    // lol_run = 63 switches the run checks off, in both signs, and leaves the count check on
    for (bool sign : {true, false}) {
        Detector detector;
        lock_up(detector);
        detector.top().lol_run = 63;
        CHECK(detector.run(sign, 200));
        CHECK(detector.run(!sign, 200));
        detector.top().freq_ok = 0;
        CHECK(!detector.decide(sign));
    }

    // a wrong count or a lost reference drops lock at the next decision
    {
        Detector detector;
        lock_up(detector);
        detector.top().freq_ok = 0;
        CHECK(!detector.decide(false));
    }
    {
        Detector detector;
        lock_up(detector);
        detector.top().ref_lost = 1;
        CHECK(!detector.decide(true));
    }

    // Before lock a run twice lol_run long returns the loop to stage 0, and a shorter one does not,
    // in both signs. The run is counted past the filter's 63, up to 127.
    for (int lol_run : {48, 62, 16})
        for (bool sign : {true, false}) {
            Detector detector;
            detector.top().lol_run = lol_run;
            detector.top().tracking = 0;
            detector.run(sign, 2 * lol_run);
            CHECK(!detector.recovered());
            detector.run(sign, 1);
            CHECK(detector.recovered());
        }

    return check::finish();
}
