// Loop model command line
#include "curve.hpp"
#include "drift.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "measures.hpp"
#include "noise.hpp"
#include "params.hpp"
#include "step.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <vector>

namespace {

const char* usage_text =
    "usage:\n"
    "  model run PARAMS [--trace DIR] [--channel 24|25]\n"
    "  model noise PARAMS NOISE [--table FILE]\n"
    "  model drift HOME FAR [--from home|far] [--modulus 24|25] [--ms L] [--trace FILE]\n"
    "  model step PARAMS --modulus 24|25 --band B --trim T --vtune V --start-phase-ps P [--start-ppm F]\n"
    "             --step-ppm S --step-at-ns T --stop-ns T --out FILE [--first-edge-ns T] [--vtune-c1 V]\n"
    "             [--step-ps D]\n"
    "  model load PARAMS --vtune V [--trim T]\n"
    "The phase error is the reference edge minus the divided edge; --start-phase-ps sets it at the first\n"
    "reference edge. The oscillator starts on its band's curve at the vtune node's voltage, or --start-ppm off\n"
    "the channel. C1 starts at the node's voltage unless --vtune-c1 gives its own. At the step time the\n"
    "reference steps by S ppm, and every later reference edge comes D ps earlier.\n"
    "load gives the capacitance on vtune at the node voltage V (the varactors', the pump's output, the filter's\n"
    "share and their sum), and the pump's up and down currents there at code T (16 unless given).\n"
    "run with --channel calibrates and locks that channel alone, so the file may hold its band's curve and the\n"
    "other bands at vmid only, and gives that channel's figures and, for 24, the self-test.\n"
    "noise takes each channel's band and trim code from NOISE, and gives the random jitter from 10 kHz to 40 MHz,\n"
    "an estimate from simulated device noise and sensitivities without the reference source's own noise.\n"
    "drift calibrates on HOME from enable, waits for lock, then moves the band curves, pump currents, varactor\n"
    "load and filter linearly to FAR over L ms (1 unless given) and holds them 50 us, with the logic watching.\n"
    "FAR may hold only the calibrated bands and leave out the divider and PFD, which stay at HOME. With\n"
    "--from far it calibrates on FAR, with HOME's divider and PFD, and drifts to HOME, so FAR must then hold\n"
    "every band. Both channels run unless --modulus picks one, and --trace writes vtune and frequency against\n"
    "time. A vtune_monitor_v record in both files gives the monitor's trips at each end.\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

void say(const std::string& text)
{
    std::cerr << "model: " << text << "\n" << std::flush;
}

struct Arguments {
    std::vector<std::string> positional;
    std::map<std::string, std::string> options;

    Arguments(const std::vector<std::string>& words, const std::set<std::string>& known)
    {
        for (std::size_t k = 0; k < words.size(); ++k) {
            const std::string& word = words[k];
            if (word.rfind("--", 0) != 0) {
                positional.push_back(word);
                continue;
            }
            if (!known.count(word))
                throw UsageError("unknown option " + word);
            if (k + 1 >= words.size())
                throw UsageError(word + " needs a value");
            if (options.count(word))
                throw UsageError(word + " is given twice");
            options[word] = words[++k];
        }
    }

    bool has(const std::string& name) const { return options.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        const auto found = options.find(name);
        if (found == options.end())
            throw UsageError("missing " + name);
        return found->second;
    }

