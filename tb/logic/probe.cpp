#include "probe.hpp"

#include <stdexcept>

namespace logic {

namespace {

constexpr long events_per_cycle_max = 100000;

}  // namespace

Probe::Probe(const model::Corner& corner, unsigned seed)
    : corner_(corner), bbpd_(corner.bbpd, seed * 2654435761u + 1)
{
    prescaler_.latency_extra = corner.prescaler.latency_extra;
}

void Probe::write(const model::Registers& registers, bool rerun)
{
    if (started_)
        send(registers, now_ + 1000.0, rerun);
    else
        pending_registers_ = std::make_unique<model::Registers>(registers);
}

void Probe::send(const model::Registers& registers, double t, bool rerun)
{
    auto pins = [](bool sclk, bool sdi, bool csb) {
        return std::uint64_t(sclk) | std::uint64_t(sdi) << 1 | std::uint64_t(csb) << 2;
    };
    auto frames = registers.frames(in_block_, rerun);
    in_block_ = registers;
    for (std::uint16_t frame : frames) {
        for (int bit = 0; bit < 16; ++bit) {
            bool value = (frame >> (15 - bit)) & 1;
            push(t, Kind::serial, false, pins(false, value, false));
            push(t + model::sclk_period_ps / 2, Kind::serial, false, pins(true, value, false));
            t += model::sclk_period_ps;
        }
        push(t, Kind::serial, false, pins(false, false, true));
        t += model::sclk_period_ps;
    }
}

void Probe::dcc(int flip_code, int offset_codes)
{
    flip_code_ = flip_code;
    offset_codes_ = offset_codes;
}

void Probe::align(double lead_ps)
{
    align_ = true;
    lead_ps_ = lead_ps;
}

void Probe::push(double t, Kind kind, bool level, std::uint64_t tag)
{
    queue_.push(Event{t, order_++, kind, level, tag});
}

void Probe::start()
{
    started_ = true;
    ctrl_.reset(true);
    logic_ = ctrl_.codes();
    applied_ = logic_;
    prescaler_.set(applied_.p, applied_.s, applied_.cal);
    trace_.push_back({0.0, applied_.ffine});
    push(ref_origin_ps_ + 1.75 * model::ref_period_ps, Kind::release);
    push(ref_origin_ps_, Kind::ref_rise, true, ref_tag_);
}

double Probe::period_ps() const
{
    if (applied_.band < 0)
        throw std::runtime_error("the band code is not one-hot while the ring runs");
    return corner_.table.period_ps(applied_.band, applied_.fine, applied_.ffine);
}

void Probe::observe(double t)
{
    model::Codes now = ctrl_.codes();
    if (now != logic_) {
        logic_ = now;
        pending_.push_back(now);
        push(t + corner_.code_delay_ps, Kind::apply);
    }
}

void Probe::prescaler_step(const model::Prescaler::Step& step, double t)
{
    if (step.fb_rise || step.fb_fall)
        push(t + corner_.prescaler.fb_delay_ps, Kind::fb, step.fb_rise);
    if (step.q4_rise || step.q4_fall)
        push(t + corner_.prescaler.q4_delay_ps, Kind::q4, step.q4_rise);
}

void Probe::apply(const model::Codes& codes, double t)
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

void Probe::step()
{
    if (queue_.empty())
        throw std::runtime_error("the probe ran out of events");
    Event event = queue_.top();
    queue_.pop();
    now_ = event.t;

    switch (event.kind) {
    case Kind::release:
        ctrl_.reset(false);
        observe(now_);
        if (pending_registers_) {
            send(*pending_registers_, now_ + 1000.0, true);
            pending_registers_.reset();
        }
        break;

    case Kind::serial:
        ctrl_.serial(event.tag & 1, event.tag & 2, event.tag & 4);
        break;

    case Kind::ref_rise: {
        if (event.tag != ref_tag_)
            break;
        ++ref_index_;
        push(ref_origin_ps_ + ref_index_ * model::ref_period_ps, Kind::ref_rise, true, ref_tag_);
        // The comparator offset changes sign with the chop, and the dcc undoes the chop at its output.
        int flip = flip_code_ + (logic_.dchop ? -offset_codes_ : offset_codes_);
        ctrl_.dcc_dec(2 * logic_.dtrim + logic_.dhalf >= 2 * flip);
        ctrl_.ref(true);
        observe(now_);
        ref_rises_.push_back(now_);
        model::CycleRecord record;
        record.cycle = rises_++;
        record.ref_ps = now_;
        record.codes = logic_;
        open_.push_back(record);
        push(now_ + model::ref_period_ps / 2, Kind::ref_fall);
        break;
    }

    case Kind::ref_fall: {
        model::CycleRecord record = open_.front();
        open_.pop_front();
        record.early = bbpd_.decide(record.ref_ps);
        record.error_ps = bbpd_.phase_error_ps(record.ref_ps);
        errors_.push_back(record.error_ps);
        push(now_ + corner_.bbpd.clk_to_early_ps, Kind::early, record.early);
        ctrl_.ref(false);
        observe(now_);
        done_.push_back(record);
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
        q4_edges_.push_back(now_);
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

std::vector<model::CycleRecord> Probe::run(int cycles)
{
    std::size_t first = done_.size();
    long events = 0;
    while (done_.size() < first + cycles) {
        step();
        if (++events > events_per_cycle_max * cycles)
            throw std::runtime_error("the probe completed no reference cycle within the event limit");
    }
    return std::vector<model::CycleRecord>(done_.begin() + first, done_.end());
}

}  // namespace logic
