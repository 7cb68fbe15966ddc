// Loop model unit tests
#include "curve.hpp"
#include "drift.hpp"
#include "filter.hpp"
#include "logic.hpp"
#include "loop.hpp"
#include "measures.hpp"
#include "noise.hpp"
#include "params.hpp"
#include "step.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

constexpr double pi = 3.14159265358979323846;

std::string cases = "tests/cases";
int failures = 0;
std::string group;

void check(bool condition, const std::string& text)
{
    if (!condition) {
        ++failures;
        std::cout << "FAIL " << group << ": " << text << "\n";
    }
}

std::string number(double value)
{
    std::ostringstream stream;
    stream.precision(8);
    stream << value;
    return stream.str();
}

void near(double value, double expected, double tolerance, const std::string& what)
{
    check(std::abs(value - expected) <= tolerance,
          what + " is " + number(value) + ", expected " + number(expected) + " within " + number(tolerance));
}

template <typename Function>
void throws(Function function, const std::string& fragment, const std::string& what)
{
    try {
        function();
    } catch (const model::Error& error) {
        check(std::string(error.what()).find(fragment) != std::string::npos,
              what + " failed with '" + error.what() + "', which does not mention '" + fragment + "'");
        return;
    }
    check(false, what + " did not fail");
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

std::string params_path()
{
    return cases + "/model_params.txt";
}

// Give the case's curves zero offsets from their held points, unless it holds its own
std::string case_text()
{
    std::string text = read_text(params_path());
    if (text.find("\nvtune_offset_v") == std::string::npos) {
        for (int band = 0; band < model::band_count; ++band)
            text += "vtune_offset_v " + std::to_string(band) + " 0 0 0 0 0\n";
    }
    return text;
}

model::Params case_params()
{
    return model::parse_params(case_text(), params_path());
}

std::string replace_line(const std::string& text, const std::string& key, const std::string& line)
{
    std::istringstream stream(text);
    std::string current;
    std::string result;
    bool done = false;
    while (std::getline(stream, current)) {
        if (!done && current.rfind(key, 0) == 0) {
            done = true;
            if (!line.empty())
                result += line + "\n";
            continue;
        }
        result += current + "\n";
    }
    return result;
}

// Characterisation reader

void test_params()
{
    const model::Params params = case_params();
    check(params.corner == "tt", "corner is " + params.corner);
    near(params.reference_hz, 80e6, 0.0, "reference_hz");
    near(params.band[8][2], 2130e6 - 8 * 20.8e6, 1e3, "band 8 at vmid");
    near(params.pump_up_a[16][2], 100e-6, 1e-12, "pump_up_a 16 at vmid");
    near(params.vset_v[1], 0.9, 0.0, "vmid");
    near(params.lock_window(), 1e-9, 0.0, "lockwin_s");

    const std::string text = case_text();
    const auto parse = [](const std::string& body) { return [body] { model::parse_params(body, "case"); }; };
    throws(parse(replace_line(text, "hold_r_ohm", "")), "missing record hold_r_ohm", "missing hold_r_ohm");
    throws(parse(replace_line(text, "pump_load_f", "")), "missing record pump_load_f", "missing pump_load_f");
    throws(parse(replace_line(text, "band 7 ", "")), "missing record band 7", "missing band 7");
    throws(parse(replace_line(text, "pump_dn_a 31 ", "")), "missing record pump_dn_a 31", "missing pump_dn_a 31");
    throws(parse(text + "vdd 1.8\n"), "vdd is repeated", "repeated vdd");
    throws(parse(text + "band 3 1e9 1e9 1e9 1e9 1e9\n"), "band 3 is repeated", "repeated band 3");
    throws(parse(text + "nokit 1\n"), "unknown record 'nokit'", "unknown record");
    throws(parse(replace_line(text, "vdd", "vdd 1.8x")), "is not a number", "garbled vdd");
    throws(parse(replace_line(text, "filter_r_ohm", "filter_r_ohm 23500 1")), "takes 1 fields", "extra field");
    throws(parse(replace_line(text, "vtune_points", "vtune_points 0.35 0.9 0.8 1.0 1.45")), "must ascend",
           "descending vtune points");
    throws(parse(replace_line(text, "band 2 ", "band 2 1e9 1e9 nan 1e9 1e9")), "is not a number", "nan frequency");
    throws(parse(text + "band 16 1e9 1e9 1e9 1e9 1e9\n"), "outside 0 to 15", "band code 16");
    throws(parse(replace_line(text, "vset_v", "vset_v 0.9 0.8 1.0")), "vlo < vmid < vhi", "vset order");
    throws([] { model::read_params("tests/cases/model_absent.txt"); }, "cannot read", "absent file");

    // Take the lock window as 1 ns when the record is absent
    const model::Params without = model::parse_params(replace_line(text, "lockwin_s", ""), "case");
    near(without.lock_window(), 1e-9, 0.0, "default lockwin_s");
}

// Band curves keyed to the node voltage

std::string offsets_line(int band, const model::Points& offsets)
{
    std::string line = "vtune_offset_v " + std::to_string(band);
    for (double offset : offsets)
        line += " " + number(offset);
    return line;
}

double settled_hold(const model::Params& params, int band, int vsel, std::uint16_t dead_bands, double& interval)
{
    model::Scenario scenario;
    scenario.bypass.enabled = true;
    scenario.bypass.hold = true;
    scenario.bypass.band = band;
    scenario.bypass.vsel = vsel;
    scenario.dead_bands = dead_bands;
    scenario.start_vtune = params.vmid();
    model::Loop loop(params, scenario);
    loop.run_until(6e-6);
    const auto& edges = loop.divider_edges();
    interval = edges.size() < 2 ? 0.0 : edges.back() - edges[edges.size() - 2];
    return loop.vtune();
}

// Files with only some bands

std::string only_bands(const std::string& text, const std::set<int>& kept)
{
    std::istringstream stream(text);
    std::string line;
    std::string result;
    while (std::getline(stream, line)) {
        std::istringstream words(line);
        std::string key;
        int code = -1;
        words >> key >> code;
        if ((key == "band" || key == "vtune_offset_v") && !kept.count(code))
            continue;
        result += line + "\n";
    }
    return result;
}

struct Calibration {
    int band = -1;
    int trim = -1;
    std::vector<int> counts;
};

Calibration calibrate(const model::Params& params)
{
    model::Scenario scenario;
    scenario.writes.push_back({99e-9, model::reg_control, model::control_enable});
    model::Loop loop(params, scenario);
    loop.run_until([](model::Loop& running) { return (running.status() & model::status_calibrated) != 0; }, 80e-6);
    Calibration result;
    if (loop.status() & model::status_calibrated) {
        result.band = loop.band();
        result.trim = loop.trim();
    }
    for (const auto& window : loop.count_windows())
        result.counts.push_back(window.count);
    return result;
}

void test_partial()
{
    const std::string text = case_text();
    const model::Params whole = model::parse_params(text, "case");
    const std::string picked = only_bands(text, {8, 10});

    // Read the two bands that the file holds
    const model::Params partial = model::parse_params(picked, "partial");
    check(partial.band_read[8] && partial.band_read[10], "bands 8 and 10 not read");
    check(!partial.band_read[7] && !partial.band_read[9], "band 7 or 9 read from a file without them");
    check(!partial.every_band() && whole.every_band(), "every_band is wrong");
    near(partial.band[10][2], whole.band[10][2], 0.0, "band 10 at vmid");
    near(model::band_curve(partial, 8).value(0.85), model::band_curve(whole, 8).value(0.85), 0.0,
         "band 8 curve between points");

    // Step a band that the file holds as the whole file would
    model::StepOptions options;
    options.band = 10;
    options.stop_s = 200e-9;
    options.start_phase_s = -100e-12;
    const auto reference = model::run_step(whole, options);
    const auto stepped = model::run_step(partial, options);
    check(reference.size() == stepped.size() && !reference.empty(), "partial step run of a different length");
    for (std::size_t k = 0; k < std::min(reference.size(), stepped.size()); ++k)
        near(stepped[k].error, reference[k].error, 0.0, "phase error " + std::to_string(k) + " of the partial run");

    // Fail at once on a band that the file lacks
    options.band = 7;
    throws([&] { model::run_step(partial, options); }, "band 7 is not in the characterisation file, which holds band 8, 10",
           "step on an absent band");
    throws([&] { model::band_curve(partial, 9); }, "band 9 is not in the characterisation file", "absent band curve");
    throws([&] { model::held_vtune(partial, 0, 0.9); }, "band 0 is not in the characterisation file",
           "held level of an absent band");
    throws([&] { model::band_curve(partial, 16); }, "band 16 is outside 0 to 15", "band code 16");
    double interval = 0.0;
    throws([&] { settled_hold(partial, 3, 1, 0, interval); }, "band 3 is not in the characterisation file",
           "bypass on an absent band");
    throws([&] { calibrate(partial); }, "the logic visits band 0, which the characterisation file lacks (it holds "
           "band 8, 10)", "calibration names the first absent band it visits");

    // Fail on a garbled, unpaired or empty band record
    const auto parse = [](const std::string& body) { return [body] { model::parse_params(body, "partial"); }; };
    throws(parse(replace_line(picked, "band 8 ", "band 8 2e9 2e9 2e9x 2e9 2e9")), "is not a number", "garbled band 8");
    throws(parse(replace_line(picked, "band 8 ", "band 8 2e9 2e9 2e9 2e9")), "band takes 6 fields", "short band 8");
    throws(parse(replace_line(picked, "band 8 ", "band 8x 2e9 2e9 2e9 2e9 2e9")), "is not a whole number",
           "garbled band code");
    throws(parse(replace_line(picked, "vtune_offset_v 10 ", "")), "missing record vtune_offset_v 10",
           "band 10 without offsets");
    throws(parse(picked + "vtune_offset_v 3 0 0 0 0 0\n"), "missing record band 3", "offsets without band 3");
    throws(parse(only_bands(text, {})), "the file holds no band", "no band at all");
}

// Files with the picked band in full and the others at vmid only

std::string vmid_bands(const std::string& text, int kept)
{
    const model::Params whole = model::parse_params(text, "case");
    std::string result;
    for (int band = 0; band < model::band_count; ++band) {
        if (band != kept)
            result += "band_vmid " + std::to_string(band) + " " + number(whole.band[band][2]) + " " +
                      number(whole.vtune_offset_v[band][2]) + "\n";
    }
    return only_bands(text, {kept}) + result;
}

// Count windows equal within a count either way. A start from 0 V runs through band 0's curve, which a file
// that holds band 0 at vmid alone lacks, so the oscillator's phase lands a fraction of a cycle apart at each window.
bool within_one_count(const std::vector<int>& found, const std::vector<int>& reference)
{
    if (found.size() != reference.size())
        return false;
    for (std::size_t k = 0; k < found.size(); ++k)
        if (std::abs(found[k] - reference[k]) > 1)
            return false;
    return true;
}

void test_vmid_only()
{
    const std::string text = case_text();
    const model::Params whole = model::parse_params(text, "case");
    const Calibration reference = calibrate(whole);
    check(reference.band == 10 && reference.trim == 14, "whole file calibrates to band " +
                                                            std::to_string(reference.band) + ", trim " +
                                                            std::to_string(reference.trim) + ", not 10 and 14");

    // Read band 10 in full and the others at vmid
    const std::string body = vmid_bands(text, 10);
    const model::Params params = model::parse_params(body, "vmid");
    check(params.every_band() && !params.vmid_only[10] && params.vmid_only[3], "bands read wrongly");
    near(params.vmid_hz[3], 2067.6e6, 1e3, "band 3 at vmid");
    near(model::held_frequency(params, 3), whole.band[3][2], 0.0, "held frequency of band 3");
    near(model::held_frequency(params, 10), model::held_frequency(whole, 10), 0.0, "held frequency of band 10");
    near(model::held_vtune(params, 3, params.vmid()), 0.9, 0.0, "held level of band 3");

    // Calibrate to the same band and trim code, with the same counts
    const Calibration found = calibrate(params);
    check(found.band == reference.band && found.trim == reference.trim,
          "vmid file calibrates to band " + std::to_string(found.band) + ", trim " + std::to_string(found.trim));
    check(within_one_count(found.counts, reference.counts),
          "count windows differ from the whole file's by more than one count");

    // Hold band 3 at vmid where the whole file holds it, and lift its node by its offset
    double interval = 0.0;
    near(settled_hold(params, 3, 0, 0, interval), settled_hold(whole, 3, 0, 0, interval), 1e-9, "band 3 held at vmid");
    const model::Params lifted = model::parse_params(replace_line(body, "band_vmid 3 ", "band_vmid 3 2.0676e9 0.012"),
                                                     "vmid");
    near(model::held_vtune(lifted, 3, lifted.vmid()), 0.912, 1e-12, "lifted held level of band 3");

    // Calibrate the same with only band 0, held through start-up, and the bands that the search visits, and fail
    // once the logic visits a missing one
    std::string searched;
    std::istringstream lines(body);
    for (std::string line; std::getline(lines, line);) {
        if (line.rfind("band_vmid ", 0) != 0 || line.rfind("band_vmid 0 ", 0) == 0 || line.rfind("band_vmid 8 ", 0) == 0 ||
            line.rfind("band_vmid 12 ", 0) == 0 || line.rfind("band_vmid 11 ", 0) == 0)
            searched += line + "\n";
    }
    const model::Params few = model::parse_params(searched, "searched");
    check(!few.every_band() && few.band_read[12] && !few.band_read[9], "searched bands read wrongly");
    const Calibration narrow = calibrate(few);
    check(narrow.band == reference.band && narrow.trim == reference.trim &&
              within_one_count(narrow.counts, reference.counts),
          "searched bands calibrate to band " + std::to_string(narrow.band) + ", trim " + std::to_string(narrow.trim));
    const model::Params short_of_11 = model::parse_params(replace_line(searched, "band_vmid 11 ", ""), "searched");
    throws([&] { calibrate(short_of_11); }, "the logic visits band 11, which the characterisation file lacks",
           "calibration without band 11 at vmid");

    // Fail on any use of a vmid band away from the held vmid level
    throws([&] { model::band_curve(params, 3); }, "band 3 holds only its vmid point", "curve of band 3");
    throws([&] { model::held_vtune(params, 3, params.vset_v[0]); }, "band 3 holds only its vmid point, so it cannot "
           "serve a hold at 0.8", "held level of band 3 at vlo");
    throws([&] { settled_hold(params, 3, 1, 0, interval); }, "band 3 holds only its vmid point", "band 3 held at vlo");
    throws([&] { settled_hold(params, 3, 2, 0, interval); }, "band 3 holds only its vmid point", "band 3 held at vhi");
    throws([&] { model::operating_point(params, 3, 16, 24); }, "band 3 holds only its vmid point", "loop gain of band 3");
    model::StepOptions options;
    options.band = 3;
    options.stop_s = 200e-9;
    throws([&] { model::run_step(params, options); }, "band 3 holds only its vmid point", "step on band 3");
    model::Scenario closed;
    closed.bypass.enabled = true;
    closed.bypass.band = 3;
    closed.bypass.trim = 16;
    throws([&] {
        model::Loop loop(params, closed);
        loop.run_until(1e-6);
    }, "band 3 holds only its vmid point, so it cannot serve the loop at 0.9", "closed loop on band 3");

    // Fail when the logic settles on a band that the file holds at vmid only
    throws([&] { calibrate(model::parse_params(vmid_bands(text, 9), "vmid")); },
           "band 10 holds only its vmid point, so it cannot serve a hold at", "calibration with band 9 in full");

    // Fail on a garbled or doubled vmid band record
    const auto parse = [](const std::string& source) { return [source] { model::parse_params(source, "vmid"); }; };
    throws(parse(body + "band_vmid 3 2e9 0\n"), "band_vmid 3 is repeated", "repeated band_vmid 3");
    throws(parse(body + "band_vmid 10 2e9 0\n"), "band 10 has both a curve and a band_vmid record", "band 10 twice");
    throws(parse(replace_line(body, "band_vmid 3 ", "band_vmid 3 2e9")), "band_vmid takes 3 fields", "short band_vmid");
    throws(parse(replace_line(body, "band_vmid 3 ", "band_vmid 3 2e9x 0")), "is not a number", "garbled band_vmid");
    throws(parse(replace_line(body, "band_vmid 3 ", "band_vmid 3 -2e9 0")), "needs a positive frequency",
           "negative band_vmid");
    const Calibration without_3 = calibrate(model::parse_params(replace_line(body, "band_vmid 3 ", ""), "vmid"));
    check(without_3.band == reference.band && within_one_count(without_3.counts, reference.counts),
          "calibration without band 3, which the search never visits, differs");
}

void test_keying()
{
    const std::string text = case_text();
    const model::Params plain = case_params();
    const auto parse = [](const std::string& body) { return [body] { model::parse_params(body, "case"); }; };

    // Read the record and fail on a missing, repeated or garbled one
    const model::Points lift = {0.02, 0.02, 0.02, 0.02, 0.02};
    const std::string shifted_text =
        replace_line(replace_line(text, "vtune_offset_v 8 ", offsets_line(8, lift)), "vtune_offset_v 10 ",
                     offsets_line(10, lift));
    const model::Params shifted = model::parse_params(shifted_text, "case");
    near(shifted.vtune_offset_v[8][2], 0.02, 0.0, "offset of band 8 at vmid");
    near(shifted.vtune_offset_v[7][2], 0.0, 0.0, "offset of band 7 at vmid");
    std::string without = text;
    for (int band = 0; band < model::band_count; ++band)
        without = replace_line(without, "vtune_offset_v " + std::to_string(band) + " ", "");
    throws(parse(without), "missing record vtune_offset_v 0", "no vtune_offset_v record");
    throws(parse(replace_line(text, "vtune_offset_v 11 ", "")), "missing record vtune_offset_v 11", "missing band 11");
    throws(parse(text + "vtune_offset_v 4 0 0 0 0 0\n"), "vtune_offset_v 4 is repeated", "repeated offsets");
    throws(parse(replace_line(text, "vtune_offset_v 2 ", "vtune_offset_v 2 0 0 0.01x 0 0")), "is not a number",
           "garbled offset");
    throws(parse(replace_line(text, "vtune_offset_v 2 ", "vtune_offset_v 2 0 0 0 0")), "takes 6 fields",
           "four offsets");
    throws(parse(text + "vtune_offset_v 16 0 0 0 0 0\n"), "outside 0 to 15", "offsets of band 16");

    // Refuse offsets that put a band's node voltages out of order
    const std::string crossed = replace_line(text, "vtune_offset_v 5 ", offsets_line(5, {0.0, 0.11, 0.0, 0.0, 0.0}));
    throws(parse(crossed), "vtune_offset_v 5 leaves the band's node voltages out of order", "descending curve");
    model::Params forced = plain;
    forced.vtune_offset_v[5] = {0.0, 0.0, -0.1, 0.0, 0.0};
    throws([&] { model::band_curve(forced, 5); }, "do not ascend", "descending curve built directly");

    // Shift band 8's curve by 20 mV and leave band 7's alone
    const model::Curve held(plain.vtune_points, plain.band[8], model::Extend::saturate);
    const model::Curve node = model::band_curve(shifted, 8);
    for (double v : {0.3, 0.35, 0.62, 0.9, 0.97, 1.45, 1.6})
        near(node.value(v + 0.02), held.value(v), 1e-3, "shifted band 8 at " + number(v) + " V plus 20 mV");
    near(node.value(0.9), held.value(0.88), 1e-3, "shifted band 8 at 0.9 V");
    check(std::abs(node.value(0.9) - held.value(0.9)) > 2e6, "a 20 mV shift barely moves band 8");
    near(model::band_curve(shifted, 7).value(0.9), plain.band[7][2], 1e-3, "band 7 at vmid");

    // Steepen the curve where the offsets close up the points
    model::Params squeezed = plain;
    squeezed.vtune_offset_v[8] = {0.0, 0.01, 0.0, 0.0, 0.0};
    const model::Curve close = model::band_curve(squeezed, 8);
    near(close.value(0.81), plain.band[8][1], 1e-3, "squeezed band 8 at its second point");
    near((close.value(0.9) - close.value(0.81)) / 0.09, (plain.band[8][2] - plain.band[8][1]) / 0.09, 1e-3,
         "mean slope of the squeezed segment");

    // Interpolate the held target between the held points, flat beyond them
    model::Params sloped = plain;
    sloped.vtune_offset_v[3] = {0.001, 0.01, 0.02, 0.004, -0.002};
    near(model::held_vtune(sloped, 3, 0.9), 0.92, 1e-12, "held target at vmid");
    near(model::held_vtune(sloped, 3, 0.85), 0.865, 1e-12, "held target halfway between 0.8 and 0.9 V");
    near(model::held_vtune(sloped, 3, 0.95), 0.962, 1e-12, "held target halfway between 0.9 and 1.0 V");
    near(model::held_vtune(sloped, 3, 0.2), 0.201, 1e-12, "held target below the window");
    near(model::held_vtune(sloped, 3, 1.6), 1.598, 1e-12, "held target above the window");
    near(model::held_vtune(sloped, 4, 0.9), 0.9, 0.0, "held target of a band without offsets");

    // Settle the held node 20 mV above vset, where the shifted curve gives the held point's frequency
    double interval = 0.0;
    near(settled_hold(shifted, 8, 0, 0, interval), 0.92, 0.2e-3, "band 8 held at vmid");
    near(interval, 24 / plain.band[8][2], 1e-16, "divided period of band 8 held at vmid");
    near(settled_hold(shifted, 8, 1, 0, interval), 0.82, 0.2e-3, "band 8 held at vlo");
    near(interval, 24 / plain.band[8][1], 1e-16, "divided period of band 8 held at vlo");
    near(settled_hold(shifted, 7, 0, 0, interval), 0.9, 0.2e-3, "band 7 held at vmid");
    near(settled_hold(shifted, 8, 0, 1 << 8, interval), 0.9, 0.2e-3, "band 8 held at vmid without oscillation");

    // Lock on the node voltage, 20 mV above the held curve's, at the same gain
    const model::LoopGain before = model::operating_point(plain, 10, 16, 24);
    const model::LoopGain after = model::operating_point(shifted, 10, 16, 24);
    near(after.vtune, before.vtune + 0.02, 1e-9, "lock vtune of the shifted band");
    near(after.kvco, before.kvco, 1e-3 * before.kvco, "Kvco of the shifted band");

    // Start C1 10 mV above the node, which then relaxes towards the charge-weighted mean before the first edge
    {
        model::Scenario scenario;
        scenario.bypass.enabled = true;
        scenario.bypass.band = 10;
        scenario.first_reference_edge_s = 40e-9;
        scenario.start_vtune = 0.9;
        scenario.start_c1 = 0.91;
        model::Loop loop(plain, scenario);
        near(loop.vtune(), 0.9, 0.0, "node at the start");
        loop.run_until(30e-9);
        const double c2 = plain.filter_c2_f + plain.vtune_load_f[2];
        const double total = plain.filter_c1_f + c2;
        const double mean = (plain.filter_c1_f * 0.91 + c2 * 0.9) / total;
        const double tau = plain.filter_r_ohm * plain.filter_c1_f * c2 / total;
        near(loop.vtune(), mean - (mean - 0.9) * std::exp(-30e-9 / tau), 0.05e-3, "node 30 ns after the start");
    }

    // Start a step run at the node voltage that gives the start error. The varactor load and the pump stay keyed
    // to the held points, so the runs differ by the 16 fF that 20 mV takes off C2.
    model::StepOptions options;
    options.band = 10;
    options.vtune = 0.9;
    options.start_ppm.reset();
    options.start_phase_s = -100e-12;
    options.stop_s = 200e-9;
    near(model::start_error_ppm(plain, options), (plain.band[10][2] / 1.92e9 - 1.0) * 1e6, 1e-6,
         "start error on band 10's curve at vmid");
    const auto reference = model::run_step(plain, options);
    options.vtune = 0.92;
    near(model::start_error_ppm(shifted, options), (plain.band[10][2] / 1.92e9 - 1.0) * 1e6, 1e-6,
         "start error on the shifted curve 20 mV above vmid");
    const auto moved = model::run_step(shifted, options);
    check(reference.size() == moved.size() && !reference.empty(), "step runs of different lengths");
    for (std::size_t k = 0; k < std::min(reference.size(), moved.size()); ++k)
        near(moved[k].error, reference[k].error, 0.5e-12, "phase error " + std::to_string(k) + " of the shifted run");
}

// Tuning-curve interpolation

void test_curve()
{
    const model::Points x = {0.35, 0.8, 0.9, 1.0, 1.45};
    const model::Points y = {1.90e9, 1.93e9, 1.945e9, 1.96e9, 1.99e9};
    const model::Curve curve(x, y, model::Extend::saturate);

    for (int k = 0; k < 5; ++k)
        near(curve.value(x[k]), y[k], 1e-3, "curve at point " + std::to_string(k));

    // Rise everywhere, through the window and beyond it
    double previous = curve.value(-0.5);
    bool monotone = true;
    for (double v = -0.5; v <= 2.3; v += 0.001) {
        const double value = curve.value(v);
        monotone = monotone && value >= previous;
        previous = value;
    }
    check(monotone, "curve falls somewhere between -0.5 and 2.3 V");

    // Slope matches the derivative of the values
    for (double v : {0.2, 0.5, 0.85, 0.9, 1.2, 1.6}) {
        const double numeric = (curve.value(v + 1e-6) - curve.value(v - 1e-6)) / 2e-6;
        near(curve.slope(v), numeric, 1e-3 * std::abs(numeric) + 1.0, "slope at " + number(v) + " V");
    }
    near(curve.slope(0.9), 150e6, 5e6, "slope at vmid");

    // Flatten beyond the window, within one segment's reach of the end slope
    const double end_slope = curve.slope(1.45);
    check(curve.value(5.0) < y[4] + end_slope * 0.45 + 1.0, "curve grows without bound above the window");
    check(curve.value(5.0) >= y[4], "curve falls above the window");

    // Carry a positive end slope on, decaying over one segment width
    const model::Curve straight(x, {1.90e9, 1.935e9, 1.945e9, 1.955e9, 1.99e9}, model::Extend::saturate);
    const double top_slope = straight.slope(1.45);
    check(top_slope > 0.0, "end slope of a straight curve is " + number(top_slope));
    near(straight.value(1.46), 1.99e9 + top_slope * 0.45 * (1.0 - std::exp(-0.01 / 0.45)), 1.0, "just above the window");
    near(straight.value(10.0), 1.99e9 + top_slope * 0.45, 1.0, "far above the window");
    check(curve.value(-5.0) > y[0] - curve.slope(0.35) * 0.45 - 1.0, "curve grows without bound below the window");
    near(curve.value(1.45 + 1e-9), y[4], 1.0, "curve is continuous at the top end");

    // Keep a flat stretch flat, where a cubic spline would overshoot
    const model::Curve step(x, {0.0, 0.0, 1.0, 1.0, 1.0}, model::Extend::hold);
    double low = 1.0;
    double high = 0.0;
    for (double v = 0.35; v <= 1.45; v += 0.0005) {
        low = std::min(low, step.value(v));
        high = std::max(high, step.value(v));
    }
    check(low >= 0.0 && high <= 1.0, "step data overshoots: " + number(low) + " to " + number(high));
    near(step.value(2.0), 1.0, 0.0, "held curve above the window");
}

// Filter closed form against a fine numerical integration

void test_filter()
{
    for (bool hold : {false, true}) {
        model::FilterInputs in;
        in.r = 23500.0;
        in.c1 = 20e-12;
        in.c2 = 0.9e-12;
        in.current = hold ? 0.0 : 100e-6;
        in.hold_conductance = hold ? 1.0 / 400.0 : 0.0;
        in.vset = 0.9;
        const model::FilterState start{0.7, 1.1};
        const model::FilterSegment segment(start, in);

        // Integrate with fourth-order Runge-Kutta
        const auto derivative = [&](const model::FilterState& s) {
            const double through = (s.vtune - s.v1) / in.r;
            const double hold_current = in.hold_conductance * (in.vset - s.vtune);
            return model::FilterState{through / in.c1, (in.current - through + hold_current) / in.c2};
        };
        model::FilterState state = start;
        const double dt = 1e-13;
        double integral = 0.0;
        const std::string name = hold ? "held filter" : "pumped filter";
        for (int k = 1; k <= 50000; ++k) {
            const auto k1 = derivative(state);
            const auto k2 = derivative({state.v1 + 0.5 * dt * k1.v1, state.vtune + 0.5 * dt * k1.vtune});
            const auto k3 = derivative({state.v1 + 0.5 * dt * k2.v1, state.vtune + 0.5 * dt * k2.vtune});
            const auto k4 = derivative({state.v1 + dt * k3.v1, state.vtune + dt * k3.vtune});
            const double before = state.vtune;
            state.v1 += dt / 6.0 * (k1.v1 + 2.0 * k2.v1 + 2.0 * k3.v1 + k4.v1);
            state.vtune += dt / 6.0 * (k1.vtune + 2.0 * k2.vtune + 2.0 * k3.vtune + k4.vtune);
            integral += 0.5 * dt * (before + state.vtune);
            if (k % 10000 == 0) {
                const double t = k * dt;
                const auto exact = segment.state(t);
                near(exact.vtune, state.vtune, 1e-9, name + " vtune at " + number(t * 1e9) + " ns");
                near(exact.v1, state.v1, 1e-9, name + " C1 voltage at " + number(t * 1e9) + " ns");
            }
        }
        const double t = 50000 * dt;
        const double exact_integral = segment.integrate([](double v) { return v; }, 0.0, t);
        near(exact_integral, integral, 1e-6 * std::abs(integral), name + " integral of vtune");
    }

    // Held network with the precharge path, against its DC solution by Cramer's rule and its C1 time constant
    {
        model::FilterInputs in;
        in.r = 23400.0;
        in.c1 = 48e-12;
        in.c2 = 1.2e-12;
        in.current = 2e-6;
        in.hold_conductance = 1.0 / 18200.0;
        in.precharge_conductance = 1.0 / 13000.0;
        in.bridge_conductance = 1.0 / 2600.0;
        in.vset = 0.9;
        const model::FilterSegment segment({0.0, 0.0}, in);
        const double across = 1.0 / in.r + in.bridge_conductance;
        const double y11 = across + in.hold_conductance;
        const double y22 = across + in.precharge_conductance;
        const double drive1 = in.current + in.hold_conductance * in.vset;
        const double drive2 = in.precharge_conductance * in.vset;
        const double determinant = y11 * y22 - across * across;
        const auto settled = segment.state(100e-6);
        near(settled.vtune, (drive1 * y22 + across * drive2) / determinant, 1e-9, "held vtune with a current");
        near(settled.v1, (y11 * drive2 + across * drive1) / determinant, 1e-9, "held C1 with a current");
        const double source = 1.0 / (in.precharge_conductance +
                                     in.hold_conductance * across / (in.hold_conductance + across));
        near(1.0 / segment.slowest_rate(), in.c1 * source, 0.03 * in.c1 * source, "C1 precharge time constant");
        near(1.0 / segment.slowest_rate(), 0.38e-6, 0.02e-6, "C1 precharge time constant near 0.38 us");
    }

    // Conserve charge while pumping
    model::FilterInputs in;
    in.r = 23500.0;
    in.c1 = 20e-12;
    in.c2 = 0.5e-12;
    in.current = -80e-6;
    const model::FilterSegment segment({0.9, 0.9}, in);
    const auto end = segment.state(3e-9);
    near(in.c1 * end.v1 + in.c2 * end.vtune, 20.5e-12 * 0.9 - 80e-6 * 3e-9, 1e-20, "charge after a pump pulse");
}

// Calibration from a drifted C1

// A loop locked on channel 0 is drifted until vtune reaches low, then restarted on channel 1. Returns the
// restart's first count, on bit 3 of the search.
int restart_bit3_count(const model::Params& params, double low, double& c1_at_restart, double& offset)
{
    model::Scenario scenario;
    scenario.writes.push_back({0.2e-6, model::reg_control, model::control_enable});
    model::Loop loop(params, scenario);
    if (!loop.run_until([](model::Loop& l) { return l.locked(); }, 60e-6))
        throw model::Error("no lock on channel 0 before the drift");

    // Find the offset that puts the locked band's vtune at low
    const int band = loop.band();
    const model::Curve curve = model::band_curve(params, band);
    offset = 24 * params.reference_hz - curve.value(low);
    model::Scenario drifted = scenario;
    const double from = loop.time() + 10e-6;
    drifted.band_drift = {{from, 0.0}, {from + 100e-6, offset}};
    const double restart = from + 130e-6;
    drifted.writes.push_back({restart, model::reg_control, model::control_enable | model::control_channel});
    model::Loop run(params, drifted);
    run.run_until(restart - 1e-6);
    c1_at_restart = run.c1();
    run.run_until(restart + 8e-6);
    for (const model::CountWindow& window : run.count_windows()) {
        if (window.start > restart)
            return window.count;
    }
    throw model::Error("no count window after the restart");
}

// The same channel 1 search from enable with C1 and vtune at vmid
int settled_bit3_count(const model::Params& params, double offset)
{
    model::Scenario scenario;
    scenario.writes.push_back({0.2e-6, model::reg_control, model::control_enable | model::control_channel});
    scenario.start_vtune = params.vmid();
    scenario.band_offset_hz = offset;
    model::Loop loop(params, scenario);
    loop.run_until(7e-6);
    if (loop.count_windows().empty())
        throw model::Error("no count window from enable");
    return loop.count_windows().front().count;
}

void test_precharge()
{
    // Take ss_hot-like values: 1.71 V, the vset ladder's levels, R and C1 high, and the held network that the
    // pump part reads at ss_hot, a source of 9.5 kOhm behind two switches of 1.5 kOhm
    model::Params params = case_params();
    params.vdd = 1.71;
    params.vset_v = {0.76, 0.855, 0.95};
    params.filter_r_ohm = 26.5e3;
    params.filter_c1_f = 54e-12;
    const double source = 9500.0, hold = 1500.0, precharge = 1500.0;
    const double total = 1.0 / source + 1.0 / hold + 1.0 / precharge;
    params.hold_r_ohm = source * hold * total;
    params.precharge_r_ohm = source * precharge * total;
    params.bridge_r_ohm = hold * precharge * total;

    double c1 = 0.0, offset = 0.0;
    const int restarted = restart_bit3_count(params, 0.40, c1, offset);
    const int settled = settled_bit3_count(params, offset);
    std::cerr << "precharge: C1 " << c1 << " V at the restart, bit 3 counts " << restarted << " after it and "
              << settled << " from vmid\n";
    near(c1, 0.40, 0.01, "C1 at the restart");
    check(std::abs(restarted - settled) <= 2, "bit 3 reads " + std::to_string(restarted) + " after the restart, " +
                                                   std::to_string(settled) + " from vmid");

    // Without the precharge path C1 settles through R, and the same window reads several counts low
    model::Params unswitched = params;
    unswitched.hold_r_ohm = source + hold;
    unswitched.precharge_r_ohm = 1e12;
    unswitched.bridge_r_ohm = 1e12;
    const int slow = restart_bit3_count(unswitched, 0.40, c1, offset);
    const int slow_settled = settled_bit3_count(unswitched, offset);
    std::cerr << "precharge: without the switch bit 3 counts " << slow << " against " << slow_settled << "\n";
    check(slow_settled - slow >= 5, "without the precharge path bit 3 reads only " +
                                        std::to_string(slow_settled - slow) + " counts low");
}

// Open-loop gain

void test_margin()
{
    // Without C2 or delay the crossover solves a quadratic in w squared
    model::LoopGain gain;
    gain.icp = 100e-6;
    gain.kvco = 140e6;
    gain.modulus = 24;
    gain.r = 23500;
    gain.c1 = 20e-12;
    gain.c2 = 0.0;
    gain.delay = 0.0;
    const double k = gain.icp * gain.kvco / gain.modulus / gain.c1;
    const double b = k * gain.r * gain.c1;
    const double w2 = 0.5 * (b * b + std::sqrt(b * b * b * b + 4.0 * k * k));
    const double w = std::sqrt(w2);
    model::Margin margin = model::loop_margin(gain);
    near(margin.crossover_hz, w / (2 * pi), 1e-6 * w, "crossover without C2");
    near(margin.phase_margin_deg, std::atan(w * gain.r * gain.c1) * 180 / pi, 1e-6, "margin without C2");

    // The delay costs w T / 2 of margin and leaves the crossover alone
    gain.delay = 6.25e-9;
    const model::Margin delayed = model::loop_margin(gain);
    near(delayed.crossover_hz, margin.crossover_hz, 1e-3, "crossover with delay");
    near(delayed.phase_margin_deg, margin.phase_margin_deg - w * 6.25e-9 * 180 / pi, 1e-6, "margin with delay");

    // With C2 the gain is unity at the crossover, and the pole takes its phase
    gain.c2 = 0.9e-12;
    margin = model::loop_margin(gain);
    near(std::abs(model::open_loop(gain, margin.crossover_hz)), 1.0, 1e-9, "gain at the crossover");
    const double wc = 2 * pi * margin.crossover_hz;
    const double series = gain.c1 * gain.c2 / (gain.c1 + gain.c2);
    const double expected = (std::atan(wc * gain.r * gain.c1) - std::atan(wc * gain.r * series) - wc * gain.delay) * 180 / pi;
    near(margin.phase_margin_deg, expected, 1e-6, "margin with C2");
    near(margin.crossover_hz, 2.03e6, 0.05e6, "crossover at 100 uA and 140 MHz/V");
    check(margin.phase_margin_deg > 50 && margin.phase_margin_deg < 70,
          "margin at 100 uA and 140 MHz/V is " + number(margin.phase_margin_deg));

    // Double the gain and the crossover nearly doubles
    model::LoopGain doubled = gain;
    doubled.icp *= 2;
    const double ratio = model::loop_margin(doubled).crossover_hz / margin.crossover_hz;
    check(ratio > 1.6 && ratio < 2.1, "crossover ratio for twice the pump is " + number(ratio));

    gain.icp = 0.0;
    throws([&] { model::loop_margin(gain); }, "positive pump current", "zero pump current");

    // Take the operating point from the curves
    const model::Params params = case_params();
    const model::LoopGain point = model::operating_point(params, 10, 16, 24);
    const model::Curve curve(params.vtune_points, params.band[10], model::Extend::saturate);
    near(curve.value(point.vtune), 1.92e9, 1.0, "band 10 at the lock vtune");
    near(point.icp, 100e-6, 0.1e-6, "Icp at code 16");
    check(point.kvco > 100e6 && point.kvco < 200e6, "Kvco is " + number(point.kvco));
    near(point.delay, 6.25e-9, 1e-15, "delay of half a reference period");
    throws([&] { model::operating_point(params, 0, 16, 24); }, "cannot reach", "band 0 at 1.92 GHz");

    // Count the pump's own output in C2, and take the margin it costs
    model::Params pumped = params;
    pumped.pump_load_f.fill(0.16e-12);
    const model::LoopGain loaded = model::operating_point(pumped, 10, 16, 24);
    near(loaded.c2 - point.c2, 0.16e-12, 1e-18, "pump output in C2");
    check(model::loop_margin(loaded).phase_margin_deg < model::loop_margin(point).phase_margin_deg - 0.5,
          "the pump's 0.16 pF leaves the margin within 0.5 degrees");

    // Span the vtune where the band stays within 14.75 MHz of its vmid frequency
    const model::Span span = model::margin_span(params, 10, 16, 24, 14.75e6, 41);
    near(curve.value(span.vtune_low), curve.value(0.9) - 14.75e6, 1.0, "frequency at the span's low end");
    near(curve.value(span.vtune_high), curve.value(0.9) + 14.75e6, 1.0, "frequency at the span's high end");
    const model::LoopGain centre = model::operating_point(params, 10, 16, 24);
    const model::Margin at_lock = model::loop_margin(centre);
    check(span.worst_margin_deg <= at_lock.phase_margin_deg + 1e-9, "span margin above the lock point's");
    check(span.bandwidth_low_hz <= at_lock.crossover_hz && at_lock.crossover_hz <= span.bandwidth_high_hz,
          "lock point's bandwidth outside the span's");
    check(span.bandwidth_high_hz > span.bandwidth_low_hz * 1.05, "bandwidth barely moves across the span");
}

// Settling over whole reference periods

void test_settle()
{
    // Divided edges of an exponential approach with a ripple at the reference period
    const double reference = 80e6;
    const double period = 1.0 / reference;
    const int modulus = 25;
    const double target = modulus * reference;
    const double amplitude = 1e-3;
    const double tau = 1e-6;
    const double ripple = 100e-6;
    const auto phase = [&](double t) {
        return target * (t - amplitude * tau * std::expm1(-t / tau)) -
               target * ripple * period / (2 * pi) * (std::cos(2 * pi * t / period) - 1.0);
    };
    std::vector<double> edges;
    double t = 0.0;
    for (int k = 1; k <= 2400; ++k) {
        double low = t;
        double high = t + 2 * period;
        for (int iteration = 0; iteration < 200; ++iteration) {
            const double middle = 0.5 * (low + high);
            (phase(middle) < k * modulus ? low : high) = middle;
        }
        t = 0.5 * (low + high);
        edges.push_back(t);
    }
    const auto points = model::divided_frequency(edges, modulus);
    const double expected = tau * std::log(amplitude / 1e-6);
    const double settled = model::settle_time(points, target, 1.0, 5e-6);
    near(settled, expected, 2 * period, "settling time of the exponential");

    // A tenth of the ripple read edge to edge would never settle
    std::vector<model::FrequencyPoint> instantaneous;
    for (double time = 0.0; time < 30e-6; time += period / 4)
        instantaneous.push_back({time, target * (1.0 + ripple * std::sin(2 * pi * time / period + 0.3))});
    throws([&] { model::settle_time(instantaneous, target, 1.0, 5e-6); }, "never settles", "ripple read per edge");
    throws([&] { model::settle_time(points, target, 1.0, 40e-6); }, "too soon", "short tail");
    throws([&] { model::settle_time({}, target, 1.0, 0.0); }, "at least two", "empty record");
    throws([&] { model::divided_frequency({1e-9, 1e-9}, modulus); }, "must rise", "repeated edge");
}

// Phase error pairing

void test_pairing()
{
    const double period = 12.5e-9;
    std::vector<double> reference;
    std::vector<double> divided;
    for (int k = 0; k < 10; ++k) {
        reference.push_back(1e-9 + k * period);
        divided.push_back(1e-9 + k * period - (k < 5 ? 37e-12 : -20e-12));
    }
    const auto pairs = model::pair_edges(reference, divided, period);
    check(pairs.size() == 10, "pairs " + std::to_string(pairs.size()));
    near(pairs[2].error, 37e-12, 1e-18, "divided edge 37 ps early");
    near(pairs[7].error, -20e-12, 1e-18, "divided edge 20 ps late");

    auto missing = divided;
    missing.erase(missing.begin() + 4);
    throws([&] { model::pair_edges(reference, missing, period); }, "missing divided edge", "missing edge");
    auto extra = divided;
    extra.insert(extra.begin() + 6, divided[5] + 1e-9);
    throws([&] { model::pair_edges(reference, extra, period); }, "extra divided edge", "extra edge");
    throws([&] { model::pair_edges({}, divided, period); }, "no reference edges", "no reference");
}

// Self-test reading

void test_reading()
{
    near(model::reading_error_pct(8000, 320, 80e6, 2.0e9), 0.0, 1e-12, "exact reading");
    near(model::reading_error_pct(8001, 320, 80e6, 2.0e9), 0.0125, 1e-9, "one count high");
    near(model::reading_error_pct(7680, 320, 80e6, 1.93e9), 0.518135, 1e-5, "1.92 against 1.93 GHz");
    throws([] { model::reading_error_pct(8000, 0, 80e6, 2e9); }, "needs a window", "no window");

    // Pick the bandwidth further from 2 MHz in either order
    near(model::furthest_from(2.3, 1.8, 2.0), 2.3, 0.0, "2.3 against 1.8 MHz");
    near(model::furthest_from(1.8, 2.3, 2.0), 2.3, 0.0, "1.8 against 2.3 MHz");
    near(model::furthest_from(1.6, 2.1, 2.0), 1.6, 0.0, "1.6 against 2.1 MHz");
    near(model::furthest_from(2.1, 1.6, 2.0), 1.6, 0.0, "2.1 against 1.6 MHz");
}

// Linear loop response against its own numerical integration

void test_linear()
{
    model::LoopGain gain;
    gain.icp = 100e-6;
    gain.kvco = 140e6;
    gain.modulus = 25;
    gain.r = 23500;
    gain.c1 = 20e-12;
    gain.c2 = 0.9e-12;
    std::vector<double> times;
    for (int k = 0; k <= 40; ++k)
        times.push_back(k * 12.5e-9);
    const auto response = model::linear_step_response(gain, 80e6, 1000.0, 50e-9, times);

    double p = 0.0;
    double u2 = 0.0;
    double u1 = 0.0;
    const double dt = 1e-12;
    std::size_t next = 0;
    for (int k = 0; k <= 500000; ++k) {
        const double t = k * dt;
        while (next < times.size() && times[next] <= t + 0.5 * dt) {
            near(response[next], p, 0.02e-12, "linear response at " + number(t * 1e9) + " ns");
            ++next;
        }
        const double step = t >= 50e-9 ? 1000e-6 : 0.0;
        const double dp = gain.kvco * u2 / (gain.modulus * 80e6) - step;
        const double du2 = (-gain.icp * p * 80e6 - (u2 - u1) / gain.r) / gain.c2;
        const double du1 = (u2 - u1) / gain.r / gain.c1;
        p += dp * dt;
        u2 += du2 * dt;
        u1 += du1 * dt;
    }
    double peak = 0.0;
    for (double value : response)
        peak = std::min(peak, value);
    check(peak < -40e-12 && peak > -120e-12, "linear peak for +1000 ppm is " + number(peak * 1e12) + " ps");
}

// Frequency-step response of the model against the linear loop

void test_step_response()
{
    const model::Params params = case_params();
    model::StepOptions options;
    options.modulus = 25;
    options.band = 6;
    options.trim = 16;
    options.vtune = model::lock_vtune(params, options.band, options.modulus);
    options.step_ppm = 1000.0;
    options.step_at_s = 50e-9;
    options.stop_s = 500e-9;
    const auto edges = model::run_step(params, options);

    model::LoopGain gain = model::operating_point(params, options.band, options.trim, options.modulus);
    std::vector<double> times;
    for (const auto& edge : edges)
        times.push_back(edge.reference);
    const auto linear = model::linear_step_response(gain, params.reference_hz, options.step_ppm, options.step_at_s, times);

    double linear_peak = 0.0;
    double model_peak = 0.0;
    double difference = 0.0;
    double worst_time = 0.0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        linear_peak = std::max(linear_peak, std::abs(linear[k]));
        model_peak = std::max(model_peak, std::abs(edges[k].error));
        if (std::abs(edges[k].error - linear[k]) > difference) {
            difference = std::abs(edges[k].error - linear[k]);
            worst_time = edges[k].reference;
        }
    }
    std::cerr << "step response: " << edges.size() << " edges, model peak " << model_peak * 1e12
              << " ps, linear peak " << linear_peak * 1e12 << " ps, largest difference " << difference * 1e12
              << " ps at " << worst_time * 1e9 << " ns\n";
    check(edges.size() == 40, "the 500 ns run paired " + std::to_string(edges.size()) + " reference edges, not 40");
    check(difference <= 0.15 * linear_peak,
          "the model's response to a +1000 ppm reference step differs from the linear loop by " +
              number(difference * 1e12) + " ps at " + number(worst_time * 1e9) + " ns, more than 15% of its " +
              number(linear_peak * 1e12) + " ps peak (model peak " + number(model_peak * 1e12) + " ps)");
}

