// Characterisation file reader
#include "params.hpp"

#include "logic.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <vector>

namespace model {

namespace {

struct Record {
    std::string key;
    std::vector<std::string> fields;
    int line = 0;
};

class Reader {
public:
    explicit Reader(std::string name) : name(std::move(name)) {}

    [[noreturn]] void fail(int line, const std::string& text) const
    {
        throw Error(name + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": " + text);
    }

    double number(const Record& record, const std::string& field) const
    {
        const char* begin = field.c_str();
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(record.line, record.key + ": '" + field + "' is not a number");
        return value;
    }

    std::vector<double> numbers(const Record& record, std::size_t first, std::size_t count) const
    {
        if (record.fields.size() != first + count)
            fail(record.line, record.key + " takes " + std::to_string(first + count) + " fields, not " +
                                  std::to_string(record.fields.size()));
        std::vector<double> values;
        for (std::size_t index = first; index < record.fields.size(); ++index)
            values.push_back(number(record, record.fields[index]));
        return values;
    }

    Points points(const Record& record, std::size_t first) const
    {
        const auto values = numbers(record, first, vtune_point_count);
        Points result{};
        std::copy(values.begin(), values.end(), result.begin());
        return result;
    }

    double scalar(const Record& record) const { return numbers(record, 0, 1)[0]; }

    int code(const Record& record, int limit) const
    {
        if (record.fields.empty())
            fail(record.line, record.key + " needs a code");
        const std::string& field = record.fields[0];
        if (field.empty() || field.size() > 3 || field.find_first_not_of("0123456789") != std::string::npos)
            fail(record.line, record.key + ": code '" + field + "' is not a whole number");
        const int value = std::stoi(field);
        if (value >= limit)
            fail(record.line, record.key + ": code " + field + " is outside 0 to " + std::to_string(limit - 1));
        return value;
    }

    void positive(const Record& record, double value) const
    {
        if (!(value > 0.0))
            fail(record.line, record.key + " must be positive");
    }

    std::string name;
};

std::vector<Record> split(const std::string& text)
{
    std::vector<Record> records;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        const auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        Record record;
        record.line = number;
        if (!(words >> record.key))
            continue;
        std::string word;
        while (words >> word)
            record.fields.push_back(word);
        records.push_back(record);
    }
    return records;
}

}  // namespace

