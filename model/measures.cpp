// Loop figures
#include "measures.hpp"

#include "curve.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <sstream>

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

std::string format(double value)
{
    std::ostringstream stream;
    stream.precision(6);
    stream << value;
    return stream.str();
}

using Matrix = std::array<std::array<double, 4>, 4>;

Matrix multiply(const Matrix& a, const Matrix& b)
{
    Matrix product{};
    for (int i = 0; i < 4; ++i) {
        for (int j = 0; j < 4; ++j) {
            for (int k = 0; k < 4; ++k)
                product[i][j] += a[i][k] * b[k][j];
        }
    }
    return product;
}

// Matrix exponential by scaling and squaring of a Taylor series
Matrix exponential(const Matrix& a)
{
    double norm = 0.0;
    for (const auto& row : a) {
        double sum = 0.0;
        for (double value : row)
            sum += std::abs(value);
        norm = std::max(norm, sum);
    }
    int squarings = 0;
    while (norm > 0.25) {
        norm *= 0.5;
        ++squarings;
    }
    const double scale = std::ldexp(1.0, -squarings);

    Matrix result{};
    Matrix term{};
    for (int i = 0; i < 4; ++i) {
        result[i][i] = 1.0;
        term[i][i] = 1.0;
    }
    for (int order = 1; order <= 18; ++order) {
        Matrix scaled = multiply(term, a);
        for (auto& row : scaled) {
            for (double& value : row)
                value *= scale / order;
        }
        term = scaled;
        for (int i = 0; i < 4; ++i) {
            for (int j = 0; j < 4; ++j)
                result[i][j] += term[i][j];
        }
    }
    for (int k = 0; k < squarings; ++k)
        result = multiply(result, result);
    return result;
}

}  // namespace

std::complex<double> open_loop(const LoopGain& gain, double hz)
{
    const std::complex<double> s(0.0, 2.0 * pi * hz);
    const double total = gain.c1 + gain.c2;
    const double series = gain.c1 * gain.c2 / total;
    const std::complex<double> impedance =
        (1.0 + s * gain.r * gain.c1) / (s * total * (1.0 + s * gain.r * series));
    return gain.icp * gain.kvco / gain.modulus * impedance / s * std::exp(-s * gain.delay);
}

Margin loop_margin(const LoopGain& gain)
{
    if (!(gain.icp > 0.0 && gain.kvco > 0.0 && gain.modulus > 0.0 && gain.r > 0.0 && gain.c1 > 0.0 &&
          gain.c2 >= 0.0 && gain.delay >= 0.0))
        throw Error("open-loop gain needs positive pump current, oscillator gain, modulus, R and C1 (Icp " +
                    format(gain.icp) + " A, Kvco " + format(gain.kvco) + " Hz/V)");

    // Bisect on a log scale, where the magnitude falls monotonically
    double low = 1.0;
    double high = 1e12;
    if (std::abs(open_loop(gain, low)) < 1.0 || std::abs(open_loop(gain, high)) > 1.0)
        throw Error("open-loop gain does not cross unity between 1 Hz and 1 THz");
    for (int iteration = 0; iteration < 200 && high / low > 1.0 + 1e-13; ++iteration) {
        const double middle = std::sqrt(low * high);
        (std::abs(open_loop(gain, middle)) > 1.0 ? low : high) = middle;
    }
    Margin margin;
    margin.crossover_hz = std::sqrt(low * high);

    // Unwrap the phase: two integrators, the zero, the pole and the delay
    const double w = 2.0 * pi * margin.crossover_hz;
    const double series = gain.c1 * gain.c2 / (gain.c1 + gain.c2);
    const double phase = -pi + std::atan(w * gain.r * gain.c1) - std::atan(w * gain.r * series) - w * gain.delay;
    margin.phase_margin_deg = 180.0 + phase * 180.0 / pi;
    return margin;
}