// Phase-step response of the model against the linear loop

void test_phase_response()
{
    const model::Params params = case_params();
    model::StepOptions options;
    options.modulus = 24;
    options.band = 10;
    options.trim = 16;
    options.vtune = model::lock_vtune(params, options.band, options.modulus);
    options.start_phase_s = -200e-12;
    options.stop_s = 500e-9;
    const auto edges = model::run_step(params, options);

    const model::LoopGain gain = model::operating_point(params, options.band, options.trim, options.modulus);
    std::vector<double> times;
    for (const auto& edge : edges)
        times.push_back(edge.reference);
    const auto linear = model::linear_step_response(gain, params.reference_hz, 0.0, 0.0, times, -200e-12, times[0]);
    double difference = 0.0;
    double worst_time = 0.0;
    for (std::size_t k = 0; k < edges.size(); ++k) {
        if (std::abs(edges[k].error - linear[k]) > difference) {
            difference = std::abs(edges[k].error - linear[k]);
            worst_time = edges[k].reference;
        }
    }
    std::cerr << "phase response: largest difference " << difference * 1e12 << " ps at " << worst_time * 1e9
              << " ns, against a 200 ps start\n";
    check(difference <= 0.15 * 200e-12, "the model's response to a 200 ps phase step differs from the linear loop by " +
                                            number(difference * 1e12) + " ps at " + number(worst_time * 1e9) + " ns");
}

