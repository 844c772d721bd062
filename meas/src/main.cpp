#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "clock.hpp"
#include "dco_table.hpp"
#include "isf.hpp"
#include "phase_noise.hpp"
#include "lock_judge.hpp"
#include "spur.hpp"
#include "waveform.hpp"

using namespace strobe;

namespace {

const char* usage =
    "usage: strobe-meas COMMAND ...\n"
    "  edges FILE COL [--level V] [--falling] [--from T] [--to T]\n"
    "  period FILE COL [--level V] [--from T] [--to T]\n"
    "  steps FILE COL --t0 T --dwell D --count N [--skip K] [--level V]\n"
    "  duty FILE COL [--level V] [--from T] [--to T]\n"
    "  phase FILE A B [--level V] [--from T] [--to T]\n"
    "  count FILE REF CLK [--level V] [--from T] [--to T]\n"
    "  spur FILE COL --fref F [--level V] [--from T] [--to T]\n"
    "  dco-figures TABLE.csv\n"
    "  ring-period WAVE --from T --to T [--level V]\n"
    "  isf WAVE KICKS.csv ISF.csv --from T --to T [--level V]\n"
    "  phase-noise ISF.csv NOISE.csv --carrier F --low F --high F\n"
    "  lock closed EDGES --kick-ps K --drift-ps D [--hysteresis-ps H]\n"
    "  lock settle TRACE --cycles C --hold H [--ref-period S]\n"
    "  lock compare DECK_ERRORS MODEL_ERRORS [--hysteresis-ps H]\n"
    "  lock frames WAVE [--from T] [--to T] [--level V] [--vdd V]\n"
    "  dco-segments FILE COL SEGMENTS [--level V] [--every-edge]\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, double> values;
    std::set<std::string> flags;

    bool has(const std::string& name) const { return values.count(name) > 0; }

    double value(const std::string& name, double fallback) const
    {
        auto it = values.find(name);
        return it == values.end() ? fallback : it->second;
    }

    double required(const std::string& name) const
    {
        if (!has(name))
            throw UsageError("missing --" + name);
        return values.at(name);
    }
};

Arguments parse(int argc, char** argv, std::size_t positional_count,
                const std::set<std::string>& value_options, const std::set<std::string>& flag_options)
{
    Arguments args;
    for (int i = 2; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            args.positional.push_back(word);
            continue;
        }
        std::string name = word.substr(2);
        if (flag_options.count(name)) {
            args.flags.insert(name);
        } else if (value_options.count(name)) {
            if (i + 1 >= argc)
                throw UsageError(word + " needs a value");
            double value;
            if (!parse_number(argv[++i], value))
                throw UsageError(word + ": not a number: '" + argv[i] + "'");
            args.values[name] = value;
        } else {
            throw UsageError("unknown option " + word);
        }
    }
    if (args.positional.size() != positional_count)
        throw UsageError(std::string(argv[1]) + " takes " + std::to_string(positional_count) +
                         " arguments, got " + std::to_string(args.positional.size()));
    return args;
}

void print(const char* name, double value) { std::printf("%s = %.10g\n", name, value); }

void print(const char* name, int value) { std::printf("%s = %d\n", name, value); }

const std::set<std::string> window_options{"level", "from", "to"};

Window window_of(const Arguments& args)
{
    Window window;
    window.from = args.value("from", window.from);
    window.to = args.value("to", window.to);
    if (!(window.from < window.to))
        throw UsageError("--from must be before --to");
    return window;
}

std::vector<double> rising_edges(const Waveform& wave, const std::string& name, const Arguments& args,
                                 Window window = {})
{
    return crossings(wave.time(), wave.column(name), args.value("level", 0.6), Edge::rising, window);
}

int ring_period_command(int argc, char** argv)
{
    auto args = parse(argc, argv, 1, {"level", "from", "to"}, {});
    if (!args.has("from") || !args.has("to"))
        throw UsageError("ring-period needs --from and --to");
    auto wave = read_waveform(args.positional[0]);
    auto reference = fit_ring(ring_series(wave, args.value("level", 0.6)), window_of(args));
    print("period_s", reference.period_s);
    print("origin_s", reference.intercepts.front());
    return 0;
}

