// Drift after calibration
#include "drift.hpp"

#include "loop.hpp"
#include "measures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>

namespace model {

namespace {

double mix(double home, double far, double share)
{
    return home + share * (far - home);
}

template <std::size_t Count>
std::array<double, Count> mix(const std::array<double, Count>& home, const std::array<double, Count>& far,
                              double share)
{
    std::array<double, Count> result{};
    for (std::size_t k = 0; k < Count; ++k)
        result[k] = mix(home[k], far[k], share);
    return result;
}

void say(const std::string& text)
{
    std::cerr << "model: " << text << "\n" << std::flush;
}

}  // namespace

Params blend(const Params& home, const Params& far, double share)
{
    if (!(share >= 0.0 && share <= 1.0))
        throw Error("a drift share must lie between 0 and 1, not " + std::to_string(share));
    if (home.reference_hz != far.reference_hz)
        throw Error("the drift's two ends have different reference frequencies");
    bool any = false;
    for (int code = 0; code < band_count; ++code) {
        if (!far.band_read[code] || !home.band_read[code])
            continue;
        any = any || (!far.vmid_only[code] && !home.vmid_only[code]);
    }
    if (!any)
        throw Error("the drift's far end holds no band curve");
    if (home.monitor.has_value() != far.monitor.has_value())
        throw Error("only one of the drift's ends gives the monitor's trips");

    Params result = home;
    result.vdd = mix(home.vdd, far.vdd, share);
    result.vtune_points = mix(home.vtune_points, far.vtune_points, share);
    for (int code = 0; code < band_count; ++code) {
        // Keep a band that only one end holds, or that the two ends hold in different forms, as home holds it.
        // Only the calibrated band, which both hold in full, acts while the loop stays locked.
        if (!far.band_read[code] || !home.band_read[code] || far.vmid_only[code] != home.vmid_only[code])
            continue;
        if (far.vmid_only[code]) {
            result.vmid_hz[code] = mix(home.vmid_hz[code], far.vmid_hz[code], share);
            result.vmid_offset_v[code] = mix(home.vmid_offset_v[code], far.vmid_offset_v[code], share);
            continue;
        }
        result.band[code] = mix(home.band[code], far.band[code], share);
        result.vtune_offset_v[code] = mix(home.vtune_offset_v[code], far.vtune_offset_v[code], share);
    }
    result.vtune_load_f = mix(home.vtune_load_f, far.vtune_load_f, share);
    result.pump_load_f = mix(home.pump_load_f, far.pump_load_f, share);
    result.vtune_ripple_v = mix(home.vtune_ripple_v, far.vtune_ripple_v, share);
    for (int code = 0; code < trim_count; ++code) {
        result.pump_up_a[code] = mix(home.pump_up_a[code], far.pump_up_a[code], share);
        result.pump_dn_a[code] = mix(home.pump_dn_a[code], far.pump_dn_a[code], share);
    }
    result.filter_r_ohm = mix(home.filter_r_ohm, far.filter_r_ohm, share);
    result.filter_c1_f = mix(home.filter_c1_f, far.filter_c1_f, share);
    result.filter_c2_f = mix(home.filter_c2_f, far.filter_c2_f, share);
    result.hold_r_ohm = mix(home.hold_r_ohm, far.hold_r_ohm, share);
    result.precharge_r_ohm = mix(home.precharge_r_ohm, far.precharge_r_ohm, share);
    result.bridge_r_ohm = mix(home.bridge_r_ohm, far.bridge_r_ohm, share);
    result.vset_v = mix(home.vset_v, far.vset_v, share);
    if (home.monitor) {
        const MonitorTrips& near = *home.monitor;
        const MonitorTrips& away = *far.monitor;
        result.monitor = MonitorTrips{mix(near.high_trip_v, away.high_trip_v, share),
                                      mix(near.high_hysteresis_v, away.high_hysteresis_v, share),
                                      mix(near.low_trip_v, away.low_trip_v, share),
                                      mix(near.low_hysteresis_v, away.low_hysteresis_v, share)};
    }
    return result;
}

DriftResult run_drift(const Params& home, const Params& far, const DriftOptions& options)
{
    if (options.modulus != 24 && options.modulus != 25)
        throw Error("a drift runs at modulus 24 or 25, not " + std::to_string(options.modulus));
    if (!(options.length_s > 0.0 && options.dwell_s >= 0.0 && options.sample_s > 0.0))
        throw Error("a drift needs a positive length and sample interval");
    DriftResult result;
    result.trips_start = home.monitor_trips();
    result.trips_end = blend(home, far, 1.0).monitor_trips();
    result.modulus = options.modulus;
    result.vmid = home.vmid();
    const std::string name = "n" + std::to_string(options.modulus);
    const double period = 1.0 / home.reference_hz;

    // Enable after reset and run to calibration and lock on the home tables
    Scenario scenario;
    const int chan = options.modulus == 25 ? control_channel : 0;
    scenario.writes.push_back({99e-9, reg_control, control_enable | chan});
    Loop loop(home, scenario);
    const auto settled = [](Loop& running) {
        const int status = running.status();
        return (status & status_failed) || ((status & status_calibrated) && (status & status_locked));
    };
    if (!loop.run_until(settled, 150e-6))
        throw Error(name + ": no lock on the home tables within 150 us of enable");
    if (loop.status() & status_failed)
        throw Error(name + ": calibration on the home tables failed, cause " +
                    std::to_string((loop.status() >> 5) & 7));
    loop.run_until(loop.time() + 20e-6);
    if (!loop.locked())
        throw Error(name + ": lock was lost within 20 us of being reported on the home tables");
    result.band = loop.band();
    result.trim = loop.trim();
    far.require_curve(result.band, "the drift of band " + std::to_string(result.band) + ", which calibration chose");

    // Sample in the middle of a reference period, so a divided edge near its reference edge never moves the count
    const double first = loop.reference_edges().back();
    loop.run_until(first + 1.5 * period);
    result.vtune_start = loop.vtune();
    const double start = loop.time();
    const double end = start + options.length_s + options.dwell_s;
    const long offset = static_cast<long>(loop.reference_edges().size()) -
                        static_cast<long>(loop.divider_edges().size());

    // Drift with the logic watching
    loop.start_drift(far, options.length_s);
    result.pm_min_deg = 180.0;
    result.bw_min_hz = 1e30;
    result.bw_max_hz = 0.0;
    bool was_locked = true;
    double next_sample = start;
    double next_trace = start;
    const auto margin = [&](Loop& running) {
        try {
            const LoopGain gain = operating_point(running.params(), running.band(), running.trim(), options.modulus);
            const Margin at = loop_margin(gain);
            if (!result.below_floor && at.phase_margin_deg < options.margin_floor_deg) {
                result.below_floor = true;
                result.floor_vtune = running.vtune();
                result.floor_margin_deg = at.phase_margin_deg;
            }
            result.pm_min_deg = std::min(result.pm_min_deg, at.phase_margin_deg);
            result.bw_min_hz = std::min(result.bw_min_hz, at.crossover_hz);
            result.bw_max_hz = std::max(result.bw_max_hz, at.crossover_hz);
        } catch (const Error&) {
            ++result.unreachable;
        }
    };
    const auto watch = [&](Loop& running) {
        const bool locked = running.locked();
        if (was_locked && !locked) {
            ++result.losses;
            char text[160];
            std::snprintf(text, sizeof text, "%s: lock lost at %.2f us into the drift, vtune %.4f V, band %d",
                          name.c_str(), (running.time() - start) * 1e6, running.vtune(), running.band());
            say(text);
        }
        was_locked = locked;
        const long difference = static_cast<long>(running.reference_edges().size()) -
                                static_cast<long>(running.divider_edges().size()) - offset;
        result.slips = std::max(result.slips, static_cast<int>(std::labs(difference)));
        const Points& points = running.params().vtune_points;
        result.outside_v =
            std::max({result.outside_v, points.front() - running.vtune(), running.vtune() - points.back()});
        const double away = running.vtune() - result.vmid;
        if (std::abs(away) > std::abs(result.vtune_furthest))
            result.vtune_furthest = away;
        if (running.time() >= next_sample) {
            margin(running);
            next_sample += options.sample_s;
        }
        if (!options.trace.empty() && running.time() >= next_trace) {
            const auto& history = running.frequency_history();
            result.trace.push_back({running.time() - start, running.drift_share(), running.vtune(),
                                    history.empty() ? 0.0 : history.back().frequency});
            next_trace += 1e-6;
        }
        return false;
    };
    loop.run_until(watch, end);
    margin(loop);
    result.vtune_end = loop.vtune();

    // Take the logic's sticky loss too, which a loss and relock between two samples would leave
    if (result.losses == 0 && (loop.status() & status_lost))
        result.losses = 1;
    if (loop.band() != result.band)
        throw Error(name + ": the band moved from " + std::to_string(result.band) + " to " +
                    std::to_string(loop.band()) + " during the drift");
    return result;
}

}  // namespace model
