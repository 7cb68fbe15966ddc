// Logic bench around the loop model
#include "curve.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "measures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <deque>
#include <exception>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

using namespace model;

namespace {

constexpr double reference_hz = 80e6;
constexpr double period = 1.0 / reference_hz;
constexpr double window_time = 256 * period;
constexpr double us = 1e-6;
constexpr double enable_at = 0.2 * us;
constexpr int count_cycles = 320;
constexpr int half_step = 40;
constexpr int slope_nominal = 50;
constexpr int trim_nominal = 16;
constexpr int trim_offset = 24;
constexpr int n_nominal = 24;

enum Cause { cause_none = 0, cause_range, cause_divider, cause_slope, cause_dead, cause_stuck, cause_outside };

// Nominal parameters, the band curves without a transistor corner
Params nominal_params()
{
    Params p;
    p.corner = "nominal";
    p.vdd = 1.8;
    p.reference_hz = reference_hz;
    p.vtune_points = {0.35, 0.8, 0.9, 1.0, 1.45};
    for (int code = 0; code < band_count; ++code) {
        const double middle = 2.130e9 - 21e6 * code;
        p.band[code] = {middle - 28e6, middle - 14e6, middle, middle + 14e6, middle + 28e6};
    }
    p.band_read.fill(true); // every band in full, as a whole characterisation file gives
    p.vtune_load_f = {0.89e-12, 0.75e-12, 0.70e-12, 0.65e-12, 0.53e-12};
    p.vtune_ripple_v = 0.0;
    for (int code = 0; code < trim_count; ++code) {
        const double current = 60e-6 + 2.5e-6 * code;
        p.pump_up_a[code] = {current, current, current, current, current};
        p.pump_dn_a[code] = {current, current, current, current, current};
    }
    p.pfd_overlap_s = 3.2e-10;
    p.divider_delay_s = 4.0e-10;
    p.filter_r_ohm = 23500;
    p.filter_c1_f = 20e-12;
    p.filter_c2_f = 0.2e-12;
    p.hold_r_ohm = 400;
    p.precharge_r_ohm = 1100;
    p.bridge_r_ohm = 850;
    p.vset_v = {0.8, 0.9, 1.0};
    p.lockwin_s = 1.0e-9;
    return p;
}

// Parameters in use, the nominal set unless --params names a characterisation file
Params& parameter_set()
{
    static Params p = nominal_params();
    return p;
}

const Params& params()
{
    return parameter_set();
}

int modulus_of(int channel)
{
    return channel ? 25 : 24;
}

double channel_hz(int channel)
{
    return modulus_of(channel) * reference_hz;
}

int target_count(int channel)
{
    return count_cycles * modulus_of(channel);
}

// Count that a window would give at a band, vtune held at vset
int model_count(int code, double vset, double offset_hz = 0.0)
{
    const double node = held_vtune(params(), code, vset);
    return static_cast<int>(std::floor((band_curve(params(), code).value(node) + offset_hz) * count_cycles /
                                       reference_hz));
}

// Pump code for the model's own gain around vmid on the settling side
double ideal_trim(int code, int channel, double offset_hz)
{
    const int middle = model_count(code, params().vmid(), offset_hz);
    const bool low_side = middle > target_count(channel);
    const int side = model_count(code, low_side ? params().vset_v[0] : params().vset_v[2], offset_hz);
    const double slope = low_side ? middle - side : side - middle;
    return double(trim_nominal + trim_offset) * slope_nominal * modulus_of(channel) / (n_nominal * slope) -
           trim_offset;
}

struct Outcome {
    bool pass = true;
    std::ostringstream detail;

