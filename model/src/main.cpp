#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <random>
#include <string>
#include <vector>

#include "error.hpp"
#include "figures.hpp"
#include "jitter.hpp"
#include "loop.hpp"

using namespace model;

namespace {

constexpr double start_error = 0.003;   // frequency error that the fine FLL may leave
constexpr int lock_cycles_max = 1000;
constexpr int hold_cycles = 24;
constexpr double jitter_low_hz = 10e3;
constexpr double jitter_high_hz = 12.5e6;

// COMMAND LINE

class Options {
public:
    Options(int argc, char** argv, int first)
    {
        for (int i = first; i < argc; ++i) {
            std::string key = argv[i];
            if (key.rfind("--", 0) != 0 || i + 1 >= argc)
                throw Error("expected --name value, got '" + key + "'");
            values_[key.substr(2)] = argv[++i];
        }
    }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw Error("missing --" + name);
        used_.push_back(name);
        return found->second;
    }

    double number(const std::string& name) const
    {
        std::string value = text(name);
        std::size_t used = 0;
        double result = 0;
        try {
            result = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || used != value.size() || !std::isfinite(result))
            throw Error("--" + name + " '" + value + "' is not a number");
        return result;
    }

    int integer(const std::string& name) const
    {
        double value = number(name);
        if (value != std::floor(value))
            throw Error("--" + name + " must be a whole number");
        return static_cast<int>(value);
    }

    bool has(const std::string& name) const { return values_.count(name) != 0; }
    double number(const std::string& name, double otherwise) const { return has(name) ? number(name) : otherwise; }
    int integer(const std::string& name, int otherwise) const { return has(name) ? integer(name) : otherwise; }

    void finish() const
    {
        for (const auto& [name, value] : values_)
            if (std::find(used_.begin(), used_.end(), name) == used_.end())
                throw Error("unknown option --" + name);
    }

private:
    std::map<std::string, std::string> values_;
    mutable std::vector<std::string> used_;
};

Corner corner_from(const Options& options)
{
    Corner corner = read_corner(options.text("table"), options.text("figures"));
    if (options.has("pn-white") || options.has("pn-flicker")) {
        corner.noise.on = true;
        corner.noise.white_dbc_hz2 = options.number("pn-white");
        corner.noise.flicker_dbc_hz3 = options.number("pn-flicker");
    }
    return corner;
}

// START

// Registers of the override start, with the kick length kept under P - 1 q4 cycles
Registers start_registers(const Corner& corner, int n, const DcoTable::Code& code, int stage)
{
    Registers r;
    r.set("n", n);
    r.set("ovr_en", 1);
    r.set("ovr_band", code.band);
    r.set("ovr_fine", code.fine);
    int whole = static_cast<int>(std::floor(code.ffine));
    r.set("ovr_ffine", whole);
    r.set("open_cycles", 1);
    int p = n / 4;
    r.set("m_acq", std::min(4, p - 1));
    double units = corner.table.fine_step_ps(code.band) / -corner.table.ffine_step_ps(code.band);
    r.set("r_carry", std::clamp(static_cast<int>(std::floor(units)), 1, 31));
    if (stage > 0) {
        r.set("ovr_track", 1);
        r.set("ovr_frac", std::min(63, static_cast<int>((code.ffine - whole) * 64)));
        r.set("ovr_stage", stage);
    }
    return r;
}

struct LockRun {
    int lock_cycle = -1;
    double lock_time_us = 0;
    bool held = false;
};

double first_ref_ps(unsigned seed)
{
    std::mt19937_64 random(seed);
    return 10000.0 + std::uniform_real_distribution<double>(0, ref_period_ps)(random);
}

// Override start in acquisition, from the code for a period off by the FLL's residue
std::unique_ptr<Loop> acquisition_start(const Corner& corner, int n, unsigned seed)
{
    double sign = (seed % 2 == 0) ? 1.0 : -1.0;
    auto code = corner.table.code_for(ref_period_ps / n * (1 + sign * start_error));
    auto loop = std::make_unique<Loop>(corner, seed);
    loop->write(start_registers(corner, n, code, 0));
    loop->start(first_ref_ps(seed));
    return loop;
}

LockRun run_to_lock(Loop& loop, int cycles_max = lock_cycles_max)
{
    LockRun result;
    int held = 0;
    for (int k = 0; k < cycles_max; ++k) {
        const CycleRecord& record = loop.cycle();
        if (result.lock_cycle < 0 && record.codes.lock) {
            result.lock_cycle = record.cycle;
            result.lock_time_us = (record.ref_ps - loop.reset_release_ps()) * 1e-6;
        }
        if (result.lock_cycle >= 0) {
            held = record.codes.lock ? held + 1 : -1000000;
            if (held >= hold_cycles || held < 0)
                break;
        }
    }
    result.held = held >= hold_cycles;
    return result;
}

// FIGURES

struct Transfer {
    double bandwidth_mhz;
    double rms_error_ps;
    std::vector<std::pair<double, double>> points;  // MHz, |H|
};

double rms_about_mean(const std::vector<double>& values)
{
    double mean = 0, sum = 0;
    for (double v : values)
        mean += v;
    mean /= values.size();
    for (double v : values)
        sum += (v - mean) * (v - mean);
    return std::sqrt(sum / values.size());
}

