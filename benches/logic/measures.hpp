// Measurements on loop histories
#pragma once

#include <algorithm>
#include <cmath>
#include <deque>
#include <stdexcept>
#include <vector>

namespace logic_bench {

struct FrequencySample {
    double time = 0.0;
    double frequency = 0.0;
};

// Time after which the frequency, averaged over eight samples, stays within 1 ppm of the target.
// A run that never gets there gives the time of its last sample.
inline double settle_time(const std::vector<FrequencySample>& history, double target_hz, double from)
{
    double last_outside = from;
    double sum = 0.0;
    std::deque<double> recent;
    for (const FrequencySample& sample : history) {
        if (sample.time < from)
            continue;
        recent.push_back(sample.frequency);
        sum += sample.frequency;
        if (recent.size() > 8) {
            sum -= recent.front();
            recent.pop_front();
        }
        if (recent.size() < 8 || std::abs(sum / 8.0 - target_hz) > 1e-6 * target_hz)
            last_outside = sample.time;
    }
    return last_outside;
}

// Time from which every reference edge in [from, until] has a divided edge within the window, or -1
inline double reacquired_time(const std::vector<double>& references, const std::vector<double>& dividers,
                              double from, double until, double window)
{
    double since = -1.0;
    for (double edge : references) {
        if (edge < from || edge > until)
            continue;
        const auto next = std::lower_bound(dividers.begin(), dividers.end(), edge);
        double nearest = HUGE_VAL;
        if (next != dividers.end())
            nearest = std::min(nearest, *next - edge);
        if (next != dividers.begin())
            nearest = std::min(nearest, edge - *(next - 1));
        if (nearest > window)
            since = -1.0;
        else if (since < 0.0)
            since = edge;
    }
    return since;
}

// Pump code that the logic gives for a slope in counts, rounded to nearest and clamped; -1 for no slope
inline int trim_for_slope(int slope, int modulus)
{
    constexpr long slope_nominal = 50;
    constexpr long units_nominal = 40;
    constexpr long trim_offset = 24;
    constexpr long n_nominal = 24;
    if (slope <= 0)
        return -1;
    const long limited = std::min(slope, 4095);
    const long numerator = 2 * units_nominal * slope_nominal * modulus + n_nominal * limited;
    const long denominator = 2 * n_nominal * limited;
    return static_cast<int>(std::clamp(numerator / denominator - trim_offset, 0L, 31L));
}

// Monitor bit that vtune samples leave no doubt about: 1 when every sample is beyond the trip point, 0 when every
// sample is back past the release point, else -1. A release below the trip is the high comparator's.
inline int monitor_expected(const std::vector<double>& samples, double trip, double release)
{
    if (samples.empty())
        throw std::invalid_argument("no vtune samples");
    if (!(trip != release))
        throw std::invalid_argument("the trip and release points must differ");
    const bool high = release < trip;
    const auto beyond = [&](double v) { return high ? v > trip : v < trip; };
    const auto released = [&](double v) { return high ? v < release : v > release; };
    if (std::all_of(samples.begin(), samples.end(), beyond))
        return 1;
    if (std::all_of(samples.begin(), samples.end(), released))
        return 0;
    return -1;
}

}  // namespace logic_bench
