#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <queue>
#include <vector>

#include "judge.hpp"
#include "loop.hpp"

namespace logic {

// A closed loop of the model's own blocks (the Verilated pll_ctrl, the prescaler, the bbpd and
// the dco table) that keeps what Loop does not hand out: the fine-fine count at the ring each
// time it changes, every q4 edge and every rising ref edge. It follows Loop's event order, delays and
// serial frames. Its dcc decision flips at a trim code that moves with dchop, as a comparator
// offset does.
class Probe {
public:
    Probe(const model::Corner& corner, unsigned seed);

    void write(const model::Registers& registers, bool rerun = true);
    void dcc(int flip_code, int offset_codes);

    // Reset as in Loop::start. Once aligned, each time restart falls ref is placed lead_ps behind
    // the first fb edge.
    void start();
    void align(double lead_ps);
    std::vector<model::CycleRecord> run(int cycles);

    const std::vector<Sample>& trace() const { return trace_; }
    const std::vector<double>& q4_rises() const { return q4_rises_; }
    const std::vector<double>& q4_edges() const { return q4_edges_; }   // both signs
    const std::vector<double>& ref_rises() const { return ref_rises_; }
    const std::vector<double>& errors_ps() const { return errors_; }
    double code_delay_ps() const { return corner_.code_delay_ps; }

private:
    enum class Kind { ref_rise, ref_fall, release, dco, q4, fb, early, apply, serial };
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
    void send(const model::Registers& registers, double t, bool rerun);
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
    bool started_ = false;
    std::unique_ptr<model::Registers> pending_registers_;
    model::Registers in_block_;
    int flip_code_ = 0;
    int offset_codes_ = 0;

    model::Codes logic_, applied_;
    std::deque<model::Codes> pending_;
    double next_dco_ps_ = 0.0;
    std::uint64_t dco_tag_ = 0;
    bool ck_level_ = false;

    std::vector<Sample> trace_;
    std::vector<double> q4_rises_, q4_edges_, ref_rises_, errors_;
    std::deque<model::CycleRecord> open_;
    std::vector<model::CycleRecord> done_;
    int rises_ = 0;
};

}  // namespace logic
