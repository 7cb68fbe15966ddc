// Measurements on loop histories
#pragma once

#include <algorithm>
#include <cmath>
#include <deque>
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

}  // namespace logic_bench