Params parse_params(const std::string& text, const std::string& name, Records records)
{
    const Reader reader(name);
    Params params;
    std::map<std::string, int> seen;
    std::set<int> bands;
    std::set<int> ups;
    std::set<int> downs;
    std::set<int> offsets;
    std::set<int> vmid_bands;
    std::array<int, band_count> offset_lines{};

    for (const Record& record : split(text)) {
        const std::string& key = record.key;

        // Offsets of each band's node from its held points
        if (key == "vtune_offset_v") {
            const int code = reader.code(record, band_count);
            if (!offsets.insert(code).second)
                reader.fail(record.line, key + " " + std::to_string(code) + " is repeated");
            params.vtune_offset_v[code] = reader.points(record, 1);
            offset_lines[code] = record.line;
            continue;
        }

        // Bands known only at vmid, as the frequency and the node's offset there
        if (key == "band_vmid") {
            const int code = reader.code(record, band_count);
            if (!vmid_bands.insert(code).second)
                reader.fail(record.line, key + " " + std::to_string(code) + " is repeated");
            const auto values = reader.numbers(record, 1, 2);
            if (!(values[0] > 0.0))
                reader.fail(record.line, key + " " + std::to_string(code) + " needs a positive frequency");
            params.vmid_only[code] = true;
            params.vmid_hz[code] = values[0];
            params.vmid_offset_v[code] = values[1];
            continue;
        }

        // Coded records
        if (key == "band" || key == "pump_up_a" || key == "pump_dn_a") {
            const bool band = key == "band";
            const int code = reader.code(record, band ? band_count : trim_count);
            auto& codes = band ? bands : key == "pump_up_a" ? ups : downs;
            if (!codes.insert(code).second)
                reader.fail(record.line, key + " " + std::to_string(code) + " is repeated");
            const Points values = reader.points(record, 1);
            for (double value : values) {
                if (band ? !(value > 0.0) : value < 0.0)
                    reader.fail(record.line, key + " " + std::to_string(code) +
                                                 (band ? " needs positive frequencies" : " needs currents of zero or more"));
            }
            auto& table = band ? params.band[code] : key == "pump_up_a" ? params.pump_up_a[code] : params.pump_dn_a[code];
            table = values;
            continue;
        }

        // Single records
        if (seen.count(key))
            reader.fail(record.line, key + " is repeated (first on line " + std::to_string(seen[key]) + ")");
        seen[key] = record.line;

        if (key == "corner") {
            if (record.fields.size() != 1)
                reader.fail(record.line, "corner takes one name");
            params.corner = record.fields[0];
        } else if (key == "vdd") {
            params.vdd = reader.scalar(record);
            reader.positive(record, params.vdd);
        } else if (key == "reference_hz") {
            params.reference_hz = reader.scalar(record);
            reader.positive(record, params.reference_hz);
        } else if (key == "vtune_points") {
            params.vtune_points = reader.points(record, 0);
            for (int index = 1; index < vtune_point_count; ++index) {
                if (!(params.vtune_points[index] > params.vtune_points[index - 1]))
                    reader.fail(record.line, "vtune_points must ascend");
            }
        } else if (key == "vtune_load_f") {
            params.vtune_load_f = reader.points(record, 0);
            for (double value : params.vtune_load_f) {
                if (value < 0.0)
                    reader.fail(record.line, "vtune_load_f must not be negative");
            }
        } else if (key == "pump_load_f") {
            params.pump_load_f = reader.points(record, 0);
            for (double value : params.pump_load_f) {
                if (value < 0.0)
                    reader.fail(record.line, "pump_load_f must not be negative");
            }
        } else if (key == "vtune_ripple_v") {
            params.vtune_ripple_v = reader.scalar(record);
            if (params.vtune_ripple_v < 0.0)
                reader.fail(record.line, "vtune_ripple_v must not be negative");
        } else if (key == "pfd_overlap_s") {
            params.pfd_overlap_s = reader.scalar(record);
            reader.positive(record, params.pfd_overlap_s);
        } else if (key == "divider_delay_s") {
            params.divider_delay_s = reader.scalar(record);
            if (params.divider_delay_s < 0.0)
                reader.fail(record.line, "divider_delay_s must not be negative");
        } else if (key == "filter_r_ohm") {
            params.filter_r_ohm = reader.scalar(record);
            reader.positive(record, params.filter_r_ohm);
        } else if (key == "filter_c1_f") {
            params.filter_c1_f = reader.scalar(record);
            reader.positive(record, params.filter_c1_f);
        } else if (key == "filter_c2_f") {
            params.filter_c2_f = reader.scalar(record);
            if (params.filter_c2_f < 0.0)
                reader.fail(record.line, "filter_c2_f must not be negative");
        } else if (key == "hold_r_ohm") {
            params.hold_r_ohm = reader.scalar(record);
            reader.positive(record, params.hold_r_ohm);
        } else if (key == "precharge_r_ohm") {
            params.precharge_r_ohm = reader.scalar(record);
            reader.positive(record, params.precharge_r_ohm);
        } else if (key == "bridge_r_ohm") {
            params.bridge_r_ohm = reader.scalar(record);
            reader.positive(record, params.bridge_r_ohm);
        } else if (key == "vset_v") {
            const auto values = reader.numbers(record, 0, 3);
            if (!(values[0] < values[1] && values[1] < values[2]))
                reader.fail(record.line, "vset_v must give vlo < vmid < vhi");
            std::copy(values.begin(), values.end(), params.vset_v.begin());
        } else if (key == "lockwin_s") {
            params.lockwin_s = reader.scalar(record);
            reader.positive(record, *params.lockwin_s);
        } else if (key == "vtune_monitor_v") {
            const auto values = reader.numbers(record, 0, 4);
            const MonitorTrips trips{values[0], values[1], values[2], values[3]};
            if (!(trips.high_hysteresis_v > 0.0 && trips.low_hysteresis_v > 0.0))
                reader.fail(record.line, "vtune_monitor_v needs positive hysteresis on both flags");
            if (!(trips.low_trip_v > 0.0 && trips.low_trip_v + trips.low_hysteresis_v <
                                                 trips.high_trip_v - trips.high_hysteresis_v))
                reader.fail(record.line, "vtune_monitor_v leaves the low flag's release above the high flag's");
            params.monitor = trips;
        } else if (key == "static_phase_s") {
            params.static_phase_s = reader.scalar(record);
            if (!(std::abs(*params.static_phase_s) < 1e-9))
                reader.fail(record.line, "static_phase_s must lie within 1 ns");
        } else {
            reader.fail(record.line, "unknown record '" + key + "'");
        }
    }

    // Check completeness
    const char* required[] = {"corner", "vdd", "reference_hz", "vtune_points", "vtune_load_f", "vtune_ripple_v",
                              "pfd_overlap_s", "divider_delay_s", "filter_r_ohm", "filter_c1_f", "filter_c2_f",
                              "hold_r_ohm", "precharge_r_ohm", "bridge_r_ohm", "vset_v", "pump_load_f"};
    for (const char* key : required) {
        const bool kept_at_home = std::string(key) == "pfd_overlap_s" || std::string(key) == "divider_delay_s";
        if (records == Records::drift_end && kept_at_home)
            continue;
        if (!seen.count(key))
            reader.fail(0, std::string("missing record ") + key);
    }
    auto complete = [&](const std::set<int>& codes, int count, const std::string& key) {
        for (int code = 0; code < count; ++code) {
            if (!codes.count(code))
                reader.fail(0, "missing record " + key + " " + std::to_string(code));
        }
    };
    complete(ups, trim_count, "pump_up_a");
    complete(downs, trim_count, "pump_dn_a");

    // Take the bands that have both their curve and their offsets, since a file may hold only some bands
    if (bands.empty())
        reader.fail(0, "missing record band: the file holds no band");
    for (int code = 0; code < band_count; ++code) {
        if (bands.count(code) != offsets.count(code))
            reader.fail(0, std::string("missing record ") + (bands.count(code) ? "vtune_offset_v " : "band ") +
                               std::to_string(code));
        if (bands.count(code) && vmid_bands.count(code))
            reader.fail(0, "band " + std::to_string(code) + " has both a curve and a band_vmid record");
        params.band_read[code] = bands.count(code) > 0 || vmid_bands.count(code) > 0;
    }

    // Check that each band's node voltages still ascend
    for (int code : bands) {
        for (int k = 1; k < vtune_point_count; ++k) {
            if (!(params.vtune_points[k] + params.vtune_offset_v[code][k] >
                  params.vtune_points[k - 1] + params.vtune_offset_v[code][k - 1]))
                reader.fail(offset_lines[code], "vtune_offset_v " + std::to_string(code) +
                                                    " leaves the band's node voltages out of order");
        }
    }
    if (params.vtune_points.back() >= params.vdd)
        reader.fail(0, "vtune_points must lie below vdd");
    if (params.monitor && !(params.monitor->high_trip_v < params.vdd))
        reader.fail(seen["vtune_monitor_v"], "vtune_monitor_v trips vt_hi at or above vdd");
    return params;
}

Points Params::vtune_load() const
{
    Points total{};
    for (int index = 0; index < vtune_point_count; ++index)
        total[index] = vtune_load_f[index] + pump_load_f[index];
    return total;
}

MonitorTrips Params::monitor_trips() const
{
    return monitor ? *monitor : typical_trips(vdd);
}

bool Params::every_band() const
{
    return std::all_of(band_read.begin(), band_read.end(), [](bool read) { return read; });
}

void Params::require_band(int code) const
{
    if (code < 0 || code >= band_count)
        throw Error("band " + std::to_string(code) + " is outside 0 to 15");
    if (band_read[code])
        return;
    std::string held;
    for (int other = 0; other < band_count; ++other) {
        if (band_read[other])
            held += (held.empty() ? "" : ", ") + std::to_string(other);
    }
    throw Error("band " + std::to_string(code) + " is not in the characterisation file, which holds band " + held);
}

void Params::require_curve(int code, const std::string& use) const
{
    require_band(code);
    if (vmid_only[code])
        throw Error("band " + std::to_string(code) + " holds only its vmid point, so it cannot serve " + use);
}

Params read_params(const std::string& path, Records records)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot read file");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_params(text.str(), path, records);
}

}  // namespace model