    double number(const std::string& name) const
    {
        const std::string value = text(name);
        std::size_t used = 0;
        double result = 0.0;
        try {
            result = std::stod(value, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != value.size() || !std::isfinite(result))
            throw UsageError(name + " takes a number, not '" + value + "'");
        return result;
    }

    int integer(const std::string& name) const
    {
        const double value = number(name);
        if (value != std::floor(value))
            throw UsageError(name + " takes a whole number, not '" + text(name) + "'");
        return static_cast<int>(value);
    }
};

void print(const std::string& name, double value, int decimals)
{
    std::printf("%s = %.*f\n", name.c_str(), decimals, value);
}

// Start-up, calibration and lock of one channel

struct ChannelResult {
    int modulus = 24;
    int band = 0;
    int trim = 0;
    double vtune = 0.0;
    double lock_us = 0.0;
    model::Margin margin;
    model::Span span;
    std::vector<std::pair<int, int>> readings;
};

// Read the calibration's range limit from the logic itself, so the span follows the RTL
int calibration_limit_counts()
{
    int width = 0;
    const std::uint64_t limit = model::make_logic()->peek("u_sequencer.RANGE_LIMIT", width);
    if (limit == 0 || limit > 4096)
        throw model::Error("the logic's RANGE_LIMIT of " + std::to_string(limit) + " counts is not credible");
    return static_cast<int>(limit);
}

const char* causes[] = {"none", "band out of range", "divider fault", "slope not positive",
                        "dead band", "stuck code", "channel outside every band", "unknown"};

ChannelResult run_channel(const model::Params& params, int chan, bool selftest, const std::string& trace)
{
    ChannelResult result;
    result.modulus = chan ? 25 : 24;
    const std::string name = "n" + std::to_string(result.modulus);
    const double period = 1.0 / params.reference_hz;
    const double target = result.modulus * params.reference_hz;

    // Enable on a reference edge after reset
    model::Scenario scenario;
    const double enable_request = 99e-9;
    scenario.writes.push_back({enable_request, model::reg_control, model::control_enable | (chan ? model::control_channel : 0)});
    model::Loop loop(params, scenario);
    loop.run_until(enable_request + 2 * period);
    double enable_time = 0.0;
    for (double edge : loop.reference_edges()) {
        if (edge >= enable_request) {
            enable_time = edge;
            break;
        }
    }

    // Run to calibration and lock
    say(name + ": enabled at " + std::to_string(enable_time * 1e6) + " us");
    int last_status = -1;
    const auto settled = [&](model::Loop& running) {
        const int status = running.status();
        if (status != last_status) {
            char text[160];
            std::snprintf(text, sizeof text, "%s: status 0x%02x at %.3f us from enable, band %d, trim %d, vtune %.4f V",
                          name.c_str(), status, (running.time() - enable_time) * 1e6, running.band(), running.trim(),
                          running.vtune());
            say(text);
            last_status = status;
        }
        return (status & model::status_failed) || ((status & model::status_calibrated) && (status & model::status_locked));
    };
    const bool finished = loop.run_until(settled, enable_time + 150e-6);
    const int status = loop.status();
    if (!finished)
        throw model::Error(name + ": no lock within 150 us of enable (status " + std::to_string(status) + ")");
    if (status & model::status_failed)
        throw model::Error(name + ": calibration failed, cause " + causes[(status >> 5) & 7]);

    // Keep running to show the frequency stays within 1 ppm
    loop.run_until(loop.time() + 20e-6);
    if (!loop.locked())
        throw model::Error(name + ": lock was lost within 20 us of being reported");
    std::vector<model::FrequencyPoint> points;
    for (const auto& point : loop.frequency_history()) {
        if (point.time > enable_time)
            points.push_back(point);
    }
    const double settle = model::settle_time(points, target, 1.0, 10e-6);
    result.lock_us = (settle - enable_time) * 1e6;

    // Read the codes in use and the loop gain there
    result.band = loop.read_register(model::reg_band) & 0xf;
    result.trim = loop.read_register(model::reg_trim) & 0x1f;
    const model::LoopGain gain = model::operating_point(params, result.band, result.trim, result.modulus);
    result.vtune = gain.vtune;
    result.margin = model::loop_margin(gain);
    result.span = model::margin_span(params, result.band, result.trim, result.modulus,
                                     calibration_limit_counts() * params.reference_hz / 320.0, 41);
    say(name + ": band " + std::to_string(result.band) + ", trim " + std::to_string(result.trim) + ", lock vtune " +
        std::to_string(gain.vtune) + " V, Icp " + std::to_string(gain.icp * 1e6) + " uA, Kvco " +
        std::to_string(gain.kvco * 1e-6) + " MHz/V, C2 " + std::to_string(gain.c2 * 1e12) + " pF, final vtune " +
        std::to_string(loop.vtune()) + " V");

    // Write the frequency from enable to lock
    if (!trace.empty()) {
        std::filesystem::create_directories(trace);
        const std::string path = trace + "/frequency_" + name + ".csv";
        std::ofstream file(path);
        file << "time_us,frequency_hz,error_ppm\n";
        char line[96];
        for (const auto& point : points) {
            if (point.time > settle + 2e-6)
                break;
            std::snprintf(line, sizeof line, "%.6f,%.3f,%.4f\n", (point.time - enable_time) * 1e6, point.frequency,
                          (point.frequency / target - 1.0) * 1e6);
            file << line;
        }
        if (!file)
            throw model::Error(path + ": cannot write file");
    }

    if (!selftest)
        return result;

    // Sweep every band at vmid, taking each reading as the registers show it
    say(name + ": self-test sweep");
    loop.write_register(model::reg_control, model::control_enable | (chan ? model::control_channel : 0) |
                                                model::control_selftest);
    loop.run_until(loop.time() + 2 * period);
    std::map<int, int> readings;
    int last_key = -1;
    const auto swept = [&](model::Loop& running) {
        const int count = running.read_register(model::reg_frequency_low) |
                          (running.read_register(model::reg_frequency_high) & 0x3f) << 8;
        const int band = running.read_register(model::reg_frequency_band) & 0xf;
        // Take a reading once it has held for a whole cycle, so a half-updated pair is never kept
        const int key = band << 16 | count;
        if (key == last_key)
            readings[band] = count;
        last_key = key;
        return (running.status() & model::status_selftest_done) != 0;
    };
    if (!loop.run_until(swept, loop.time() + 200e-6))
        throw model::Error(name + ": the self-test sweep did not finish within 200 us");
    for (const auto& [band, count] : readings)
        result.readings.emplace_back(band, count);
    return result;
}

// Compare each band's self-test reading with its frequency at the vmid level
void selftest_figures(const model::Params& params, const ChannelResult& n24)
{
    if (n24.readings.size() != model::band_count)
        throw model::Error("the self-test sweep showed readings of " + std::to_string(n24.readings.size()) +
                           " bands, not 16");
    double worst = -1.0;
    int worst_band = 0;
    for (const auto& [band, count] : n24.readings) {
        const double held = model::held_frequency(params, band);
        const double error = model::reading_error_pct(count, 320, params.reference_hz, held);
        say("self-test band " + std::to_string(band) + ": count " + std::to_string(count) + ", error " +
            std::to_string(error) + " %");
        if (error > worst) {
            worst = error;
            worst_band = band;
        }
    }
    print("selftest_err_pct", worst, 4);
    print("selftest_band", worst_band, 0);
}

int run(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"--trace", "--channel"});
    if (arguments.positional.size() != 1)
        throw UsageError("run takes one PARAMS file");
    int only = 0;
    if (arguments.has("--channel")) {
        only = arguments.integer("--channel");
        if (only != 24 && only != 25)
            throw UsageError("--channel takes 24 or 25, not '" + arguments.text("--channel") + "'");
    }
    const model::Params params = model::read_params(arguments.positional[0]);
    const std::string trace = arguments.has("--trace") ? arguments.text("--trace") : "";