    void require(bool condition, const std::string& text)
    {
        if (!condition) {
            pass = false;
            detail << " [" << text << "]";
        }
    }
};

// Check the last search: trial codes, keep decisions on the counts read, and counts against the model
void check_search(const Loop& loop, Outcome& outcome, int channel, double offset_hz)
{
    const auto& windows = loop.count_windows();
    if (windows.size() < 6) {
        outcome.require(false, "fewer than six count windows");
        return;
    }
    const std::size_t first = windows.size() - 6;
    int kept = 0;
    for (int bit = 3; bit >= 0; --bit) {
        const CountWindow& window = windows[first + 3 - bit];
        const int trial = kept | (1 << bit);
        const int model = model_count(trial, params().vmid(), offset_hz);
        outcome.require(window.band == trial, "search tried band " + std::to_string(window.band) + " for bit " +
                                                  std::to_string(bit));
        outcome.require(std::abs(window.count - model) <= 2, "count " + std::to_string(window.count) +
                                                                 " on band " + std::to_string(trial) +
                                                                 ", model gives " + std::to_string(model));
        if (window.count > target_count(channel) - half_step)
            kept = trial;
    }
    outcome.require(loop.band() == kept, "band " + std::to_string(loop.band()) + ", counts give " +
                                             std::to_string(kept));
}

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

int cause_of(int status)
{
    return (status >> 5) & 7;
}

Scenario enabled(int control)
{
    Scenario scenario;
    scenario.writes.push_back({enable_at, reg_control, control});
    return scenario;
}

// Time after which the divided frequency stays within 1 ppm
double settle_time(const Loop& loop, double target_hz, double from)
{
    std::vector<logic_bench::FrequencySample> history;
    for (const FrequencyPoint& point : loop.frequency_history())
        history.push_back({point.time, point.frequency});
    return logic_bench::settle_time(history, target_hz, from);
}

// Time from which every reference edge has a divided edge within the lock window
double reacquired_time(const Loop& loop, double from, double until)
{
    return logic_bench::reacquired_time(loop.reference_edges(), loop.divider_edges(), from, until,
                                        params().lock_window());
}

// Run until lock is reported, returning its time or a negative value
double run_to_lock(Loop& loop, double limit)
{
    if (loop.run_until([](Loop& l) { return l.locked(); }, limit))
        return loop.time();
    return -1.0;
}

// Enable and calibration on one channel
void check_calibrated_lock(Loop& loop, Outcome& outcome, int channel, double offset_hz, double start)
{
    const double lock_time = run_to_lock(loop, start + 80 * us);
    outcome.require(lock_time > 0, "no lock within 80 us");
    loop.run_until(loop.time() + 2 * window_time);
    const int status = loop.status();
    outcome.require(status & status_calibrated, "calibration not done");
    outcome.require(!(status & status_failed), "calibration failed, cause " + std::to_string(cause_of(status)));
    outcome.require(status & status_locked, "lock not held");
    outcome.require(!(status & status_lost), "loss of lock reported");
    check_search(loop, outcome, channel, offset_hz);
    outcome.require(loop.vtune() >= 0.35 && loop.vtune() <= params().vdd - 0.35,
                    "vtune " + format("%.3f", loop.vtune()) + " V outside 0.35 V to VDD - 0.35 V");
    const double settle = settle_time(loop, channel_hz(channel), start) - start;
    outcome.require(settle <= 40 * us, "1 ppm reached " + format("%.1f", settle / us) + " us after the write");
    outcome.detail << " lock flag " << format("%.1f", (lock_time - start) / us) << " us, 1 ppm "
                   << format("%.1f", settle / us) << " us, band " << loop.band() << ", trim " << loop.trim()
                   << ", vtune " << format("%.3f", loop.vtune()) << " V";
}

// Cases

void case_enable(Outcome& outcome, int channel)
{
    Loop loop(params(), enabled(control_enable | (channel ? control_channel : 0)));
    check_calibrated_lock(loop, outcome, channel, 0.0, enable_at);
    outcome.require(loop.modulus() == modulus_of(channel), "wrong modulus");
}

void case_slide(Outcome& outcome, int channel, double offset_hz)
{
    Scenario scenario = enabled(control_enable | (channel ? control_channel : 0));
    scenario.band_offset_hz = offset_hz;
    Loop loop(params(), scenario);
    check_calibrated_lock(loop, outcome, channel, offset_hz, enable_at);
}

void check_trim_from_counts(const Loop& loop, Outcome& outcome, int channel)
{
    const auto& windows = loop.count_windows();
    outcome.require(windows.size() >= 6, "fewer than six count windows");
    if (windows.size() < 6)
        return;
    const CountWindow& middle = windows[4];
    const CountWindow& side = windows[5];
    outcome.require(middle.vsel == 0 && middle.hold, "fifth window not at vmid under hold");
    const bool low_side = middle.count > target_count(channel);
    outcome.require(side.vsel == (low_side ? 1 : 2), "sixth window on the wrong side of vmid");
    const int slope = low_side ? middle.count - side.count : side.count - middle.count;
    const int expected = logic_bench::trim_for_slope(slope, modulus_of(channel));
    outcome.require(loop.trim() == expected,
                    "trim " + std::to_string(loop.trim()) + ", counts give " + std::to_string(expected));
    outcome.detail << " counts " << middle.count << " and " << side.count << ", slope " << slope;
}

void case_bit0_rejected(Outcome& outcome)
{
    Loop loop(params(), enabled(control_enable));
    check_calibrated_lock(loop, outcome, 0, 0.0, enable_at);
    const auto& windows = loop.count_windows();
    outcome.require(windows.size() >= 4 && windows[3].band == 11 && windows[3].count <= target_count(0) - half_step,
                    "bit 0 not tried and rejected");
    outcome.require((loop.band() & 1) == 0, "bit 0 kept");
    check_trim_from_counts(loop, outcome, 0);
    const double ideal = ideal_trim(loop.band(), 0, 0.0);
    outcome.require(std::abs(loop.trim() - ideal) <= 1.0,
                    "trim " + std::to_string(loop.trim()) + " against the model's gain " + format("%.2f", ideal));
    outcome.detail << ", ideal trim " << format("%.2f", ideal);
}

void case_trim_errors(Outcome& outcome, int middle_error, int side_error)
{
    // Trim without count errors
    int clean_trim = 0;
    {
        Loop clean(params(), enabled(control_enable));
        clean.run_until(enable_at + 30 * us);
        clean_trim = clean.trim();
    }

    Scenario scenario = enabled(control_enable);
    scenario.fcounter_errors = {0, 0, 0, 0, middle_error, side_error};
    Loop loop(params(), scenario);
    check_calibrated_lock(loop, outcome, 0, 0.0, enable_at);
    check_trim_from_counts(loop, outcome, 0);
    const int shift = loop.trim() - clean_trim;
    const auto& windows = loop.count_windows();
    const bool low_side = windows.size() > 4 && windows[4].count > target_count(0);
    const int slope_error = low_side ? middle_error - side_error : side_error - middle_error;
    outcome.require(slope_error == 0 || (slope_error > 0 ? shift <= 0 : shift >= 0),
                    "trim moved the wrong way for a slope error of " + std::to_string(slope_error));
    outcome.detail << ", clean trim " << clean_trim;
}

// Whether the last few reference edges each lacked a divided edge within the lock window
bool outside_window(const Loop& loop, int edges)
{
    const auto& references = loop.reference_edges();
    if (static_cast<int>(references.size()) < edges)
        return false;
    for (auto edge = references.end() - edges; edge != references.end(); ++edge) {
        if (logic_bench::reacquired_time(references, loop.divider_edges(), *edge, *edge, params().lock_window()) >= 0)
            return false;
    }
    return true;
}

// Lock detector cases: codes forced so the oscillator can be held on or off the channel
Scenario forced_held(double held_offset_hz)
{
    Scenario scenario;
    scenario.held_offset_hz = held_offset_hz;
    scenario.writes = {{enable_at, reg_band, 10},
                       {enable_at + 2 * period, reg_trim, 16},
                       {enable_at + 4 * period, reg_control, control_enable | control_forced}};
    return scenario;
}

void case_held_off_loss(Outcome& outcome, double ppm)
{
    // The oscillator is held on the channel until the reference moves, which leaves it ppm off
    Scenario scenario = forced_held(0.0);
    const double step_at = enable_at + 30 * us;
    scenario.step_at_s = step_at;
    scenario.step_ppm = -ppm;
    Loop loop(params(), scenario);
    loop.run_until(step_at - period);
    const int before = loop.status();
    outcome.require(before & status_locked, "not locked while held on the channel");
    outcome.require(!(before & status_calibrated), "calibration reported under forced codes");
    outcome.require(!loop.hold(), "loop not closed on the forced codes");

    // Lead of the divided edge grows by ppm of a period each cycle
    const double out_after = (params().lock_window() + params().divider_delay_s) / (ppm * 1e-6 * period) * period;
    bool locked_late = false;
    const double end = step_at + std::min(out_after + 40 * window_time, 2000 * us);
    loop.run_until(step_at + out_after + 2 * window_time);
    while (loop.time() < end) {
        loop.run_until(loop.time() + window_time / 4);
        if (loop.locked() && outside_window(loop, 8))
            locked_late = true;
    }
    const int status = loop.status();
    outcome.require(status & status_lost, "no loss of lock reported");
    outcome.require(!locked_late, "lock reported while the divided edge was outside the window");
    outcome.detail << " out of the window " << format("%.1f", out_after / us) << " us after the step";
}

void case_held_after_lock(Outcome& outcome, int channel, double offset_hz)
{
    // Lock through calibration, then hold the oscillator off the channel
    Scenario scenario = enabled(control_enable | (channel ? control_channel : 0));
    const double held_from = enable_at + 60 * us;
    scenario.held_offset_hz = offset_hz;
    scenario.held_from_s = held_from;
    Loop loop(params(), scenario);
    loop.run_until(held_from - period);
    const int before = loop.status();
    outcome.require(before & status_locked, "not locked before the oscillator was held");
    outcome.require(before & status_calibrated, "not calibrated before the oscillator was held");

    // Lead of the divided edge grows by the offset over the channel frequency, in seconds a second
    const double out_after = params().lock_window() / (std::abs(offset_hz) / channel_hz(channel));
    const double end = held_from + std::min(out_after + 40 * window_time, 2000 * us);
    double lost_at = -1.0;
    bool locked_outside = false;
    while (loop.time() < end) {
        loop.run_until(loop.time() + window_time / 4);
        const bool locked = loop.locked();
        if (!locked && lost_at < 0.0)
            lost_at = loop.time();

        // Give the flag's synchroniser and sample eight cycles before a lock counts as late
        if (locked && outside_window(loop, 8))
            locked_outside = true;
    }
    const int status = loop.status();
    outcome.require(status & status_lost, "no loss of lock reported");
    outcome.require(lost_at > 0.0 && lost_at <= held_from + out_after + window_time / 2,
                    lost_at > 0.0 ? "loss seen " + format("%.2f", (lost_at - held_from) / us) + " us after the hold"
                                  : "lock never dropped");
    outcome.require(!locked_outside, "lock reported while the divided edge was outside the window");
    outcome.require(!loop.hold(), "loop opened with recalibration off");
    outcome.detail << " out of the window " << format("%.2f", out_after / us) << " us after the hold, loss seen by "
                   << format("%.2f", (lost_at - held_from) / us) << " us";
}

void case_held_off_no_lock(Outcome& outcome, double ppm)
{
    Scenario scenario = forced_held(ppm * 1e-6 * channel_hz(0));
    Loop loop(params(), scenario);
    bool ever = false;
    while (loop.time() < enable_at + 200 * us) {
        loop.run_until(loop.time() + window_time / 4);
        if (loop.locked())
            ever = true;
    }
    outcome.require(!ever, "lock reported");
    outcome.require(!loop.hold(), "loop not closed on the forced codes");
}

void case_outside(Outcome& outcome, int channel, double offset_hz)
{
    Scenario scenario = enabled(control_enable | (channel ? control_channel : 0));
    scenario.band_offset_hz = offset_hz;
    Loop loop(params(), scenario);
    loop.run_until(enable_at + 60 * us);
    const int status = loop.status();
    outcome.require(status & status_failed, "failure not reported");
    outcome.require(cause_of(status) == cause_outside, "cause " + std::to_string(cause_of(status)) + ", not 6");
    outcome.require(loop.hold(), "loop closed");
    outcome.require(loop.vtune() > 0.35 && loop.vtune() < params().vdd - 0.35, "vtune on a rail");
    outcome.require(!(status & status_locked), "lock reported");
    outcome.detail << " band " << loop.band() << ", cause " << cause_of(status);
}

void case_stuck_bit(Outcome& outcome, int channel, int bit, BitFault fault)
{
    Scenario scenario = enabled(control_enable | (channel ? control_channel : 0));
    scenario.bank_bits[bit] = fault;
    Loop loop(params(), scenario);
    const double lock_time = run_to_lock(loop, enable_at + 80 * us);
    loop.run_until(std::max(loop.time(), enable_at + 60 * us) + 2 * window_time);
    const int status = loop.status();
    if (status & status_failed) {
        outcome.require(cause_of(status) != cause_none, "failure with no cause");
        outcome.require(loop.hold(), "loop closed after a failure");
        outcome.detail << " failed, cause " << cause_of(status);
    } else {
        outcome.require(lock_time > 0 && (status & status_locked), "neither locked nor failed");
        outcome.require(std::abs(loop.frequency_history().back().frequency - channel_hz(channel)) <
                            1e-5 * channel_hz(channel),
                        "locked off the channel");
        outcome.require(loop.vtune() >= 0.35 && loop.vtune() <= params().vdd - 0.35, "vtune outside the window");
        outcome.detail << " locked on band " << loop.band() << ", vtune " << format("%.3f", loop.vtune()) << " V";
    }
}

void case_divider_fault(Outcome& outcome, int channel, int modulus)
{
    Scenario scenario = enabled(control_enable | (channel ? control_channel : 0));
    scenario.forced_modulus = modulus;
    Loop loop(params(), scenario);
    loop.run_until(enable_at + 40 * us);
    const int status = loop.status();
    outcome.require(status & status_failed, "failure not reported");
    outcome.require(cause_of(status) == cause_divider, "cause " + std::to_string(cause_of(status)) + ", not 2");
    outcome.require(loop.hold(), "loop closed");
    outcome.require(!(status & status_locked), "lock reported");
}

void case_calibration_cause(Outcome& outcome, const Scenario& base, int cause, const Params& set = params())
{
    Scenario scenario = base;
    scenario.writes.push_back({enable_at, reg_control, control_enable});
    Loop loop(set, scenario);
    loop.run_until(enable_at + 40 * us);
    const int status = loop.status();
    outcome.require(status & status_failed, "failure not reported");
    outcome.require(!(status & status_calibrated), "calibration reported done");
    outcome.require(cause_of(status) == cause, "cause " + std::to_string(cause_of(status)) + ", expected " +
                                                   std::to_string(cause));
    outcome.require(loop.hold() && std::abs(loop.vtune() - params().vmid()) < 0.01, "loop not held at vmid");
    outcome.detail << " band " << loop.band() << ", cause " << cause_of(status);
}

void case_crossing(Outcome& outcome, double mismatch)
{
    // Split the pump currents by the mismatch. A matched pump lands most divided edges exactly on their reference
    // edges, and 3 % settles them some picoseconds away.
    Params mismatched = params();
    for (int code = 0; code < trim_count; ++code) {
        for (double& current : mismatched.pump_up_a[code])
            current *= 1.0 + mismatch / 2;
        for (double& current : mismatched.pump_dn_a[code])
            current *= 1.0 - mismatch / 2;
    }
    Scenario scenario = enabled(control_enable);
    scenario.crossing.enabled = true;
    scenario.crossing.window_s = 100e-12;
    scenario.crossing.seed = 7;
    scenario.crossing.counter_path = "u_divided.u_gray.gray";
    scenario.crossing.first_stage_path = "u_divided.u_sync.first";
    Loop loop(mismatched, scenario);
    const double lock_time = run_to_lock(loop, enable_at + 80 * us);
    outcome.require(lock_time > 0, "no lock");
    const int before = loop.crossings_resolved();
    bool dropped = false;
    const double end = loop.time() + 48 * window_time;
    while (loop.time() < end) {
        loop.run_until(loop.time() + window_time / 8);
        if (!loop.locked())
            dropped = true;
    }
    const int resolved = loop.crossings_resolved() - before;
    outcome.require(!dropped, "lock dropped");
    outcome.require(!(loop.status() & status_lost), "loss of lock reported");
    outcome.require(resolved > 48 * 256 * 9 / 10, "only " + std::to_string(resolved) + " crossings resolved");
    outcome.detail << " " << resolved << " crossings resolved at random over 48 windows";
}

void case_reference_stop(Outcome& outcome)
{
    Scenario scenario = enabled(control_enable);
    const double stop_at = enable_at + 60 * us;
    scenario.stop_at_s = stop_at;
    scenario.stop_length_s = 1 * us;
    Loop loop(params(), scenario);
    loop.run_until(stop_at - period);
    outcome.require(loop.locked(), "not locked before the stop");
    const double restart = stop_at + scenario.stop_length_s;

    // Loss soon after the reference returns
    loop.run_until(restart + 4 * period);
    outcome.require(loop.status() & status_lost, "no loss of lock after the stop");
    const double relock = run_to_lock(loop, restart + 100 * us);
    outcome.require(relock > 0, "lock not reported again");
    const double reacquired = reacquired_time(loop, restart, loop.time());
    outcome.require(reacquired > 0, "no reacquisition seen");
    if (relock > 0 && reacquired > 0) {
        outcome.require(relock - reacquired <= 8 * window_time,
                        "lock " + format("%.1f", (relock - reacquired) / window_time) + " windows after reacquisition");
        outcome.detail << " reacquired " << format("%.2f", (reacquired - restart) / us) << " us after the restart, lock "
                       << format("%.2f", (relock - reacquired) / window_time) << " windows later";
    }
    outcome.require(loop.status() & status_calibrated, "calibration redone with recalibration off");

    // Sticky flag until a write of 1 clears it
    loop.run_until(loop.time() + 2 * window_time);
    loop.write_register(reg_status, 0x00);
    loop.write_register(reg_status, 0xfd);
    loop.run_until(loop.time() + 8 * period);
    int status = loop.status();
    outcome.require((status & status_lost) && (status & status_locked), "sticky flag lost without a clear");
    loop.write_register(reg_status, status_lost);
    loop.run_until(loop.time() + 8 * period);
    status = loop.status();
    outcome.require(!(status & status_lost), "sticky flag not cleared");
    outcome.require(status & status_locked, "live lock cleared with the sticky flag");
}

void case_loss_recalibrates(Outcome& outcome)
{
    Scenario scenario = enabled(control_enable | control_recalibrate);
    const double stop_at = enable_at + 60 * us;
    scenario.stop_at_s = stop_at;
    scenario.stop_length_s = 1 * us;
    Loop loop(params(), scenario);
    loop.run_until(stop_at - period);
    outcome.require(loop.locked(), "not locked before the stop");
    const int windows_before = static_cast<int>(loop.count_windows().size());
    loop.run_until(stop_at + 2 * us);
    outcome.require(loop.hold(), "loop not opened for recalibration");
    const double relock = run_to_lock(loop, stop_at + 80 * us);
    outcome.require(relock > 0, "lock not reported again");
    outcome.require(static_cast<int>(loop.count_windows().size()) >= windows_before + 6, "no new calibration");
    outcome.require(loop.status() & status_lost, "sticky flag not set");
    check_search(loop, outcome, 0, 0.0);
}

void case_channel_switch(Outcome& outcome)
{
    Loop loop(params(), enabled(control_enable));
    check_calibrated_lock(loop, outcome, 0, 0.0, enable_at);
    const int first_band = loop.band();
    for (int channel : {1, 0}) {
        const double at = loop.time() + 10 * us;
        loop.run_until(at);
        loop.write_register(reg_control, control_enable | (channel ? control_channel : 0));
        loop.run_until(at + 2 * period);
        outcome.require(loop.hold(), "loop not opened on the channel change");
        outcome.detail << " |";
        check_calibrated_lock(loop, outcome, channel, 0.0, at);
        outcome.require(loop.modulus() == modulus_of(channel), "wrong modulus");
    }
    outcome.require(loop.band() == first_band, "different band on return");
}

struct SweepExpect {
    std::uint16_t dead = 0;
    int stuck = 0;
    int cause = cause_none;
};

void case_selftest(Outcome& outcome, const Scenario& base, const SweepExpect& expect)
{
    Scenario scenario = base;
    scenario.writes.push_back({enable_at, reg_control, control_enable});
    scenario.writes.push_back({enable_at + 2 * period, reg_control, control_enable | control_selftest});
    Loop loop(params(), scenario);
    const bool done = loop.run_until([](Loop& l) { return l.status() & status_selftest_done; }, enable_at + 200 * us);
    outcome.require(done, "self-test never done");
    const int dead = loop.read_register(reg_dead_low) | (loop.read_register(reg_dead_high) << 8);
    const int stuck = loop.read_register(reg_stuck);
    const int status = loop.status();
    outcome.require(dead == expect.dead, "dead bands " + std::to_string(dead) + ", expected " +
                                             std::to_string(expect.dead));
    outcome.require(stuck == expect.stuck, "stuck bits " + std::to_string(stuck) + ", expected " +
                                               std::to_string(expect.stuck));
    outcome.require(cause_of(status) == expect.cause, "cause " + std::to_string(cause_of(status)) + ", expected " +
                                                          std::to_string(expect.cause));
    outcome.require((loop.read_register(reg_control) & control_selftest) == 0, "start bit not cleared");

    // Each band at vmid against the model, read back one by one
    const auto& windows = loop.count_windows();
    int checked = 0;
    for (const CountWindow& window : windows) {
        if (window.vsel != 0 || !window.hold)
            continue;
        ++checked;
    }
    outcome.require(checked >= 16, "fewer than sixteen vmid windows");
    outcome.detail << " dead " << dead << ", stuck " << stuck << ", cause " << cause_of(status);
}

void case_measure(Outcome& outcome)
{
    Loop loop(params(), enabled(control_enable));
    const double lock_time = run_to_lock(loop, enable_at + 80 * us);
    outcome.require(lock_time > 0, "no lock");
    loop.write_register(reg_control, control_enable | control_measure);
    loop.run_until(loop.time() + 8 * us);
    const int reading = loop.read_register(reg_frequency_low) | (loop.read_register(reg_frequency_high) << 8);
    const int band = loop.read_register(reg_frequency_band);
    const int expected = model_count(loop.band(), params().vmid());
    outcome.require(band == loop.band(), "reading taken on band " + std::to_string(band));
    outcome.require(std::abs(reading - expected) <= 2,
                    "reading " + std::to_string(reading) + ", model gives " + std::to_string(expected));
    outcome.require((loop.read_register(reg_control) & control_measure) == 0, "start bit not cleared");
    const double relock = run_to_lock(loop, loop.time() + 40 * us);
    outcome.require(relock > 0, "no lock after the reading");
    outcome.require(!(loop.status() & status_lost), "the reading was taken as a loss of lock");
    outcome.detail << " reading " << reading << ", model " << expected << " ("
                   << format("%.4f", 100.0 * (reading - expected) / expected) << " %)";
}

void case_forced(Outcome& outcome)
{
    Scenario scenario;
    scenario.writes = {{enable_at, reg_band, 9},
                       {enable_at + 2 * period, reg_trim, 21},
                       {enable_at + 4 * period, reg_control, control_enable | control_forced}};
    Loop loop(params(), scenario);
    loop.run_until(enable_at + 20 * us);
    outcome.require(loop.band() == 9 && loop.trim() == 21, "forced codes not in use");
    outcome.require(loop.read_register(reg_band) == 9 && loop.read_register(reg_trim) == 21, "codes read back wrong");
    outcome.require(!loop.hold(), "loop not closed");
    outcome.require(loop.count_windows().empty(), "a calibration window ran");
    outcome.require(!(loop.status() & (status_calibrated | status_failed)), "calibration status set");
}

void case_disable(Outcome& outcome)
{
    Loop loop(params(), enabled(control_enable | control_channel));
    const double lock_time = run_to_lock(loop, enable_at + 80 * us);
    outcome.require(lock_time > 0, "no lock");
    loop.write_register(reg_control, control_channel);
    loop.run_until(loop.time() + 4 * period);
    const int status = loop.status();
    outcome.require(!loop.enabled() && loop.hold(), "still powered or closed");
    outcome.require(!(status & (status_locked | status_lost | status_calibrated)), "status not cleared by disable");

    // Enable again and calibrate afresh
    loop.write_register(reg_control, control_enable | control_channel);
    check_calibrated_lock(loop, outcome, 1, 0.0, loop.time());
}

void case_reset_values(Outcome& outcome)
{
    Loop loop(params(), Scenario{});
    loop.run_until(1 * us);
    const int expected[10] = {0, 0, 0, 16, 0, 0, 0, 0, 0, 0};
    for (int address = 0; address < 16; ++address) {
        const int value = loop.read_register(address);
        const int wanted = address < 10 ? expected[address] : 0;
        outcome.require(value == wanted, "register " + std::to_string(address) + " reads " + std::to_string(value));
    }
    outcome.require(!loop.enabled() && loop.hold(), "powered or closed after reset");
}

// vtune monitor cases: the band curves drift after lock, so the loop moves vtune toward a rail
constexpr double drift_start = enable_at + 60 * us;
constexpr double drift_ramp = 100 * us;
constexpr double drift_plateau = 40 * us;
constexpr double monitor_guard_v = 0.005;

// Band the calibration picks on a channel with the nominal curves
int calibrated_band(int channel)
{
    Loop probe(params(), enabled(control_enable | (channel ? control_channel : 0)));
    probe.run_until(enable_at + 30 * us);
    return probe.band();
}

// Offset of the band curves that moves the locked vtune to a given voltage
double offset_for_vtune(int band, int channel, double vtune)
{
    return channel_hz(channel) - band_curve(params(), band).value(vtune);
}

std::vector<DriftPoint> drift_path(double offset_hz, bool back)
{
    std::vector<DriftPoint> path = {{drift_start, 0.0}, {drift_start + drift_ramp, offset_hz}};
    if (back) {
        path.push_back({drift_start + drift_ramp + drift_plateau, offset_hz});
        path.push_back({drift_start + 2 * drift_ramp + drift_plateau, 0.0});
    }
    return path;
}

// Monitor register read every reference period and held against the last four periods of vtune
struct MonitorWatch {
    std::vector<double> recent;
    int mismatches = 0;
    int value = 0;
    double high_at = -1.0;
    double low_at = -1.0;
    double highest = 0.0;
    double lowest = 10.0;

