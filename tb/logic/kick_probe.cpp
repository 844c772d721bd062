#include "kick_probe.hpp"

#include <stdexcept>

namespace logic {

namespace {

constexpr long events_per_cycle_max = 100000;

}  // namespace

KickProbe::KickProbe(const model::Corner& corner, unsigned seed)
    : corner_(corner), bbpd_(corner.bbpd, seed * 2654435761u + 1)
{
    prescaler_.latency_extra = corner.prescaler.latency_extra;
}

void KickProbe::write(const model::Registers& registers)
{
    ctrl_.write(registers);
    if (now_ > 0)
        observe(now_);
}

void KickProbe::push(double t, Kind kind, bool level, std::uint64_t tag)
{
    queue_.push(Event{t, order_++, kind, level, tag});
}

void KickProbe::start(double lead_ps)
{
    align_ = true;
    lead_ps_ = lead_ps;
    ctrl_.reset(true);
    logic_ = ctrl_.codes();
    applied_ = logic_;
    prescaler_.set(applied_.p, applied_.s, applied_.cal);
    trace_.push_back({0.0, applied_.ffine});
    push(ref_origin_ps_ + 1.75 * model::ref_period_ps, Kind::release);
    push(ref_origin_ps_, Kind::ref_rise, true, ref_tag_);
}

double KickProbe::period_ps() const
{
    if (applied_.band < 0)
        throw std::runtime_error("the band code is not one-hot while the ring runs");
    return corner_.table.period_ps(applied_.band, applied_.fine, applied_.ffine);
}

void KickProbe::observe(double t)
{
    model::Codes now = ctrl_.codes();
    if (now != logic_) {
        logic_ = now;
        pending_.push_back(now);
        push(t + corner_.code_delay_ps, Kind::apply);
    }
}

void KickProbe::prescaler_step(const model::Prescaler::Step& step, double t)
{
    if (step.fb_rise || step.fb_fall)
        push(t + corner_.prescaler.fb_delay_ps, Kind::fb, step.fb_rise);
    if (step.q4_rise || step.q4_fall)
        push(t + corner_.prescaler.q4_delay_ps, Kind::q4, step.q4_rise);
}

void KickProbe::apply(const model::Codes& codes, double t)
{
    model::Codes before = applied_;
    applied_ = codes;
    prescaler_.set(codes.p, codes.s, codes.cal);
    if (codes.ffine != before.ffine)
        trace_.push_back({t, codes.ffine});

    if (codes.restart != before.restart) {
        prescaler_step(prescaler_.restart(codes.restart), t);
        if (!codes.restart && align_ && codes.dco_en) {
            // At every restart ref moves to lie lead_ps behind the predicted first fb edge.
            double fb = next_dco_ps_ + (prescaler_.edges_to_fb() - 1) * period_ps() +
                        corner_.prescaler.fb_delay_ps;
            double target = fb + lead_ps_;
            long k = ref_index_;
            while (ref_origin_ps_ + k * model::ref_period_ps < target - model::ref_period_ps / 2)
                ++k;
            ref_origin_ps_ += target - (ref_origin_ps_ + k * model::ref_period_ps);
            ref_index_ = k;
            ++ref_tag_;
            push(ref_origin_ps_ + ref_index_ * model::ref_period_ps, Kind::ref_rise, true, ref_tag_);
        }
    }

    if (codes.dco_en && !before.dco_en) {
        ++dco_tag_;
        next_dco_ps_ = t + period_ps() / 2;
        push(next_dco_ps_, Kind::dco, true, dco_tag_);
    } else if (!codes.dco_en && before.dco_en) {
        ++dco_tag_;
    }
}

void KickProbe::step()
{
    if (queue_.empty())
        throw std::runtime_error("the kick probe ran out of events");
    Event event = queue_.top();
    queue_.pop();
    now_ = event.t;

    switch (event.kind) {
    case Kind::release:
        ctrl_.reset(false);
        observe(now_);
        break;

    case Kind::ref_rise: {
        if (event.tag != ref_tag_)
            break;
        ++ref_index_;
        push(ref_origin_ps_ + ref_index_ * model::ref_period_ps, Kind::ref_rise, true, ref_tag_);
        ctrl_.ref(true);
        observe(now_);
        ref_rises_.push_back(now_);
        open_refs_.push_back(now_);
        push(now_ + model::ref_period_ps / 2, Kind::ref_fall);
        break;
    }

    case Kind::ref_fall: {
        double rise = open_refs_.front();
        open_refs_.pop_front();
        bool early = bbpd_.decide(rise);
        errors_.push_back(bbpd_.phase_error_ps(rise));
        push(now_ + corner_.bbpd.clk_to_early_ps, Kind::early, early);
        ctrl_.ref(false);
        observe(now_);
        ++finished_;
        break;
    }

    case Kind::dco: {
        if (event.tag != dco_tag_)
            break;
        ck_level_ = !ck_level_;
        ctrl_.ck(ck_level_);
        prescaler_step(prescaler_.edge(), now_);
        next_dco_ps_ = now_ + period_ps();
        push(next_dco_ps_, Kind::dco, true, dco_tag_);
        break;
    }

    case Kind::q4:
        if (event.level)
            q4_rises_.push_back(now_);
        ctrl_.q4(event.level);
        observe(now_);
        break;

    case Kind::fb:
        if (event.level)
            bbpd_.fb_rise(now_);
        else
            bbpd_.fb_fall(now_);
        break;

    case Kind::early:
        ctrl_.early(event.level);
        break;

    case Kind::apply: {
        model::Codes codes = pending_.front();
        pending_.pop_front();
        apply(codes, now_);
        break;
    }
    }
}

void KickProbe::run(int cycles)
{
    int target = finished_ + cycles;
    long events = 0;
    while (finished_ < target) {
        step();
        if (++events > events_per_cycle_max * cycles)
            throw std::runtime_error("the kick probe completed no reference cycle within the event limit");
    }
}

}  // namespace logic
