#include "isf.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>

namespace strobe {

namespace {

std::string number_text(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

}  // namespace

RingReference fit_ring(const std::vector<std::vector<double>>& series, Window window)
{
    std::vector<std::vector<double>> inside_window;
    double numerator = 0;
    double denominator = 0;
    for (std::size_t s = 0; s < series.size(); ++s) {
        auto edges = inside(series[s], window);
        if (edges.size() < 2)
            throw Error("series " + std::to_string(s) + " has " + std::to_string(edges.size()) +
                        " crossings in the reference window, at least 2 needed");
        double n_mean = (edges.size() - 1) / 2.0;
        double t_mean = 0;
        for (double t : edges)
            t_mean += t / edges.size();
        for (std::size_t n = 0; n < edges.size(); ++n) {
            numerator += (n - n_mean) * (edges[n] - t_mean);
            denominator += (n - n_mean) * (n - n_mean);
        }
        inside_window.push_back(std::move(edges));
    }

    RingReference reference;
    reference.period_s = numerator / denominator;
    if (!(reference.period_s > 0))
        throw Error("reference crossings give no positive period");
    for (const auto& edges : inside_window) {
        double n_mean = (edges.size() - 1) / 2.0;
        double t_mean = 0;
        for (double t : edges)
            t_mean += t / edges.size();
        reference.intercepts.push_back(t_mean - n_mean * reference.period_s);
    }
    return reference;
}

namespace {

// Mean edge displacement from the free-running grid over the half period before t.
double displacement(const std::vector<std::vector<double>>& series, const RingReference& reference, double t)
{
    Window window{t - reference.period_s / 2, t};
    double sum = 0;
    std::size_t count = 0;
    for (std::size_t s = 0; s < series.size(); ++s) {
        for (double edge : inside(series[s], window)) {
            double cycles = std::round((edge - reference.intercepts[s]) / reference.period_s);
            double offset = edge - reference.intercepts[s] - cycles * reference.period_s;
            if (std::abs(offset) > reference.period_s / 4)
                throw Error("series " + std::to_string(s) + ": crossing at " + number_text(edge) + " s lies " +
                            number_text(offset) + " s from its free-running place, more than a quarter period");
            sum += offset;
            ++count;
        }
    }
    if (count == 0 || 4 * count < series.size())
        throw Error("only " + std::to_string(count) + " crossings in the half period before " +
                    number_text(t) + " s");
    return sum / count;
}

double phase_distance(double a, double b)
{
    double d = std::abs(a - b);
    return std::min(d, 1 - d);
}

// Gaussian elimination with partial pivoting on an augmented matrix; empty when singular.
std::vector<double> solve(std::vector<std::vector<double>> matrix)
{
    std::size_t n = matrix.size();
    for (std::size_t column = 0; column < n; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < n; ++row)
            if (std::abs(matrix[row][column]) > std::abs(matrix[pivot][column]))
                pivot = row;
        if (std::abs(matrix[pivot][column]) < 1e-9)
            return {};
        std::swap(matrix[pivot], matrix[column]);
        for (std::size_t row = 0; row < n; ++row) {
            if (row == column)
                continue;
            double factor = matrix[row][column] / matrix[column][column];
            for (std::size_t k = column; k <= n; ++k)
                matrix[row][k] -= factor * matrix[column][k];
        }
    }
    std::vector<double> solution(n);
    for (std::size_t row = 0; row < n; ++row)
        solution[row] = matrix[row][n] / matrix[row][row];
    return solution;
}

// Cubic through the four samples around the bracket [i, i+1], solved by bisection.
double cubic_crossing(const std::vector<double>& time, const std::vector<double>& value, std::size_t i,
                      double level)
{
    std::size_t first = i == 0 ? 0 : std::min(i - 1, time.size() - 4);
    auto cubic = [&](double t) {
        double sum = 0;
        for (std::size_t j = first; j < first + 4; ++j) {
            double term = value[j] - level;
            for (std::size_t k = first; k < first + 4; ++k)
                if (k != j)
                    term *= (t - time[k]) / (time[j] - time[k]);
            sum += term;
        }
        return sum;
    };

    double low = time[i];
    double high = time[i + 1];
    bool rising = value[i + 1] > value[i];
    for (int pass = 0; pass < 60; ++pass) {
        double middle = (low + high) / 2;
        if ((cubic(middle) >= 0) == rising)
            high = middle;
        else
            low = middle;
    }
    return (low + high) / 2;
}

}  // namespace

std::vector<std::map<std::string, std::string>> read_table(const std::string& path,
                                                           const std::vector<std::string>& needed)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot open");
    std::vector<std::string> header;
    std::vector<std::map<std::string, std::string>> rows;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        if (line.empty() || line[0] == '#')
            continue;
        auto fields = split_fields(line, ',');
        if (header.empty()) {
            header = fields;
            for (const auto& name : needed)
                if (std::find(header.begin(), header.end(), name) == header.end())
                    throw Error(path + ": no column '" + name + "'");
            continue;
        }
        if (fields.size() != header.size())
            throw Error(path + ":" + std::to_string(line_number) + ": " + std::to_string(fields.size()) +
                        " fields, expected " + std::to_string(header.size()));
        std::map<std::string, std::string> row;
        for (std::size_t i = 0; i < fields.size(); ++i)
            row[header[i]] = fields[i];
        rows.push_back(row);
    }
    if (header.empty())
        throw Error(path + ": empty file");
    if (rows.empty())
        throw Error(path + ": no rows");
    return rows;
}

