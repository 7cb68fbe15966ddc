// Loop on fixed codes
#include "step.hpp"

#include "curve.hpp"
#include "loop.hpp"

#include <algorithm>
#include <cmath>

namespace model {

double start_error_ppm(const Params& params, const StepOptions& options)
{
    if (options.start_ppm)
        return *options.start_ppm;
    const double channel = options.modulus * params.reference_hz;
    return (band_curve(params, options.band).value(options.vtune) / channel - 1.0) * 1e6;
}

namespace {

// Codes, start state and reference of a run with the logic bypassed
Scenario fixed_codes(const StepOptions& options)
{
    Scenario scenario;
    scenario.bypass.enabled = true;
    scenario.bypass.band = options.band;
    scenario.bypass.trim = options.trim;
    scenario.bypass.modulus = options.modulus;
    scenario.bypass.start_phase_s = options.start_phase_s;
    scenario.start_vtune = options.vtune;
    scenario.start_c1 = options.vtune_c1;
    scenario.first_reference_edge_s = options.first_edge_s;
    scenario.step_phase_s = options.step_phase_s;
    return scenario;
}

}  // namespace

std::vector<PhaseEdge> run_step(const Params& params, const StepOptions& options)
{
    if (options.modulus != 24 && options.modulus != 25)
        throw Error("the modulus must be 24 or 25");
    if (options.band < 0 || options.band >= band_count || options.trim < 0 || options.trim >= trim_count)
        throw Error("band must lie in 0 to 15 and trim in 0 to 31");
    if (!(options.stop_s > options.first_edge_s))
        throw Error("the run must stop after the first reference edge");

    // Slide the band curve when the preset vtune must give a set start frequency error
    const Curve curve = band_curve(params, options.band);
    const double start_hz = options.start_ppm
                                ? options.modulus * params.reference_hz * (1.0 + *options.start_ppm * 1e-6)
                                : curve.value(options.vtune);

    Scenario scenario = fixed_codes(options);
    scenario.band_offset_hz = start_hz - curve.value(options.vtune);
    scenario.step_at_s = options.step_at_s;
    scenario.step_ppm = options.step_ppm;

    // Run a period past the stop so the last reference edge finds its divided edge
    Loop loop(params, scenario);
    const double period = 1.0 / params.reference_hz;
    loop.run_until(options.stop_s + period);

    std::vector<double> reference;
    for (double edge : loop.reference_edges()) {
        if (edge <= options.stop_s)
            reference.push_back(edge);
    }
    return pair_edges(reference, loop.divider_edges(), period);
}

}  // namespace model
