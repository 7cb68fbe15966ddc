// Loop figures
#pragma once

#include "loop.hpp"
#include "params.hpp"

#include <complex>
#include <vector>

namespace model {

struct LoopGain {
    double icp = 0.0;
    double kvco = 0.0;
    double modulus = 24.0;
    double r = 0.0;
    double c1 = 0.0;
    double c2 = 0.0;
    double delay = 0.0;
    double vtune = 0.0;
};

struct Margin {
    double crossover_hz = 0.0;
    double phase_margin_deg = 0.0;
};

struct PhaseEdge {
    std::size_t cycle = 0;
    double reference = 0.0;
    double error = 0.0;
};

// Open-loop gain and its margin
std::complex<double> open_loop(const LoopGain& gain, double hz);
Margin loop_margin(const LoopGain& gain);
double lock_vtune(const Params& params, int band, int modulus, double offset_hz = 0.0);
LoopGain operating_point(const Params& params, int band, int trim, int modulus);

// Margin over the vtune span where the band's frequency lies within half_width_hz of its vmid value
struct Span {
    double vtune_low = 0.0;
    double vtune_high = 0.0;
    double worst_margin_deg = 0.0;
    double bandwidth_low_hz = 0.0;
    double bandwidth_high_hz = 0.0;
};

Span margin_span(const Params& params, int band, int trim, int modulus, double half_width_hz, int samples);

// Frequency over each divided interval and its settling
std::vector<FrequencyPoint> divided_frequency(const std::vector<double>& edges, int modulus);
double settle_time(const std::vector<FrequencyPoint>& points, double target_hz, double tolerance_ppm,
                   double minimum_tail_s);

// Reference edge minus divided edge, one divided edge to each reference edge
std::vector<PhaseEdge> pair_edges(const std::vector<double>& reference, const std::vector<double>& divided,
                                  double period);

// Phase error of the continuous linear loop from a start phase error, with a reference frequency step
std::vector<double> linear_step_response(const LoopGain& gain, double reference_hz, double step_ppm,
                                         double step_at, const std::vector<double>& times,
                                         double start_phase = 0.0, double start_time = 0.0);

// The value further from the target, the first on a tie
double furthest_from(double first, double second, double target);

// Self-test reading against the band curve, in percent
double reading_error_pct(int count, int window_cycles, double reference_hz, double curve_hz);

}  // namespace model
