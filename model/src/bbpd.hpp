#pragma once

#include <deque>
#include <random>

namespace model {

// Offset, aperture and output delay of the transistor bbpd at one corner
struct BbpdFigures {
    double offset_ps = 0.0;        // fb lead at which early flips
    double aperture_ps = 0.0;      // lead window in which the arbiter is still undecided
    double clk_to_early_ps = 300.0;  // falling ref edge to early
};

// NAND arbiter between the rising ref and fb edges. early is 1 when fb rose first by more than the
// offset and is still high at the ref edge. Inside the aperture the decision is a fair coin.
class Bbpd {
public:
    Bbpd(const BbpdFigures& figures, unsigned seed);

    void fb_rise(double t_ps);
    void fb_fall(double t_ps);

    // Decision for a ref edge. Every fb edge within half a reference period of it must be known.
    bool decide(double ref_ps);

    // ref minus the nearest fb rising edge, ps
    double phase_error_ps(double ref_ps) const;

    int undecided = 0;  // decisions taken inside the aperture

private:
    BbpdFigures figures_;
    std::deque<double> rises_, falls_;
    std::mt19937_64 random_;
};

}  // namespace model
