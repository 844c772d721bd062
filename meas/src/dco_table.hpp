#pragma once

#include <string>
#include <vector>

#include "clock.hpp"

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
    bool whole_band_tier;  // all 16 bands, so fmin, fmax and the overlap cover the range
    double fmin_mhz;
    double fmax_mhz;
    double overlap_min_mhz;      // adjacent bands of the band tier
    double coarse_step_ps;       // largest between adjacent bands of the band tier
    int fine_reversals;
    double fine_span_steps;
    double fine_step_ps;
    int finefine_reversals;
    double finefine_span_steps;
    double finefine_step_ps;
    int fast_band;  // band of the finefine_step_ps and duty_pct figures
    double duty_pct;
    double duty_min_pct;         // fine tier, both bands
    double duty_max_pct;
    double duty_code_step_pct;   // largest duty change between adjacent fine codes
    double fine_step_ratio;      // largest over smallest fine step of a band, worse band
    double finefine_step_spread; // faster band, worst of largest/mean and mean/smallest
};

DcoFigures dco_figures(const std::vector<DcoPoint>& points);

// Fine-fine span at one fine code (span tier): the period at fine-fine 0 less that at 64, over the
// larger step to the fine codes either side at fine-fine 32 (one side at fine 0 or 63).
struct SpanCode {
    int band;
    int fine;
    double span_ps;
    double step_ps;
    double ratio;
};

// Every code of the span tier that holds both fine-fine ends, in band and fine order. Throws where
// a code lacks its other end, a neighbour or its own row at fine-fine 32, or a row is given twice.
std::vector<SpanCode> span_codes(const std::vector<DcoPoint>& points);

// The code of least ratio, the first on a tie, or nullptr for none.
const SpanCode* worst_span(const std::vector<SpanCode>& spans);

// Threshold crossings through a cubic fitted to the two samples on each side. The crossing
// falls between the same two samples as a linear one, so edges still alternate.
std::vector<double> cubic_crossings(const std::vector<double>& time, const std::vector<double>& value,
                                    double level, Edge edge);

struct SegmentResult {
    double period_s;
    double duty_pct;
    int cycles;
};

// One held code, measured from its first rising edge in the window to its last. The period
// averages the rising and the falling edges over the same span.
SegmentResult segment_result(const std::vector<double>& rising, const std::vector<double>& falling,
                             Window window);

// One held code from every edge in the window, which must hold at least two of each and
// alternate. The period averages the rising and the falling spans, and the duty averages every
// high phase against that period, so four edges give a rising and a falling cycle.
SegmentResult edge_result(const std::vector<double>& rising, const std::vector<double>& falling, Window window);

std::vector<Window> read_segments(const std::string& path);

}  // namespace strobe
