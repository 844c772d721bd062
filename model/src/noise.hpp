#pragma once

#include <random>
#include <vector>

namespace model {

// Phase noise of the free-running ring: L(f) = white / f^2 + flicker / f^3, each coefficient
// given as L(f)·f^2 in dBc·Hz^2 and L(f)·f^3 in dBc·Hz^3.
struct PhaseNoise {
    bool on = false;
    double white_dbc_hz2 = 0.0;
    double flicker_dbc_hz3 = 0.0;

    double l_dbc_hz(double offset_hz) const;
};

// Random period error, one draw a dco cycle. The white part is independent from cycle to cycle
// (sigma = sqrt(a / f0^3)), and the flicker part is a 1/f fractional frequency made of first-order
// sections two to a decade.
class PeriodNoise {
public:
    PeriodNoise(const PhaseNoise& noise, double nominal_ps, unsigned seed);
    double next_ps(double period_ps);
    double white_sigma_ps() const { return white_sigma_ps_; }

    static constexpr double lowest_hz = 100.0;
    static constexpr double highest_hz = 50e6;

private:
    bool on_;
    double white_sigma_ps_ = 0.0;
    std::vector<double> pole_, gain_, state_;
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_;
};

}  // namespace model
