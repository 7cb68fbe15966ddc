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

PhaseRecord phase_cycles(const Waveform& waveform, const std::string& reference,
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
    PhaseRecord record;
    record.period = median(periods);
    const double half_period = 0.5 * record.period;

    // Drop a leading edge only where its partner can lie before the record
    const auto& references = reference_edges.times;
    const auto& dividers = divider_edges.times;
    std::size_t first_reference = 0;
    std::size_t first_divider = 0;
    while (first_reference < references.size() && first_divider < dividers.size() &&
           std::abs(dividers[first_divider] - references[first_reference]) > half_period) {
        const bool divider_first = dividers[first_divider] < references[first_reference];
        const double edge = divider_first ? dividers[first_divider] : references[first_reference];
        if (edge - time.front() > half_period)
            throw Error(waveform.path + ": the " + (divider_first ? divider : reference) + " edge at " +
                        format(edge * 1e9) + " ns has no partner within half a reference period, "
                        "so an edge is missing or extra at the start of the record");
        if (divider_first)
            ++first_divider;
        else
            ++first_reference;
    }

    // Pair the edges one to one from there
    std::size_t count = 0;
    while (first_reference + count < references.size() && first_divider + count < dividers.size()) {
        PhaseCycle cycle;
        cycle.cycle = first_reference + count;
        cycle.reference_time = references[first_reference + count];
        cycle.divider_time = dividers[first_divider + count];
        cycle.error = cycle.divider_time - cycle.reference_time;
        cycle.slipped = std::abs(cycle.error) > half_period;
        record.slips += cycle.slipped;
        record.cycles.push_back(cycle);
        ++count;
    }
    if (record.cycles.empty())
        throw Error(waveform.path + ": no reference edge has a divider edge within half a reference period");

    // Count an unpaired trailing edge as a slip unless its partner can lie after the record
    auto trailing = [&](const std::vector<double>& edges, std::size_t from, const std::string& name) {
        for (std::size_t index = from; index < edges.size(); ++index) {
            if (time.back() - edges[index] <= half_period)
                continue;
            record.unpaired.push_back("the " + name + " edge at " + format(edges[index] * 1e9) +
                                      " ns has no partner, so an edge is missing or extra");
            ++record.slips;
        }
    };
    trailing(references, first_reference + count, reference);
    trailing(dividers, first_divider + count, divider);
    return record;
}

double frequency_ppm(const PhaseCycle& first, const PhaseCycle& last)
{
    const double reference_span = last.reference_time - first.reference_time;
    const double divider_span = last.divider_time - first.divider_time;
    if (!(reference_span > 0.0) || !(divider_span > 0.0))
        throw Error("no frequency, the edges from " + format(first.reference_time * 1e9) + " to " +
                    format(last.reference_time * 1e9) + " ns span no time");
    return (reference_span / divider_span - 1.0) * 1e6;
}

PhaseResult summarize_phase(const PhaseRecord& record, std::size_t window, std::size_t start_cycles)
{
    const auto& cycles = record.cycles;
    if (window == 0 || start_cycles == 0)
        throw Error("the lock and start windows must hold at least one cycle");
    if (cycles.size() < window + 1 || cycles.size() < start_cycles + 1)
        throw Error("too few edges, " + std::to_string(cycles.size()) +
                    " reference edges are paired and the windows need " +
                    std::to_string(std::max(window, start_cycles) + 1));
    if (!record.unpaired.empty())
        throw Error("no result, " + record.unpaired.front());

    auto check = [&](std::size_t first, std::size_t last) {
        for (std::size_t index = first; index < last; ++index) {
            if (cycles[index].slipped)
                throw Error("no result, the reference edge at " + format(cycles[index].reference_time * 1e9) +
                            " ns is paired with a divider edge " + format(cycles[index].error * 1e12) +
                            " ps away, more than half a reference period, so a cycle slipped or an edge is missing");
        }
    };

    PhaseResult result;
    result.edges = cycles.size();
    result.slips = record.slips;

    // Take the largest error and the frequency error over the last cycles
    check(cycles.size() - window - 1, cycles.size());
    for (auto cycle = cycles.end() - window; cycle != cycles.end(); ++cycle)
        result.lock = std::max(result.lock, std::abs(cycle->error));
    result.last = cycles.back().error;
    result.last_ppm = frequency_ppm(cycles[cycles.size() - window - 1], cycles.back());

    // Take the starting state from the first cycles
    check(0, start_cycles + 1);
    result.start_error = cycles.front().error;
    result.start_ppm = frequency_ppm(cycles.front(), cycles[start_cycles]);
    return result;
}

