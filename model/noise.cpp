// Phase noise and random jitter
#include "noise.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

struct Line {
    std::string key;
    std::vector<std::string> fields;
    int number = 0;
};

class NoiseReader {
public:
    explicit NoiseReader(std::string name) : name(std::move(name)) {}

    [[noreturn]] void fail(int line, const std::string& text) const
    {
        throw Error(name + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": " + text);
    }

    double number(const Line& line, const std::string& field) const
    {
        const char* begin = field.c_str();
        char* end = nullptr;
        errno = 0;
        const double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            fail(line.number, line.key + ": '" + field + "' is not a number");
        return value;
    }

    std::vector<double> numbers(const Line& line, std::size_t first) const
    {
        std::vector<double> values;
        for (std::size_t index = first; index < line.fields.size(); ++index)
            values.push_back(number(line, line.fields[index]));
        return values;
    }

    double positive(const Line& line) const
    {
        if (line.fields.size() != 1)
            fail(line.number, line.key + " takes one number");
        const double value = number(line, line.fields[0]);
        if (!(value > 0.0))
            fail(line.number, line.key + " must be positive");
        return value;
    }

    int whole(const Line& line, const std::string& field) const
    {
        if (field.empty() || field.size() > 3 || field.find_first_not_of("0123456789") != std::string::npos)
            fail(line.number, line.key + ": '" + field + "' is not a whole number");
        return std::stoi(field);
    }

    std::vector<double> density(const Line& line, std::size_t first, std::size_t count) const
    {
        if (line.fields.size() != first + count)
            fail(line.number, line.key + " takes " + std::to_string(count) + " values, one a noise_hz point, not " +
                                  std::to_string(line.fields.size() - first));
        const auto values = numbers(line, first);
        for (double value : values) {
            if (!(value > 0.0))
                fail(line.number, line.key + " needs positive densities");
        }
        return values;
    }

    std::string name;
};

std::vector<Line> lines_of(const std::string& text)
{
    std::vector<Line> lines;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        const auto hash = raw.find('#');
        if (hash != std::string::npos)
            raw.erase(hash);
        std::istringstream words(raw);
        Line line;
        line.number = number;
        if (!(words >> line.key))
            continue;
        std::string word;
        while (words >> word)
            line.fields.push_back(word);
        lines.push_back(line);
    }
    return lines;
}

}  // namespace

double Noise::at(const std::vector<double>& table, double f) const
{
    if (table.size() != hz.size() || hz.size() < 2)
        throw Error("a noise table does not match the noise_hz grid");
    if (!(f >= hz.front() * (1 - 1e-9) && f <= hz.back() * (1 + 1e-9)))
        throw Error("the noise tables cover " + std::to_string(hz.front()) + " to " + std::to_string(hz.back()) +
                    " Hz, not " + std::to_string(f) + " Hz");
    std::size_t k = 1;
    while (k + 1 < hz.size() && hz[k] < f)
        ++k;
    const double share = std::log(f / hz[k - 1]) / std::log(hz[k] / hz[k - 1]);
    return std::exp(std::log(table[k - 1]) + share * (std::log(table[k]) - std::log(table[k - 1])));
}