    // Run one channel alone
    if (only) {
        const int chan = only == 25 ? 1 : 0;
        const ChannelResult result = run_channel(params, chan, chan == 0, trace);
        const std::string name = "_n" + std::to_string(only);
        print("bw_mhz" + name, result.margin.crossover_hz * 1e-6, 3);
        print("pm_deg" + name, result.margin.phase_margin_deg, 2);
        print("lock_us" + name, result.lock_us, 3);
        print("band" + name, result.band, 0);
        print("trim" + name, result.trim, 0);
        print("vtune" + name, result.vtune, 4);
        if (chan == 0)
            selftest_figures(params, result);
        return 0;
    }

    std::vector<ChannelResult> channels;
    for (int chan = 0; chan < 2; ++chan)
        channels.push_back(run_channel(params, chan, chan == 0, trace));

    // Take the worse channel
    const ChannelResult& n24 = channels[0];
    const ChannelResult& n25 = channels[1];
    const double bandwidth_24 = n24.margin.crossover_hz * 1e-6;
    const double bandwidth_25 = n25.margin.crossover_hz * 1e-6;
    const double bandwidth = model::furthest_from(bandwidth_24, bandwidth_25, 2.0);

    print("bw_mhz", bandwidth, 3);
    print("pm_deg", std::min(n24.margin.phase_margin_deg, n25.margin.phase_margin_deg), 2);
    print("lock_us", std::max(n24.lock_us, n25.lock_us), 3);
    print("bw_mhz_n24", bandwidth_24, 3);
    print("bw_mhz_n25", bandwidth_25, 3);
    print("pm_deg_n24", n24.margin.phase_margin_deg, 2);
    print("pm_deg_n25", n25.margin.phase_margin_deg, 2);
    print("lock_us_n24", n24.lock_us, 3);
    print("lock_us_n25", n25.lock_us, 3);
    print("band_n24", n24.band, 0);
    print("band_n25", n25.band, 0);
    print("trim_n24", n24.trim, 0);
    print("trim_n25", n25.trim, 0);
    print("vtune_n24", n24.vtune, 4);
    print("vtune_n25", n25.vtune, 4);
    print("pm_deg_span", std::min(n24.span.worst_margin_deg, n25.span.worst_margin_deg), 2);
    print("bw_mhz_span_low", std::min(n24.span.bandwidth_low_hz, n25.span.bandwidth_low_hz) * 1e-6, 3);
    print("bw_mhz_span_high", std::max(n24.span.bandwidth_high_hz, n25.span.bandwidth_high_hz) * 1e-6, 3);
    selftest_figures(params, n24);
    return 0;
}

