// Event-driven loop model
#pragma once

#include "params.hpp"

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <optional>
#include <string>
#include <vector>

namespace model {

// Register map
enum Register : int {
    reg_control = 0,
    reg_status = 1,
    reg_band = 2,
    reg_trim = 3,
    reg_frequency_low = 4,
    reg_frequency_high = 5,
    reg_frequency_band = 6,
    reg_dead_low = 7,
    reg_dead_high = 8,
    reg_stuck = 9,
    reg_monitor = 10,
};

enum Control : int {
    control_enable = 1 << 0,
    control_channel = 1 << 1,
    control_recalibrate = 1 << 2,
    control_selftest = 1 << 3,
    control_forced = 1 << 4,
    control_measure = 1 << 5,
    control_rail_recalibrate = 1 << 6,
};

enum Status : int {
    status_locked = 1 << 0,
    status_lost = 1 << 1,
    status_calibrated = 1 << 2,
    status_failed = 1 << 3,
    status_selftest_done = 1 << 4,
};

enum Monitor : int {
    monitor_rail = 1 << 0,
    monitor_sticky = 1 << 1,
    monitor_low = 1 << 2,
    monitor_high = 1 << 3,
};

enum class BitFault { none, open, closed };

struct RegisterWrite {
    double time = 0.0;
    int address = 0;
    int data = 0;
};

// Band offset at a time
struct DriftPoint {
    double time = 0.0;
    double offset_hz = 0.0;
};

// Random resolution of the Gray bits caught changing by the first synchroniser stage.
// Paths are below synth_logic, for example "u_divided.u_gray.gray" and "u_divided.u_sync.first".
struct Crossing {
    bool enabled = false;
    double window_s = 20e-12;
    std::uint32_t seed = 1;
    std::string counter_path;
    std::string first_stage_path;
};

// Codes and start state for a run with the logic bypassed
struct Bypass {
    bool enabled = false;
    int band = 0;
    int trim = 16;
    int modulus = 24;
    double start_phase_s = 0.0;
    bool hold = false;
    int vsel = 0;
};

struct Scenario {
    // Oscillator faults
    double band_offset_hz = 0.0;
    // Further offset, linear between points in time order and held beyond them
    std::vector<DriftPoint> band_drift;
    std::optional<double> held_offset_hz;
    double held_from_s = 0.0;
    std::array<BitFault, 4> bank_bits{};
    std::uint16_t dead_bands = 0;

    // vtune monitor faults, a comparator output stuck high
    bool vt_hi_stuck = false;
    bool vt_lo_stuck = false;

    // Divider fault, 0 follows chan
    int forced_modulus = 0;

    // Reference
    double first_reference_edge_s = 12.5e-9;
    double step_at_s = 0.0;
    double step_ppm = 0.0;
    // Every reference edge after step_at_s comes this much earlier
    double step_phase_s = 0.0;
    double stop_at_s = -1.0;
    double stop_length_s = 0.0;

    // Count errors added to the fcounter, element k to the k-th window of the run
    std::vector<int> fcounter_errors;

    // Host and reset
    double reset_release_s = 50e-9;
    std::vector<RegisterWrite> writes;

    Crossing crossing;

    // Start state, vtune and C1 charged to it, or C1 to its own level. When empty both start at 0 V in a run
    // from enable, and at vmid in a run with the logic bypassed.
    std::optional<double> start_vtune;
    std::optional<double> start_c1;

    Bypass bypass;
};

struct FrequencyPoint {
    double time = 0.0;
    double frequency = 0.0;
};

struct CountWindow {
    double start = 0.0;
    double stop = 0.0;
    int band = 0;
    int vsel = 0;
    bool hold = false;
    int count = 0;
};

class Engine;

// The logic is clocked on reference edges and re-evaluated after every input change.
// Link with $(MODEL_LIBS) and compile with $(MODEL_CPPFLAGS) from mk/model.mk.
class Loop {
public:
    Loop(const Params& params, const Scenario& scenario);
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // Advance
    void run_until(double time);
    bool run_until(const std::function<bool(Loop&)>& done, double limit);

    // Move the tables linearly from the present ones to far's, starting now, stepped on reference edges
    void start_drift(const Params& far, double length_s);
    double drift_share() const;

    // Host port, a write lands on the next reference edge
    void write_register(int address, int data);
    int read_register(int address);
    int status();
    bool locked();

    // Analog state
    double time() const;
    double vtune() const;
    double c1() const;
    double oscillator_hz() const;
    int band() const;
    int trim() const;
    int vsel() const;
    int modulus() const;
    bool hold() const;
    bool enabled() const;
    bool lead_ref() const;
    bool lead_div() const;
    bool vt_hi() const;
    bool vt_lo() const;

    // Histories
    const std::vector<double>& reference_edges() const;
    const std::vector<double>& divider_edges() const;
    const std::vector<FrequencyPoint>& frequency_history() const;
    const std::vector<CountWindow>& count_windows() const;
    int crossings_resolved() const;

    const Params& params() const;

private:
    std::unique_ptr<Engine> engine;
};

}  // namespace model
