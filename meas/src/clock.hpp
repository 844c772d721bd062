#pragma once

#include <limits>
#include <vector>

namespace strobe {

// Half-open time window [from, to).
struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();

    bool contains(double t) const { return t >= from && t < to; }
};

enum class Edge { rising, falling };

// Threshold crossings by linear interpolation. A sample is high when it is at
// or above the level, so rising and falling edges always alternate.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge, Window window = {});

std::vector<double> inside(const std::vector<double>& edges, Window window);

struct Period {
    double period_s;
    int cycles;
};

Period mean_period(const std::vector<double>& rising);

std::vector<Period> step_periods(const std::vector<double>& rising, double t0, double dwell,
                                 int count, int skip);

double duty_pct(const std::vector<double>& rising, const std::vector<double>& falling);

struct Phase {
    double delay_s;
    double phase_deg;
    int edges;
};

// rising_a holds the edges of A in the window, rising_b every edge of B. Every period of A in the
// window must hold exactly one edge of B.
Phase phase(const std::vector<double>& rising_a, const std::vector<double>& rising_b);

struct Count {
    int count_min;
    int count_max;
    int periods;
};

// rising_ref holds the reference edges in the window, rising_clk every clock edge.
Count count_edges(const std::vector<double>& rising_ref, const std::vector<double>& rising_clk);

}  // namespace strobe
