// Phase, frequency and band figures
#include "measures.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace measure {

namespace {

std::string format(double value)
{
    std::ostringstream stream;
    stream.precision(6);
    stream << value;
    return stream.str();
}

std::string describe(const std::string& name, const Edges& edges, double threshold)
{
    const std::size_t count = edges.times.size();
    return name + ": " + std::to_string(count) + (count == 1 ? " rising edge" : " rising edges") + " at vth " +
           format(threshold) + " V (signal spans " + format(edges.minimum) + " to " +
           format(edges.maximum) + " V, hysteresis " + format(edges.hysteresis) + " V)";
}

double median(std::vector<double> values)
{
    const std::size_t middle = values.size() / 2;
    std::nth_element(values.begin(), values.begin() + middle, values.end());
    double upper = values[middle];
    if (values.size() % 2 == 1)
        return upper;
    double lower = *std::max_element(values.begin(), values.begin() + middle);
    return 0.5 * (lower + upper);
}

struct Band {
    double minimum = 0.0;
    double maximum = 0.0;
    std::size_t points = 0;

    double width() const { return maximum - minimum; }
    double centre() const { return 0.5 * (minimum + maximum); }
};

}  // namespace

std::vector<PhaseCycle> phase_cycles(const Waveform& waveform, const std::string& reference,
                                     const std::string& divider, double threshold)
{
    const auto& time = waveform.time();
    const Edges reference_edges = rising_edges(time, waveform.column(reference), threshold);
    const Edges divider_edges = rising_edges(time, waveform.column(divider), threshold);

    if (reference_edges.times.size() < 2)
        throw Error(waveform.path + ": too few edges, " + describe(reference, reference_edges, threshold));
    if (divider_edges.times.empty())
        throw Error(waveform.path + ": too few edges, " + describe(divider, divider_edges, threshold));

    // Find the reference period
    std::vector<double> periods;
    for (std::size_t index = 1; index < reference_edges.times.size(); ++index)
        periods.push_back(reference_edges.times[index] - reference_edges.times[index - 1]);
    const double half_period = 0.5 * median(periods);

    // Pair every reference edge with its nearest divider edge.
    // Skip a reference edge closer than half a period to either end of the record,
    // because its divider edge may lie outside the record.
    const auto& dividers = divider_edges.times;
    std::vector<PhaseCycle> cycles;
    for (std::size_t index = 0; index < reference_edges.times.size(); ++index) {
        const double edge = reference_edges.times[index];
        if (edge - half_period < time.front() || edge + half_period > time.back())
            continue;

        auto after = std::lower_bound(dividers.begin(), dividers.end(), edge);
        double nearest = after != dividers.end() ? *after : dividers.back();
        if (after != dividers.begin() && std::abs(*(after - 1) - edge) < std::abs(nearest - edge))
            nearest = *(after - 1);

        PhaseCycle cycle;
        cycle.cycle = index;
        cycle.reference_time = edge;
        cycle.error = nearest - edge;
        cycle.matched = std::abs(cycle.error) <= half_period;
        cycles.push_back(cycle);
    }
    return cycles;
}

PhaseResult summarize_phase(const std::vector<PhaseCycle>& cycles, std::size_t window)
{
    if (window == 0)
        throw Error("the lock window must hold at least one edge");
    if (cycles.size() < window)
        throw Error("too few edges, " + std::to_string(cycles.size()) +
                    " reference edges lie inside the record and the lock window needs " +
                    std::to_string(window));

    PhaseResult result;
    result.edges = std::count_if(cycles.begin(), cycles.end(),
                                 [](const PhaseCycle& cycle) { return cycle.matched; });

    // Take the largest error over the window
    for (auto cycle = cycles.end() - window; cycle != cycles.end(); ++cycle) {
        if (!cycle->matched)
            throw Error("no result, the reference edge at " + format(cycle->reference_time * 1e9) +
                        " ns has no divider edge within half a reference period");
        result.lock = std::max(result.lock, std::abs(cycle->error));
    }
    result.last = cycles.back().error;
    return result;
}