int isf_command(int argc, char** argv)
{
    auto args = parse(argc, argv, 3, {"level", "from", "to"}, {});
    if (!args.has("from") || !args.has("to"))
        throw UsageError("isf needs --from and --to, the reference window");
    auto wave = read_waveform(args.positional[0]);
    auto isf = extract_isf(ring_series(wave, args.value("level", 0.6)), read_kicks(args.positional[1]),
                           window_of(args));
    write_isf(args.positional[2], isf);

    double peak = 0;
    for (const auto& point : isf.points)
        peak = std::max(peak, std::abs(point.sensitivity));
    print("period_s", isf.period_s);
    print("isf_points", static_cast<int>(isf.points.size()));
    print("isf_peak_rad_per_c", peak);
    return 0;
}

int phase_noise_command(int argc, char** argv)
{
    auto args = parse(argc, argv, 2, {"carrier", "low", "high"}, {});
    double carrier = args.required("carrier");
    double low = args.required("low");
    double high = args.required("high");
    auto estimate = estimate_phase_noise(read_isf(args.positional[0]), read_noise(args.positional[1]));
    const auto& total = estimate.total;

    print("pn_white_dbc_hz2", dbc(total.white_hz2));
    print("pn_flicker_dbc_hz3", dbc(total.flicker_hz3));
    print("pn_1mhz_dbc", total.level_dbc_hz(1e6));
    print("flicker_corner_hz", total.flicker_hz3 / total.white_hz2);
    print("free_running_jitter_estimate_ps", 1e12 * rms_jitter_s(total.phase_variance_rad2(low, high), carrier));
    for (const auto& [type, part] : estimate.by_type) {
        std::printf("pn_white_%s_dbc_hz2 = %.10g\n", type.c_str(), dbc(part.white_hz2));
        std::printf("pn_flicker_%s_dbc_hz3 = %.10g\n", type.c_str(), dbc(part.flicker_hz3));
    }
    return 0;
}

// One line a held code: index, period, duty and whole cycles, crossings through a cubic
int dco_segments(int argc, char** argv)
{
    auto args = parse(argc, argv, 3, {"level"}, {"every-edge"});
    auto wave = read_waveform(args.positional[0]);
    const auto& value = wave.column(args.positional[1]);
    double level = args.value("level", 0.6);
    auto rising = cubic_crossings(wave.time(), value, level, Edge::rising);
    auto falling = cubic_crossings(wave.time(), value, level, Edge::falling);
    auto segments = read_segments(args.positional[2]);
    bool every_edge = args.flags.count("every-edge") > 0;
    for (std::size_t k = 0; k < segments.size(); ++k) {
        auto result = every_edge ? edge_result(rising, falling, segments[k])
                                 : segment_result(rising, falling, segments[k]);
        std::printf("%zu %.12g %.10g %d\n", k, result.period_s, result.duty_pct, result.cycles);
    }
    return 0;
}

