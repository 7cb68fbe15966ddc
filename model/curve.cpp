// Monotone curves against vtune
#include "curve.hpp"

#include <cmath>
#include <string>

namespace model {

namespace {

constexpr int last = vtune_point_count - 1;

double sign(double value)
{
    return (value > 0.0) - (value < 0.0);
}

double end_slope(double h0, double h1, double m0, double m1)
{
    double slope = ((2.0 * h0 + h1) * m0 - h0 * m1) / (h0 + h1);
    if (sign(slope) != sign(m0))
        slope = 0.0;
    else if (sign(m0) != sign(m1) && std::abs(slope) > 3.0 * std::abs(m0))
        slope = 3.0 * m0;
    return slope;
}

}  // namespace

Curve::Curve(const Points& x, const Points& y, Extend extend) : x(x), y(y), extend(extend)
{
    Points h{};
    Points m{};
    for (int k = 0; k < last; ++k) {
        h[k] = x[k + 1] - x[k];
        m[k] = (y[k + 1] - y[k]) / h[k];
    }

    // Take harmonic means inside, so no segment overshoots its end values
    for (int k = 1; k < last; ++k) {
        if (m[k - 1] * m[k] <= 0.0) {
            d[k] = 0.0;
        } else {
            const double w1 = 2.0 * h[k] + h[k - 1];
            const double w2 = h[k] + 2.0 * h[k - 1];
            d[k] = (w1 + w2) / (w1 / m[k - 1] + w2 / m[k]);
        }
    }
    d[0] = end_slope(h[0], h[1], m[0], m[1]);
    d[last] = end_slope(h[last - 1], h[last - 2], m[last - 1], m[last - 2]);
}

double Curve::value(double v) const
{
    // Beyond the window the varactor flattens, so the end slope decays over one segment width
    if (v < x[0]) {
        if (extend == Extend::hold)
            return y[0];
        const double scale = x[1] - x[0];
        return y[0] - d[0] * scale * (1.0 - std::exp((v - x[0]) / scale));
    }
    if (v > x[last]) {
        if (extend == Extend::hold)
            return y[last];
        const double scale = x[last] - x[last - 1];
        return y[last] + d[last] * scale * (1.0 - std::exp(-(v - x[last]) / scale));
    }

    int k = 0;
    while (k < last - 1 && v > x[k + 1])
        ++k;
    const double h = x[k + 1] - x[k];
    const double t = (v - x[k]) / h;
    const double t2 = t * t;
    const double t3 = t2 * t;
    return (2.0 * t3 - 3.0 * t2 + 1.0) * y[k] + (t3 - 2.0 * t2 + t) * h * d[k] + (-2.0 * t3 + 3.0 * t2) * y[k + 1] +
           (t3 - t2) * h * d[k + 1];
}

double Curve::slope(double v) const
{
    if (v < x[0]) {
        if (extend == Extend::hold)
            return 0.0;
        return d[0] * std::exp((v - x[0]) / (x[1] - x[0]));
    }
    if (v > x[last]) {
        if (extend == Extend::hold)
            return 0.0;
        return d[last] * std::exp(-(v - x[last]) / (x[last] - x[last - 1]));
    }

    int k = 0;
    while (k < last - 1 && v > x[k + 1])
        ++k;
    const double h = x[k + 1] - x[k];
    const double t = (v - x[k]) / h;
    const double t2 = t * t;
    return (6.0 * t2 - 6.0 * t) / h * y[k] + (3.0 * t2 - 4.0 * t + 1.0) * d[k] + (-6.0 * t2 + 6.0 * t) / h * y[k + 1] +
           (3.0 * t2 - 2.0 * t) * d[k + 1];
}

Points band_points(const Params& params, int band)
{
    params.require_curve(band, "as a curve");
    Points points{};
    for (int k = 0; k < vtune_point_count; ++k)
        points[k] = params.vtune_points[k] + params.vtune_offset_v[band][k];
    for (int k = 1; k < vtune_point_count; ++k) {
        if (!(points[k] > points[k - 1]))
            throw Error("band " + std::to_string(band) + ": the node voltages of its curve do not ascend");
    }
    return points;
}

Curve band_curve(const Params& params, int band)
{
    const Points points = band_points(params, band);
    return Curve(points, params.band[band], Extend::saturate);
}

double held_vtune(const Params& params, int band, double vset)
{
    params.require_band(band);
    if (params.vmid_only[band]) {
        if (vset != params.vmid())
            params.require_curve(band, "a hold at " + std::to_string(vset) + " V");
        return vset + params.vmid_offset_v[band];
    }
    const Points& held = params.vtune_points;
    const Points& offset = params.vtune_offset_v[band];
    if (vset <= held[0])
        return vset + offset[0];
    for (int k = 1; k < vtune_point_count; ++k) {
        if (vset <= held[k]) {
            const double share = (vset - held[k - 1]) / (held[k] - held[k - 1]);
            return vset + offset[k - 1] + share * (offset[k] - offset[k - 1]);
        }
    }
    return vset + offset[last];
}

double held_frequency(const Params& params, int band)
{
    params.require_band(band);
    if (params.vmid_only[band])
        return params.vmid_hz[band];
    return band_curve(params, band).value(held_vtune(params, band, params.vmid()));
}

}  // namespace model
