// Waveform reading and edges
#include "waveform.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> tokens;
    std::istringstream stream(line);
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

std::string where(const std::string& path, std::size_t line_number)
{
    return path + ":" + std::to_string(line_number) + ": ";
}

}  // namespace

bool parse_number(const std::string& token, double& value)
{
    // Skip a leading plus, which from_chars rejects
    const char* begin = token.data();
    const char* end = token.data() + token.size();
    if (begin != end && *begin == '+')
        ++begin;

    auto [stop, status] = std::from_chars(begin, end, value);
    return status == std::errc() && stop == end && begin != end && std::isfinite(value);
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end()) {
        std::string known;
        for (const auto& entry : names)
            known += " " + entry;
        throw Error(path + ": no column '" + name + "' (header holds:" + known + ")");
    }
    if (std::find(found + 1, names.end(), name) != names.end())
        throw Error(path + ": column '" + name + "' appears twice in the header");
    return columns[found - names.begin()];
}

Waveform read_waveform(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open file");

    Waveform waveform;
    waveform.path = path;

    std::string line;
    std::size_t line_number = 0;

    // Read the header line
    while (waveform.names.empty() && std::getline(file, line)) {
        ++line_number;
        waveform.names = split(line);
    }
    if (waveform.names.empty())
        throw Error(path + ": empty file");

    double ignored;
    if (parse_number(waveform.names.front(), ignored))
        throw Error(where(path, line_number) +
                    "first line holds numbers, not column names (write with set wr_vecnames)");
    if (waveform.names.size() < 2)
        throw Error(where(path, line_number) + "header names no signal column");

    // Reject the layout that wrdata uses without wr_singlescale
    const std::string& scale = waveform.names.front();
    if (std::find(waveform.names.begin() + 1, waveform.names.end(), scale) != waveform.names.end())
        throw Error(where(path, line_number) + "column '" + scale +
                    "' is repeated (write with set wr_singlescale)");

    const std::size_t width = waveform.names.size();
    waveform.columns.assign(width, {});

    // Read the rows
    std::vector<std::string> tokens;
    while (std::getline(file, line)) {
        ++line_number;
        tokens = split(line);
        if (tokens.empty())
            continue;
        if (tokens.size() != width)
            throw Error(where(path, line_number) + "row holds " + std::to_string(tokens.size()) +
                        " fields, header names " + std::to_string(width));

        for (std::size_t index = 0; index < width; ++index) {
            double value;
            if (!parse_number(tokens[index], value))
                throw Error(where(path, line_number) + "'" + tokens[index] + "' is not a number");
            waveform.columns[index].push_back(value);
        }

        const auto& time = waveform.columns.front();
        if (time.size() > 1 && !(time.back() > time[time.size() - 2]))
            throw Error(where(path, line_number) + scale +
                        " does not increase (more digits may help: set numdgt=12)");
    }

    if (waveform.time().size() < 2)
        throw Error(path + ": fewer than two data rows");
    return waveform;
}

Edges rising_edges(const std::vector<double>& time, const std::vector<double>& values,
                   double threshold, std::size_t first, std::size_t last)
{
    Edges edges;
    last = std::min(last, values.size());
    if (first >= last)
        return edges;

    auto [low, high] = std::minmax_element(values.begin() + first, values.begin() + last);
    edges.minimum = *low;
    edges.maximum = *high;
    edges.hysteresis = hysteresis_fraction * (edges.maximum - edges.minimum);
    if (edges.hysteresis <= 0.0)
        return edges;

    const double arm_level = threshold - edges.hysteresis;
    const double confirm_level = threshold + edges.hysteresis;

    // An edge needs the signal below arm_level before it and above confirm_level after it.
    // Its time is the last upward crossing of the threshold in between, so ringing and
    // runt pulses inside the hysteresis band give no edge of their own.
    bool armed = false;
    bool pending = false;
    double candidate = 0.0;
    for (std::size_t index = first; index < last; ++index) {
        const double value = values[index];
        if (value <= arm_level) {
            armed = true;
            pending = false;
            continue;
        }
        if (!armed)
            continue;

        const double previous = values[index - 1];
        if (previous < threshold && value >= threshold) {
            const double fraction = (threshold - previous) / (value - previous);
            candidate = time[index - 1] + fraction * (time[index] - time[index - 1]);
            pending = true;
        }
        if (pending && value >= confirm_level) {
            edges.times.push_back(candidate);
            armed = false;
            pending = false;
        }
    }
    return edges;
}

Edges rising_edges(const std::vector<double>& time, const std::vector<double>& values,
                   double threshold)
{
    return rising_edges(time, values, threshold, 0, values.size());
}

}  // namespace measure
