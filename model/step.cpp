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
    if (!options.curve_point)
        throw Error("a restarted run needs the band's closed-loop point, so that the curve runs where the loop does");
    if (!(options.curve_point->frequency_hz > 0.0))
        throw Error("the closed-loop point needs a positive frequency");
    const double period = 1.0 / params.reference_hz;
    const double restart_edge = options.first_edge_s + period;
    if (!(options.step_at_s > restart_edge + period))
        throw Error("the reference step must come after the third edge pair");

    // Move the curve through the closed-loop point for the whole run
    const Curve curve = band_curve(params, options.band);
    const double offset_hz = options.curve_point->frequency_hz - curve.value(options.curve_point->vtune);
    const double channel_hz = options.modulus * params.reference_hz;
    const auto ppm_at = [&](double vtune) { return ((curve.value(vtune) + offset_hz) / channel_hz - 1.0) * 1e6; };

    // Take the filter state just before the second pair, from the run that starts at the first
    const double restart_phase = *options.restart_phase_s;
    const double state_at =
        std::min(restart_edge, restart_edge - restart_phase - params.divider_delay_s) - 0.2e-9;
    Scenario head_scenario = fixed_codes(options);
    head_scenario.band_offset_hz = offset_hz;
    Loop head(params, head_scenario);
    head.run_until(state_at);

    // Restart on a time axis that begins at the state, with C1 from the first run and the given node voltage
    const auto restarted = [&](double vtune) {
        StepOptions shifted = options;
        shifted.vtune = vtune;
        shifted.vtune_c1 = head.c1();
        shifted.start_phase_s = restart_phase;
        shifted.start_ppm = ppm_at(vtune);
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

    // Find the node voltage that puts the next pair at its phase by secant steps. The oscillator leaves its start
    // over tens of nanoseconds, so the frequency that the first pairs give is a state of the node and decays
    // through the filter, and it does not move the curve.
    double low = head.vtune();
    double high = low + 2e-3;
    double miss_low = miss(restarted(low));
    double miss_high = miss(restarted(high));
    for (int iteration = 0; iteration < 30 && std::abs(miss_high) > 1e-15; ++iteration) {
        if (miss_high == miss_low)
            throw Error("the next edge pair does not move with the node voltage");
        const double next = high - miss_high * (high - low) / (miss_high - miss_low);
        low = high;
        miss_low = miss_high;
        high = next;
        miss_high = miss(restarted(high));
    }
    if (std::abs(miss_high) > 1e-14)
        throw Error("the restart's node voltage does not converge on the next edge pair");

    StepResult result;
    result.edges = restarted(high);
    result.start_ppm = ppm_at(high);
    result.restart_vtune = high;
    result.restart_c1 = head.c1();
    result.head_vtune = head.vtune();
    result.curve_offset_hz = offset_hz;
    return result;
}

}  // namespace model