EdgeSeries read_edge_errors(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error(path + ": cannot open file");

    EdgeSeries series;
    std::string line;
    std::size_t line_number = 0;
    std::size_t width = 1;
    std::size_t column = 0;
    std::optional<std::size_t> time_column;
    bool header_read = false;
    while (std::getline(file, line)) {
        ++line_number;
        const std::string where = path + ":" + std::to_string(line_number) + ": ";

        // Drop comments and split on commas or blanks
        line = line.substr(0, line.find('#'));
        std::replace(line.begin(), line.end(), ',', ' ');
        std::istringstream stream(line);
        std::vector<std::string> tokens;
        std::string token;
        while (stream >> token)
            tokens.push_back(token);
        if (tokens.empty())
            continue;

        // Take a header naming error_ps, or else one number a line
        double value;
        if (!header_read && series.errors.empty() && !parse_number(tokens.front(), value)) {
            auto found = std::find(tokens.begin(), tokens.end(), "error_ps");
            if (found == tokens.end())
                throw Error(where + "header names no error_ps column");
            width = tokens.size();
            column = found - tokens.begin();
            auto time = std::find(tokens.begin(), tokens.end(), "t_ref_ns");
            if (time != tokens.end())
                time_column = time - tokens.begin();
            header_read = true;
            continue;
        }
        if (tokens.size() != width)
            throw Error(where + "row holds " + std::to_string(tokens.size()) + " fields, expected " +
                        std::to_string(width));
        for (const auto& field : tokens) {
            if (!parse_number(field, value))
                throw Error(where + "'" + field + "' is not a number");
        }
        parse_number(tokens[column], value);
        series.errors.push_back(value * 1e-12);
        if (time_column) {
            parse_number(tokens[*time_column], value);
            if (!series.times.empty() && !(value * 1e-9 > series.times.back()))
                throw Error(where + "t_ref_ns does not increase");
            series.times.push_back(value * 1e-9);
        }
    }

    if (series.errors.empty())
        throw Error(path + ": no edges");
    return series;
}

Comparison compare_edges(const std::vector<double>& transistor, const std::vector<double>& model)
{
    // Allow one edge more or less at the end of the run, where the two stop times can split an edge
    if (transistor.size() < 2)
        throw Error("the transistor run holds fewer than two edges");
    if (model.size() + 1 < transistor.size() || model.size() > transistor.size() + 1)
        throw Error("the model gives " + std::to_string(model.size()) + " edges and the transistor run " +
                    std::to_string(transistor.size()) + ", so they cannot be paired one to one");

    Comparison result;
    for (double error : transistor)
        result.excursion = std::max(result.excursion, std::abs(error));
    if (!(result.excursion > 0.0))
        throw Error("the transistor run has no excursion to compare against");

    result.edges = std::min(transistor.size(), model.size());
    for (std::size_t index = 0; index < result.edges; ++index) {
        const double difference = std::abs(model[index] - transistor[index]);
        if (difference > result.difference) {
            result.difference = difference;
            result.worst_edge = index;
        }
    }
    result.share = 100.0 * result.difference / result.excursion;
    return result;
}

namespace {

// Stepped less held at each edge. Both runs start on the same edge, so edge k of one is edge k of the other,
// and where both carry times, a pair more than a quarter period apart means an edge is missing.
std::vector<double> response(const EdgeSeries& held, const EdgeSeries& stepped, const std::string& name)
{
    if (held.errors.size() < 2 || stepped.errors.size() < 2)
        throw Error("the " + name + " runs hold fewer than two edges");
    if (held.errors.size() + 1 < stepped.errors.size() || held.errors.size() > stepped.errors.size() + 1)
        throw Error("the " + name + " held run gives " + std::to_string(held.errors.size()) +
                    " edges and the stepped run " + std::to_string(stepped.errors.size()) +
                    ", so they cannot be paired one to one");
    const std::size_t count = std::min(held.errors.size(), stepped.errors.size());
    if (!held.times.empty() && !stepped.times.empty()) {
        const double quarter = 0.25 * (held.times[1] - held.times[0]);
        for (std::size_t index = 0; index < count; ++index) {
            if (std::abs(stepped.times[index] - held.times[index]) > quarter)
                throw Error("edge " + std::to_string(index) + " of the " + name + " runs lies at " +
                            format(held.times[index] * 1e9) + " ns held and " + format(stepped.times[index] * 1e9) +
                            " ns stepped, so an edge is missing or extra");
        }
    }
    std::vector<double> difference(count);
    for (std::size_t index = 0; index < count; ++index)
        difference[index] = stepped.errors[index] - held.errors[index];
    return difference;
}

}  // namespace

Comparison compare_responses(const EdgeSeries& held, const EdgeSeries& stepped, const EdgeSeries& model_held,
                             const EdgeSeries& model_stepped)
{
    return compare_edges(response(held, stepped, "transistor"), response(model_held, model_stepped, "model"));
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
