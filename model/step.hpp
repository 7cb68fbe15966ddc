// Loop on fixed codes
#pragma once

#include "measures.hpp"
#include "params.hpp"

#include <optional>
#include <vector>

namespace model {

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
    // Reference edges after step_at_s come this much earlier
    double step_phase_s = 0.0;
};

// The oscillator starts on its band's curve at vtune, or start_ppm off the channel when that is given
double start_error_ppm(const Params& params, const StepOptions& options);
std::vector<PhaseEdge> run_step(const Params& params, const StepOptions& options);

}  // namespace model