double table_number(const std::map<std::string, std::string>& row, const std::string& name,
                    const std::string& path)
{
    double value;
    if (!parse_number(row.at(name), value))
        throw Error(path + ": " + name + " is not a number: '" + row.at(name) + "'");
    return value;
}

Isf extract_isf(const std::vector<std::vector<double>>& series, const std::vector<Kick>& kicks,
                Window reference_window)
{
    if (series.empty())
        throw Error("no crossing series");
    if (kicks.empty())
        throw Error("no kicks");
    auto reference = fit_ring(series, reference_window);
    double period = reference.period_s;

    // Kicks at one instant form a slot
    auto ordered = kicks;
    std::sort(ordered.begin(), ordered.end(), [](const Kick& a, const Kick& b) { return a.time_s < b.time_s; });
    std::vector<std::vector<Kick>> slots;
    for (const auto& kick : ordered) {
        if (!(kick.weight > 0))
            throw Error("kick at " + number_text(kick.time_s) + " s has no positive weight");
        if (slots.empty() || kick.time_s - slots.back().front().time_s > simultaneous_s)
            slots.push_back({});
        for (const auto& other : slots.back())
            if (other.node == kick.node)
                throw Error(kick.node + " is kicked twice at " + number_text(kick.time_s) + " s");
        slots.back().push_back(kick);
    }
    if (slots.front().front().time_s < reference_window.to)
        throw Error("a kick falls before the end of the reference window");

    // Each slot must settle for half a period before the next one is read
    std::vector<double> readouts;
    for (std::size_t k = 0; k < slots.size(); ++k) {
        double t = slots[k].front().time_s;
        if (k > 0 && t - slots[k - 1].front().time_s < 0.999 * period)
            throw Error("kicks at " + number_text(slots[k - 1].front().time_s) + " and " + number_text(t) +
                        " s are less than a period apart");
        readouts.push_back(displacement(series, reference, t));
    }
    readouts.push_back(displacement(series, reference, slots.back().front().time_s + period));

    // Slots at one phase, with every node kicked there
    struct Group {
        double phase;
        std::vector<std::string> nodes;
        std::vector<double> weights;
        std::vector<std::map<std::string, double>> charges;
        std::vector<double> shifts;
    };
    std::vector<Group> groups;
    for (std::size_t k = 0; k < slots.size(); ++k) {
        double phase = (slots[k].front().time_s - reference.intercepts.front()) / period;
        phase -= std::floor(phase);
        auto group = std::find_if(groups.begin(), groups.end(),
                                  [&](const Group& g) { return phase_distance(g.phase, phase) < same_phase; });
        if (group == groups.end()) {
            groups.push_back({phase, {}, {}, {}, {}});
            group = groups.end() - 1;
        }
        std::map<std::string, double> charges;
        for (const auto& kick : slots[k]) {
            auto known = std::find(group->nodes.begin(), group->nodes.end(), kick.node);
            if (known == group->nodes.end()) {
                group->nodes.push_back(kick.node);
                group->weights.push_back(kick.weight);
            } else if (group->weights[known - group->nodes.begin()] != kick.weight) {
                throw Error(kick.node + ": kicks at one phase carry different weights");
            }
            charges[kick.node] = kick.charge_c;
        }
        group->charges.push_back(charges);
        group->shifts.push_back(readouts[k + 1] - readouts[k]);
    }

    // Shift = common part + sum of shift per charge times charge, by least squares. The common part
    // is the time-step pattern that the kicks' breakpoints leave, the same in every slot of a phase.
    Isf isf;
    isf.period_s = period;
    for (const auto& group : groups) {
        std::size_t unknowns = group.nodes.size() + 1;
        // Charges scaled to their largest, so the pivot test sees numbers near one
        std::vector<double> scale(unknowns, 0.0);
        scale[0] = 1;
        for (const auto& row : group.charges)
            for (std::size_t j = 1; j < unknowns; ++j)
                if (row.count(group.nodes[j - 1]))
                    scale[j] = std::max(scale[j], std::abs(row.at(group.nodes[j - 1])));
        if (std::find(scale.begin(), scale.end(), 0.0) != scale.end())
            throw Error("a kick of zero charge at phase " + number_text(group.phase));

        std::vector<std::vector<double>> normal(unknowns, std::vector<double>(unknowns + 1, 0.0));
        for (std::size_t s = 0; s < group.shifts.size(); ++s) {
            std::vector<double> row(unknowns, 0.0);
            row[0] = 1;
            for (std::size_t j = 1; j < unknowns; ++j) {
                auto it = group.charges[s].find(group.nodes[j - 1]);
                row[j] = it == group.charges[s].end() ? 0 : it->second / scale[j];
            }
            for (std::size_t a = 0; a < unknowns; ++a) {
                for (std::size_t b = 0; b < unknowns; ++b)
                    normal[a][b] += row[a] * row[b];
                normal[a][unknowns] += row[a] * group.shifts[s];
            }
        }
        auto solution = solve(normal);
        if (solution.empty())
            throw Error("kicks at phase " + number_text(group.phase) +
                        " do not separate the nodes from the common shift (two charges a node needed)");

        for (std::size_t j = 1; j < unknowns; ++j) {
            int count = 0;
            for (const auto& row : group.charges)
                count += static_cast<int>(row.count(group.nodes[j - 1]));
            double shift_per_charge = solution[j] / scale[j];
            isf.points.push_back({group.nodes[j - 1], group.phase, group.weights[j - 1],
                                  -2 * M_PI * shift_per_charge / period, count});
        }
    }
    std::sort(isf.points.begin(), isf.points.end(), [](const IsfPoint& a, const IsfPoint& b) {
        return a.node != b.node ? a.node < b.node : a.phase < b.phase;
    });
    return isf;
}

