#include "loop.hpp"

#include <cmath>
#include <limits>

#include "error.hpp"

namespace model {

namespace {

// events a reference cycle can take before the loop is taken to be stuck
constexpr long events_per_cycle_max = 100000;

}  // namespace

Loop::Loop(const Corner& corner, unsigned seed)
    : corner_(corner), bbpd_(corner.bbpd, seed * 2654435761u + 1), seed_(seed)
{
    prescaler_.latency_extra = corner.prescaler.latency_extra;
}

void Loop::write(const Registers& registers, bool rerun)
{
    if (started_)
        send(registers, now_ + 1000.0, rerun);
    else
        pending_registers_ = std::make_unique<Registers>(registers);
}

// sdi changes at the falling sclk edge and is taken at the rising one, and csb rises for one sclk
// period between frames
void Loop::send(const Registers& registers, double t, bool rerun)
{
    auto pins = [](bool sclk, bool sdi, bool csb) { return std::uint64_t(sclk) | std::uint64_t(sdi) << 1 | std::uint64_t(csb) << 2; };
    auto frames = registers.frames(in_block_, rerun);
    in_block_ = registers;
    for (std::uint16_t frame : frames) {
        for (int bit = 0; bit < 16; ++bit) {
            bool value = (frame >> (15 - bit)) & 1;
            push(t, Kind::serial, false, pins(false, value, false));
            push(t + sclk_period_ps / 2, Kind::serial, false, pins(true, value, false));
            t += sclk_period_ps;
        }
        push(t, Kind::serial, false, pins(false, false, true));
        t += sclk_period_ps;
    }
}

void Loop::push(double t, Kind kind, bool level, std::uint64_t tag)
{
    queue_.push(Event{t, order_++, kind, level, tag});
}

// REFERENCE

double Loop::ref_edge_ps(long k) const
{
    double nominal = first_ref_ps_ + k * ref_period_ps;
    double modulation = mod_amplitude_ps_ * std::sin(2 * M_PI * mod_frequency_hz_ * nominal * 1e-12);
    return nominal + ref_shift_ps_ + modulation;
}

void Loop::schedule_ref()
{
    push(ref_edge_ps(ref_index_), Kind::ref_rise, true, ref_tag_);
}

void Loop::start(double first_ref_ps)
{
    if (started_)
        throw Error("the loop is started once");
    started_ = true;
    first_ref_ps_ = first_ref_ps;
    ctrl_.reset(true);
    logic_ = ctrl_.codes();
    applied_ = logic_;
    prescaler_.set(applied_.p, applied_.s, applied_.cal);
    release_ps_ = first_ref_ps + 1.75 * ref_period_ps;
    push(release_ps_, Kind::release);
    schedule_ref();
}

void Loop::ref_gap(int cycles)
{
    gap_ += cycles;
}

void Loop::ref_step(double ps)
{
    ref_shift_ps_ += ps;
    if (started_) {
        ++ref_tag_;
        schedule_ref();
    }
}

void Loop::ref_modulation(double amplitude_ps, double frequency_hz)
{
    mod_amplitude_ps_ = amplitude_ps;
    mod_frequency_hz_ = frequency_hz;
    if (started_) {
        ++ref_tag_;
        schedule_ref();
    }
}

void Loop::align_after_restart(double lead_ps)
{
    align_ = true;
    align_lead_ps_ = lead_ps;
}

void Loop::divider_phase_at_fb(bool ck_rises)
{
    ck_at_fb_ = ck_rises ? 1 : 0;
}

void Loop::period_step(double ps)
{
    period_step_ps_ += ps;
}

void Loop::force_modulus(int modulus)
{
    prescaler_.force_modulus(modulus);
}

// OSCILLATOR AND CODES

double Loop::dco_period_ps() const
{
    if (applied_.band < 0)
        throw Error("the band code is not one-hot while the ring runs");
    return corner_.table.period_ps(applied_.band, applied_.fine, applied_.ffine) + period_step_ps_;
}

// The divide-by-2 loads the ring differently in its two states, so successive cycles alternate
// about the table's period.
double Loop::cycle_ps(bool ck_high) const
{
    return dco_period_ps() + (ck_high ? 0.5 : -0.5) * corner_.divider_alternation_ps;
}

void Loop::observe(double t)
{
    Codes now = ctrl_.codes();
    if (now != logic_) {
        logic_ = now;
        pending_.push_back(now);
        push(t + corner_.code_delay_ps, Kind::apply);
    }
}

void Loop::prescaler_step(const Prescaler::Step& step, double t)
{
    if (step.fb_rise || step.fb_fall)
        push(t + corner_.prescaler.fb_delay_ps, Kind::fb, step.fb_rise);
    if (step.q4_rise || step.q4_fall)
        push(t + corner_.prescaler.q4_delay_ps, Kind::q4, step.q4_rise);
}

void Loop::apply(const Codes& codes, double t)
{
    Codes before = applied_;
    applied_ = codes;
    prescaler_.set(codes.p, codes.s, codes.cal);

    if (codes.restart != before.restart) {
        prescaler_step(prescaler_.restart(codes.restart), t);
        // Edge j from now leaves CK at ck_level_ for even j and at its inverse for odd j, and edge
        // edges_to_fb launches the first fb edge.
        int launch = prescaler_.edges_to_fb();
        if (!codes.restart && ck_at_fb_ >= 0 && codes.dco_en) {
            ck_level_ = (ck_at_fb_ == 1) != (launch % 2 == 1);
            ck_at_fb_ = -1;
        }
        if (!codes.restart && align_ && codes.dco_en) {
            // predicted first fb edge, with the codes held as they are through the blank cycles
            double fb = next_dco_ps_ + corner_.prescaler.fb_delay_ps;
            for (int j = 1; j < launch; ++j)
                fb += cycle_ps(ck_level_ != (j % 2 == 1));
            double target = fb + align_lead_ps_;
            long k = ref_index_;
            while (ref_edge_ps(k) < target - ref_period_ps / 2)
                ++k;
            ref_shift_ps_ += target - ref_edge_ps(k);
            ref_index_ = k;
            aligned_ps_ = ref_edge_ps(k);
            ++ref_tag_;
            schedule_ref();
            align_ = false;
        }
    }

    if (codes.dco_en && !before.dco_en) {
        if (!noise_)
            noise_ = std::make_unique<PeriodNoise>(corner_.noise, dco_period_ps(), seed_ * 7919u + 3);
        ++dco_tag_;
        next_dco_ps_ = t + dco_period_ps() / 2;
        push(next_dco_ps_, Kind::dco, true, dco_tag_);
    } else if (!codes.dco_en && before.dco_en) {
        ++dco_tag_;
    }
}

// EVENTS

void Loop::step()
{
    if (queue_.empty())
        throw Error("the loop ran out of events");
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
        long k = ref_index_++;
        schedule_ref();
        if (gap_ > 0) {
            --gap_;
            break;
        }
        ctrl_.dcc_dec(2 * logic_.dtrim + logic_.dhalf >= 2 * corner_.dcc_flip_code);
        ctrl_.ref(true);
        observe(now_);
        CycleRecord record;
        record.cycle = rises_++;
        record.ref_ps = now_;
        record.codes = logic_;
        open_.push_back(record);
        push(now_ + ref_period_ps / 2, Kind::ref_fall, false, static_cast<std::uint64_t>(k));
        break;
    }