    void step(Loop& loop, Outcome& outcome)
    {
        loop.run_until(loop.time() + period);
        const int before = value;
        value = loop.read_register(reg_monitor);
        recent.push_back(loop.vtune());
        if (recent.size() > 4)
            recent.erase(recent.begin());
        highest = std::max(highest, loop.vtune());
        lowest = std::min(lowest, loop.vtune());

        // Compare each side with its comparator, all bits low while vtune is held or the loop unlocked
        const double vdd = params().vdd;
        const double high_trip = vdd - monitor_margin_v;
        const double low_trip = monitor_margin_v;
        const bool ignored = loop.hold() || !loop.locked();
        const int expected_high = ignored ? 0 : recent.size() < 4 ? -1 :
            logic_bench::monitor_expected(recent, high_trip + monitor_guard_v,
                                          high_trip - monitor_hysteresis_v - monitor_guard_v);
        const int expected_low = ignored ? 0 : recent.size() < 4 ? -1 :
            logic_bench::monitor_expected(recent, low_trip - monitor_guard_v,
                                          low_trip + monitor_hysteresis_v + monitor_guard_v);
        const bool high = value & monitor_high;
        const bool low = value & monitor_low;
        if (high && high_at < 0.0)
            high_at = loop.time();
        if (low && low_at < 0.0)
            low_at = loop.time();
        const bool wrong = (expected_high >= 0 && high != (expected_high == 1)) ||
                           (expected_low >= 0 && low != (expected_low == 1)) ||
                           ((value & monitor_rail) != 0) != (high || low) ||
                           ((before & monitor_rail) && !(value & monitor_sticky)) || (value & 0xf0);
        if (wrong) {
            if (mismatches == 0)
                outcome.require(false, "monitor reads " + std::to_string(value) + " at " +
                                           format("%.2f", loop.time() / us) + " us, vtune " +
                                           format("%.3f", loop.vtune()) + " V, hold " +
                                           std::to_string(loop.hold()));
            ++mismatches;
        }
    }
};

// Drift to a vtune near one rail and back, with the recalibration bit clear
void case_monitor_drift(Outcome& outcome, int channel, double target_vtune)
{
    const bool high_side = target_vtune > params().vmid();
    const int band = calibrated_band(channel);
    Scenario scenario = enabled(control_enable | (channel ? control_channel : 0));
    scenario.band_drift = drift_path(offset_for_vtune(band, channel, target_vtune), true);
    Loop loop(params(), scenario);
    check_calibrated_lock(loop, outcome, channel, 0.0, enable_at);
    const std::size_t windows = loop.count_windows().size();
    outcome.require(loop.read_register(reg_monitor) == 0, "monitor set before the drift");

    // Out to the rail and half the plateau
    MonitorWatch watch;
    bool opened = false;
    bool unlocked = false;
    const double plateau_middle = drift_start + drift_ramp + drift_plateau / 2;
    while (loop.time() < plateau_middle) {
        watch.step(loop, outcome);
        opened = opened || loop.hold();
        unlocked = unlocked || !loop.locked();
    }
    const int side = high_side ? monitor_high : monitor_low;
    outcome.require((watch.value & side) && (watch.value & monitor_rail), "flag not raised near the rail");

    // Clear the sticky bit while vtune is still near the rail
    loop.write_register(reg_monitor, monitor_sticky);
    for (int k = 0; k < 8; ++k)
        watch.step(loop, outcome);
    outcome.require(watch.value & monitor_sticky, "sticky bit cleared while vtune was still near the rail");

    // Back to the lock point
    const double end = drift_start + 2 * drift_ramp + drift_plateau + 10 * us;
    while (loop.time() < end) {
        watch.step(loop, outcome);
        opened = opened || loop.hold();
        unlocked = unlocked || !loop.locked();
    }
    outcome.require(!(watch.value & (monitor_rail | monitor_high | monitor_low)), "flag still raised after return");
    outcome.require(watch.value & monitor_sticky, "sticky bit lost after return");
    outcome.require(high_side ? watch.highest > params().vdd - monitor_margin_v + 2 * monitor_guard_v
                              : watch.lowest < monitor_margin_v - 2 * monitor_guard_v,
                    "vtune never passed the threshold");
    outcome.require((high_side ? watch.low_at : watch.high_at) < 0.0, "the other rail's flag was raised");
    outcome.require(watch.mismatches == 0, std::to_string(watch.mismatches) + " reads against vtune wrong");

    // No recalibration and no loss of lock
    outcome.require(!opened, "loop opened with the recalibration bit clear");
    outcome.require(loop.count_windows().size() == windows, "a count window ran");
    outcome.require(loop.band() == band, "band changed");
    outcome.require(!unlocked && !(loop.status() & status_lost), "lock dropped during the drift");

    // Sticky until a write of 1 to bit 1
    loop.write_register(reg_monitor, 0xfd);
    loop.write_register(reg_status, 0xff);
    loop.run_until(loop.time() + 8 * period);
    outcome.require(loop.read_register(reg_monitor) == monitor_sticky, "sticky bit cleared without a 1 in bit 1");
    loop.write_register(reg_monitor, monitor_sticky);
    loop.run_until(loop.time() + 8 * period);
    outcome.require(loop.read_register(reg_monitor) == 0, "sticky bit not cleared");
    outcome.detail << " vtune " << format("%.3f", high_side ? watch.highest : watch.lowest)
                   << " V at the plateau, flag at "
                   << format("%.2f", ((high_side ? watch.high_at : watch.low_at) - drift_start) / us)
                   << " us into the drift, " << watch.mismatches << " wrong reads";
}

// Drift toward one rail with the recalibration bit set
void case_monitor_recalibrates(Outcome& outcome, int channel, double target_vtune)
{
    const bool high_side = target_vtune > params().vmid();
    const int band = calibrated_band(channel);
    const int control = control_enable | control_rail_recalibrate | (channel ? control_channel : 0);
    Scenario scenario = enabled(control);
    scenario.band_drift = drift_path(offset_for_vtune(band, channel, target_vtune), false);
    Loop loop(params(), scenario);
    check_calibrated_lock(loop, outcome, channel, 0.0, enable_at);
    const std::size_t windows = loop.count_windows().size();

    // Follow vtune until the loop opens
    MonitorWatch watch;
    const double limit = drift_start + drift_ramp;
    while (loop.time() < limit && !loop.hold())
        watch.step(loop, outcome);
    const double flag_at = high_side ? watch.high_at : watch.low_at;
    outcome.require(loop.hold(), "loop never opened");
    outcome.require(flag_at > 0.0, "flag never raised");
    if (!loop.hold() || flag_at < 0.0)
        return;
    const double opened_at = loop.time();
    outcome.require(opened_at - flag_at <= 2 * period,
                    "loop opened " + format("%.1f", (opened_at - flag_at) / period) + " periods after the flag");

    // Calibrate once more and lock
    const double relock = run_to_lock(loop, opened_at + 80 * us);
    outcome.require(relock > 0, "no lock after the recalibration");
    loop.run_until(drift_start + drift_ramp + 10 * us);
    const int status = loop.status();
    const int monitor = loop.read_register(reg_monitor);
    outcome.require(loop.count_windows().size() == windows + 6, std::to_string(loop.count_windows().size() - windows) +
                                                                    " count windows after the flag, not 6");
    outcome.require((status & status_locked) && (status & status_calibrated) && !(status & status_failed),
                    "not calibrated and locked at the end of the drift");
    outcome.require(!(status & status_lost), "the recalibration was taken as a loss of lock");
    outcome.require(loop.band() != band, "band unchanged");
    outcome.require(std::abs(loop.vtune() - params().vmid()) < 0.25,
                    "vtune " + format("%.3f", loop.vtune()) + " V after the recalibration");
    outcome.require(monitor == monitor_sticky,
                    "monitor reads " + std::to_string(monitor) + ", not the sticky bit alone");
    outcome.require(std::abs(loop.frequency_history().back().frequency - channel_hz(channel)) <
                        1e-5 * channel_hz(channel), "off the channel after the recalibration");
    outcome.require(watch.mismatches == 0, std::to_string(watch.mismatches) + " reads against vtune wrong");
    outcome.detail << " vtune read up to " << format("%.3f", high_side ? watch.highest : watch.lowest)
                   << " V, flag at " << format("%.2f", (flag_at - drift_start) / us)
                   << " us into the drift, loop opened " << format("%.0f", (opened_at - flag_at) / period)
                   << " periods later, band " << band << " to "
                   << loop.band() << ", vtune " << format("%.3f", loop.vtune()) << " V";
}

// Recalibration from C1 at the low trip, band 8 placed just above the keep floor

// Curves of 115 MHz/V across the window, the held network of the tap's 7 kOhm with a 1.4 kOhm hold switch and a
// 1 kOhm precharge switch, and the filter's R and C1, so that C1 settles as on the chip
Params precharge_params(bool switched)
{
    Params p = params();
    for (int code = 0; code < band_count; ++code) {
        const double middle = 2.130e9 - 21e6 * code;
        for (int k = 0; k < vtune_point_count; ++k)
            p.band[code][k] = middle + 115e6 * (p.vtune_points[k] - p.vmid());
    }
    p.filter_r_ohm = 23.4e3;
    p.filter_c1_f = 48e-12;
    const double source = 7000.0, hold = 1400.0, precharge = 1000.0;
    const double total = 1.0 / source + 1.0 / hold + 1.0 / precharge;
    p.hold_r_ohm = switched ? source * hold * total : source + hold;
    p.precharge_r_ohm = switched ? source * precharge * total : 1e12;
    p.bridge_r_ohm = switched ? hold * precharge * total : 1e12;
    return p;
}

struct RestartResult {
    int before = -1;
    int after = -1;
    double c1 = 0.0;
    int first_count = 0;
};

RestartResult restart_from_trip(const Params& p, double static_hz, double final_hz, Outcome& outcome)
{
    // Creep to just above the trip, then cross it in 2 us, so the drift has ended before the first window
    const Curve curve = band_curve(p, 5);
    const double plateau_hz = channel_hz(0) - curve.value(monitor_margin_v + 0.02) - static_hz;
    Scenario scenario = enabled(control_enable | control_rail_recalibrate);
    scenario.band_offset_hz = static_hz;
    scenario.band_drift = {{drift_start, 0.0}, {drift_start + drift_ramp, plateau_hz},
                           {drift_start + drift_ramp + 20 * us, plateau_hz},
                           {drift_start + drift_ramp + 22 * us, final_hz}};
    Loop loop(p, scenario);
    RestartResult result;
    if (run_to_lock(loop, drift_start) < 0) {
        outcome.require(false, "no lock before the drift");
        return result;
    }
    result.before = loop.band();
    const std::size_t windows = loop.count_windows().size();
    loop.run_until([](Loop& l) { return l.hold(); }, drift_start + drift_ramp + 40 * us);
    result.c1 = loop.c1();
    if (run_to_lock(loop, loop.time() + 80 * us) < 0)
        outcome.require(false, "no lock after the recalibration");
    result.after = loop.band();
    if (loop.count_windows().size() > windows)
        result.first_count = loop.count_windows()[windows].count;
    return result;
}

void case_monitor_precharge(Outcome& outcome)
{
    // Place band 8 ten counts above the keep floor at the drift's end, from band 5 locked near vmid
    const Params p = precharge_params(true);
    const double static_hz = -104.5e6;
    const double floor_hz = (target_count(0) - half_step + 10) * reference_hz / count_cycles;
    const double final_hz = floor_hz - band_curve(p, 8).value(held_vtune(p, 8, p.vmid())) - static_hz;

    // Settled calibration at the drift's end, from vmid
    Scenario settled_scenario = enabled(control_enable);
    settled_scenario.band_offset_hz = static_hz + final_hz;
    settled_scenario.start_vtune = p.vmid();
    Loop settled(p, settled_scenario);
    run_to_lock(settled, enable_at + 80 * us);
    const int settled_band = settled.band();
    const int settled_count = settled.count_windows().empty() ? 0 : settled.count_windows().front().count;
    outcome.require(settled_band == 8 && std::abs(settled_count - (target_count(0) - half_step + 10)) <= 1,
                    "set-up gives band " + std::to_string(settled_band) + " and a bit 3 count of " +
                        std::to_string(settled_count) + ", not band 8 ten counts above the floor");

    // Recalibrate from the trip
    const RestartResult result = restart_from_trip(p, static_hz, final_hz, outcome);
    outcome.require(result.before == 5, "band " + std::to_string(result.before) + " before the drift, not 5");
    outcome.require(std::abs(result.c1 - monitor_margin_v) < 0.03,
                    "C1 at " + format("%.3f", result.c1) + " V when the loop opened");
    outcome.require(result.after == settled_band, "recalibrated to band " + std::to_string(result.after) +
                                                      ", a settled calibration gives " +
                                                      std::to_string(settled_band));
    outcome.require(std::abs(result.first_count - settled_count) <= 2,
                    "bit 3 reads " + std::to_string(result.first_count) + " after the trip against " +
                        std::to_string(settled_count) + " settled");

    // Without the precharge path C1 settles through R, and the same window reads several counts lower
    const RestartResult unswitched = restart_from_trip(precharge_params(false), static_hz, final_hz, outcome);
    outcome.require(unswitched.first_count <= result.first_count - 5,
                    "without the precharge path bit 3 still reads " + std::to_string(unswitched.first_count));
    outcome.detail << " C1 " << format("%.3f", result.c1) << " V at the trip, bit 3 reads " << result.first_count
                   << " against " << settled_count << " settled, band " << result.before << " to " << result.after
                   << "; without the precharge path " << unswitched.first_count << " and band " << unswitched.after;
}

// A comparator stuck high from reset, with the recalibration bit set
void case_monitor_stuck(Outcome& outcome, int channel, bool high_side)
{
    Scenario scenario = enabled(control_enable | control_rail_recalibrate | (channel ? control_channel : 0));
    (high_side ? scenario.vt_hi_stuck : scenario.vt_lo_stuck) = true;
    Loop loop(params(), scenario);
    const int side = high_side ? monitor_high : monitor_low;

    // Nothing raised while the calibration holds vtune or the loop acquires
    bool raised_early = false;
    bool reopened = false;
    bool closed = false;
    while (loop.time() < enable_at + 80 * us && !loop.locked()) {
        loop.run_until(loop.time() + period);
        raised_early = raised_early || (!loop.locked() && loop.read_register(reg_monitor) != 0);
        closed = closed || (loop.enabled() && !loop.hold());
        reopened = reopened || (closed && loop.hold());
    }
    outcome.require(!raised_early, "monitor raised before lock");
    outcome.require(loop.locked(), "no lock with the flag stuck");
    outcome.require(!reopened, "the stuck flag opened the loop");
    outcome.require(loop.count_windows().size() == 6, std::to_string(loop.count_windows().size()) +
                                                          " count windows before lock, not 6");

    // Raised once lock is reported, with no restart
    const double lock_limit = loop.time() + 20 * us;
    loop.run_until(loop.time() + period);
    outcome.require(loop.read_register(reg_monitor) == (monitor_rail | monitor_sticky | side),
                    "monitor reads " + std::to_string(loop.read_register(reg_monitor)) + " once locked");
    bool opened = false;
    while (loop.time() < lock_limit) {
        loop.run_until(loop.time() + period);
        opened = opened || loop.hold();
    }
    outcome.require(!opened && loop.locked(), "the stuck flag opened the loop or lock was lost");

    // Held again for a single reading, and raised again after it
    loop.write_register(reg_control, control_enable | control_rail_recalibrate | control_measure |
                                         (channel ? control_channel : 0));
    bool held = false;
    bool unlocked = false;
    bool raised_in_reading = false;
    while (loop.time() < lock_limit + 50 * us && !(unlocked && loop.locked())) {
        loop.run_until(loop.time() + period);
        held = held || loop.hold();
        unlocked = unlocked || !loop.locked();
        if (held && !loop.locked())
            raised_in_reading = raised_in_reading || (loop.read_register(reg_monitor) & ~monitor_sticky);
    }
    outcome.require(held, "the reading never held vtune");
    outcome.require(!raised_in_reading, "live flag raised during the reading or before lock again");
    loop.run_until(loop.time() + period);
    outcome.require(!loop.hold() && loop.read_register(reg_monitor) == (monitor_rail | monitor_sticky | side),
                    "flag not raised again on lock after the reading");
    outcome.require(loop.count_windows().size() == 7, std::to_string(loop.count_windows().size()) +
                                                          " count windows, not 6 and the reading");
    outcome.require(!(loop.status() & status_lost), "loss of lock reported");
}

// Forced codes with a drift to the rail and the recalibration bit set
void case_monitor_forced(Outcome& outcome)
{
    Scenario scenario;
    scenario.writes = {{enable_at, reg_band, 10},
                       {enable_at + 2 * period, reg_trim, 16},
                       {enable_at + 4 * period, reg_control,
                        control_enable | control_forced | control_rail_recalibrate}};
    const double target = params().vdd - monitor_margin_v + 0.025;
    scenario.band_drift = drift_path(offset_for_vtune(10, 0, target), true);
    Loop loop(params(), scenario);
    MonitorWatch watch;
    bool opened = false;
    loop.run_until(drift_start);
    while (loop.time() < drift_start + 2 * drift_ramp + drift_plateau + 10 * us) {
        watch.step(loop, outcome);
        opened = opened || loop.hold();
    }
    outcome.require(watch.high_at > 0.0, "flag never raised");
    outcome.require(watch.mismatches == 0, std::to_string(watch.mismatches) + " reads against vtune wrong");
    outcome.require(!opened && loop.count_windows().empty(), "forced codes recalibrated");
    outcome.require(loop.band() == 10 && loop.trim() == 16, "forced codes not kept");
    outcome.require(loop.read_register(reg_monitor) == monitor_sticky, "flag not cleared or sticky bit lost");
    outcome.detail << " vtune " << format("%.3f", watch.highest) << " V at the plateau";
}

struct Case {
    std::string name;
    std::function<void(Outcome&)> run;
};

std::vector<Case> cases()
{
    std::vector<Case> list;
    list.push_back({"reset_values", case_reset_values});
    list.push_back({"enable_n24", [](Outcome& o) { case_enable(o, 0); }});
    list.push_back({"enable_n25", [](Outcome& o) { case_enable(o, 1); }});
    for (int channel : {0, 1}) {
        for (int step = 0; step <= 14; ++step) {
            const double offset = -10.5e6 + 1.5e6 * step;
            list.push_back({"slide_n" + std::to_string(modulus_of(channel)) + "_" + format("%+.1f", offset / 1e6) +
                                "MHz",
                            [channel, offset](Outcome& o) { case_slide(o, channel, offset); }});
        }
    }
    list.push_back({"bit0_rejected_trim", case_bit0_rejected});
    list.push_back({"trim_errors_mid+2_side-2", [](Outcome& o) { case_trim_errors(o, 2, -2); }});
    list.push_back({"trim_errors_mid-2_side+2", [](Outcome& o) { case_trim_errors(o, -2, 2); }});
    list.push_back({"held_3MHz_above_after_lock_n24", [](Outcome& o) { case_held_after_lock(o, 0, 3e6); }});
    list.push_back({"held_3MHz_below_after_lock_n25", [](Outcome& o) { case_held_after_lock(o, 1, -3e6); }});
    list.push_back({"held_100ppm_above_after_lock_n24",
                    [](Outcome& o) { case_held_after_lock(o, 0, 100e-6 * channel_hz(0)); }});
    list.push_back({"held_100ppm_below_after_lock_n25",
                    [](Outcome& o) { case_held_after_lock(o, 1, -100e-6 * channel_hz(1)); }});
    list.push_back({"held_200ppm_no_lock", [](Outcome& o) { case_held_off_no_lock(o, 200); }});
    list.push_back({"forced_reference_step_3MHz_loss",
                    [](Outcome& o) { case_held_off_loss(o, 3e6 / channel_hz(0) * 1e6); }});
    list.push_back({"forced_reference_step_100ppm_drift_out", [](Outcome& o) { case_held_off_loss(o, 100); }});
    list.push_back({"outside_every_band_n24_above", [](Outcome& o) { case_outside(o, 0, 600e6); }});
    list.push_back({"outside_every_band_n24_below", [](Outcome& o) { case_outside(o, 0, -400e6); }});
    list.push_back({"outside_every_band_n25_below", [](Outcome& o) { case_outside(o, 1, -400e6); }});
    for (int channel : {0, 1}) {
        for (int bit = 0; bit < 4; ++bit) {
            for (BitFault fault : {BitFault::open, BitFault::closed}) {
                list.push_back({"stuck_b" + std::to_string(bit) + (fault == BitFault::open ? "_open" : "_closed") +
                                    "_n" + std::to_string(modulus_of(channel)),
                                [channel, bit, fault](Outcome& o) { case_stuck_bit(o, channel, bit, fault); }});
            }
        }
    }
    list.push_back({"divider_fault_n24_by_25", [](Outcome& o) { case_divider_fault(o, 0, 25); }});
    list.push_back({"divider_fault_n25_by_24", [](Outcome& o) { case_divider_fault(o, 1, 24); }});
    list.push_back({"slope_zero_held_oscillator", [](Outcome& o) {
                        Scenario s;
                        s.held_offset_hz = 0.0;
                        case_calibration_cause(o, s, cause_slope);
                    }});
    list.push_back({"slope_negative_reversed_varactor", [](Outcome& o) {
                        Params reversed = params();
                        for (Points& curve : reversed.band)
                            std::reverse(curve.begin(), curve.end());
                        case_calibration_cause(o, Scenario{}, cause_slope, reversed);
                    }});
    list.push_back({"band_out_of_range_uneven_step", [](Outcome& o) {
                        Params uneven = params();
                        for (double& frequency : uneven.band[10])
                            frequency += 30e6;
                        case_calibration_cause(o, Scenario{}, cause_range, uneven);
                    }});
    list.push_back({"dead_band_in_use_n24", [](Outcome& o) {
                        Scenario s;
                        s.dead_bands = 1 << 10;
                        case_calibration_cause(o, s, cause_range);
                    }});
    list.push_back({"gray_crossing_random_matched", [](Outcome& o) { case_crossing(o, 0.0); }});
    list.push_back({"gray_crossing_random_mismatch_3pct", [](Outcome& o) { case_crossing(o, 0.03); }});
    list.push_back({"reference_stop_1us", case_reference_stop});
    list.push_back({"loss_recalibrates", case_loss_recalibrates});
    list.push_back({"channel_switch_both_ways", case_channel_switch});
    list.push_back({"selftest_clean", [](Outcome& o) { case_selftest(o, Scenario{}, {}); }});
    list.push_back({"selftest_dead_band_5", [](Outcome& o) {
                        Scenario s;
                        s.dead_bands = 1 << 5;
                        case_selftest(o, s, {1 << 5, 0, cause_dead});
                    }});
    list.push_back({"selftest_stuck_b2_open", [](Outcome& o) {
                        Scenario s;
                        s.bank_bits[2] = BitFault::open;
                        case_selftest(o, s, {0, 1 << 2, cause_stuck});
                    }});
    list.push_back({"selftest_stuck_b0_closed", [](Outcome& o) {
                        Scenario s;
                        s.bank_bits[0] = BitFault::closed;
                        case_selftest(o, s, {0, 1 << 0, cause_stuck});
                    }});
    list.push_back({"measure_once", case_measure});
    list.push_back({"forced_codes", case_forced});
    list.push_back({"disable_and_enable_again", case_disable});
    list.push_back({"vtune_monitor_high_n24", [](Outcome& o) { case_monitor_drift(o, 0, 1.375); }});
    list.push_back({"vtune_monitor_low_n25", [](Outcome& o) { case_monitor_drift(o, 1, 0.425); }});
    list.push_back({"vtune_monitor_recalibrates_high_n25", [](Outcome& o) { case_monitor_recalibrates(o, 1, 1.40); }});
    list.push_back({"vtune_monitor_recalibrates_low_n24", [](Outcome& o) { case_monitor_recalibrates(o, 0, 0.40); }});
    list.push_back({"vtune_monitor_recalibrates_from_c1_at_trip_n24", case_monitor_precharge});
    list.push_back({"vtune_monitor_stuck_high_n24", [](Outcome& o) { case_monitor_stuck(o, 0, true); }});
    list.push_back({"vtune_monitor_stuck_low_n25", [](Outcome& o) { case_monitor_stuck(o, 1, false); }});
    list.push_back({"vtune_monitor_forced_codes", case_monitor_forced});
    return list;
}

}  // namespace