std::vector<std::vector<double>> ring_series(const Waveform& wave, double level)
{
    const auto& time = wave.time();
    if (time.size() < 4)
        throw Error(wave.path + ": fewer than four time points");

    // An edge counts once it has left a band around the level, at its last crossing of the level,
    // so a kick against an edge at the level cannot add a pair of crossings
    double band = hysteresis * level;
    std::vector<std::vector<double>> series;
    for (std::size_t c = 1; c < wave.columns.size(); ++c) {
        const auto& value = wave.columns[c];
        std::vector<double> rising;
        std::vector<double> falling;
        bool high = value[0] >= level;
        std::size_t last = 0;
        bool crossed = false;
        for (std::size_t i = 0; i + 1 < time.size(); ++i) {
            bool before = value[i] >= level;
            bool after = value[i + 1] >= level;
            if (before != after && after != high) {
                last = i;
                crossed = true;
            }
            bool left_band = high ? value[i + 1] <= level - band : value[i + 1] >= level + band;
            if (crossed && left_band) {
                (high ? falling : rising).push_back(cubic_crossing(time, value, last, level));
                high = !high;
                crossed = false;
            }
        }
        series.push_back(std::move(rising));
        series.push_back(std::move(falling));
    }
    if (series.empty())
        throw Error(wave.path + ": no node columns");
    return series;
}

std::vector<Kick> read_kicks(const std::string& path)
{
    std::vector<Kick> kicks;
    for (const auto& row : read_table(path, {"node", "time_s", "charge_c", "weight"})) {
        Kick kick;
        kick.node = row.at("node");
        kick.time_s = table_number(row, "time_s", path);
        kick.charge_c = table_number(row, "charge_c", path);
        kick.weight = table_number(row, "weight", path);
        if (kick.node.empty())
            throw Error(path + ": a kick without a node");
        kicks.push_back(kick);
    }
    return kicks;
}

void write_isf(const std::string& path, const Isf& isf)
{
    FILE* out = std::fopen(path.c_str(), "w");
    if (!out)
        throw Error(path + ": cannot write");
    std::fprintf(out, "node,phase,weight,isf_rad_per_c,kicks\n");
    for (const auto& p : isf.points) {
        // a phase just below one would print as 1.000000000
        double phase = p.phase < 1 - 5e-10 ? p.phase : 0.0;
        std::fprintf(out, "%s,%.9f,%.9g,%.9g,%d\n", p.node.c_str(), phase, p.weight, p.sensitivity, p.kicks);
    }
    std::fclose(out);
}

std::vector<IsfPoint> read_isf(const std::string& path)
{
    std::vector<IsfPoint> points;
    for (const auto& row : read_table(path, {"node", "phase", "weight", "isf_rad_per_c"})) {
        IsfPoint point;
        point.node = row.at("node");
        point.phase = table_number(row, "phase", path);
        point.weight = table_number(row, "weight", path);
        point.sensitivity = table_number(row, "isf_rad_per_c", path);
        point.kicks = 0;
        if (!(point.phase >= 0 && point.phase < 1) || !(point.weight > 0))
            throw Error(path + ": " + point.node + ": phase outside [0, 1) or weight not positive");
        points.push_back(point);
    }
    return points;
}

}  // namespace strobe
