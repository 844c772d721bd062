#pragma once

#include <random>
#include <vector>

namespace model {

// Phase noise of the free-running ring: L(f) = white / f^2 + flicker / f^3, each coefficient
// given as L(f)·f^2 in dBc·Hz^2 and L(f)·f^3 in dBc·Hz^3 at the frequency of the estimate.
// At another frequency both coefficients move by 20 log(f0 / estimate), because a ring's jitter
// grows with the square root of the time it accumulates over, whatever its band and load.
struct PhaseNoise {
    bool on = false;
    double white_dbc_hz2 = 0.0;
    double flicker_dbc_hz3 = 0.0;
    double estimate_hz = 525e6;

    double l_dbc_hz(double offset_hz) const;
    PhaseNoise at(double f0_hz) const;
};

// Random period error, one draw a dco cycle. The white part is independent from cycle to cycle
// (sigma = sqrt(a / f0^3) at the frequency of the estimate, and in proportion to the square root
// of the period elsewhere), and the flicker part is a 1/f fractional frequency made of first-order
// sections two to a decade. Both follow the period of each cycle, so a ring that started in
// another band carries the noise of the period it runs at. The nominal period only places the
// sections' poles.
class PeriodNoise {
public:
    PeriodNoise(const PhaseNoise& noise, double nominal_ps, unsigned seed);
    double next_ps(double period_ps);
    double white_sigma_ps(double period_ps) const;

    static constexpr double lowest_hz = 100.0;
    static constexpr double highest_hz = 50e6;

private:
    bool on_;
    double kappa_ = 0.0;            // white period error over the root of the period, s^0.5

    std::vector<double> pole_, gain_, state_;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_;
};

}  // namespace model