int run_lock(int argc, char** argv)
{
    std::set<std::string> options{"kick-ps", "drift-ps", "hysteresis-ps", "cycles", "hold", "ref-period",
                                  "from", "to", "level", "vdd"};
    if (argc > 2 && std::string(argv[2]) == "compare") {
        auto args = parse(argc, argv, 3, options, {});
        auto result = compare_steps(read_errors(args.positional[1]), read_errors(args.positional[2]),
                                    args.value("hysteresis-ps", 2.0));
        print("step_error_pct", result.error_pct);
        print("difference_ps", result.difference_ps);
        print("response_ps", result.response_ps);
        print("window", result.window);
        return 0;
    }

    auto args = parse(argc, argv, 2, options, {});
    const auto& form = args.positional[0];

    if (form == "closed") {
        double bound = kick_bound_ps(args.required("kick-ps"), args.required("drift-ps"));
        auto result = judge_closed(read_closed_edges(args.positional[1]), bound, args.value("hysteresis-ps", 2.0));
        print("locked", result.locked);
        print("sign_changes", result.sign_changes);
        print("swing_ps", result.swing_ps);
        print("bound_ps", result.bound_ps);
        print("gain", result.fit.gain);
        print("fit_drift_ps", result.fit.drift_ps);
        print("drift_last_ps", result.fit.drift_last_ps);
        print("kick_last_ps", result.fit.kick_last_ps);
        print("correction_last_ps", result.correction_last_ps);
        print("acting_edges", result.fit.acting);
        print("last_stage_edges", result.fit.last_stage);
        return 0;
    }

    // One line a frame: ref edge, decision, base and kick
    if (form == "frames") {
        FrameReading reading;
        reading.level_v = args.value("level", reading.level_v);
        reading.vdd = args.value("vdd", reading.vdd);
        for (const auto& frame : closed_frames(read_waveform(args.positional[1]), window_of(args), reading))
            std::printf("%.12g %d %d %d\n", frame.ref_s, frame.early, frame.base, frame.kick_units);
        return 0;
    }

    if (form == "settle") {
        double cycles = args.required("cycles");
        double hold = args.required("hold");
        if (cycles != std::floor(cycles) || hold != std::floor(hold))
            throw UsageError("--cycles and --hold must be whole numbers");
        auto scan = scan_settle(read_trace(args.positional[1]), static_cast<int>(cycles), static_cast<int>(hold),
                                args.value("ref-period", 40e-9));
        print("lock_cycle", scan.lock_cycle);
        print("held", scan.held);
        print("cycles", scan.cycles);
        print("complete", scan.complete);
        print("drops", scan.drops);
        return 0;
    }

    throw UsageError("lock takes closed, frames, settle or compare, not '" + form + "'");
}

