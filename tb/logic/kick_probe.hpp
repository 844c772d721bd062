#pragma once

#include <cstdint>
#include <deque>
#include <queue>
#include <vector>

#include "judge.hpp"
#include "loop.hpp"

namespace logic {

// A closed loop of the model's own blocks (the Verilated pll_ctrl, the prescaler, the bbpd and
// the dco table) that keeps what Loop does not hand out: the fine-fine count at the ring each
// time it changes, and every rising q4 and ref edge. It follows Loop's event order and delays.
class KickProbe {
public:
    KickProbe(const model::Corner& corner, unsigned seed);

    void write(const model::Registers& registers);

    // Reset as in Loop::start. Each time restart falls, ref is placed lead_ps behind the first fb edge.
    void start(double lead_ps);
    void run(int cycles);

    const std::vector<Sample>& trace() const { return trace_; }
    const std::vector<double>& q4_rises() const { return q4_rises_; }
    const std::vector<double>& ref_rises() const { return ref_rises_; }
    const std::vector<double>& errors_ps() const { return errors_; }
    double code_delay_ps() const { return corner_.code_delay_ps; }

private:
    enum class Kind { ref_rise, ref_fall, release, dco, q4, fb, early, apply };
    struct Event {
        double t;
        std::uint64_t order;
        Kind kind;
        bool level;
        std::uint64_t tag;
        bool operator>(const Event& other) const
        {
            return t != other.t ? t > other.t : order > other.order;
        }
    };

    void push(double t, Kind kind, bool level = false, std::uint64_t tag = 0);
    void observe(double t);
    void apply(const model::Codes& codes, double t);
    void prescaler_step(const model::Prescaler::Step& step, double t);
    double period_ps() const;
    void step();

    model::Corner corner_;
    model::Ctrl ctrl_;
    model::Prescaler prescaler_;
    model::Bbpd bbpd_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    std::uint64_t order_ = 0;
    double now_ = 0.0;

    double ref_origin_ps_ = 10000.0;
    long ref_index_ = 0;
    std::uint64_t ref_tag_ = 0;
    bool align_ = false;
    double lead_ps_ = 0.0;

    model::Codes logic_, applied_;
    std::deque<model::Codes> pending_;
    double next_dco_ps_ = 0.0;
    std::uint64_t dco_tag_ = 0;
    bool ck_level_ = false;

    std::vector<Sample> trace_;
    std::vector<double> q4_rises_, ref_rises_, errors_;
    std::deque<double> open_refs_;
    int finished_ = 0;
};

}  // namespace logic