    case Kind::ref_fall: {
        // Every fb edge within half a period of the rising edge is known by now.
        CycleRecord record = open_.front();
        open_.pop_front();
        record.early = bbpd_.decide(record.ref_ps);
        record.error_ps = bbpd_.phase_error_ps(record.ref_ps);
        push(now_ + corner_.bbpd.clk_to_early_ps, Kind::early, record.early);
        ctrl_.ref(false);
        observe(now_);
        done_ = record;
        ++finished_;
        break;
    }

    case Kind::dco: {
        if (event.tag != dco_tag_)
            break;
        ++dco_count_;
        ck_level_ = !ck_level_;
        ctrl_.ck(ck_level_);
        if (record_ck_ && ck_level_)
            ck_.push_back(now_);
        if (record_dco_)
            dco_.push_back(now_);
        prescaler_step(prescaler_.edge(), now_);
        double period = cycle_ps(ck_level_);
        next_dco_ps_ = now_ + period + noise_->next_ps(period);
        push(next_dco_ps_, Kind::dco, true, dco_tag_);
        break;
    }

    case Kind::q4:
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
        Codes codes = pending_.front();
        pending_.pop_front();
        apply(codes, now_);
        break;
    }
    }
}

const CycleRecord& Loop::cycle()
{
    int target = finished_ + 1;
    long events = 0;
    while (finished_ < target) {
        step();
        if (++events > events_per_cycle_max * (1 + gap_))
            throw Error("no reference cycle completed within the event limit");
    }
    return done_;
}

std::vector<CycleRecord> Loop::run(int cycles)
{
    std::vector<CycleRecord> records;
    records.reserve(cycles);
    for (int k = 0; k < cycles; ++k)
        records.push_back(cycle());
    return records;
}

}  // namespace model