// Start state of a bypassed run

void test_start()
{
    const model::Params params = case_params();
    model::StepOptions options;
    options.modulus = 24;
    options.band = 10;
    options.trim = 16;
    options.vtune = 0.95;
    options.start_phase_s = -200e-12;
    options.stop_s = 100e-9;
    auto edges = model::run_step(params, options);
    near(edges.front().error, -200e-12, 0.01e-12, "first phase error with the reference 200 ps ahead");

    // Give no divided edge before the first one, however late the first reference edge
    options.first_edge_s = 40e-9;
    options.stop_s = 100e-9;
    {
        model::Scenario scenario;
        scenario.bypass.enabled = true;
        scenario.bypass.band = 10;
        scenario.bypass.trim = 16;
        scenario.bypass.start_phase_s = -200e-12;
        scenario.first_reference_edge_s = 40e-9;
        scenario.start_vtune = 0.9;
        model::Loop loop(params, scenario);
        loop.run_until(45e-9);
        check(loop.divider_edges().size() == 1, std::to_string(loop.divider_edges().size()) +
                                                    " divided edges by 45 ns with the first reference edge at 40 ns");
        if (!loop.divider_edges().empty())
            near(loop.divider_edges()[0], 40.2e-9, 1e-15, "first divided edge");
    }
    edges = model::run_step(params, options);
    near(edges.front().error, -200e-12, 0.01e-12, "first phase error with the first reference edge at 40 ns");
    options.first_edge_s = 6.25e-9;

    // A frequency error drifts the phase by its share of a period each cycle
    options.start_phase_s = 0.0;
    options.start_ppm = 500.0;
    options.stop_s = 20e-9;
    edges = model::run_step(params, options);
    check(edges.size() == 2, "edges in 20 ns: " + std::to_string(edges.size()));
    near(edges[1].error - edges[0].error, 500e-6 * 12.5e-9, 0.3e-12, "drift over the first cycle at +500 ppm");
}

