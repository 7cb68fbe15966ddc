// Drift after calibration
#pragma once

#include "params.hpp"

#include <string>
#include <vector>

namespace model {

// Tables a share of the way from home to far. The bands that far holds, the varactor load, the pump currents,
// the filter, the supply, the vtune points and the monitor's trips move, and the divider, PFD, lock window and
// static phase stay at home. A band held at vmid only moves where both ends hold it so, and a band that the
// ends hold in different forms stays at home.
Params blend(const Params& home, const Params& far, double share);

struct DriftOptions {
    int modulus = 24;
    double length_s = 1e-3;

    // Time at the far end after the drift, in which a late loss still counts
    double dwell_s = 50e-6;

    // Interval of the margin samples along the path
    double sample_s = 10e-6;

    // Phase margin that the loop keeps after calibration
    double margin_floor_deg = 55.0;
    std::string trace;
};

struct DriftSample {
    double time_s = 0.0;
    double share = 0.0;
    double vtune = 0.0;
    double frequency_hz = 0.0;
};

struct DriftResult {
    int modulus = 24;
    int band = 0;
    int trim = 0;
    double vmid = 0.0;
    double vtune_start = 0.0;
    double vtune_end = 0.0;

    // Furthest vtune from vmid along the path, with its sign
    double vtune_furthest = 0.0;
    int losses = 0;
    int slips = 0;
    double pm_min_deg = 0.0;
    double bw_min_hz = 0.0;
    double bw_max_hz = 0.0;

    // Margin samples whose operating point lay outside the band
    int unreachable = 0;

    // Furthest distance of vtune beyond the characterised points, where the tables are extrapolated
    double outside_v = 0.0;

    // vtune at the first margin sample below the floor, and that sample's margin
    bool below_floor = false;
    double floor_vtune = 0.0;
    double floor_margin_deg = 0.0;

    // Monitor trips at the start and at the end of the path
    MonitorTrips trips_start;
    MonitorTrips trips_end;
    std::vector<DriftSample> trace;
};

// Calibrate on home from enable, wait for lock, then drift to far with the logic watching
DriftResult run_drift(const Params& home, const Params& far, const DriftOptions& options);

}  // namespace model