FrequencyResult measure_frequency(const Waveform& waveform, const std::string& signal,
                                  const std::string& minus, double threshold,
                                  std::optional<double> from, std::optional<double> to)
{
    const auto& time = waveform.time();

    // Form the signal
    std::vector<double> values = waveform.column(signal);
    std::string name = signal;
    if (!minus.empty()) {
        const auto& negative = waveform.column(minus);
        for (std::size_t index = 0; index < values.size(); ++index)
            values[index] -= negative[index];
        name += " - " + minus;
    }

    // Select the window
    if (from && to && !(*from < *to))
        throw Error("the window start must come before its end");
    std::size_t first = 0;
    std::size_t last = time.size();
    if (from)
        first = std::lower_bound(time.begin(), time.end(), *from) - time.begin();
    if (to)
        last = std::upper_bound(time.begin(), time.end(), *to) - time.begin();
    if (last < first + 2)
        throw Error(waveform.path + ": the window holds fewer than two samples");

    const Edges edges = rising_edges(time, values, threshold, first, last);
    if (edges.times.size() < 2)
        throw Error(waveform.path + ": too few edges, " + describe(name, edges, threshold));

    FrequencyResult result;
    result.cycles = edges.times.size() - 1;
    result.frequency = result.cycles / (edges.times.back() - edges.times.front());
    return result;
}

std::vector<BandPoint> read_band_table(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open file");

    std::vector<BandPoint> points;
    std::string line;
    std::size_t line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        const std::string where = path + ":" + std::to_string(line_number) + ": ";

        // Drop comments and blank lines
        line = line.substr(0, line.find('#'));
        std::istringstream stream(line);
        std::vector<std::string> tokens;
        std::string token;
        while (stream >> token)
            tokens.push_back(token);
        if (tokens.empty())
            continue;
        if (tokens.size() != 3)
            throw Error(where + "expected 'code vtune_volts freq_ghz', found " +
                        std::to_string(tokens.size()) + " fields");

        BandPoint point;
        const std::string& code = tokens[0];
        auto [stop, status] = std::from_chars(code.data(), code.data() + code.size(), point.code);
        if (status != std::errc() || stop != code.data() + code.size())
            throw Error(where + "code '" + code + "' is not an integer");
        if (!parse_number(tokens[1], point.vtune))
            throw Error(where + "'" + tokens[1] + "' is not a number");
        if (!parse_number(tokens[2], point.frequency))
            throw Error(where + "'" + tokens[2] + "' is not a number");
        points.push_back(point);
    }

    if (points.empty())
        throw Error(path + ": no table rows");
    return points;
}

BandsResult measure_bands(const std::vector<BandPoint>& points)
{
    BandsResult result;

    // Collect the span of each code
    std::map<long, Band> bands;
    for (const auto& point : points) {
        auto [entry, added] = bands.try_emplace(point.code);
        Band& band = entry->second;
        if (added || point.frequency < band.minimum)
            band.minimum = point.frequency;
        if (added || point.frequency > band.maximum)
            band.maximum = point.frequency;
        ++band.points;
    }

    // Check the codes
    if (bands.size() < 2)
        throw Error("the table holds " + std::to_string(bands.size()) + " code, at least two are needed");
    long expected = bands.begin()->first;
    for (const auto& [code, band] : bands) {
        if (code != expected)
            throw Error("code " + std::to_string(expected) + " is missing, codes must run consecutively from " +
                        std::to_string(bands.begin()->first));
        ++expected;
        if (band.points < 2)
            result.warnings.push_back("code " + std::to_string(code) + " has a single point, so its band has no width");
    }

    result.low = bands.begin()->second.minimum;
    result.high = bands.begin()->second.maximum;
    for (const auto& [code, band] : bands) {
        result.low = std::min(result.low, band.minimum);
        result.high = std::max(result.high, band.maximum);
    }

    // Compare adjacent bands
    bool found = false;
    for (auto lower = bands.begin(), upper = std::next(bands.begin()); upper != bands.end(); ++lower, ++upper) {
        const long code = lower->first;
        const Band& band = lower->second;
        const Band& next = upper->second;

        if (!(next.centre() < band.centre()))
            result.warnings.push_back("band " + std::to_string(code + 1) + " is centred at or above band " +
                                      std::to_string(code) + ", frequency should fall as the code rises");
        result.step = std::max(result.step, std::abs(band.centre() - next.centre()));

        const double widest = std::max(band.width(), next.width());
        if (!(widest > 0.0)) {
            result.warnings.push_back("bands " + std::to_string(code) + " and " + std::to_string(code + 1) +
                                      " have no width, so their overlap is left out");
            continue;
        }
        const double overlap = 100.0 * (next.maximum - band.minimum) / widest;
        if (!found || overlap < result.overlap) {
            result.overlap = overlap;
            result.worst_pair = code;
            found = true;
        }
    }
    if (!found)
        throw Error("no result, no adjacent pair of bands has a width");
    return result;
}

}  // namespace measure
