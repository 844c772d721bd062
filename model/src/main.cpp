#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <optional>
#include <random>
#include <string>
#include <vector>

#include "error.hpp"
#include "figures.hpp"
#include "jitter.hpp"
#include "loop.hpp"
#include "runs.hpp"

using namespace model;

namespace {

constexpr int lock_cycles_max = 1000;
// Records of the transfer: the untoned rms error and each tone. The oscillator's flicker noise
// wanders over hundreds of cycles, so shorter records scatter the figure by about 10%.
constexpr int untoned_cycles = 4000;
constexpr int tone_cycles_min = 4000;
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

// Block figures from the figures file, or each from its own option, which wins over the file
Corner corner_from(const Options& options)
{
    Corner corner;
    if (options.has("figures")) {
        corner = read_corner(options.text("table"), options.text("figures"));
    } else {
        corner.table = DcoTable(read_dco_rows(options.text("table")));
        for (const char* name : {"fb-delay-ps", "q4-delay-ps", "latency-extra", "bbpd-offset-ps", "bbpd-aperture-ps",
                                 "clk-to-early-ps"})
            if (!options.has(name))
                throw Error(std::string("without --figures, --") + name + " is needed");
    }
    corner.prescaler.fb_delay_ps = options.number("fb-delay-ps", corner.prescaler.fb_delay_ps);
    corner.prescaler.q4_delay_ps = options.number("q4-delay-ps", corner.prescaler.q4_delay_ps);
    corner.prescaler.latency_extra = options.integer("latency-extra", corner.prescaler.latency_extra);
    corner.bbpd.offset_ps = options.number("bbpd-offset-ps", corner.bbpd.offset_ps);
    corner.bbpd.aperture_ps = options.number("bbpd-aperture-ps", corner.bbpd.aperture_ps);
    corner.bbpd.clk_to_early_ps = options.number("clk-to-early-ps", corner.bbpd.clk_to_early_ps);
    corner.code_delay_ps = options.number("code-delay-ps", corner.code_delay_ps);
    if (options.has("pn-white") || options.has("pn-flicker")) {
        corner.noise.on = true;
        corner.noise.white_dbc_hz2 = options.number("pn-white");
        corner.noise.flicker_dbc_hz3 = options.number("pn-flicker");
    }
    return corner;
}

// START

// Registers of the override start, with the kick length kept under P - 1 q4 cycles. A start stage
// above 0 loads the integral with the fine-fine count and its fraction.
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
    r.set("r_carry", std::clamp(static_cast<int>(std::floor(units)), 1, 63));
    if (stage < 0 || stage > 4)
        throw Error("start stage must be 0 to 4");
    if (stage > 0)
        r.set("ovr_frac", std::min(63, static_cast<int>((code.ffine - whole) * 64)));
    if (stage == 4)
        r.set("ovr_track", 1);
    else if (stage > 0)
        r.set("ovr_stage", stage);
    return r;
}

unsigned seed_base = 0;  // --seed-base, added to every seed of the figures

double first_ref_ps(unsigned seed)
{
    std::mt19937_64 random(seed);
    return 10000.0 + std::uniform_real_distribution<double>(0, ref_period_ps)(random);
}

// Registers of a start by the searches: N, the acquisition kick kept under P - 1 q4 cycles, and R of
// the band that the table gives for the target
std::map<std::string, int> register_overrides;  // --reg FIELD=VALUE, applied to every start

Registers search_registers(const Corner& corner, int n, bool overrides = true)
{
    Registers r;
    r.set("n", n);
    r.set("m_acq", std::min(4, n / 4 - 1));
    int band = corner.table.code_for(ref_period_ps / n).band;
    double units = corner.table.fine_step_ps(band) / -corner.table.ffine_step_ps(band);
    r.set("r_carry", std::clamp(static_cast<int>(std::floor(units)), 1, 63));
    if (overrides)
        for (const auto& [field, value] : register_overrides)
            r.set(field, value);
    return r;
}

