#pragma once

#include <string>
#include <vector>

namespace strobe {

struct DcoPoint {
    std::string tier;  // band, fine or ffine
    int band;
    int fine;
    int ffine;
    double period_ps;
    double duty_pct;
};

std::vector<DcoPoint> read_dco_table(const std::string& path);

struct DcoFigures {
    double fmin_mhz;
    double fmax_mhz;
    double overlap_min_mhz;
    double coarse_step_ps;
    int fine_reversals;
    double fine_span_steps;
    double fine_step_ps;
    int finefine_reversals;
    double finefine_span_steps;
    double finefine_step_ps;
    int fast_band;  // band of the finefine_step_ps and duty_pct figures
    double duty_pct;
};

DcoFigures dco_figures(const std::vector<DcoPoint>& points);

}  // namespace strobe
