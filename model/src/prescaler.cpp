#include "prescaler.hpp"

namespace model {

void Prescaler::set(int p, int s, bool cal)
{
    p_ = p;
    s_ = s;
    cal_ = cal;
}

void Prescaler::force_modulus(int modulus)
{
    forced_ = modulus;
}

int Prescaler::modulus() const
{
    if (forced_ != 0)
        return forced_;
    return cal_ ? 4 * p_ : 4 * p_ + s_;
}

int Prescaler::swallow() const
{
    if (forced_ != 0)
        return forced_ % 4;
    return cal_ ? 0 : s_;
}

bool Prescaler::q4_level(int position) const
{
    // q2 of the 4/5 stage is high in the two states after 100, where each sub-cycle starts
    int swallow_edges = 5 * swallow();
    int phase = position < swallow_edges ? position % 5 : (position - swallow_edges) % 4;
    return phase == 1 || phase == 2;
}

bool Prescaler::fb_level(int position) const
{
    int first_two = swallow() >= 2 ? 10 : swallow() == 1 ? 9 : 8;
    return position < first_two;
}

Prescaler::Step Prescaler::restart(bool high)
{
    Step step;
    if (high && !held_) {
        // fb is held high and q4 stops
        held_ = true;
        step.fb_rise = !fb_;
        fb_ = true;
    } else if (!high && held_) {
        // The held state is the one just after a reload, so a whole frame follows.
        held_ = false;
        position_ = 0;
        countdown_ = modulus() + latency_extra;
    }
    return step;
}

Prescaler::Step Prescaler::edge()
{
    Step step;
    if (held_) {
        // restart clears ff2 through its input, so q4 falls at the first clk edge and stays low
        step.q4_fall = q4_;
        q4_ = false;
        return step;
    }
    bool fb_next, q4_next;
    if (countdown_ > 0) {
        // first frame after restart: fb falls two counts in, then rises at the reload
        --countdown_;
        if (countdown_ == 0) {
            position_ = 0;
            fb_next = true;
            q4_next = q4_level(0);
        } else {
            ++position_;
            fb_next = fb_level(position_);
            q4_next = q4_level(position_ % modulus());
        }
    } else {
        position_ = (position_ + 1 >= modulus()) ? 0 : position_ + 1;
        fb_next = fb_level(position_);
        q4_next = q4_level(position_);
    }
    step.fb_rise = fb_next && !fb_;
    step.fb_fall = !fb_next && fb_;
    step.q4_rise = q4_next && !q4_;
    step.q4_fall = !q4_next && q4_;
    fb_ = fb_next;
    q4_ = q4_next;
    return step;
}

}  // namespace model
