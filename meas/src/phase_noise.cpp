#include "phase_noise.hpp"

#include <cmath>

#include "waveform.hpp"

namespace strobe {

double PhaseNoise::level_dbc_hz(double offset_hz) const
{
    if (!(offset_hz > 0))
        throw Error("phase noise needs a positive offset");
    return dbc(white_hz2 / (offset_hz * offset_hz) + flicker_hz3 / (offset_hz * offset_hz * offset_hz));
}

double PhaseNoise::phase_variance_rad2(double from_hz, double to_hz) const
{
    if (!(from_hz > 0 && to_hz > from_hz))
        throw Error("integration band needs 0 < from < to");
    double white = white_hz2 * (1 / from_hz - 1 / to_hz);
    double flicker = flicker_hz3 / 2 * (1 / (from_hz * from_hz) - 1 / (to_hz * to_hz));
    return 2 * (white + flicker);
}

PhaseNoiseEstimate estimate_phase_noise(const std::vector<IsfPoint>& isf, const std::vector<NoiseSample>& noise)
{
    if (isf.empty() || noise.empty())
        throw Error("phase noise needs ISF points and noise samples");

    // ISF point of each sample, and every point must carry noise
    std::vector<bool> used(isf.size(), false);
    std::vector<const IsfPoint*> point_of;
    for (const auto& sample : noise) {
        if (!(sample.white_a2_hz >= 0) || !(sample.flicker_a2 >= 0))
            throw Error(sample.device + " at " + sample.node + ": negative or missing noise");
        const IsfPoint* match = nullptr;
        for (std::size_t i = 0; i < isf.size(); ++i) {
            double d = std::abs(isf[i].phase - sample.phase);
            if (isf[i].node == sample.node && std::min(d, 1 - d) < same_phase) {
                match = &isf[i];
                used[i] = true;
            }
        }
        if (!match)
            throw Error(sample.node + " at phase " + std::to_string(sample.phase) + " has no ISF point");
        point_of.push_back(match);
    }
    for (std::size_t i = 0; i < isf.size(); ++i)
        if (!used[i])
            throw Error(isf[i].node + " at phase " + std::to_string(isf[i].phase) + " has no noise samples");

    // White: the cycle average of Gamma^2 S
    PhaseNoiseEstimate estimate;
    constexpr double sideband = 8 * M_PI * M_PI;
    std::map<std::string, double> flicker_amplitude;
    std::map<std::string, std::string> type_of;
    for (std::size_t k = 0; k < noise.size(); ++k) {
        const auto& sample = noise[k];
        const auto& point = *point_of[k];
        double white = point.weight * point.sensitivity * point.sensitivity * sample.white_a2_hz / sideband;
        estimate.total.white_hz2 += white;
        estimate.by_type[sample.type].white_hz2 += white;

        std::string key = sample.node + " " + sample.device;
        flicker_amplitude[key] += point.weight * point.sensitivity * std::sqrt(sample.flicker_a2);
        type_of[key] = sample.type;
    }

    // Flicker: the cycle average of Gamma sqrt(K) of each device, squared
    for (const auto& [key, amplitude] : flicker_amplitude) {
        double flicker = amplitude * amplitude / sideband;
        estimate.total.flicker_hz3 += flicker;
        estimate.by_type[type_of[key]].flicker_hz3 += flicker;
    }
    return estimate;
}

double phase_variance_rad2(const std::vector<std::pair<double, double>>& curve_dbc_hz, double from_hz,
                           double to_hz)
{
    if (curve_dbc_hz.size() < 2)
        throw Error("a phase-noise curve needs two points");
    for (std::size_t i = 0; i < curve_dbc_hz.size(); ++i) {
        auto [f, level] = curve_dbc_hz[i];
        if (!(f > 0) || !std::isfinite(level) || (i > 0 && !(f > curve_dbc_hz[i - 1].first)))
            throw Error("phase-noise curve: offsets must be positive and increase, levels finite");
    }
    if (!(from_hz < to_hz) || from_hz < curve_dbc_hz.front().first || to_hz > curve_dbc_hz.back().first)
        throw Error("integration band lies outside the phase-noise curve");

    // L = a f^m on each segment, integrated in closed form over its part of the band
    double variance = 0;
    for (std::size_t i = 0; i + 1 < curve_dbc_hz.size(); ++i) {
        auto [f1, l1] = curve_dbc_hz[i];
        auto [f2, l2] = curve_dbc_hz[i + 1];
        double low = std::max(f1, from_hz);
        double high = std::min(f2, to_hz);
        if (!(low < high))
            continue;
        double m = (l2 - l1) / 10 / std::log10(f2 / f1);
        double a = std::pow(10, l1 / 10) / std::pow(f1, m);
        if (std::abs(m + 1) < 1e-12)
            variance += 2 * a * std::log(high / low);
        else
            variance += 2 * a * (std::pow(high, m + 1) - std::pow(low, m + 1)) / (m + 1);
    }
    return variance;
}

double rms_jitter_s(double phase_variance_rad2, double carrier_hz)
{
    if (!(phase_variance_rad2 >= 0) || !(carrier_hz > 0))
        throw Error("jitter needs a phase variance >= 0 and a positive carrier");
    return std::sqrt(phase_variance_rad2) / (2 * M_PI * carrier_hz);
}

double dbc(double linear) { return 10 * std::log10(linear); }

std::vector<NoiseSample> read_noise(const std::string& path)
{
    std::vector<NoiseSample> samples;
    for (const auto& row : read_table(path, {"node", "phase", "device", "type", "white_a2_hz", "flicker_a2"})) {
        NoiseSample sample;
        sample.node = row.at("node");
        sample.phase = table_number(row, "phase", path);
        sample.device = row.at("device");
        sample.type = row.at("type");
        sample.white_a2_hz = table_number(row, "white_a2_hz", path);
        sample.flicker_a2 = table_number(row, "flicker_a2", path);
        if (sample.device.empty() || sample.type.empty())
            throw Error(path + ": a noise row without its device or type");
        samples.push_back(sample);
    }
    return samples;
}

}  // namespace strobe
