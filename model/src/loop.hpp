#pragma once

#include <cstdint>
#include <memory>
#include <deque>
#include <queue>
#include <random>
#include <vector>

#include "bbpd.hpp"
#include "ctrl.hpp"
#include "dco.hpp"
#include "noise.hpp"
#include "prescaler.hpp"

namespace model {

constexpr double ref_period_ps = 40000.0;

// Block figures of one corner
struct Corner {
    DcoTable table;
    PrescalerFigures prescaler;
    BbpdFigures bbpd;
    PhaseNoise noise;
    double code_delay_ps = 200.0;  // clock edge of the logic to its code lines
    int dcc_flip_code = 0;         // trim code above which the dcc reads the duty as high
    double divider_alternation_ps = 0.0;  // ring cycle in which CK rises, less the next one
};

constexpr double sclk_period_ps = 20000.0;

// One reference cycle as the loop saw it
struct CycleRecord {
    int cycle = 0;                 // rising ref edges since the start
    double ref_ps = 0.0;
    double error_ps = 0.0;         // ref minus the nearest fb edge, NaN before fb runs
    bool early = false;            // decision taken on this edge
    Codes codes;                   // code lines after the logic has acted on this edge
};

// Event-driven loop: the Verilated pll_ctrl clocked by ref and q4, the oscillator stepped from the
// dco table each cycle, the prescaler counting its edges and the bbpd deciding on each ref edge.
class Loop {
public:
    Loop(const Corner& corner, unsigned seed);

    // Registers go through the serial port, a frame for each register that changed, and with
    // rerun the register of N last, which restarts the sequence. Written before start(), they go out
    // at reset release.
    void write(const Registers& registers, bool rerun = true);

    // Reset is held for two reference cycles and released a quarter cycle after a falling edge.
    // The first rising ref edge comes at first_ref_ps.
    void start(double first_ref_ps = 10000.0);

    const CycleRecord& cycle();
    std::vector<CycleRecord> run(int cycles);

    // DISTURBANCES
    void ref_gap(int cycles);                              // the next rising ref edges are missing
    void period_step(double ps);                           // every dco period from now on
    void force_modulus(int modulus);                       // prescaler divides by this, 0 to follow p and s
    void ref_step(double ps);                              // ref later from the next edge on
    void ref_modulation(double amplitude_ps, double frequency_hz);
    // Once restart falls, move ref so that its edge after the first fb edge lies this far behind it.
    void align_after_restart(double lead_ps);
    // Once restart falls, set the divide-by-2 so that CK rises, or falls, at the oscillator edge that
    // launches the first fb edge.
    void divider_phase_at_fb(bool ck_rises);

    // OBSERVATION
    void record_ck(bool on) { record_ck_ = on; }          // CK rising edges, every second dco edge
    const std::vector<double>& ck_edges() const { return ck_; }
    void record_dco(bool on) { record_dco_ = on; }        // every rising dco edge
    const std::vector<double>& dco_edges() const { return dco_; }
    double reset_release_ps() const { return release_ps_; }
    double aligned_ref_ps() const { return aligned_ps_; }  // 0 until align_after_restart has acted
    double now_ps() const { return now_; }
    double dco_period_ps() const;
    int undecided() const { return bbpd_.undecided; }
    Ctrl& ctrl() { return ctrl_; }

private:
    enum class Kind { ref_rise, ref_fall, release, dco, q4, fb, early, apply, serial };
    struct Event {
        double t;
        std::uint64_t order;
        Kind kind;
        bool level;
        std::uint64_t tag;   // generation of dco and ref events, or index of the codes to apply
        bool operator>(const Event& other) const
        {
            return t != other.t ? t > other.t : order > other.order;
        }
    };

    void push(double t, Kind kind, bool level = false, std::uint64_t tag = 0);
    void send(const Registers& registers, double t, bool rerun);
    void step();
    double ref_edge_ps(long k) const;
    void schedule_ref();
    void observe(double t);
    void apply(const Codes& codes, double t);
    void prescaler_step(const Prescaler::Step& step, double t);
    double cycle_ps(bool ck_high) const;

    Corner corner_;
    Ctrl ctrl_;
    Prescaler prescaler_;
    Bbpd bbpd_;
    std::unique_ptr<PeriodNoise> noise_;
    unsigned seed_;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    std::uint64_t order_ = 0;
    double now_ = 0.0;

    // reference
    double first_ref_ps_ = 0.0;
    long ref_index_ = 0;            // index of the next rising edge
    double ref_shift_ps_ = 0.0;
    double mod_amplitude_ps_ = 0.0, mod_frequency_hz_ = 0.0;
    int gap_ = 0;
    std::uint64_t ref_tag_ = 0;
    bool align_ = false;
    double align_lead_ps_ = 0.0;
    double aligned_ps_ = 0.0;
    int ck_at_fb_ = -1;             // divide-by-2 phase to set at restart, -1 to leave it
    double release_ps_ = 0.0;
    bool started_ = false;
    std::unique_ptr<Registers> pending_registers_;
    Registers in_block_;

    // oscillator and code lines
    Codes logic_;                   // latest outputs of the logic
    Codes applied_;                 // code lines at the blocks
    std::deque<Codes> pending_;
    double next_dco_ps_ = 0.0;
    std::uint64_t dco_tag_ = 0;
    double last_dco_ps_ = 0.0;
    double period_step_ps_ = 0.0;
    long dco_count_ = 0;
    bool record_ck_ = false;
    bool ck_level_ = false;
    std::vector<double> ck_;
    bool record_dco_ = false;
    std::vector<double> dco_;

    // cycle records
    std::deque<CycleRecord> open_;   // rising edges waiting for their falling edge
    CycleRecord done_;
    int finished_ = 0;
    int rises_ = 0;
};

}  // namespace model
