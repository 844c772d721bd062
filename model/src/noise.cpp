#include "noise.hpp"

#include <cmath>

namespace model {

double PhaseNoise::l_dbc_hz(double offset_hz) const
{
    double white = std::pow(10.0, white_dbc_hz2 / 10) / (offset_hz * offset_hz);
    double flicker = std::pow(10.0, flicker_dbc_hz3 / 10) / (offset_hz * offset_hz * offset_hz);
    return 10 * std::log10(white + flicker);
}

PhaseNoise PhaseNoise::at(double f0_hz) const
{
    PhaseNoise moved = *this;
    double shift_db = 20 * std::log10(f0_hz / estimate_hz);
    moved.white_dbc_hz2 += shift_db;
    moved.flicker_dbc_hz3 += shift_db;
    moved.estimate_hz = f0_hz;
    return moved;
}

PeriodNoise::PeriodNoise(const PhaseNoise& noise, double nominal_ps, unsigned seed)
    : on_(noise.on), random_(seed)
{
    if (!on_)
        return;
    double f0 = 1e12 / nominal_ps;

    // white period error, sigma^2 = L f^2 / f0^3 = kappa^2 T
    double white = std::pow(10.0, noise.white_dbc_hz2 / 10);
    kappa_ = std::sqrt(white) / noise.estimate_hz;

    // Flicker frequency noise, one-sided S_y(f) = h / f with h = 2 L f^3 / f0^2, the same at every
    // frequency. A section of variance h ln(r) at each pole, poles a ratio r apart, sums to h / f
    // between the poles.
    double flicker = std::pow(10.0, noise.flicker_dbc_hz3 / 10);
    double h = 2 * flicker / (noise.estimate_hz * noise.estimate_hz);
    double ratio = std::sqrt(10.0);
    for (double pole = lowest_hz; pole <= highest_hz * 1.0001; pole *= ratio) {
        double rho = std::exp(-2 * M_PI * pole / f0);
        pole_.push_back(rho);
        gain_.push_back(std::sqrt(h * std::log(ratio) * (1 - rho * rho)));
        state_.push_back(0.0);
    }

    // start each section in its stationary state
    for (std::size_t i = 0; i < state_.size(); ++i)
        state_[i] = gain_[i] / std::sqrt(1 - pole_[i] * pole_[i]) * normal_(random_);
}

double PeriodNoise::white_sigma_ps(double period_ps) const
{
    return kappa_ * std::sqrt(period_ps * 1e-12) * 1e12;
}

double PeriodNoise::next_ps(double period_ps)
{
    if (!on_)
        return 0.0;
    double y = 0.0;
    for (std::size_t i = 0; i < state_.size(); ++i) {
        state_[i] = pole_[i] * state_[i] + gain_[i] * normal_(random_);
        y += state_[i];
    }
    // a faster ring has a shorter period
    return white_sigma_ps(period_ps) * normal_(random_) - y * period_ps;
}

}  // namespace model