int run(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("no command");
    std::string command = argv[1];
    if (command == "lock")
        return run_lock(argc, argv);

    if (command == "edges") {
        auto args = parse(argc, argv, 2, window_options, {"falling"});
        auto wave = read_waveform(args.positional[0]);
        Edge edge = args.flags.count("falling") ? Edge::falling : Edge::rising;
        auto edges = crossings(wave.time(), wave.column(args.positional[1]), args.value("level", 0.6),
                               edge, window_of(args));
        if (edges.empty())
            throw Error("no crossing of " + args.positional[1] + " in the window");
        for (double t : edges)
            std::printf("%.12g\n", t);
        return 0;
    }

    if (command == "period") {
        auto args = parse(argc, argv, 2, window_options, {});
        auto wave = read_waveform(args.positional[0]);
        auto period = mean_period(rising_edges(wave, args.positional[1], args, window_of(args)));
        print("period_s", period.period_s);
        print("cycles", period.cycles);
        return 0;
    }

    if (command == "steps") {
        auto args = parse(argc, argv, 2, {"level", "t0", "dwell", "count", "skip"}, {});
        double count = args.required("count");
        double skip = args.value("skip", 1);
        if (count != std::floor(count) || skip != std::floor(skip))
            throw UsageError("--count and --skip must be whole numbers");
        auto wave = read_waveform(args.positional[0]);
        auto periods = step_periods(rising_edges(wave, args.positional[1], args), args.required("t0"),
                                    args.required("dwell"), static_cast<int>(count), static_cast<int>(skip));
        for (std::size_t k = 0; k < periods.size(); ++k)
            std::printf("%zu %.10g %d\n", k, periods[k].period_s, periods[k].cycles);
        return 0;
    }

    if (command == "duty") {
        auto args = parse(argc, argv, 2, window_options, {});
        auto wave = read_waveform(args.positional[0]);
        const auto& name = args.positional[1];
        auto rising = rising_edges(wave, name, args, window_of(args));
        auto falling = crossings(wave.time(), wave.column(name), args.value("level", 0.6), Edge::falling);
        print("duty_pct", duty_pct(rising, falling));
        return 0;
    }

    if (command == "phase") {
        auto args = parse(argc, argv, 3, window_options, {});
        auto wave = read_waveform(args.positional[0]);
        auto result = phase(rising_edges(wave, args.positional[1], args, window_of(args)),
                            rising_edges(wave, args.positional[2], args));
        print("delay_s", result.delay_s);
        print("phase_deg", result.phase_deg);
        return 0;
    }

    if (command == "count") {
        auto args = parse(argc, argv, 3, window_options, {});
        auto wave = read_waveform(args.positional[0]);
        auto result = count_edges(rising_edges(wave, args.positional[1], args, window_of(args)),
                                  rising_edges(wave, args.positional[2], args));
        print("count_min", result.count_min);
        print("count_max", result.count_max);
        print("periods", result.periods);
        return 0;
    }

    if (command == "spur") {
        auto args = parse(argc, argv, 2, {"level", "from", "to", "fref"}, {});
        auto wave = read_waveform(args.positional[0]);
        double fref = args.required("fref");
        if (!(fref > 0))
            throw UsageError("--fref must be positive");

        // Window cut down to whole reference periods from its start
        Window window = window_of(args);
        window.from = std::max(window.from, wave.time().front());
        window.to = std::min(window.to, wave.time().back());
        int ref_periods = static_cast<int>(std::floor((window.to - window.from) * fref + 1e-6));
        window.to = window.from + ref_periods / fref;

        auto result = reference_spur(rising_edges(wave, args.positional[1], args, window), fref, ref_periods);
        print("spur_dbc", result.spur_dbc);
        print("subspur_dbc", result.subspur_dbc);
        print("subspur_mhz", result.subspur_hz * 1e-6);
        print("ref_periods", result.ref_periods);
        return 0;
    }

    if (command == "dco-figures") {
        auto args = parse(argc, argv, 1, {}, {});
        auto points = read_dco_table(args.positional[0]);
        auto fig = dco_figures(points);
        if (fig.whole_band_tier) {
            print("fmin_mhz", fig.fmin_mhz);
            print("fmax_mhz", fig.fmax_mhz);
        }
        print("overlap_min_mhz", fig.overlap_min_mhz);
        print("fine_reversals", fig.fine_reversals);
        print("finefine_reversals", fig.finefine_reversals);
        print("fine_span_steps", fig.fine_span_steps);
        print("finefine_span_steps", fig.finefine_span_steps);
        print("finefine_step_ps", fig.finefine_step_ps);
        print("duty_pct", fig.duty_pct);
        print("coarse_step_ps", fig.coarse_step_ps);
        print("fine_step_ps", fig.fine_step_ps);
        print("duty_min_pct", fig.duty_min_pct);
        print("duty_max_pct", fig.duty_max_pct);
        print("duty_code_step_pct", fig.duty_code_step_pct);
        print("fine_step_ratio", fig.fine_step_ratio);
        print("finefine_step_spread", fig.finefine_step_spread);

        // The span tier is printed only where the bench ran it, so a row on it fails without it
        auto spans = span_codes(points);
        if (const SpanCode* worst = worst_span(spans)) {
            for (const auto& span : spans)
                std::printf("finefine_span_b%d_f%d = %.10g\n", span.band, span.fine, span.ratio);
            print("finefine_span_settled", worst->ratio);
            print("finefine_span_settled_band", worst->band);
            print("finefine_span_settled_fine", worst->fine);
        }
        return 0;
    }

    if (command == "ring-period")
        return ring_period_command(argc, argv);
    if (command == "isf")
        return isf_command(argc, argv);
    if (command == "phase-noise")
        return phase_noise_command(argc, argv);
    if (command == "dco-segments")
        return dco_segments(argc, argv);

    throw UsageError("unknown command '" + command + "'");
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const UsageError& e) {
        std::fprintf(stderr, "strobe-meas: %s\n%s", e.what(), usage);
        return 1;
    } catch (const std::exception& e) {
        std::fprintf(stderr, "strobe-meas: %s\n", e.what());
        return 2;
    }
}
