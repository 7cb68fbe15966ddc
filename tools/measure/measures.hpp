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
    double error = 0.0;
    bool matched = false;
};

struct PhaseResult {
    double lock = 0.0;
    double last = 0.0;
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

std::vector<PhaseCycle> phase_cycles(const Waveform& waveform, const std::string& reference,
                                     const std::string& divider, double threshold);

PhaseResult summarize_phase(const std::vector<PhaseCycle>& cycles, std::size_t window);

FrequencyResult measure_frequency(const Waveform& waveform, const std::string& signal,
                                  const std::string& minus, double threshold,
                                  std::optional<double> from, std::optional<double> to);

std::vector<BandPoint> read_band_table(const std::string& path);

BandsResult measure_bands(const std::vector<BandPoint>& points);

}  // namespace measure
