// Phase, frequency and band figures
#pragma once

#include "waveform.hpp"

#include <cstddef>
#include <optional>
#include <string>
#include <vector>

namespace measure {

struct PhaseCycle {
    std::size_t cycle = 0;
    double reference_time = 0.0;
    double divider_time = 0.0;
    double error = 0.0;
    bool slipped = false;
};

struct PhaseRecord {
    std::vector<PhaseCycle> cycles;
    double period = 0.0;
    std::size_t slips = 0;
    std::vector<std::string> unpaired;
};

struct PhaseResult {
    double lock = 0.0;
    double last = 0.0;
    double last_ppm = 0.0;
    double start_error = 0.0;
    double start_ppm = 0.0;
    std::size_t edges = 0;
    std::size_t slips = 0;
};

struct EdgeSeries {
    std::vector<double> times;
    std::vector<double> errors;
};

struct Comparison {
    double difference = 0.0;
    double excursion = 0.0;
    double share = 0.0;
    std::size_t worst_edge = 0;
    std::size_t edges = 0;
};

struct FrequencyResult {
    double frequency = 0.0;
    std::size_t cycles = 0;
};

struct BandPoint {
    long code = 0;
    double vtune = 0.0;
    double frequency = 0.0;
};

struct BandsResult {
    double low = 0.0;
    double high = 0.0;
    double overlap = 0.0;
    long worst_pair = 0;
    double step = 0.0;
    std::vector<std::string> warnings;
};

PhaseRecord phase_cycles(const Waveform& waveform, const std::string& reference,
                         const std::string& divider, double threshold);

double frequency_ppm(const PhaseCycle& first, const PhaseCycle& last);

PhaseResult summarize_phase(const PhaseRecord& record, std::size_t window, std::size_t start_cycles);

EdgeSeries read_edge_errors(const std::string& path);

// The model's edges pair one to one with the transistor run's, with one edge more or less at the end
Comparison compare_edges(const std::vector<double>& transistor, const std::vector<double>& model);

// Responses to a step, the stepped run less the held run at each edge, in the model and on transistors.
// The share is of the transistor response's largest excursion.
Comparison compare_responses(const EdgeSeries& held, const EdgeSeries& stepped, const EdgeSeries& model_held,
                             const EdgeSeries& model_stepped);

FrequencyResult measure_frequency(const Waveform& waveform, const std::string& signal,
                                  const std::string& minus, double threshold,
                                  std::optional<double> from, std::optional<double> to);

std::vector<BandPoint> read_band_table(const std::string& path);

BandsResult measure_bands(const std::vector<BandPoint>& points);

}  // namespace measure