Transfer jitter_transfer(const Corner& corner, int n, unsigned seed)
{
    Transfer transfer;
    {
        auto loop = acquisition_start(corner, n, seed);
        if (!run_to_lock(*loop).held)
            throw Error("bandwidth: no lock at N = " + std::to_string(n));
        loop->run(200);
        std::vector<double> errors;
        for (const auto& record : loop->run(1000))
            errors.push_back(record.error_ps);
        transfer.rms_error_ps = rms_about_mean(errors);
    }

    double amplitude = transfer.rms_error_ps;
    const std::vector<double> frequencies_mhz = {0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.0};
    double previous_f = 0, previous_h = 0, bandwidth = -1;
    for (double f_mhz : frequencies_mhz) {
        auto loop = acquisition_start(corner, n, seed);
        if (!run_to_lock(*loop).held)
            throw Error("bandwidth: no lock at N = " + std::to_string(n));
        loop->run(200);
        double f = f_mhz * 1e6;
        loop->ref_modulation(amplitude, f);
        loop->run(100);
        int cycles = std::max(1500, static_cast<int>(std::ceil(10 / (f * ref_period_ps * 1e-12))));
        std::vector<double> t, out;
        for (const auto& record : loop->run(cycles)) {
            if (!record.codes.lock)
                throw Error("bandwidth: lock fell under modulation at N = " + std::to_string(n));
            // fb moves with ref less the phase error that the loop leaves
            double nominal = record.ref_ps;  // modulation is small against the period
            double modulation = amplitude * std::sin(2 * M_PI * f * (nominal * 1e-12));
            t.push_back(record.ref_ps * 1e-12);
            out.push_back(modulation - record.error_ps);
        }
        double h = fit_tone(t, out, f).amplitude / amplitude;
        transfer.points.push_back({f_mhz, h});
        if (bandwidth < 0 && h < 1 / std::sqrt(2.0)) {
            if (previous_f == 0)
                bandwidth = f_mhz;
            else {
                double x = (previous_h - 1 / std::sqrt(2.0)) / (previous_h - h);
                bandwidth = std::exp(std::log(previous_f) + x * (std::log(f_mhz) - std::log(previous_f)));
            }
        }
        previous_f = f_mhz;
        previous_h = h;
    }
    if (bandwidth < 0)
        bandwidth = frequencies_mhz.back();
    transfer.bandwidth_mhz = bandwidth;
    return transfer;
}

double ck_jitter(const Corner& corner, int n, unsigned seed, double* rms_error = nullptr)
{
    auto loop = acquisition_start(corner, n, seed);
    if (!run_to_lock(*loop).held)
        throw Error("jitter: no lock at N = " + std::to_string(n));
    loop->run(200);
    loop->record_ck(true);
    // 2^18 CK edges and a margin, so the record reaches below 10 kHz
    int cycles = static_cast<int>(std::ceil((1 << 18) * 2 / static_cast<double>(n))) + 50;
    std::vector<double> errors;
    for (const auto& record : loop->run(cycles)) {
        if (!record.codes.lock)
            throw Error("jitter: lock fell at N = " + std::to_string(n));
        errors.push_back(record.error_ps);
    }
    if (rms_error)
        *rms_error = rms_about_mean(errors);
    return edge_jitter(loop->ck_edges(), jitter_low_hz, jitter_high_hz);
}

// COMMANDS

int command_lock(const Options& options)
{
    Corner corner = corner_from(options);
    int n = options.integer("n");
    unsigned seed = options.integer("seed", 1);
    std::string trace = options.has("trace") ? options.text("trace") : "";
    options.finish();

    auto loop = acquisition_start(corner, n, seed);
    std::ofstream out;
    if (!trace.empty()) {
        out.open(trace);
        out << "cycle,ref_ps,error_ps,early,band,fine,ffine,lock\n";
    }
    LockRun result;
    int held = 0;
    for (int k = 0; k < lock_cycles_max && held < hold_cycles; ++k) {
        const CycleRecord& r = loop->cycle();
        if (out)
            out << r.cycle << ',' << r.ref_ps << ',' << r.error_ps << ',' << r.early << ',' << r.codes.band << ','
                << r.codes.fine << ',' << r.codes.ffine << ',' << r.codes.lock << '\n';
        if (result.lock_cycle < 0 && r.codes.lock) {
            result.lock_cycle = r.cycle;
            result.lock_time_us = (r.ref_ps - loop->reset_release_ps()) * 1e-6;
        }
        if (result.lock_cycle >= 0)
            held = r.codes.lock ? held + 1 : 0;
    }
    std::printf("lock_cycle = %d\n", result.lock_cycle);
    std::printf("lock_time_us = %.3f\n", result.lock_time_us);
    std::printf("held = %d\n", held >= hold_cycles ? 1 : 0);
    return 0;
}

int usage()
{
    std::fprintf(stderr,
                 "usage: strobe-model COMMAND --table TABLE.csv --figures FIGURES.txt [options]\n"
                 "  lock --n N [--seed S] [--trace FILE]\n");
    return 1;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2)
        return usage();
    std::string command = argv[1];
    try {
        Options options(argc, argv, 2);
        if (command == "lock")
            return command_lock(options);
        return usage();
    } catch (const Error& error) {
        std::fprintf(stderr, "strobe-model: %s\n", error.what());
        return 2;
    }
}
