#include "bbpd.hpp"

#include <cmath>
#include <limits>

namespace model {

Bbpd::Bbpd(const BbpdFigures& figures, unsigned seed) : figures_(figures), random_(seed) {}

void Bbpd::fb_rise(double t_ps)
{
    rises_.push_back(t_ps);
    while (rises_.size() > 8)
        rises_.pop_front();
}

void Bbpd::fb_fall(double t_ps)
{
    falls_.push_back(t_ps);
    while (falls_.size() > 8)
        falls_.pop_front();
}

double Bbpd::phase_error_ps(double ref_ps) const
{
    double best = std::numeric_limits<double>::quiet_NaN();
    for (double rise : rises_)
        if (std::isnan(best) || std::abs(ref_ps - rise) < std::abs(best))
            best = ref_ps - rise;
    return best;
}

bool Bbpd::decide(double ref_ps)
{
    double lead = phase_error_ps(ref_ps);
    if (std::isnan(lead))
        return false;
    double margin = lead - figures_.offset_ps;
    if (std::abs(margin) <= figures_.aperture_ps / 2) {
        ++undecided;
        return std::uniform_int_distribution<int>(0, 1)(random_) == 1;
    }
    if (margin < 0)
        return false;

    // fb rose first: it must still be high when ref rises
    double rise = ref_ps - lead;
    for (double fall : falls_)
        if (fall > rise && fall <= ref_ps)
            return false;
    return true;
}

}  // namespace model