// Reference phase step, as the stepped run less the held one

void test_phase_step()
{
    const model::Params params = case_params();
    model::StepOptions options;
    options.modulus = 24;
    options.band = 10;
    options.trim = 16;
    options.vtune = model::lock_vtune(params, options.band, options.modulus) + 0.005;
    options.start_phase_s = -20e-12;
    options.stop_s = 500e-9;
    const auto held = model::run_step(params, options);
    options.step_phase_s = 200e-12;
    const auto stepped = model::run_step(params, options);
    check(held.size() == 40 && stepped.size() == 40,
          "edges held / stepped: " + std::to_string(held.size()) + " / " + std::to_string(stepped.size()));

    // Compare the response with the linear loop from the first edge after the step
    const model::LoopGain gain = model::operating_point(params, options.band, options.trim, options.modulus);
    std::vector<double> times;
    std::vector<double> response;
    for (std::size_t k = 0; k < held.size() && k < stepped.size(); ++k) {
        if (held[k].reference <= options.step_at_s) {
            near(stepped[k].error, held[k].error, 1e-18, "phase before the step");
            continue;
        }
        near(held[k].reference - stepped[k].reference, 200e-12, 1e-15, "reference edge moved by the step");
        times.push_back(stepped[k].reference);
        response.push_back(stepped[k].error - held[k].error);
    }
    check(times.size() == 36, "edges after the step: " + std::to_string(times.size()));
    near(response.front(), -200e-12, 0.01e-12, "response at the first edge after the step");
    const auto linear =
        model::linear_step_response(gain, params.reference_hz, 0.0, times[0], times, -200e-12, times[0]);
    double difference = 0.0;
    for (std::size_t k = 0; k < times.size(); ++k)
        difference = std::max(difference, std::abs(response[k] - linear[k]));
    std::cerr << "phase step: largest difference from the linear loop " << difference * 1e12 << " ps\n";
    check(difference <= 0.1 * 200e-12, "the response to a 200 ps reference phase step differs from the linear loop by " +
                                           number(difference * 1e12) + " ps");
}