Noise parse_noise(const std::string& text, const std::string& name)
{
    const NoiseReader reader(name);
    const auto lines = lines_of(text);
    Noise noise;

    // Take the grid first, since every table follows it
    int grid_line = 0;
    for (const Line& line : lines) {
        if (line.key != "noise_hz")
            continue;
        if (grid_line)
            reader.fail(line.number, "noise_hz is repeated (first on line " + std::to_string(grid_line) + ")");
        grid_line = line.number;
        noise.hz = reader.numbers(line, 0);
        if (noise.hz.size() < 2)
            reader.fail(line.number, "noise_hz needs at least two frequencies");
        for (std::size_t k = 0; k < noise.hz.size(); ++k) {
            if (!(noise.hz[k] > 0.0) || (k > 0 && !(noise.hz[k] > noise.hz[k - 1])))
                reader.fail(line.number, "noise_hz must hold positive frequencies in ascending order");
        }
    }
    if (!grid_line)
        reader.fail(0, "missing record noise_hz");
    const std::size_t count = noise.hz.size();

    std::map<std::string, int> seen;
    std::set<int> moduli;
    for (const Line& line : lines) {
        const std::string& key = line.key;
        if (key == "noise_hz")
            continue;

        // Pump tables by trim code
        if (key == "pump_on_a2hz" || key == "pump_off_a2hz") {
            if (line.fields.empty())
                reader.fail(line.number, key + " needs a trim code");
            const int code = reader.whole(line, line.fields[0]);
            if (code >= trim_count)
                reader.fail(line.number, key + ": code " + std::to_string(code) + " is outside 0 to 31");
            auto& tables = key == "pump_on_a2hz" ? noise.pump_on_a2hz : noise.pump_off_a2hz;
            if (tables.count(code))
                reader.fail(line.number, key + " " + std::to_string(code) + " is repeated");
            tables[code] = reader.density(line, 1, count);
            continue;
        }

        // Operating points at which the noise was taken
        if (key == "channel") {
            if (line.fields.size() != 3)
                reader.fail(line.number, "channel takes a modulus, a band and a trim code");
            NoiseChannel channel{reader.whole(line, line.fields[0]), reader.whole(line, line.fields[1]),
                                 reader.whole(line, line.fields[2])};
            if (channel.modulus != 24 && channel.modulus != 25)
                reader.fail(line.number, "channel modulus must be 24 or 25");
            if (channel.band >= band_count || channel.trim >= trim_count)
                reader.fail(line.number, "channel band or trim code is out of range");
            if (!moduli.insert(channel.modulus).second)
                reader.fail(line.number, "channel " + std::to_string(channel.modulus) + " is repeated");
            noise.channels.push_back(channel);
            continue;
        }

        if (seen.count(key))
            reader.fail(line.number, key + " is repeated (first on line " + std::to_string(seen[key]) + ")");
        seen[key] = line.number;
        if (key == "corner") {
            if (line.fields.size() != 1)
                reader.fail(line.number, "corner takes one name");
            noise.corner = line.fields[0];
        } else if (key == "osc_hz") {
            noise.osc_hz = reader.positive(line);
        } else if (key == "osc_white_rad2hz") {
            noise.osc_white_rad2hz = reader.positive(line);
        } else if (key == "osc_flicker_rad2hz2") {
            if (line.fields.size() != 1)
                reader.fail(line.number, key + " takes one number");
            noise.osc_flicker_rad2hz2 = reader.number(line, line.fields[0]);
            if (noise.osc_flicker_rad2hz2 < 0.0)
                reader.fail(line.number, key + " must not be negative");
        } else if (key == "osc_power_w") {
            noise.osc_power_w = reader.positive(line);
        } else if (key == "varactor_bias_v2hz") {
            noise.varactor_bias_v2hz = reader.density(line, 0, count);
        } else if (key == "filter_a2hz") {
            noise.filter_a2hz = reader.density(line, 0, count);
        } else if (key == "pfd_edge_s") {
            noise.pfd_edge_s = reader.positive(line);
        } else if (key == "divider_edge_s") {
            noise.divider_edge_s = reader.positive(line);
        } else {
            reader.fail(line.number, "unknown record '" + key + "'");
        }
    }

    // Check completeness
    for (const char* key : {"corner", "osc_hz", "osc_white_rad2hz", "osc_flicker_rad2hz2", "osc_power_w",
                            "varactor_bias_v2hz", "filter_a2hz", "pfd_edge_s", "divider_edge_s"}) {
        if (!seen.count(key))
            reader.fail(0, std::string("missing record ") + key);
    }
    if (moduli != std::set<int>{24, 25})
        reader.fail(0, "missing record channel: both moduli 24 and 25 are needed");
    for (const auto& channel : noise.channels) {
        if (!noise.pump_on_a2hz.count(channel.trim) || !noise.pump_off_a2hz.count(channel.trim))
            reader.fail(0, "missing record pump_on_a2hz or pump_off_a2hz " + std::to_string(channel.trim) +
                               ", the trim code of channel " + std::to_string(channel.modulus));
    }
    return noise;
}

Noise read_noise(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot read file");
    std::ostringstream text;
    text << file.rdbuf();
    return parse_noise(text.str(), path);
}

