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

// Codes, start state and first edge of a run with the logic bypassed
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

StepResult run_restarted(const Params& params, const StepOptions& options)
{
    if (!options.restart_phase_s)
        throw Error("a restarted run needs the phase at the second edge pair");
    const double period = 1.0 / params.reference_hz;
    const double restart_edge = options.first_edge_s + period;
    if (!(options.step_at_s > restart_edge + period))
        throw Error("the reference step must come after the third edge pair");

    // Take the filter state just before the second pair, from the run that starts at the first
    const double restart_phase = *options.restart_phase_s;
    const double state_at =
        std::min(restart_edge, restart_edge - restart_phase - params.divider_delay_s) - 0.2e-9;
    Loop head(params, fixed_codes(options));
    head.run_until(state_at);

    // Restart on a time axis that begins at the state, with the band curve moved by the frequency error
    const auto restarted = [&](double ppm) {
        StepOptions shifted = options;
        shifted.vtune = head.vtune();
        shifted.vtune_c1 = head.c1();
        shifted.start_phase_s = restart_phase;
        shifted.start_ppm = ppm;
        shifted.first_edge_s = restart_edge - state_at;
        shifted.step_at_s = options.step_at_s - state_at;
        shifted.stop_s = options.stop_s - state_at;
        auto edges = run_step(params, shifted);
        for (auto& edge : edges)
            edge.reference += state_at;
        return edges;
    };
    const auto miss = [&](const std::vector<PhaseEdge>& edges) {
        if (edges.size() < 2)
            throw Error("the restarted run gives fewer than two edges");
        return edges[1].error - options.next_phase_s;
    };

    // Find the frequency error that puts the next pair at its phase by secant steps
    double low = 0.0;
    double high = (options.next_phase_s - restart_phase) / period * 1e6;
    if (std::abs(high) < 10.0)
        high = 10.0;
    double miss_low = miss(restarted(low));
    double miss_high = miss(restarted(high));
    for (int iteration = 0; iteration < 30 && std::abs(miss_high) > 1e-15; ++iteration) {
        if (miss_high == miss_low)
            throw Error("the next edge pair does not move with the frequency error");
        const double next = high - miss_high * (high - low) / (miss_high - miss_low);
        low = high;
        miss_low = miss_high;
        high = next;
        miss_high = miss(restarted(high));
    }
    if (std::abs(miss_high) > 1e-14)
        throw Error("the restart's frequency error does not converge on the next edge pair");

    StepResult result;
    result.edges = restarted(high);
    result.start_ppm = high;
    result.restart_vtune = head.vtune();
    result.restart_c1 = head.c1();
    return result;
}

}  // namespace model