// Static phase applied as the pump's offset current

void test_static_phase()
{
    const std::string text = case_text();
    const auto settled = [](const model::Params& params) {
        model::StepOptions options;
        options.modulus = 24;
        options.band = 10;
        options.trim = 16;
        options.vtune = model::lock_vtune(params, options.band, options.modulus);
        options.start_phase_s = 0.0;
        options.stop_s = 4000e-9;
        return model::run_step(params, options).back().error;
    };

    // The model takes the phase the other way round, so a divided edge 19 ps early settles at +19 ps
    for (double phase : {-19e-12, 12e-12}) {
        const model::Params params = model::parse_params(text + "static_phase_s " + number(phase) + "\n", "case");
        near(*params.static_phase_s, phase, 1e-18, "static_phase_s read");
        near(settled(params), -phase, 1.0e-12, "settled phase with static_phase_s " + number(phase * 1e12) + " ps");
    }

    // Without the record the loop settles where the overlap's own charge leaves it
    const model::Params plain = case_params();
    check(!plain.static_phase_s, "the case file holds no static_phase_s");
    const double own = plain.pfd_overlap_s * (plain.pump_dn_a[16][2] - plain.pump_up_a[16][2]) / plain.pump_up_a[16][2];
    near(settled(plain), -own, 1.0e-12, "settled phase without static_phase_s");

    // Refuse a garbled or incredible static phase
    const auto parse = [](const std::string& body) { return [body] { model::parse_params(body, "case"); }; };
    throws(parse(text + "static_phase_s -19ps\n"), "is not a number", "garbled static_phase_s");
    throws(parse(text + "static_phase_s 2e-9\n"), "within 1 ns", "static_phase_s of 2 ns");
    throws(parse(text + "static_phase_s -1e-11\nstatic_phase_s -1e-11\n"), "is repeated", "repeated static_phase_s");
}