// Tracking gains for N, from the band's own fine-fine unit u: a starting kick of about kick_ps
// (kp units for one q4 cycle, 4 kp u), which the logic's kick gain then moves to suit the ring's
// noise, and an integral step that moves the phase by about integral_ps a reference cycle
// (N u 2^-ki_shift). m_len stays at 1, because the kick gain does not step the level below one
// unit, and at m_len 2 that floor lay above the kick that the noise asked for at N = 20 and 21.
// ki_shift stays at 4 or above, because it also sets the integral gains of acquisition stages 1
// to 3, and at 3 the ff loop at N = 17 did not lock. The band's mean unit is used, not the unit
// at the code, because carries move the base across segments of the measured sweep that differ
// by up to 2 times.
double kick_ps = 3.0;
double integral_ps = 0.416;

Registers tracking_registers(const Corner& corner, int n)
{
    Registers r = search_registers(corner, n, false);
    int band = corner.table.code_for(ref_period_ps / n).band;
    double unit = -corner.table.ffine_step_ps(band);
    if (!(unit > 0))
        throw Error("gains: the fine-fine tier does not speed the ring up at N = " + std::to_string(n));
    int product = std::clamp(static_cast<int>(std::lround(kick_ps / (4 * unit))), 1, 7);
    r.set("m_len", 1);
    r.set("kp", product);
    r.set("ki_shift", std::clamp(static_cast<int>(std::lround(std::log2(unit * n / integral_ps))), 4, 7));
    for (const auto& [field, value] : register_overrides)
        r.set(field, value);
    return r;
}

// cycles from reset release to the write of the tracking gains, past the frame of N and before
// the searches end
constexpr int gain_write_cycles = 80;

// Reset, the registers written at its release, and the searches. The tracking gains follow once N
// is written, because every frame ahead of N delays it, and a search that has started with the
// reset N finishes with that N.
std::unique_ptr<Loop> reset_start(const Corner& corner, int n, unsigned seed)
{
    auto loop = std::make_unique<Loop>(corner, seed);
    loop->write(search_registers(corner, n, false));
    loop->start(first_ref_ps(seed));
    Registers gains = tracking_registers(corner, n);
    if (gains.fields() != search_registers(corner, n, false).fields()) {
        loop->run(gain_write_cycles);
        loop->write(gains, false);
    }
    return loop;
}

LockRun run_to_lock(Loop& loop, int cycles_max = lock_cycles_max)
{
    LockWatch watch(hold_cycles);
    for (int k = 0; k < cycles_max; ++k) {
        const CycleRecord& record = loop.cycle();
        if (watch.cycle(record.cycle, (record.ref_ps - loop.reset_release_ps()) * 1e-6, record.codes.lock,
                        record.codes.band, record.codes.fine))
            break;
    }
    return watch.run();
}

// FIGURES