int main(int argc, char** argv)
{
    // Pick cases by name prefix when any are given
    std::vector<std::string> only(argv + 1, argv + argc);
    if (only.size() >= 2 && only[0] == "--params") {
        try {
            parameter_set() = read_params(only[1]);
        } catch (const std::exception& error) {
            std::cerr << "logic bench: " << error.what() << std::endl;
            return 1;
        }
        std::cerr << "logic bench: parameters from " << only[1] << std::endl;
        only.erase(only.begin(), only.begin() + 2);
    }
    int failures = 0;
    int run = 0;
    for (const Case& c : cases()) {
        if (!only.empty() &&
            std::none_of(only.begin(), only.end(), [&](const std::string& p) { return c.name.rfind(p, 0) == 0; }))
            continue;
        ++run;
        Outcome outcome;
        try {
            c.run(outcome);
        } catch (const std::exception& error) {
            outcome.pass = false;
            outcome.detail << " [error: " << error.what() << "]";
        }
        if (!outcome.pass)
            ++failures;
        std::cerr << "logic bench: " << c.name << ": " << (outcome.pass ? "pass" : "FAIL") << outcome.detail.str()
                  << std::endl;
    }
    if (run == 0) {
        std::cerr << "logic bench: no case matched" << std::endl;
        return 1;
    }
    std::cerr << "logic bench: " << run << " cases, " << failures << " failed" << std::endl;
    std::cout << "failures = " << failures << std::endl;
    return 0;
}