// Scenario faults on the oscillator, divider and reference, with the loop held open

double open_interval(const model::Params& params, model::Scenario scenario)
{
    scenario.bypass.enabled = true;
    scenario.bypass.hold = true;
    scenario.bypass.trim = 16;
    if (scenario.bypass.band == 0)
        scenario.bypass.band = 8;
    scenario.start_vtune = params.vmid();
    model::Loop loop(params, scenario);
    loop.run_until(300e-9);
    const auto& edges = loop.divider_edges();
    if (edges.size() < 3)
        return 0.0;
    return edges.back() - edges[edges.size() - 2];
}

void test_scenario()
{
    const model::Params params = case_params();
    const auto band_hz = [&](int band) { return params.band[band][2]; };

    model::Scenario plain;
    near(open_interval(params, plain), 24 / band_hz(8), 1e-16, "band 8 held at vmid");

    model::Scenario slid;
    slid.band_offset_hz = 5e6;
    near(open_interval(params, slid), 24 / (band_hz(8) + 5e6), 1e-16, "band 8 slid 5 MHz up");

    model::Scenario held;
    held.held_offset_hz = 1e6;
    held.bypass.band = 3;
    near(open_interval(params, held), 24 / (1.92e9 + 1e6), 1e-16, "oscillator held 1 MHz above the channel");

    // Hold the oscillator off only from a given time
    model::Scenario late = held;
    late.held_from_s = 150e-9;
    late.bypass.enabled = true;
    late.bypass.hold = true;
    late.start_vtune = params.vmid();
    {
        model::Loop loop(params, late);
        loop.run_until(300e-9);
        const auto& edges = loop.divider_edges();
        check(edges.size() >= 8, "fewer than eight divided edges in 300 ns");
        if (edges.size() >= 8) {
            near(edges[2] - edges[1], 24 / band_hz(3), 1e-16, "band 3 before the oscillator is held");
            near(edges.back() - edges[edges.size() - 2], 24 / (1.92e9 + 1e6), 1e-16,
                 "oscillator held 1 MHz above the channel from 150 ns");
        }
    }

    model::Scenario open_bit;
    open_bit.bank_bits[3] = model::BitFault::open;
    near(open_interval(params, open_bit), 24 / band_hz(0), 1e-16, "band 8 with bit 3 stuck open");

    model::Scenario closed_bit;
    closed_bit.bank_bits[0] = model::BitFault::closed;
    near(open_interval(params, closed_bit), 24 / band_hz(9), 1e-16, "band 8 with bit 0 stuck closed");

    model::Scenario dead;
    dead.dead_bands = 1 << 8;
    near(open_interval(params, dead), 0.0, 0.0, "dead band 8");

    model::Scenario swallow;
    swallow.forced_modulus = 25;
    near(open_interval(params, swallow), 25 / band_hz(8), 1e-16, "divider stuck at 25 on N = 24");

    // Stop the reference, then resume on its own grid
    model::Scenario stop;
    stop.bypass.enabled = true;
    stop.bypass.hold = true;
    stop.bypass.band = 8;
    stop.start_vtune = params.vmid();
    stop.first_reference_edge_s = 6.25e-9;
    stop.stop_at_s = 100e-9;
    stop.stop_length_s = 200e-9;
    {
        model::Loop loop(params, stop);
        loop.run_until(400e-9);
        int inside = 0;
        for (double edge : loop.reference_edges()) {
            inside += edge >= 100e-9 && edge < 300e-9;
        }
        check(inside == 0, std::to_string(inside) + " reference edges during the stop");
        const double after = loop.reference_edges()[8];
        near(after, 6.25e-9 + 24 * 12.5e-9, 1e-15, "first reference edge after the stop");
    }

    // Step the reference frequency with its phase kept
    model::Scenario step = stop;
    step.stop_at_s = -1.0;
    step.step_at_s = 50e-9;
    step.step_ppm = 1000.0;
    {
        model::Loop loop(params, step);
        loop.run_until(200e-9);
        const auto& edges = loop.reference_edges();
        near(edges[10] - edges[9], 12.5e-9 / 1.001, 1e-18, "reference period after the step");
        near(edges[2] - edges[1], 12.5e-9, 1e-18, "reference period before the step");
        near(edges[4], 50e-9 + (6.25e-9 + 4 * 12.5e-9 - 50e-9) / 1.001, 1e-18, "first edge after the step");
    }
}

// Scenario actions that reach into the Verilated logic

void test_range_limit()
{
    // Read the limit and the window that it opens around the target
    const auto logic = model::make_logic();
    model::LogicInputs inputs;
    logic->evaluate(inputs);
    int width = 0;
    const std::uint64_t limit = logic->peek("u_sequencer.RANGE_LIMIT", width);
    const std::uint64_t target = logic->peek("u_sequencer.target", width);
    const std::uint64_t high = logic->peek("u_sequencer.range_high", width);
    const std::uint64_t low = logic->peek("u_sequencer.range_low", width);
    check(limit > 0, "RANGE_LIMIT reads " + std::to_string(limit));
    check(high - target == limit && target - low == limit,
          "range " + std::to_string(low) + " to " + std::to_string(high) + " around " + std::to_string(target) +
              " is not RANGE_LIMIT " + std::to_string(limit) + " either side");
    throws([&] { logic->peek("u_sequencer.NO_SUCH_LIMIT", width); }, "not visible", "an unknown parameter");
}

void test_logic()
{
    const model::Params params = case_params();

    // Add a count error to the first window alone
    std::vector<int> counts;
    for (int error : {0, 40}) {
        model::Scenario scenario;
        scenario.writes.push_back({99e-9, model::reg_control, model::control_enable});
        if (error)
            scenario.fcounter_errors.push_back(error);
        model::Loop loop(params, scenario);
        loop.run_until(12e-6);
        check(loop.count_windows().size() >= 2, "fewer than two count windows in 12 us");
        if (loop.count_windows().size() >= 2) {
            counts.push_back(loop.count_windows()[0].count);
            counts.push_back(loop.count_windows()[1].count);
        }
    }
    if (counts.size() == 4) {
        check(counts[2] - counts[0] == 40, "first window moved by " + std::to_string(counts[2] - counts[0]));
        check(counts[3] == counts[1], "second window moved by " + std::to_string(counts[3] - counts[1]));
    }

    // Resolve Gray bits at the crossing at random, in lock
    model::Scenario scenario;
    scenario.writes.push_back({99e-9, model::reg_control, model::control_enable});
    scenario.crossing.enabled = true;
    scenario.crossing.window_s = 30e-12;
    scenario.crossing.seed = 7;
    scenario.crossing.counter_path = "u_divided.u_gray.gray";
    scenario.crossing.first_stage_path = "u_divided.u_sync.first";
    model::Loop loop(params, scenario);
    const bool locked = loop.run_until([](model::Loop& running) { return running.locked(); }, 80e-6);
    check(locked, "no lock within 80 us with the crossing resolved at random");
    loop.run_until(loop.time() + 40e-6);
    check(loop.crossings_resolved() > 100, "only " + std::to_string(loop.crossings_resolved()) + " crossings resolved");
    const int status = loop.status();
    check((status & model::status_locked) && !(status & model::status_lost),
          "status after 40 us of random crossings is " + std::to_string(status));

    // Count a divided edge that lands exactly on a reference edge as a crossing
    model::Scenario exact = scenario;
    exact.crossing.window_s = 1e-15;
    {
        model::Loop matched(params, exact);
        matched.run_until([](model::Loop& running) { return running.locked(); }, 80e-6);
        const double from = matched.time();
        const int before = matched.crossings_resolved();
        matched.run_until(from + 10e-6);
        int coincident = 0;
        const auto& references = matched.reference_edges();
        const auto& divided = matched.divider_edges();
        for (double edge : references) {
            if (edge > from && std::binary_search(divided.begin(), divided.end(), edge))
                ++coincident;
        }
        const int resolved = matched.crossings_resolved() - before;
        check(coincident > 100, "only " + std::to_string(coincident) + " coincident edges in 10 us of lock");
        check(resolved >= coincident, std::to_string(resolved) + " crossings resolved for " +
                                          std::to_string(coincident) + " coincident edges");
    }

    model::Scenario wrong = scenario;
    wrong.crossing.first_stage_path = "u_divided.nokit";
    throws([&] {
        model::Loop broken(params, wrong);
        broken.run_until(80e-6);
    }, "not visible through VPI", "unknown first stage");
}

// Phase noise and jitter

std::string noise_text()
{
    return read_text(cases + "/model_noise.txt");
}