double varactor_phase(const Noise& noise, double kvco, double hz)
{
    // The channels' mean against vtune tunes the varactors as vtune does
    return kvco * kvco * noise.at(noise.varactor_bias_v2hz, hz) / (hz * hz);
}

double oscillator_phase(const Noise& noise, double kvco, double hz)
{
    return noise.osc_white_rad2hz / (hz * hz) + noise.osc_flicker_rad2hz2 / (hz * hz * hz) +
           varactor_phase(noise, kvco, hz);
}

double edge_phase(double edge_s, double reference_hz)
{
    // Independent edge errors once a period: variance (2 pi f t)^2 spread over f_ref / 2
    const double variance = std::pow(2.0 * pi * reference_hz * edge_s, 2);
    return 2.0 * variance / reference_hz;
}

PhaseNoise output_phase_noise(const Noise& noise, const Params& params, const LoopGain& gain, int trim, double hz)
{
    const auto on = noise.pump_on_a2hz.find(trim);
    const auto off = noise.pump_off_a2hz.find(trim);
    if (on == noise.pump_on_a2hz.end() || off == noise.pump_off_a2hz.end())
        throw Error("the noise file has no pump tables at trim code " + std::to_string(trim));

    // Closed loop: reference-referred sources through N H, oscillator sources through 1 - H
    const std::complex<double> g = open_loop(gain, hz);
    const std::complex<double> h = g / (1.0 + g);
    const double to_output = std::norm(gain.modulus * h);
    const double high_pass = std::norm(1.0 - h);

    // In lock both pump sources are on only for the PFD's reset pulse. The on-state density is weighted by that
    // share of the period, which is exact for white noise and errs high for flicker.
    const double duty = params.pfd_overlap_s * params.reference_hz;
    const double pump_current = duty * noise.at(on->second, hz) + (1.0 - duty) * noise.at(off->second, hz);
    const double per_radian = gain.icp / (2.0 * pi);
    const double referred = 1.0 / (per_radian * per_radian);

    PhaseNoise result;
    result.pump = pump_current * referred * to_output;
    result.filter = noise.at(noise.filter_a2hz, hz) * referred * to_output;
    result.pfd = 2.0 * edge_phase(noise.pfd_edge_s, params.reference_hz) * to_output;
    result.divider = edge_phase(noise.divider_edge_s, params.reference_hz) * to_output;
    result.oscillator = (noise.osc_white_rad2hz / (hz * hz) + noise.osc_flicker_rad2hz2 / (hz * hz * hz)) * high_pass;
    result.varactor = varactor_phase(noise, gain.kvco, hz) * high_pass;
    return result;
}

double integrate_log(const std::function<double(double)>& density, double low_hz, double high_hz, int per_decade)
{
    if (!(low_hz > 0.0 && high_hz > low_hz && per_decade > 0))
        throw Error("an integral needs 0 < low < high and points in each decade");
    const int steps = std::max(1, static_cast<int>(std::ceil(std::log10(high_hz / low_hz) * per_decade)));
    const double ratio = std::log(high_hz / low_hz) / steps;

    // Trapezoids in ln f of S(f) f
    double sum = 0.0;
    double previous = density(low_hz) * low_hz;
    for (int k = 1; k <= steps; ++k) {
        const double f = k == steps ? high_hz : low_hz * std::exp(ratio * k);
        const double value = density(f) * f;
        sum += 0.5 * (previous + value) * ratio;
        previous = value;
    }
    return sum;
}

double rms_jitter_s(double phase_variance, double carrier_hz)
{
    if (!(phase_variance >= 0.0 && carrier_hz > 0.0))
        throw Error("jitter needs a phase variance of zero or more and a positive carrier");
    return std::sqrt(phase_variance) / (2.0 * pi * carrier_hz);
}

double ssb_dbc(double phase_density)
{
    return 10.0 * std::log10(phase_density / 2.0);
}

double figure_of_merit_dbc(double level_dbc, double carrier_hz, double offset_hz, double power_w)
{
    return level_dbc - 20.0 * std::log10(carrier_hz / offset_hz) + 10.0 * std::log10(power_w / 1e-3);
}

}  // namespace model