// Random jitter from the noise densities, at each channel's trimmed operating point

constexpr double jitter_low_hz = 10e3;
constexpr double jitter_high_hz = 40e6;
constexpr double offset_hz = 1e6;
constexpr int points_per_decade = 50;

int noise(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"--table"});
    if (arguments.positional.size() != 2)
        throw UsageError("noise takes a PARAMS file and a NOISE file");
    const model::Params params = model::read_params(arguments.positional[0]);
    const model::Noise noise = model::read_noise(arguments.positional[1]);
    if (noise.corner != params.corner)
        throw model::Error("the noise file is of corner " + noise.corner + ", the characterisation of " +
                           params.corner);

    struct Result {
        model::NoiseChannel channel;
        model::LoopGain gain;
        double jitter_s = 0.0;
    };
    std::vector<Result> results;
    for (const auto& channel : noise.channels) {
        Result result{channel, model::operating_point(params, channel.band, channel.trim, channel.modulus), 0.0};
        const auto density = [&](double hz) {
            return model::output_phase_noise(noise, params, result.gain, channel.trim, hz).total();
        };
        const double variance = model::integrate_log(density, jitter_low_hz, jitter_high_hz, points_per_decade);
        result.jitter_s = model::rms_jitter_s(variance, channel.modulus * params.reference_hz);
        say("n" + std::to_string(channel.modulus) + ": band " + std::to_string(channel.band) + ", trim " +
            std::to_string(channel.trim) + ", Icp " + std::to_string(result.gain.icp * 1e6) + " uA, Kvco " +
            std::to_string(result.gain.kvco * 1e-6) + " MHz/V, phase variance " + std::to_string(variance * 1e6) +
            " urad^2, jitter " + std::to_string(result.jitter_s * 1e12) + " ps");
        results.push_back(result);
    }
    const Result& worse = results[0].jitter_s >= results[1].jitter_s ? results[0] : results[1];
    const Result& n24 = results[0].channel.modulus == 24 ? results[0] : results[1];
    const Result& n25 = results[0].channel.modulus == 25 ? results[0] : results[1];
    const model::PhaseNoise at_offset =
        model::output_phase_noise(noise, params, worse.gain, worse.channel.trim, offset_hz);

    // Free-running oscillator at its own operating point, the 2.00 GHz channel
    const double free_running = model::ssb_dbc(model::oscillator_phase(noise, n25.gain.kvco, offset_hz));
    const double merit = model::figure_of_merit_dbc(free_running, noise.osc_hz, offset_hz, noise.osc_power_w);

    // Write each source's output phase noise of the worse channel
    if (arguments.has("--table")) {
        const std::string path = arguments.text("--table");
        std::ofstream file(path);
        file << "# Output phase noise by source, N = " << worse.channel.modulus
             << ", an estimate from simulated device noise and sensitivities, reference source left out\n";
        file << "offset_hz,oscillator_dbc,varactor_dbc,pump_dbc,filter_dbc,pfd_dbc,divider_dbc,total_dbc\n";
        char line[256];
        const int steps = static_cast<int>(std::round(std::log10(jitter_high_hz / jitter_low_hz) * 20));
        for (int k = 0; k <= steps; ++k) {
            const double hz = jitter_low_hz * std::pow(jitter_high_hz / jitter_low_hz, static_cast<double>(k) / steps);
            const auto parts = model::output_phase_noise(noise, params, worse.gain, worse.channel.trim, hz);
            std::snprintf(line, sizeof line, "%.6e,%.3f,%.3f,%.3f,%.3f,%.3f,%.3f,%.3f\n", hz,
                          model::ssb_dbc(parts.oscillator), model::ssb_dbc(parts.varactor), model::ssb_dbc(parts.pump),
                          model::ssb_dbc(parts.filter), model::ssb_dbc(parts.pfd), model::ssb_dbc(parts.divider),
                          model::ssb_dbc(parts.total()));
            file << line;
        }
        if (!file)
            throw model::Error(path + ": cannot write file");
    }

    print("jitter_ps", worse.jitter_s * 1e12, 4);
    print("jitter_ps_n24", n24.jitter_s * 1e12, 4);
    print("jitter_ps_n25", n25.jitter_s * 1e12, 4);
    print("jitter_modulus", worse.channel.modulus, 0);
    print("pn_1mhz_dbc", model::ssb_dbc(at_offset.total()), 2);
    print("osc_pn_1mhz_dbc", free_running, 2);
    print("osc_fom_dbc", merit, 2);
    return 0;
}