double lock_vtune(const Params& params, int band, int modulus, double offset_hz)
{
    const Curve curve = band_curve(params, band);
    const double target = modulus * params.reference_hz - offset_hz;
    double low = 0.0;
    double high = params.vdd;
    if (curve.value(low) > target || curve.value(high) < target)
        throw Error("band " + std::to_string(band) + " cannot reach " + format(target * 1e-9) + " GHz between 0 V and vdd");
    for (int iteration = 0; iteration < 100; ++iteration) {
        const double middle = 0.5 * (low + high);
        (curve.value(middle) < target ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

namespace {

LoopGain gain_at(const Params& params, int band, int trim, int modulus, double v)
{
    const Curve frequency = band_curve(params, band);
    const Curve load(params.vtune_points, params.vtune_load(), Extend::hold);
    const Curve up(params.vtune_points, params.pump_up_a.at(trim), Extend::hold);
    const Curve down(params.vtune_points, params.pump_dn_a.at(trim), Extend::hold);

    LoopGain gain;
    gain.vtune = v;
    gain.icp = 0.5 * (up.value(v) + down.value(v));
    gain.kvco = frequency.slope(v);
    gain.modulus = modulus;
    gain.r = params.filter_r_ohm;
    gain.c1 = params.filter_c1_f;
    gain.c2 = params.filter_c2_f + load.value(v);
    gain.delay = 0.5 / params.reference_hz;
    return gain;
}

}  // namespace

LoopGain operating_point(const Params& params, int band, int trim, int modulus)
{
    return gain_at(params, band, trim, modulus, lock_vtune(params, band, modulus));
}

Span margin_span(const Params& params, int band, int trim, int modulus, double half_width_hz, int samples)
{
    if (samples < 2)
        throw Error("a margin span needs at least two samples");
    const Curve curve = band_curve(params, band);
    const double centre = curve.value(held_vtune(params, band, params.vmid()));

    // Find the span's ends on the monotone curve
    const auto solve = [&](double target) {
        double low = 0.0;
        double high = params.vdd;
        for (int iteration = 0; iteration < 100; ++iteration) {
            const double middle = 0.5 * (low + high);
            (curve.value(middle) < target ? low : high) = middle;
        }
        return 0.5 * (low + high);
    };
    Span span;
    span.vtune_low = solve(centre - half_width_hz);
    span.vtune_high = solve(centre + half_width_hz);

    // Take the worst margin and the bandwidth's extremes across it
    span.worst_margin_deg = 180.0;
    span.bandwidth_low_hz = 1e30;
    span.bandwidth_high_hz = 0.0;
    for (int k = 0; k < samples; ++k) {
        const double v = span.vtune_low + (span.vtune_high - span.vtune_low) * k / (samples - 1);
        const Margin margin = loop_margin(gain_at(params, band, trim, modulus, v));
        span.worst_margin_deg = std::min(span.worst_margin_deg, margin.phase_margin_deg);
        span.bandwidth_low_hz = std::min(span.bandwidth_low_hz, margin.crossover_hz);
        span.bandwidth_high_hz = std::max(span.bandwidth_high_hz, margin.crossover_hz);
    }
    return span;
}

std::vector<FrequencyPoint> divided_frequency(const std::vector<double>& edges, int modulus)
{
    std::vector<FrequencyPoint> points;
    for (std::size_t k = 1; k < edges.size(); ++k) {
        const double interval = edges[k] - edges[k - 1];
        if (!(interval > 0.0))
            throw Error("divided edges must rise in time (edge " + std::to_string(k) + ")");
        points.push_back({edges[k], modulus / interval});
    }
    return points;
}

double settle_time(const std::vector<FrequencyPoint>& points, double target_hz, double tolerance_ppm,
                   double minimum_tail_s)
{
    if (points.size() < 2)
        throw Error("settling needs at least two frequency points, got " + std::to_string(points.size()));
    if (!(target_hz > 0.0 && tolerance_ppm > 0.0))
        throw Error("settling needs a positive target and tolerance");

    // Find the last interval outside the tolerance
    const double tolerance = tolerance_ppm * 1e-6;
    std::size_t last_outside = points.size();
    for (std::size_t k = points.size(); k-- > 0;) {
        if (std::abs(points[k].frequency / target_hz - 1.0) > tolerance) {
            last_outside = k;
            break;
        }
    }
    if (last_outside == points.size() - 1)
        throw Error("never settles: the last interval, at " + format(points.back().time * 1e6) + " us, is " +
                    format((points.back().frequency / target_hz - 1.0) * 1e6) + " ppm off");
    const double settled = last_outside == points.size() ? points.front().time : points[last_outside].time;
    if (points.back().time - settled < minimum_tail_s)
        throw Error("the record ends " + format((points.back().time - settled) * 1e6) +
                    " us after settling, too soon to show that it stays within " + format(tolerance_ppm) + " ppm");
    return settled;
}

std::vector<PhaseEdge> pair_edges(const std::vector<double>& reference, const std::vector<double>& divided,
                                  double period)
{
    if (reference.empty())
        throw Error("no reference edges to pair");
    const double half = 0.5 * period;
    std::vector<PhaseEdge> pairs;
    std::size_t next = 0;

    // Skip divided edges that come before the first reference edge's half period
    while (next < divided.size() && divided[next] < reference.front() - half)
        ++next;

    for (std::size_t k = 0; k < reference.size(); ++k) {
        const double edge = reference[k];
        if (next >= divided.size() || divided[next] > edge + half)
            throw Error("missing divided edge: the reference edge at " + format(edge * 1e9) +
                        " ns has none within half a period");
        if (divided[next] < edge - half)
            throw Error("extra divided edge at " + format(divided[next] * 1e9) + " ns, between reference edges");
        if (next + 1 < divided.size() && divided[next + 1] <= edge + half)
            throw Error("extra divided edge: the reference edge at " + format(edge * 1e9) +
                        " ns has two within half a period");
        pairs.push_back({k, edge, edge - divided[next]});
        ++next;
    }
    return pairs;
}

std::vector<double> linear_step_response(const LoopGain& gain, double reference_hz, double step_ppm,
                                         double step_at, const std::vector<double>& times, double start_phase,
                                         double start_time)
{
    // States: phase error (reference minus divided edge, s), vtune and C1 offsets, and the step as input
    Matrix a{};
    const double period = 1.0 / reference_hz;
    a[0][1] = gain.kvco / (gain.modulus * reference_hz);
    a[1][0] = -gain.icp / (period * gain.c2);
    a[1][1] = -1.0 / (gain.r * gain.c2);
    a[1][2] = 1.0 / (gain.r * gain.c2);
    a[2][1] = 1.0 / (gain.r * gain.c1);
    a[2][2] = -1.0 / (gain.r * gain.c1);

    const auto propagate = [](Matrix matrix, double span, const std::array<double, 4>& state) {
        for (auto& row : matrix) {
            for (double& value : row)
                value *= span;
        }
        const Matrix e = exponential(matrix);
        std::array<double, 4> result{};
        for (int i = 0; i < 4; ++i) {
            for (int j = 0; j < 4; ++j)
                result[i] += e[i][j] * state[j];
        }
        return result;
    };

    // Carry the start state to the step, then switch the step on
    const std::array<double, 4> start = {start_phase, 0.0, 0.0, 0.0};
    const double free_span = std::max(0.0, step_at - start_time);
    std::array<double, 4> at_step = propagate(a, free_span, start);
    at_step[3] = 1.0;
    Matrix stepped = a;
    stepped[0][3] = -step_ppm * 1e-6;

    std::vector<double> response;
    for (double time : times) {
        if (time < start_time)
            throw Error("the linear response starts at " + format(start_time * 1e9) + " ns, after " +
                        format(time * 1e9) + " ns");
        if (time <= step_at)
            response.push_back(propagate(a, time - start_time, start)[0]);
        else
            response.push_back(propagate(stepped, time - step_at, at_step)[0]);
    }
    return response;
}

double furthest_from(double first, double second, double target)
{
    return std::abs(second - target) > std::abs(first - target) ? second : first;
}

double reading_error_pct(int count, int window_cycles, double reference_hz, double curve_hz)
{
    if (window_cycles <= 0 || !(curve_hz > 0.0))
        throw Error("a self-test reading needs a window and a positive band frequency");
    const double reading = count * reference_hz / window_cycles;
    return std::abs(reading / curve_hz - 1.0) * 100.0;
}

}  // namespace model
