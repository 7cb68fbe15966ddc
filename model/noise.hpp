// Phase noise and random jitter
#pragma once

#include "measures.hpp"
#include "params.hpp"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace model {

struct NoiseChannel {
    int modulus = 0;
    int band = 0;
    int trim = 0;
};

// Noise densities of the blocks at one corner, all one-sided
struct Noise {
    std::string corner;
    std::vector<double> hz;
    double osc_hz = 0.0;
    double osc_white_rad2hz = 0.0;
    double osc_flicker_rad2hz2 = 0.0;
    double osc_power_w = 0.0;
    std::vector<double> varactor_bias_v2hz;
    std::map<int, std::vector<double>> pump_on_a2hz;
    std::map<int, std::vector<double>> pump_off_a2hz;
    std::vector<double> filter_a2hz;
    double pfd_edge_s = 0.0;
    double divider_edge_s = 0.0;
    std::vector<NoiseChannel> channels;

    // A table's value at a frequency, linear in log-log between its points
    double at(const std::vector<double>& table, double hz) const;
};

Noise read_noise(const std::string& path);
Noise parse_noise(const std::string& text, const std::string& name);

// Output phase noise of each source in rad^2/Hz, one-sided
struct PhaseNoise {
    double oscillator = 0.0;
    double varactor = 0.0;
    double pump = 0.0;
    double filter = 0.0;
    double pfd = 0.0;
    double divider = 0.0;

    double total() const { return oscillator + varactor + pump + filter + pfd + divider; }
};

// Free-running oscillator phase noise, rad^2/Hz, with the varactor bias tuned through kvco
double oscillator_phase(const Noise& noise, double kvco, double hz);
double varactor_phase(const Noise& noise, double kvco, double hz);

// Phase noise of a white edge timing noise sampled once a reference period, at the PFD input
double edge_phase(double edge_s, double reference_hz);

// Closed-loop output phase noise at the trimmed operating point
PhaseNoise output_phase_noise(const Noise& noise, const Params& params, const LoopGain& gain, int trim, double hz);

// Integral of a density over [low, high] on a logarithmic grid
double integrate_log(const std::function<double(double)>& density, double low_hz, double high_hz, int per_decade);

// rms time jitter of a carrier from its integrated phase variance in rad^2
double rms_jitter_s(double phase_variance, double carrier_hz);

// Single-sideband level in dBc/Hz of a one-sided phase density
double ssb_dbc(double phase_density);

double figure_of_merit_dbc(double ssb_dbc, double carrier_hz, double offset_hz, double power_w);

}  // namespace model