void say_trips(const std::string& where, const model::MonitorTrips& trips, bool given)
{
    char text[200];
    std::snprintf(text, sizeof text,
                  "%s trips: vt_hi %.4f V, hysteresis %.1f mV, vt_lo %.4f V, hysteresis %.1f mV (%s)", where.c_str(),
                  trips.high_trip_v, trips.high_hysteresis_v * 1e3, trips.low_trip_v, trips.low_hysteresis_v * 1e3,
                  given ? "given" : "typical, scaled to vdd");
    say(text);
}

int drift(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"--from", "--modulus", "--ms", "--trace"});
    if (arguments.positional.size() != 2)
        throw UsageError("drift takes a HOME and a FAR file");
    const std::string from = arguments.has("--from") ? arguments.text("--from") : "home";
    if (from != "home" && from != "far")
        throw UsageError("--from takes home or far, not '" + from + "'");
    const model::Params home = model::read_params(arguments.positional[0]);
    const model::Params far = model::read_params(arguments.positional[1], model::Records::drift_end);
    std::vector<int> moduli = {24, 25};
    if (arguments.has("--modulus")) {
        const int modulus = arguments.integer("--modulus");
        if (modulus != 24 && modulus != 25)
            throw UsageError("--modulus takes 24 or 25, not '" + arguments.text("--modulus") + "'");
        moduli = {modulus};
    }
    model::DriftOptions options;
    if (arguments.has("--ms")) {
        options.length_s = arguments.number("--ms") * 1e-3;
        if (!(options.length_s > 0.0))
            throw UsageError("--ms takes a positive length");
    }

    // Calibrate on FAR with the divider, PFD, lock window and static phase of HOME, which FAR leaves out
    model::Params start = home;
    model::Params end = far;
    if (from == "far") {
        start = far;
        start.pfd_overlap_s = home.pfd_overlap_s;
        start.divider_delay_s = home.divider_delay_s;
        start.lockwin_s = home.lockwin_s;
        start.static_phase_s = home.static_phase_s;
        end = home;
    }
    const std::string trace = arguments.has("--trace") ? arguments.text("--trace") : "";
    say("drift from " + (from == "far" ? arguments.positional[1] : arguments.positional[0]) + " at " +
        std::to_string(start.vdd) + " V to " + (from == "far" ? arguments.positional[0] : arguments.positional[1]) +
        " at " + std::to_string(end.vdd) + " V over " + std::to_string(options.length_s * 1e3) + " ms");
    say_trips("start", start.monitor_trips(), start.monitor.has_value());
    say_trips("end", end.monitor_trips(), end.monitor.has_value());

    // Run each channel and keep its trace apart
    std::vector<model::DriftResult> results;
    for (int modulus : moduli) {
        options.modulus = modulus;
        options.trace = trace.empty() ? "" : trace + "_n" + std::to_string(modulus) + ".csv";
        const model::DriftResult result = model::run_drift(start, end, options);
        char text[200];
        std::snprintf(text, sizeof text,
                      "n%d: band %d, trim %d, vtune %.4f V at the start and %.4f V at the end, losses %d, slips %d",
                      modulus, result.band, result.trim, result.vtune_start, result.vtune_end, result.losses,
                      result.slips);
        say(text);
        if (result.below_floor)
            std::snprintf(text, sizeof text, "n%d: phase margin first below %.0f degrees at vtune %.4f V (%.2f degrees)",
                          modulus, options.margin_floor_deg, result.floor_vtune, result.floor_margin_deg);
        else
            std::snprintf(text, sizeof text, "n%d: phase margin never below %.0f degrees", modulus,
                          options.margin_floor_deg);
        say(text);
        if (result.unreachable > 0)
            say("n" + std::to_string(modulus) + ": " + std::to_string(result.unreachable) +
                " margin samples fell where the band cannot reach the channel");
        if (!options.trace.empty()) {
            std::ofstream file(options.trace);
            file << "time_us,share,vtune_v,frequency_hz\n";
            char line[96];
            for (const auto& sample : result.trace) {
                std::snprintf(line, sizeof line, "%.3f,%.5f,%.5f,%.1f\n", sample.time_s * 1e6, sample.share,
                              sample.vtune, sample.frequency_hz);
                file << line;
            }
            if (!file)
                throw model::Error(options.trace + ": cannot write file");
        }
        results.push_back(result);
    }

    // Give the trips used
    const model::MonitorTrips& first = results.front().trips_start;
    const model::MonitorTrips& last = results.front().trips_end;
    print("drift_trip_hi_start_v", first.high_trip_v, 4);
    print("drift_trip_lo_start_v", first.low_trip_v, 4);
    print("drift_hysteresis_hi_start_mv", first.high_hysteresis_v * 1e3, 1);
    print("drift_hysteresis_lo_start_mv", first.low_hysteresis_v * 1e3, 1);
    print("drift_trip_hi_end_v", last.high_trip_v, 4);
    print("drift_trip_lo_end_v", last.low_trip_v, 4);
    print("drift_hysteresis_hi_end_mv", last.high_hysteresis_v * 1e3, 1);
    print("drift_hysteresis_lo_end_mv", last.low_hysteresis_v * 1e3, 1);

    // Give each channel, then the worse
    int losses = 0;
    int slips = 0;
    int unreachable = 0;
    int below = 0;
    double furthest = 0.0;
    double outside = 0.0;
    double margin = 180.0;
    double bandwidth_low = 1e30;
    double bandwidth_high = 0.0;
    for (const auto& result : results) {
        const std::string name = "_n" + std::to_string(result.modulus);
        print("drift_losses" + name, result.losses, 0);
        print("drift_slips" + name, result.slips, 0);
        print("drift_vtune_mv" + name, result.vtune_furthest * 1e3, 1);
        print("drift_pm_min_deg" + name, result.pm_min_deg, 2);
        print("drift_bw_min_mhz" + name, result.bw_min_hz * 1e-6, 3);
        print("drift_bw_max_mhz" + name, result.bw_max_hz * 1e-6, 3);
        print("drift_unreachable" + name, result.unreachable, 0);
        print("drift_pm_below_floor" + name, result.below_floor ? 1 : 0, 0);
        print("drift_outside_mv" + name, result.outside_v * 1e3, 1);
        if (result.below_floor)
            print("drift_pm_floor_vtune_v" + name, result.floor_vtune, 4);
        losses += result.losses;
        slips = std::max(slips, result.slips);
        unreachable += result.unreachable;
        below += result.below_floor ? 1 : 0;
        outside = std::max(outside, result.outside_v);
        if (std::abs(result.vtune_furthest) > std::abs(furthest))
            furthest = result.vtune_furthest;
        margin = std::min(margin, result.pm_min_deg);
        bandwidth_low = std::min(bandwidth_low, result.bw_min_hz);
        bandwidth_high = std::max(bandwidth_high, result.bw_max_hz);
    }
    print("drift_losses", losses, 0);
    print("drift_slips", slips, 0);
    print("drift_vtune_mv", furthest * 1e3, 1);
    print("drift_pm_min_deg", margin, 2);
    print("drift_bw_min_mhz", bandwidth_low * 1e-6, 3);
    print("drift_bw_max_mhz", bandwidth_high * 1e-6, 3);
    print("drift_unreachable", unreachable, 0);
    print("drift_pm_below_floor", below, 0);
    print("drift_outside_mv", outside * 1e3, 1);
    return 0;
}