struct Transfer {
    bool held = true;       // lock held without the relaxed checks over the untoned run
    bool tone_held = true;  // and with them under every tone
    std::optional<double> bandwidth_mhz;
    std::string left_out;  // why the N has no bandwidth
    double rms_error_ps;
    double change_rate = 0;  // share of decisions that differ from the one before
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

// Seed of the first of four runs that locks, 0 when none does
unsigned locking_seed(const Corner& corner, int n)
{
    for (unsigned seed = seed_base + 1; seed <= seed_base + 4; ++seed) {
        auto loop = reset_start(corner, n, seed);
        if (run_to_lock(*loop).held)
            return seed;
    }
    return 0;
}

// Locked loop, then the loss-of-lock checks relaxed. A long run of equal decisions under a slow tone
// would restart the loop, which a transfer measurement cannot follow, and these fields do not enter
// the loop's dynamics.
std::unique_ptr<Loop> locked_for_transfer(const Corner& corner, int n, unsigned seed, bool relax)
{
    auto loop = reset_start(corner, n, seed);
    if (!run_to_lock(*loop).held)
        throw Error("bandwidth: no lock at N = " + std::to_string(n));
    if (relax) {
        Registers registers = tracking_registers(corner, n);
        registers.set("lol_run", 63);
        registers.set("freq_tol", 7);
        loop->write(registers, false);
    }
    loop->run(200);
    return loop;
}

Transfer jitter_transfer(const Corner& corner, int n, unsigned seed)
{
    Transfer transfer;
    {
        auto loop = locked_for_transfer(corner, n, seed, false);
        std::vector<double> errors;
        int changes = 0;
        bool last = false;
        for (const auto& record : loop->run(untoned_cycles)) {
            errors.push_back(record.error_ps);
            transfer.held = transfer.held && record.codes.lock;
            changes += errors.size() > 1 && record.early != last;
            last = record.early;
        }
        transfer.rms_error_ps = rms_about_mean(errors);
        transfer.change_rate = static_cast<double>(changes) / (errors.size() - 1);
        if (!transfer.held) {
            char text[160];
            std::snprintf(text, sizeof text, "lock fell within %d cycles of the untoned run (rms error %.3f ps, "
                          "change rate %.3f)", untoned_cycles, transfer.rms_error_ps, transfer.change_rate);
            transfer.left_out = text;
            return transfer;
        }
    }

    double amplitude = transfer.rms_error_ps;
    const std::vector<double> frequencies_mhz = {0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.0};
    for (double f_mhz : frequencies_mhz) {
        auto loop = locked_for_transfer(corner, n, seed, true);
        double f = f_mhz * 1e6;
        loop->ref_modulation(amplitude, f);
        loop->run(100);
        int cycles = std::max(tone_cycles_min, static_cast<int>(std::ceil(20 / (f * ref_period_ps * 1e-12))));
        std::vector<double> t, out;
        for (const auto& record : loop->run(cycles)) {
            if (!record.codes.lock) {
                char text[80];
                std::snprintf(text, sizeof text, "lock fell under the %g MHz tone", f_mhz);
                transfer.tone_held = false;
                transfer.left_out = text;
                return transfer;
            }
            // fb moves with ref less the phase error that the loop leaves
            double modulation = amplitude * std::sin(2 * M_PI * f * (record.ref_ps * 1e-12));
            t.push_back(record.ref_ps * 1e-12);
            out.push_back(modulation - record.error_ps);
        }
        transfer.points.push_back({f_mhz, fit_tone(t, out, f).amplitude / amplitude});
    }

    // The wander of a slow limit cycle pulls single low tones under 1/sqrt(2), so the corner is
    // taken below the highest tone that still reaches it.
    transfer.bandwidth_mhz = corner_frequency_mhz(transfer.points);
    if (!transfer.bandwidth_mhz)
        transfer.left_out = "no -3 dB point between the lowest and the highest tone";
    return transfer;
}

double ck_jitter(const Corner& corner, int n, unsigned seed, double* rms_error = nullptr)
{
    auto loop = reset_start(corner, n, seed);
    if (!run_to_lock(*loop).held)
        throw Error("jitter: no lock at N = " + std::to_string(n));
    loop->run(200);
    loop->record_ck(true);
    // 2^18 CK edges and a margin, so the record reaches below 10 kHz
    int cycles = static_cast<int>(std::ceil((1 << 18) * 2 / static_cast<double>(n))) + 50;
    std::vector<double> errors;
    for (const auto& record : loop->run(cycles)) {
        if (!record.codes.lock)
            return std::numeric_limits<double>::quiet_NaN();
        errors.push_back(record.error_ps);
    }
    if (rms_error)
        *rms_error = rms_about_mean(errors);
    return edge_jitter(loop->ck_edges(), jitter_low_hz, jitter_high_hz);
}

// COMMANDS

// --reg FIELD=VALUE,... for trials
void read_register_overrides(const Options& options)
{
    if (!options.has("reg"))
        return;
    std::string text = options.text("reg");
    std::size_t start = 0;
    while (start < text.size()) {
        std::size_t end = text.find(',', start);
        std::string item = text.substr(start, end == std::string::npos ? std::string::npos : end - start);
        auto equal = item.find('=');
        if (equal == std::string::npos)
            throw Error("--reg takes FIELD=VALUE[,FIELD=VALUE...]");
        register_overrides[item.substr(0, equal)] = std::stoi(item.substr(equal + 1));
        start = end == std::string::npos ? text.size() : end + 1;
    }
}

int command_lock(const Options& options)
{
    Corner corner = corner_from(options);
    corner.table.fit_finefine();
    int n = options.integer("n");
    unsigned seed = options.integer("seed", 1);
    std::string trace = options.has("trace") ? options.text("trace") : "";
    int after = options.integer("after", 0);
    read_register_overrides(options);
    options.finish();

    auto loop = reset_start(corner, n, seed);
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

    // further cycles past lock, with the cycles at which lock fell
    int falls = 0;
    bool was_locked = true;
    for (int k = 0; k < after; ++k) {
        const CycleRecord& r = loop->cycle();
        if (out)
            out << r.cycle << ',' << r.ref_ps << ',' << r.error_ps << ',' << r.early << ',' << r.codes.band << ','
                << r.codes.fine << ',' << r.codes.ffine << ',' << r.codes.lock << '\n';
        if (was_locked && !r.codes.lock) {
            ++falls;
            std::printf("lock_fell_cycle = %d\n", r.cycle);
        }
        was_locked = r.codes.lock;
    }
    if (after > 0)
        std::printf("lock_falls = %d\n", falls);
    return 0;
}

int command_figures(const Options& options)
{
    Corner corner = corner_from(options);
    corner.table.fit_finefine();
    int n_low = options.integer("n-low", 14), n_high = options.integer("n-high", 21);
    int seeds = options.integer("seeds", 4);
    int jitter_n = options.integer("jitter-n", 21);
    bool bandwidth = options.integer("bandwidth", 1) != 0;
    seed_base = options.integer("seed-base", 0);
    kick_ps = options.number("kick-ps", kick_ps);
    integral_ps = options.number("integral-ps", integral_ps);
    read_register_overrides(options);
    options.finish();
    if (n_low < 14 || n_high > 21 || n_low > n_high || seeds < 1)
        throw Error("N must lie in 14 to 21 and seeds be at least 1");

    // lock time from reset, worst over N and reference phases
    std::vector<LockRun> runs;
    std::optional<double> worst_lock;
    int unlocked = 0, worst_n = 0, unswept = 0;
    for (int n = n_low; n <= n_high; ++n) {
        std::vector<LockRun> here;
        std::string bands, fines;
        for (int seed = 1; seed <= seeds; ++seed) {
            auto loop = reset_start(corner, n, seed_base + seed);
            LockRun result = run_to_lock(*loop);
            result.n = n;
            result.seed = seed_base + seed;
            if (!result.held)
                ++unlocked;
            if (result.held && !corner.table.has_band(result.band))
                ++unswept;
            bands += " " + std::to_string(result.band);
            fines += " " + std::to_string(result.fine);
            here.push_back(result);
            runs.push_back(result);
        }
        auto code = corner.table.code_for(ref_period_ps / n);
        double units = corner.table.fine_step_ps(code.band) / -corner.table.ffine_step_ps(code.band);
        std::printf("code_n%d: band %d fine %d ffine %.2f, fine step %.3f ps, fine-fine unit %.4f ps, R %.1f\n", n,
                    code.band, code.fine, code.ffine, corner.table.fine_step_ps(code.band),
                    -corner.table.ffine_step_ps(code.band), units);
        Registers gains = tracking_registers(corner, n);
        std::printf("gains_n%d: kp %d m_len %d ki_shift %d\n", n, gains.get("kp"), gains.get("m_len"), gains.get("ki_shift"));
        std::printf("lock_bands_n%d:%s\n", n, bands.c_str());
        std::printf("lock_fines_n%d:%s\n", n, fines.c_str());
        for (const LockRun& run : here) {
            if (run.held)
                continue;
            if (run.lock_cycle < 0)
                std::printf("unlocked_run_n%d: seed %u, no lock within %d cycles\n", n, run.seed, lock_cycles_max);
            else
                std::printf("unlocked_run_n%d: seed %u, locked at cycle %d (%.3f us) and fell at cycle %d\n", n,
                            run.seed, run.lock_cycle, run.lock_time_us, run.fell_cycle);
        }
        auto worst_here = worst_lock_time_us(here);
        if (worst_here) {
            std::printf("lock_time_n%d_us = %.3f\n", n, *worst_here);
            auto slowest = std::max_element(here.begin(), here.end(), [](const LockRun& a, const LockRun& b) {
                return a.lock_time_us < b.lock_time_us;
            });
            std::printf("lock_time_seed_n%d = %u\n", n, slowest->seed);
            if (!worst_lock || *worst_here > *worst_lock) {
                worst_lock = worst_here;
                worst_n = n;
            }
        }
    }
    std::printf("lock_runs = %d\n", static_cast<int>(runs.size()));
    std::printf("lock_phases = %d\n", seeds);
    std::printf("unlocked_runs = %d\n", unlocked);
    std::printf("unswept_lock_runs = %d\n", unswept);
    if (worst_lock_time_us(runs)) {
        std::printf("lock_time_worst_n = %d\n", worst_n);
        std::printf("lock_time_us = %.3f\n", *worst_lock);
    } else {
        std::printf("%d of %d runs did not hold lock, so lock_time_us is not printed\n", unlocked,
                    static_cast<int>(runs.size()));
    }

    // jitter transfer at every N
    if (bandwidth) {
        std::vector<std::optional<double>> bandwidths;
        int unlocked_n = 0, no_corner_n = 0;
        for (int n = n_low; n <= n_high; ++n) {
            bandwidths.emplace_back();
            unsigned seed = locking_seed(corner, n);
            if (seed == 0) {
                std::printf("transfer_n%d: no lock in four runs, left out\n", n);
                ++unlocked_n;
                continue;
            }
            Transfer transfer = jitter_transfer(corner, n, seed);
            bandwidths.back() = transfer.bandwidth_mhz;
            if (transfer.bandwidth_mhz)
                std::printf("bandwidth_n%d_mhz = %.3f\n", n, *transfer.bandwidth_mhz);
            if (transfer.held) {
                std::printf("pd_rms_error_n%d_ps = %.3f\n", n, transfer.rms_error_ps);
                std::printf("pd_change_rate_n%d = %.3f\n", n, transfer.change_rate);
            }
            if (!transfer.points.empty()) {
                std::printf("transfer_n%d:", n);
                for (const auto& [f, h] : transfer.points)
                    std::printf(" %g MHz %.3f", f, h);
                std::printf("\n");
            }
            if (!transfer.bandwidth_mhz) {
                std::printf("transfer_n%d: %s, left out\n", n, transfer.left_out.c_str());
                if (transfer.held && transfer.tone_held)
                    ++no_corner_n;
                else
                    ++unlocked_n;
            }
        }
        std::printf("bandwidth_unlocked_n = %d\n", unlocked_n);
        std::printf("bandwidth_no_corner_n = %d\n", no_corner_n);
        if (auto worst = worst_bandwidth_mhz(bandwidths))
            std::printf("bandwidth_mhz = %.3f\n", *worst);
        else
            std::printf("%d of %d N left out, so bandwidth_mhz is not printed\n", unlocked_n + no_corner_n,
                        n_high - n_low + 1);
    }

    // CK jitter with and without the oscillator's noise
    if (jitter_n > 0) {
        Corner quiet = corner;
        quiet.noise.on = false;
        double rms_error = 0;
        unsigned seed = locking_seed(quiet, jitter_n);
        if (seed == 0) {
            std::printf("no lock in four runs without noise at N = %d, so limit_cycle_ps is not printed\n", jitter_n);
        } else {
            double jitter = ck_jitter(quiet, jitter_n, seed, &rms_error);
            if (std::isnan(jitter)) {
                std::printf("lock fell in the 1 ms record without noise, so limit_cycle_ps is not printed\n");
            } else {
                std::printf("limit_cycle_ps = %.3f\n", jitter);
                std::printf("limit_cycle_pd_rms_ps = %.3f\n", rms_error);
            }
        }
        if (corner.noise.on) {
            double f0 = 1e12 / (ref_period_ps / jitter_n);
            std::printf("free_running_rj_ps = %.3f\n",
                        phase_noise_jitter_s(corner.noise, f0, jitter_low_hz, jitter_high_hz) * 1e12);
            std::printf("period_jitter_ps = %.4f\n", PeriodNoise(corner.noise, 1e12 / f0, 1).white_sigma_ps(1e12 / f0));
            seed = locking_seed(corner, jitter_n);
            if (seed == 0) {
                std::printf("no lock in four runs with noise at N = %d, so rj_ps is not printed\n", jitter_n);
            } else {
                double jitter = ck_jitter(corner, jitter_n, seed, &rms_error);
                if (std::isnan(jitter)) {
                    std::printf("lock fell in the 1 ms record with noise, so rj_ps is not printed\n");
                } else {
                    std::printf("rj_ps = %.3f\n", jitter);
                    std::printf("rj_pd_rms_ps = %.3f\n", rms_error);
                }
            }
        }
    }
    return 0;
}

// Closed transistor run's start: the given code with the integral stepped, the table shifted to
// the deck's own period at that code, and ref placed behind the first fb edge after restart.
int command_step(const Options& options)
{
    Corner corner = corner_from(options);
    // The closed-run start reads the fine-fine sweeps as measured, as the loop bench's
    // comparison was set up on them.
    int n = options.integer("n");
    DcoTable::Code code{options.integer("band"), options.integer("fine"), options.number("ffine")};
    int stage = options.integer("stage");
    double step_units = options.number("step-units");
    double lead_ps = options.number("ref-offset-ps");
    int cycles = options.integer("cycles");
    double deck_period_ps = options.number("deck-period-ps");
    double offset_pct = options.number("offset-pct", 0.0);
    unsigned seed = options.integer("seed", 1);
    // the deck's divide-by-2: its alternation, and CK's direction at the edge of the first fb edge
    corner.divider_alternation_ps = options.number("divider-alternation-ps", 0.0);
    int ck_rises_at_fb = options.integer("ck-rises-at-fb", -1);
    options.finish();
    if (ck_rises_at_fb < -1 || ck_rises_at_fb > 1)
        throw Error("--ck-rises-at-fb must be 0 or 1");

    corner.table.shift_ps += deck_period_ps * (1 + offset_pct / 100) -
                             corner.table.period_ps(code.band, code.fine, code.ffine);
    DcoTable::Code start = code;
    start.ffine += step_units;
    if (start.ffine < 0 || start.ffine >= 64)
        throw Error("the stepped fine-fine count leaves 0 to 63");

    // The override goes in once the searches have ended, because a write of N during a search does
    // not stop the search, which then keeps its own band.
    Loop loop(corner, seed);
    loop.write(search_registers(corner, n));
    loop.start(first_ref_ps(seed));
    for (int k = 0; k < lock_cycles_max; ++k) {
        const Codes& codes = loop.cycle().codes;
        if (codes.lock || codes.cal_fail)
            break;
    }
    loop.write(start_registers(corner, n, start, stage));
    loop.align_after_restart(lead_ps);
    if (ck_rises_at_fb >= 0)
        loop.divider_phase_at_fb(ck_rises_at_fb == 1);

    // Run up to the first edge after restart, which the alignment placed. The serial writes take
    // tens of reference cycles, and a locked error can meet the lead by chance before they land, so
    // the edge is found by its time.
    int guard = 0;
    double aligned = 0;
    int lock_cycle = -1, held = 0;
    for (int k = 0; k <= cycles;) {
        const CycleRecord& r = loop.cycle();
        if (k == 0) {
            if (!(loop.aligned_ref_ps() > 0 && r.ref_ps > loop.aligned_ref_ps() - 1.0)) {
                if (++guard > 200)
                    throw Error("step: the reference was not aligned within 200 cycles of the override");
                continue;
            }
            if (!(std::abs(r.error_ps - lead_ps) <= 1.0))
                throw Error("step: the aligned edge lies " + std::to_string(r.error_ps) + " ps behind fb, not " +
                            std::to_string(lead_ps));
            aligned = r.ref_ps;
        }
        std::printf("cycle %d error_ps %.3f early %d fine %d ffine %d lock %d\n", k, r.error_ps, r.early,
                    r.codes.fine, r.codes.ffine, r.codes.lock);
        if (lock_cycle < 0 && r.codes.lock)
            lock_cycle = k;
        held = r.codes.lock ? held + 1 : 0;
        ++k;
    }
    std::printf("aligned_ref_ps = %.1f\n", aligned);
    std::printf("lock_cycle = %d\n", lock_cycle);
    std::printf("held_to_end = %d\n", lock_cycle >= 0 && held == cycles + 1 - lock_cycle ? 1 : 0);
    return 0;
}

// N stepped in lock: the frequency-step response and its settling
int command_nstep(const Options& options)
{
    Corner corner = corner_from(options);
    corner.table.fit_finefine();
    int n = options.integer("n");
    int to = options.integer("to");
    std::string out_path = options.text("out");
    int cycles = options.integer("cycles", 1000);
    options.finish();
    if (to < 14 || to > 21)
        throw Error("--to must lie in 14 to 21");

    auto loop = reset_start(corner, n, 1);
    LockRun locked = run_to_lock(*loop);
    if (!locked.held)
        throw Error("nstep: no lock at N = " + std::to_string(n));
    loop->run(50);

    std::ofstream out(out_path);
    if (!out)
        throw Error(out_path + ": cannot write");
    out << "cycle,ref_ps,error_ps,early,band,fine,ffine,period_ps,lock\n";
    loop->write(tracking_registers(corner, to));

    int lost = -1, regained = -1, held = 0;
    double peak = 0;
    for (int k = 0; k < cycles; ++k) {
        const CycleRecord& r = loop->cycle();
        double period = r.codes.band >= 0 ? corner.table.period_ps(r.codes.band, r.codes.fine, r.codes.ffine) : 0.0;
        out << k << ',' << r.ref_ps << ',' << r.error_ps << ',' << r.early << ',' << r.codes.band << ','
            << r.codes.fine << ',' << r.codes.ffine << ',' << period << ',' << r.codes.lock << '\n';
        if (regained >= 0 && std::isfinite(r.error_ps))
            peak = std::max(peak, std::abs(r.error_ps));
        if (lost < 0 && !r.codes.lock)
            lost = k;
        if (lost >= 0 && regained < 0 && r.codes.lock)
            regained = k;
        if (regained >= 0)
            held = r.codes.lock ? held + 1 : 0;
        if (held >= hold_cycles)
            break;
    }
    std::printf("step_from_n = %d\n", n);
    std::printf("step_to_n = %d\n", to);
    std::printf("lock_lost_cycle = %d\n", lost);
    std::printf("lock_regained_cycle = %d\n", regained);
    std::printf("settling_us = %.3f\n", regained >= 0 ? regained * ref_period_ps * 1e-6 : -1.0);
    std::printf("locked_peak_error_ps = %.1f\n", peak);
    return 0;
}

int usage()
{
    std::fprintf(stderr,
                 "usage: strobe-model COMMAND --table TABLE.csv --figures FIGURES.txt [options]\n"
                 "  (each block figure may also be given as an option: --fb-delay-ps --q4-delay-ps\n"
                 "   --latency-extra --bbpd-offset-ps --bbpd-aperture-ps --clk-to-early-ps --code-delay-ps)\n"
                 "  figures [--n-low 14] [--n-high 21] [--seeds 4] [--seed-base 0] [--jitter-n 21] [--bandwidth 1]\n"
                 "          [--reg FIELD=VALUE,...] [--kick-ps 3.0] [--integral-ps 0.416]\n"
                 "          [--pn-white DBC_HZ2 --pn-flicker DBC_HZ3]\n"
                 "  lock --n N [--seed S] [--trace FILE] [--after CYCLES] [--reg FIELD=VALUE,...]\n"
                 "  step --n N --band B --fine F --ffine G --stage S --step-units U --ref-offset-ps P\n"
                 "       --cycles C --deck-period-ps T [--offset-pct X] [--divider-alternation-ps A]\n"
                 "       [--ck-rises-at-fb 0|1]\n"
                 "  nstep --n N --to M --out FILE.csv [--cycles C]\n");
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
        if (command == "figures")
            return command_figures(options);
        if (command == "step")
            return command_step(options);
        if (command == "nstep")
            return command_nstep(options);
        return usage();
    } catch (const Error& error) {
        std::fprintf(stderr, "strobe-model: %s\n", error.what());
        return 2;
    }
}
