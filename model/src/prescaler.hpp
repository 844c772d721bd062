#pragma once

namespace model {

// Delays and restart latency of the transistor prescaler at one corner
struct PrescalerFigures {
    double fb_delay_ps = 550.0;   // dco edge that ends a frame to fb
    double q4_delay_ps = 170.0;   // dco edge to q4
    int latency_extra = 0;        // rising clk edges from restart falling to the first fb edge, less N
};

// Counts rising dco edges through the 4/5 stage, the swallow counter and the program counter.
// A frame holds S sub-cycles of 5 edges, then P - S of 4. q4 is high for the second and third edge
// of each sub-cycle, and fb for the first two sub-cycles of a frame. restart holds the 4/5 stage in
// the state just after a reload, with q4 low from the first clk edge, and the program counter at
// its reload value with fb high.
class Prescaler {
public:
    struct Step {
        bool fb_rise = false;
        bool fb_fall = false;
        bool q4_rise = false;
        bool q4_fall = false;
    };

    void set(int p, int s, bool cal);
    void force_modulus(int modulus);  // 0 follows p and s
    Step restart(bool high);
    Step edge();

    int modulus() const;
    bool fb() const { return fb_; }
    bool q4() const { return q4_; }
    int edges_to_fb() const { return countdown_; }

    int latency_extra = 0;

private:
    int swallow() const;
    bool q4_level(int position) const;
    bool fb_level(int position) const;

    int p_ = 5, s_ = 1;
    bool cal_ = true;
    int forced_ = 0;
    bool held_ = false;
    int position_ = 0;       // edges since the last reload
    int countdown_ = 0;      // edges to the first reload after restart, 0 when running
    bool fb_ = false, q4_ = false;
};

}  // namespace model