int step(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"--modulus", "--band", "--trim", "--vtune", "--start-phase-ps", "--start-ppm",
                                      "--step-ppm", "--step-at-ns", "--stop-ns", "--out", "--first-edge-ns",
                                      "--vtune-c1", "--step-ps"});
    if (arguments.positional.size() != 1)
        throw UsageError("step takes one PARAMS file");
    const model::Params params = model::read_params(arguments.positional[0]);

    model::StepOptions options;
    options.modulus = arguments.integer("--modulus");
    options.band = arguments.integer("--band");
    options.trim = arguments.integer("--trim");
    options.vtune = arguments.number("--vtune");
    options.start_phase_s = arguments.number("--start-phase-ps") * 1e-12;
    options.start_ppm.reset();
    if (arguments.has("--start-ppm"))
        options.start_ppm = arguments.number("--start-ppm");
    if (arguments.has("--vtune-c1"))
        options.vtune_c1 = arguments.number("--vtune-c1");
    options.step_ppm = arguments.number("--step-ppm");
    options.step_at_s = arguments.number("--step-at-ns") * 1e-9;
    options.stop_s = arguments.number("--stop-ns") * 1e-9;
    if (arguments.has("--first-edge-ns"))
        options.first_edge_s = arguments.number("--first-edge-ns") * 1e-9;
    if (arguments.has("--step-ps"))
        options.step_phase_s = arguments.number("--step-ps") * 1e-12;
    const std::string out = arguments.text("--out");

    say("step: N = " + std::to_string(options.modulus) + ", band " + std::to_string(options.band) + ", trim " +
        std::to_string(options.trim));
    const std::vector<model::PhaseEdge> edges = model::run_step(params, options);
    print("static_phase_ps", params.static_phase_s.value_or(0.0) * 1e12, 3);

    std::ofstream file(out);
    file << "cycle,t_ref_ns,error_ps\n";
    char line[96];
    double peak = 0.0;
    for (const auto& edge : edges) {
        std::snprintf(line, sizeof line, "%zu,%.6f,%.4f\n", edge.cycle, edge.reference * 1e9, edge.error * 1e12);
        file << line;
        peak = std::max(peak, std::abs(edge.error));
    }
    file.close();
    if (!file)
        throw model::Error(out + ": cannot write file");
    print("edges", static_cast<double>(edges.size()), 0);
    print("start_ppm", model::start_error_ppm(params, options), 3);
    print("peak_ps", peak * 1e12, 3);
    print("last_ps", edges.back().error * 1e12, 3);
    return 0;
}