void test_noise()
{
    const model::Params params = case_params();
    const model::Noise noise = model::parse_noise(noise_text(), "case");
    near(noise.osc_white_rad2hz, 2e-2, 0.0, "osc_white_rad2hz");
    check(noise.channels.size() == 2, "two channels");
    near(noise.at(noise.pump_on_a2hz.at(16), 3.3e5), 4e-22, 1e-30, "flat pump table between points");

    // A white floor of 1e-12 rad^2/Hz from 10 kHz to 40 MHz at 2 GHz is 0.5033 ps
    const double floor_variance = model::integrate_log([](double) { return 1e-12; }, 1e4, 4e7, 50);
    near(floor_variance, 1e-12 * (4e7 - 1e4), 1e-3 * 4e-5, "white floor integral");
    near(model::rms_jitter_s(floor_variance, 2e9) * 1e12, 0.50330, 0.0005, "white floor jitter");
    near(model::integrate_log([](double f) { return 1e-2 / (f * f); }, 1e4, 4e7, 50), 1e-2 * (1e-4 - 1 / 4e7),
         1e-3 * 1e-6, "1/f^2 integral");

    // Single sideband is half the one-sided phase density
    near(model::ssb_dbc(2e-12), -120.0, 1e-9, "ssb of 2e-12 rad^2/Hz");
    near(model::figure_of_merit_dbc(-120.0, 2e9, 1e6, 7.2e-3), -120.0 - 66.0206 + 8.5733, 1e-3, "figure of merit");

    // One 1 ps edge a reference period at 80 MHz
    near(model::edge_phase(1e-12, 80e6), 2.0 * std::pow(2 * pi * 80e6 * 1e-12, 2) / 80e6, 1e-25, "edge phase");
    near(model::edge_phase(1e-12, 80e6), 6.3165e-15, 1e-18, "edge phase value");

    // In band the pump's on-share, referred through Icp / 2 pi, reaches the output times N^2
    model::LoopGain gain;
    gain.icp = 100e-6;
    gain.kvco = 140e6;
    gain.modulus = 25;
    gain.r = 23500;
    gain.c1 = 20e-12;
    gain.c2 = 1e-12;
    gain.delay = 6.25e-9;
    const double duty = 3.2e-10 * 80e6;
    const double in_band = duty * 4e-22 * std::pow(2 * pi / 100e-6, 2) * 625;
    const auto low = model::output_phase_noise(noise, params, gain, 16, 1e3);
    near(low.pump / in_band, 1.0, 0.01, "pump in band against N^2 S_i d (2 pi / Icp)^2");
    check(low.oscillator < 1e-6 * 2e-2 / 1e6, "the loop suppresses the oscillator in band");

    // Far above the bandwidth the oscillator passes and the pump is filtered
    const auto high = model::output_phase_noise(noise, params, gain, 16, 1e8);
    near(high.oscillator / (2e-2 / 1e16), 1.0, 0.01, "oscillator far out of band");
    check(high.pump < 1e-3 * low.pump, "the loop filters the pump far out of band");

    // The varactor bias tunes as vtune does
    near(model::varactor_phase(noise, 140e6, 1e6), 140e6 * 140e6 * 1e-30 / 1e12, 1e-40, "varactor phase");

    // A missing or garbled noise file fails
    const std::string text = noise_text();
    const auto parse = [](const std::string& body) { return [body] { model::parse_noise(body, "case"); }; };
    throws([] { model::read_noise(cases + "/absent_noise.txt"); }, "cannot read file", "absent noise file");
    throws(parse(replace_line(text, "osc_white_rad2hz", "")), "missing record osc_white_rad2hz", "missing white");
    throws(parse(replace_line(text, "noise_hz", "")), "missing record noise_hz", "missing grid");
    throws(parse(replace_line(text, "pump_on_a2hz 16", "pump_on_a2hz 17 4e-22 4e-22 4e-22 4e-22 4e-22 4e-22")),
           "pump_on_a2hz or pump_off_a2hz 16", "pump table at another code");
    throws(parse(replace_line(text, "filter_a2hz", "filter_a2hz 1e-30 1e-30")), "takes 6 values", "short table");
    throws(parse(replace_line(text, "channel 24", "")), "both moduli", "missing channel");
    throws(parse(text + "pfd_edge_s 1e-16\n"), "pfd_edge_s is repeated", "repeated record");
    throws(parse(text + "nokit_noise 1\n"), "unknown record 'nokit_noise'", "unknown record");
    throws(parse(replace_line(text, "pfd_edge_s", "pfd_edge_s 1e-16s")), "is not a number", "garbled number");
    throws(parse(replace_line(text, "pfd_edge_s", "pfd_edge_s -1e-16")), "must be positive", "negative edge");
    throws([&] { noise.at(noise.filter_a2hz, 2e8); }, "the noise tables cover", "beyond the grid");
}

// vtune monitor

void test_monitor()
{
    using model::MonitorFlags;
    using model::monitor_flags;
    const MonitorFlags clear;
    const MonitorFlags both{true, true};

    // Trip and release of each comparator at 1.8 V
    check(monitor_flags(1.38, 1.8, clear).high, "1.38 V does not trip the high flag at 1.8 V");
    check(!monitor_flags(1.36, 1.8, clear).high, "1.36 V trips the high flag at 1.8 V");
    check(monitor_flags(1.36, 1.8, both).high, "1.36 V releases the high flag inside the hysteresis");
    check(monitor_flags(1.327, 1.8, both).high, "1.327 V releases the high flag inside the hysteresis");
    check(!monitor_flags(1.325, 1.8, both).high, "1.325 V keeps the high flag");
    check(monitor_flags(0.42, 1.8, clear).low, "0.42 V does not trip the low flag");
    check(!monitor_flags(0.44, 1.8, clear).low, "0.44 V trips the low flag");
    check(monitor_flags(0.473, 1.8, both).low, "0.473 V releases the low flag inside the hysteresis");
    check(!monitor_flags(0.475, 1.8, both).low, "0.475 V keeps the low flag");

    // Each flag on its own side alone
    const MonitorFlags high = monitor_flags(1.5, 1.8, clear);
    check(high.high && !high.low, "1.5 V raises the low flag or misses the high one");
    const MonitorFlags low = monitor_flags(0.3, 1.8, clear);
    check(low.low && !low.high, "0.3 V raises the high flag or misses the low one");
    const MonitorFlags middle = monitor_flags(0.9, 1.8, both);
    check(!middle.high && !middle.low, "vmid keeps a flag");

    // High threshold follows the supply
    check(monitor_flags(1.29, 1.71, clear).high, "1.29 V does not trip the high flag at 1.71 V");
    check(!monitor_flags(1.29, 1.89, clear).high, "1.29 V trips the high flag at 1.89 V");
    check(monitor_flags(0.42, 1.89, clear).low, "the low threshold moved with the supply");

    throws([&] { monitor_flags(std::nan(""), 1.8, clear); }, "vtune", "a vtune that is not a number");
    throws([&] { monitor_flags(0.9, 0.9, clear); }, "thresholds cross", "a supply below both thresholds");
    throws([&] { monitor_flags(0.9, std::nan(""), clear); }, "thresholds cross", "a supply that is not a number");

    // Take given trips, with unequal hysteresis on the two sides
    const model::MonitorTrips given{1.30, 0.060, 0.40, 0.020};
    check(monitor_flags(1.31, given, clear).high, "1.31 V does not trip a high flag given at 1.30 V");
    check(!monitor_flags(1.29, given, clear).high, "1.29 V trips a high flag given at 1.30 V");
    check(monitor_flags(1.245, given, both).high, "1.245 V releases the high flag inside 60 mV");
    check(!monitor_flags(1.235, given, both).high, "1.235 V keeps the high flag past 60 mV");
    check(monitor_flags(0.39, given, clear).low, "0.39 V does not trip a low flag given at 0.40 V");
    check(!monitor_flags(0.42, given, clear).low, "0.42 V trips a low flag given at 0.40 V, as the typical one would");
    check(monitor_flags(0.415, given, both).low, "0.415 V releases the low flag inside 20 mV");
    check(!monitor_flags(0.425, given, both).low, "0.425 V keeps the low flag past 20 mV");
    throws([&] { monitor_flags(std::nan(""), given, clear); }, "vtune", "a vtune that is not a number, given trips");

    // Read the trips from a characterisation file, or take the typical ones without them
    const std::string trips_text = case_text() + "vtune_monitor_v 1.30 0.060 0.40 0.020\n";
    const model::Params tripped = model::parse_params(trips_text, "trips");
    check(tripped.monitor.has_value(), "the trips record was not read");
    near(tripped.monitor_trips().high_trip_v, 1.30, 0.0, "given high trip");
    near(tripped.monitor_trips().high_hysteresis_v, 0.060, 0.0, "given high hysteresis");
    near(tripped.monitor_trips().low_trip_v, 0.40, 0.0, "given low trip");
    near(tripped.monitor_trips().low_hysteresis_v, 0.020, 0.0, "given low hysteresis");
    const model::Params untripped = model::parse_params(case_text(), "no trips");
    near(untripped.monitor_trips().high_trip_v, untripped.vdd - model::monitor_margin_v, 1e-12, "typical high trip");
    near(untripped.monitor_trips().low_trip_v, model::monitor_margin_v, 1e-12, "typical low trip");
    const auto with_trips = [](const std::string& record) {
        const std::string body = case_text() + record + "\n";
        return [body] { model::parse_params(body, "trips"); };
    };
    throws(with_trips("vtune_monitor_v 1.30 0.060 0.40"), "takes 4 fields", "three trip figures");
    throws(with_trips("vtune_monitor_v 1.30 0.060 0.4x 0.020"), "is not a number", "a garbled trip");
    throws(with_trips("vtune_monitor_v 1.30 0.060 0.40 -0.020"), "positive hysteresis", "negative hysteresis");
    throws(with_trips("vtune_monitor_v 0.45 0.060 0.40 0.020"), "release above", "crossed releases");
    throws(with_trips("vtune_monitor_v 1.85 0.060 0.40 0.020"), "at or above vdd", "a high trip above vdd");
    throws(with_trips("vtune_monitor_v 1.30 0.060 0.40 0.020\nvtune_monitor_v 1.30 0.060 0.40 0.020"), "repeated",
           "two trips records");

    // Band drift, held before its first point and after its last
    const model::Params params = case_params();
    const double band_hz = params.band[8][2];
    model::Scenario settled;
    settled.band_drift = {{0.0, 2e6}, {100e-9, 2e6}, {200e-9, 8e6}};
    near(open_interval(params, settled), 24 / (band_hz + 8e6), 1e-16, "band 8 after a drift to 8 MHz");
    model::Scenario later;
    later.band_drift = {{400e-9, 0.0}, {500e-9, 10e6}};
    near(open_interval(params, later), 24 / band_hz, 1e-16, "band 8 before its drift starts");
    model::Scenario ramp;
    ramp.band_drift = {{0.0, 0.0}, {600e-9, 6e6}};
    {
        model::Scenario held = ramp;
        held.bypass.enabled = true;
        held.bypass.hold = true;
        held.bypass.band = 8;
        held.start_vtune = params.vmid();
        model::Loop loop(params, held);
        loop.run_until(300e-9);
        const auto& edges = loop.divider_edges();
        check(edges.size() >= 3, "fewer than three divided edges on the ramp");
        if (edges.size() >= 3) {
            const double middle = 0.5 * (edges.back() + edges[edges.size() - 2]);
            near(edges.back() - edges[edges.size() - 2], 24 / (band_hz + 6e6 * middle / 600e-9), 2e-13,
                 "band 8 halfway up a 6 MHz ramp");
        }
    }
    model::Scenario unordered;
    unordered.band_drift = {{200e-9, 0.0}, {100e-9, 1e6}};
    throws([&] { open_interval(params, unordered); }, "rising time order", "drift points out of order");

    // Flags raised in the logic as a drift takes the locked loop up and back
    model::Scenario scenario;
    scenario.writes.push_back({99e-9, model::reg_control, model::control_enable});
    model::Loop probe(params, scenario);
    probe.run_until(40e-6);
    const int band = probe.band();
    const double rail_hz = model::band_curve(params, band).value(params.vdd - model::monitor_margin_v + 0.02);
    scenario.band_drift = {{60e-6, 0.0}, {160e-6, 1.92e9 - rail_hz}, {180e-6, 1.92e9 - rail_hz}, {280e-6, 0.0}};
    model::Loop loop(params, scenario);
    loop.run_until(170e-6);
    check(loop.vt_hi() && !loop.vt_lo(), "flags at " + number(loop.vtune()) + " V on the plateau are " +
                                             std::to_string(loop.vt_hi()) + " and " + std::to_string(loop.vt_lo()));
    const int raised = loop.read_register(model::reg_monitor);
    check(raised == (model::monitor_rail | model::monitor_sticky | model::monitor_high),
          "monitor reads " + std::to_string(raised) + " on the plateau");
    loop.run_until(300e-6);
    check(!loop.vt_hi() && !loop.vt_lo(), "a flag still raised at " + number(loop.vtune()) + " V after the return");
    const int returned = loop.read_register(model::reg_monitor);
    check(returned == model::monitor_sticky, "monitor reads " + std::to_string(returned) + " after the return");
    check(loop.locked(), "lock lost on the drift");

    // Keep vt_hi low on the same plateau when the given trip lies above it, and raise it when it lies below
    model::Params above = params;
    above.monitor = model::MonitorTrips{params.vdd - model::monitor_margin_v + 0.05, 0.04, 0.40, 0.04};
    model::Loop quiet(above, scenario);
    quiet.run_until(170e-6);
    check(!quiet.vt_hi() && !quiet.vt_lo(), "a flag raised at " + number(quiet.vtune()) + " V under a trip 30 mV above");
    model::Params below = params;
    below.monitor = model::MonitorTrips{params.vdd - model::monitor_margin_v - 0.01, 0.04, 0.40, 0.04};
    model::Loop loud(below, scenario);
    loud.run_until(170e-6);
    check(loud.vt_hi(), "vt_hi low at " + number(loud.vtune()) + " V over a trip 30 mV below");
}

