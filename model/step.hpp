// Loop on fixed codes
#pragma once

#include "measures.hpp"
#include "params.hpp"

#include <optional>
#include <vector>

namespace model {

struct CurvePoint {
    double vtune = 0.0;
    double frequency_hz = 0.0;
};

struct StepOptions {
    int modulus = 24;
    int band = 0;
    int trim = 16;
    double vtune = 0.9;
    std::optional<double> vtune_c1;
    double start_phase_s = 0.0;
    std::optional<double> start_ppm = 0.0;
    double step_ppm = 0.0;
    double step_at_s = 50e-9;
    double stop_s = 500e-9;
    double first_edge_s = 6.25e-9;

    // Restart at the second edge pair: the phase there, and the phase at the next pair, which sets the frequency
    std::optional<double> restart_phase_s;
    double next_phase_s = 0.0;

    // A node voltage and frequency of the band in the closed loop, which the curve is moved to pass through
    std::optional<CurvePoint> curve_point;
};

struct StepResult {
    std::vector<PhaseEdge> edges;
    double start_ppm = 0.0;
    double restart_vtune = 0.0;
    double restart_c1 = 0.0;
    double head_vtune = 0.0;
    double curve_offset_hz = 0.0;
};

// The oscillator starts on its band's curve at vtune, or start_ppm off the channel when that is given
double start_error_ppm(const Params& params, const StepOptions& options);
std::vector<PhaseEdge> run_step(const Params& params, const StepOptions& options);

// Run from the first edge pair to the second, then from the second with the band curve through the closed-loop
// point and the node voltage that gives the third
StepResult run_restarted(const Params& params, const StepOptions& options);

}  // namespace model