int load(const std::vector<std::string>& words)
{
    const Arguments arguments(words, {"--vtune", "--trim"});
    if (arguments.positional.size() != 1)
        throw UsageError("load takes one PARAMS file");
    const model::Params params = model::read_params(arguments.positional[0]);
    const double vtune = arguments.number("--vtune");
    if (!(vtune > 0.0 && vtune < params.vdd))
        throw UsageError("--vtune must lie between 0 V and VDD");
    const int trim = arguments.has("--trim") ? arguments.integer("--trim") : 16;
    if (trim < 0 || trim >= model::trim_count)
        throw UsageError("--trim must lie in 0 to 31");

    // Read the load as the loop does, held flat beyond the characterised points
    const model::Curve load(params.vtune_points, params.vtune_load_f, model::Extend::hold);
    const model::Curve pump(params.vtune_points, params.pump_load_f, model::Extend::hold);
    print("vtune_load_pf", load.value(vtune) * 1e12, 5);
    print("pump_load_pf", pump.value(vtune) * 1e12, 5);
    print("filter_c2_pf", params.filter_c2_f * 1e12, 5);
    print("c2_pf", (params.filter_c2_f + load.value(vtune) + pump.value(vtune)) * 1e12, 5);

    // Give the pump currents at the same point, which the pulse after a phase step also shows
    const model::Curve up(params.vtune_points, params.pump_up_a[trim], model::Extend::hold);
    const model::Curve down(params.vtune_points, params.pump_dn_a[trim], model::Extend::hold);
    print("pump_up_ua", up.value(vtune) * 1e6, 3);
    print("pump_dn_ua", down.value(vtune) * 1e6, 3);
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> words(argv + 1, argv + argc);
    if (words.empty()) {
        std::cerr << usage_text;
        return 2;
    }
    const std::string command = words[0];
    words.erase(words.begin());
    try {
        if (command == "run")
            return run(words);
        if (command == "step")
            return step(words);
        if (command == "load")
            return load(words);
        if (command == "noise")
            return noise(words);
        if (command == "drift")
            return drift(words);
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        std::cerr << "model " << command << ": " << error.what() << "\n" << usage_text;
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "model " << command << ": " << error.what() << "\n";
        return 1;
    }
}