// Drift between two characterisations

std::string far_path()
{
    return cases + "/model_drift_far.txt";
}

void test_drift()
{
    const model::Params home = case_params();
    const model::Params far = model::read_params(far_path(), model::Records::drift_end);

    // Read a far end without divider and PFD only as a drift end
    check(far.band_read[6] && far.band_read[10] && !far.band_read[7], "the far file holds bands 6 and 10 alone");
    throws([&] { model::read_params(far_path()); }, "missing record pfd_overlap_s", "a far end read as a full file");
    throws([&] { model::read_params(cases + "/no_such_far.txt", model::Records::drift_end); }, "cannot read file",
           "a missing far file");
    const std::string far_text = read_text(far_path());
    throws([&] { model::parse_params(replace_line(far_text, "filter_r_ohm", "filter_r_ohm 2.5e4x"), "far",
                                     model::Records::drift_end); },
           "is not a number", "a garbled far R");
    throws([&] { model::parse_params(replace_line(far_text, "filter_c1_f", ""), "far", model::Records::drift_end); },
           "missing record filter_c1_f", "a far end without C1");
    throws([&] { model::parse_params(replace_line(far_text, "band 10", "band 10 1.9e9 1.9e9"), "far",
                                     model::Records::drift_end); },
           "takes 6 fields", "a short far band");

    // Take the end values at the ends
    const model::Params start = model::blend(home, far, 0.0);
    const model::Params end = model::blend(home, far, 1.0);
    near(start.band[10][2], 1.922e9, 1.0, "band 10 at vmid at the start");
    near(end.band[10][2], 1.902e9, 1.0, "band 10 at vmid at the end");
    near(end.filter_r_ohm, 24910.0, 1e-6, "R at the end");
    near(end.pump_up_a[16][2], 0.92 * home.pump_up_a[16][2], 1e-12, "pump code 16 at the end");

    // Take halfway values halfway
    const model::Params half = model::blend(home, far, 0.5);
    near(half.band[10][2], 1.912e9, 1.0, "band 10 at vmid halfway");
    near(half.band[6][0], home.band[6][0] - 10e6, 1.0, "band 6 at the window's low end halfway");
    near(half.filter_r_ohm, 24205.0, 1e-6, "R halfway");
    near(half.filter_c1_f, 20.1e-12, 1e-18, "C1 halfway");
    near(half.vtune_load_f[0], 0.91225e-12, 1e-18, "load at the low end halfway");
    near(half.pump_dn_a[31][0], 0.96 * home.pump_dn_a[31][0], 1e-12, "pump down code 31 halfway");

    // Keep the bands that far lacks, and the divider and PFD, at home
    check(half.band[7] == home.band[7], "band 7, which far lacks, stays at home");
    check(half.divider_delay_s == home.divider_delay_s && half.pfd_overlap_s == home.pfd_overlap_s,
          "divider and PFD stay at home");

    // Move the supply and the points with it, unequal ends either way
    std::string low_text = replace_line(far_text, "vdd", "vdd 1.71");
    low_text = replace_line(low_text, "vtune_points", "vtune_points 0.35 0.755 0.855 0.955 1.36");
    const model::Params low = model::parse_params(low_text, "low", model::Records::drift_end);
    near(model::blend(home, low, 0.5).vdd, 1.755, 1e-12, "vdd halfway down");
    const model::Params low_home = model::parse_params(replace_line(case_text(), "vdd", "vdd 1.71"), "low home");
    near(model::blend(low_home, far, 0.25).vdd, 1.7325, 1e-12, "vdd a quarter of the way up");
    near(model::blend(home, low, 0.5).vtune_points[4], 1.405, 1e-12, "top point halfway down");

    // Refuse a share outside the path and a far end that home cannot follow
    throws([&] { model::blend(home, far, 1.5); }, "between 0 and 1", "a share past the far end");
    throws([&] { model::blend(home, far, -0.1); }, "between 0 and 1", "a share before the start");
    model::Params stranger = far;
    stranger.reference_hz = 100e6;
    throws([&] { model::blend(home, stranger, 0.5); }, "reference", "a far end at another reference");

    // Move the monitor's trips when both ends give them, and refuse them at one end alone
    model::Params tripped_home = home;
    tripped_home.monitor = model::MonitorTrips{1.37, 0.040, 0.43, 0.050};
    model::Params tripped_far = far;
    tripped_far.monitor = model::MonitorTrips{1.31, 0.060, 0.39, 0.030};
    const model::MonitorTrips middle = model::blend(tripped_home, tripped_far, 0.25).monitor_trips();
    near(middle.high_trip_v, 1.355, 1e-12, "high trip a quarter of the way");
    near(middle.high_hysteresis_v, 0.045, 1e-12, "high hysteresis a quarter of the way");
    near(middle.low_trip_v, 0.42, 1e-12, "low trip a quarter of the way");
    near(middle.low_hysteresis_v, 0.045, 1e-12, "low hysteresis a quarter of the way");
    model::Params swapped_home = home;
    swapped_home.monitor = tripped_far.monitor;
    model::Params swapped_far = far;
    swapped_far.monitor = tripped_home.monitor;
    near(model::blend(swapped_home, swapped_far, 0.25).monitor_trips().low_trip_v, 0.40, 1e-12,
         "low trip a quarter of the way, ends swapped");
    throws([&] { model::blend(tripped_home, far, 0.5); }, "only one", "trips at home alone");
    throws([&] { model::blend(home, tripped_far, 0.5); }, "only one", "trips at the far end alone");

    // Move bands held at vmid only where both ends hold them so
    const std::string vmid_home_text = vmid_bands(case_text(), 10);
    const model::Params vmid_home = model::parse_params(vmid_home_text, "vmid home");
    model::Params vmid_far = vmid_home;
    vmid_far.vmid_hz[3] -= 40e6;
    vmid_far.band[10][2] -= 20e6;
    const model::Params vmid_half = model::blend(vmid_home, vmid_far, 0.5);
    near(vmid_half.vmid_hz[3], vmid_home.vmid_hz[3] - 20e6, 1.0, "band 3 at vmid halfway");
    near(vmid_half.band[10][2], vmid_home.band[10][2] - 10e6, 1.0, "band 10 at vmid halfway");
    check(model::blend(home, vmid_far, 0.5).band[3] == home.band[3], "band 3, which far holds at vmid only, moved");
    check(model::blend(vmid_home, far, 0.5).vmid_hz[6] == vmid_home.vmid_hz[6],
          "band 6, which home holds at vmid only, moved");

    // Follow a drift the loop can hold to the far curve's lock point
    model::DriftOptions options;
    options.length_s = 200e-6;
    options.dwell_s = 30e-6;
    const model::DriftResult held = model::run_drift(home, far, options);
    check(held.losses == 0 && held.slips == 0, "the 20 MHz drift at N = 24 loses lock " +
                                                   std::to_string(held.losses) + " times");
    near(held.vtune_end, model::lock_vtune(far, held.band, 24), 0.01, "vtune at the far end");
    check(held.vtune_furthest > 0.1, "vtune rises as the bands fall, furthest " + number(held.vtune_furthest));
    check(held.pm_min_deg > 50.0 && held.pm_min_deg < 70.0, "least margin along the path");
    check(held.outside_v == 0.0, "the held drift left the characterised points by " + number(held.outside_v) + " V");

    // Lose lock when the band falls below the channel
    model::Params beyond = far;
    for (double& value : beyond.band[10])
        value -= 40e6;
    const model::DriftResult lost = model::run_drift(home, beyond, options);
    check(lost.losses >= 1 && lost.slips > 2, "a 60 MHz drift loses lock (" + std::to_string(lost.losses) +
                                                  " losses, " + std::to_string(lost.slips) + " slips)");
    check(lost.unreachable > 0, "a 60 MHz drift leaves the band");
    check(lost.outside_v > 0.2, "a 60 MHz drift stays within " + number(lost.outside_v) + " V of the points");
}

const std::map<std::string, std::function<void()>> groups = {
    {"params", test_params},   {"partial", test_partial}, {"vmid_only", test_vmid_only},
    {"keying", test_keying},   {"curve", test_curve},
    {"filter", test_filter},
    {"margin", test_margin},   {"settle", test_settle},   {"pairing", test_pairing},
    {"reading", test_reading}, {"linear", test_linear},   {"start", test_start},
    {"step_response", test_step_response}, {"phase_response", test_phase_response}, {"scenario", test_scenario}, {"logic", test_logic}, {"range_limit", test_range_limit},
    {"noise", test_noise},     {"phase_step", test_phase_step}, {"static_phase", test_static_phase},
    {"monitor", test_monitor}, {"drift", test_drift}, {"precharge", test_precharge},
};

}  // namespace

int main(int argc, char** argv)
{
    std::vector<std::string> names;
    for (int k = 1; k < argc; ++k) {
        const std::string word = argv[k];
        if (word == "--cases" && k + 1 < argc) {
            cases = argv[++k];
        } else if (word == "--list") {
            for (const auto& entry : groups)
                std::cout << entry.first << "\n";
            return 0;
        } else {
            names.push_back(word);
        }
    }
    if (names.empty() || (names.size() == 1 && names[0] == "all")) {
        names.clear();
        for (const auto& entry : groups)
            names.push_back(entry.first);
    }

    for (const std::string& name : names) {
        const auto found = groups.find(name);
        if (found == groups.end()) {
            std::cout << "FAIL " << name << ": no such test group\n";
            return 2;
        }
        group = name;
        std::cerr << "model test " << name << "\n";
        const int before = failures;
        try {
            found->second();
        } catch (const std::exception& error) {
            check(false, std::string("stopped by an error: ") + error.what());
        }
        if (failures == before)
            std::cout << "PASS " << name << "\n";
    }
    return failures == 0 ? 0 : 1;
}
