// Loop filter in closed form
#include "filter.hpp"

#include <algorithm>
#include <cmath>

namespace model {

namespace {

// Gauss-Legendre, eight nodes on [-1, 1]
constexpr double nodes[8] = {-0.9602898564975363, -0.7966664774136267, -0.5255324099163290, -0.1834346424956498,
                             0.1834346424956498,  0.5255324099163290,  0.7966664774136267,  0.9602898564975363};
constexpr double weights[8] = {0.1012285362903763, 0.2223810344533745, 0.3137066458778873, 0.3626837833783620,
                               0.3626837833783620, 0.3137066458778873, 0.2223810344533745, 0.1012285362903763};

}  // namespace

FilterSegment::FilterSegment(const FilterState& start, const FilterInputs& in)
{
    const double total = in.c1 + in.c2;

    if (in.hold_conductance <= 0.0) {
        // Total charge ramps, the difference across R decays with R times C1 in series with C2
        const double series = in.c1 * in.c2 / total;
        const double tau = in.r * series;
        const double charge = in.c1 * start.v1 + in.c2 * start.vtune;
        const double difference = start.vtune - start.v1;
        const double final_difference = in.current * in.r * in.c1 / total;
        rate[0] = 1.0 / tau;
        rate[1] = 0.0;

        v2.a = (charge + in.c1 * final_difference) / total;
        v2.b = in.current / total;
        v2.p[0] = in.c1 * (difference - final_difference) / total;
        v1.a = (charge - in.c2 * final_difference) / total;
        v1.b = in.current / total;
        v1.p[0] = -in.c2 * (difference - final_difference) / total;
        return;
    }

    // Held to vset: both nodes settle on vset, moved by the current through the held network
    const double across = 1.0 / in.r + std::max(0.0, in.bridge_conductance);
    const double gh = in.hold_conductance;
    const double gp = std::max(0.0, in.precharge_conductance);
    const double a11 = -(across + gh) / in.c2;
    const double a12 = across / in.c2;
    const double a21 = across / in.c1;
    const double a22 = -(across + gp) / in.c1;
    const double trace = a11 + a22;
    const double determinant = a11 * a22 - a12 * a21;
    const double root = std::sqrt(std::max(0.0, 0.25 * trace * trace - determinant));
    const double fast = 0.5 * trace - root;
    const double slow = 0.5 * trace + root;
    rate[0] = -fast;
    rate[1] = -slow;

    const double network = gh * across + gp * across + gh * gp;
    const double final_vtune = in.vset + in.current * (across + gp) / network;
    const double final_v1 = in.vset + in.current * across / network;
    const double y2 = start.vtune - final_vtune;
    const double y1 = start.v1 - final_v1;

    // Expand exp(A t) by its two eigenvalues
    const double span = fast - slow;
    v2.a = final_vtune;
    v2.p[0] = ((a11 - slow) * y2 + a12 * y1) / span;
    v2.p[1] = -((a11 - fast) * y2 + a12 * y1) / span;
    v1.a = final_v1;
    v1.p[0] = (a21 * y2 + (a22 - slow) * y1) / span;
    v1.p[1] = -(a21 * y2 + (a22 - fast) * y1) / span;
}

double FilterSegment::evaluate(const Node& node, const double rate[2], double t)
{
    return node.a + node.b * t + node.p[0] * std::exp(-rate[0] * t) + node.p[1] * std::exp(-rate[1] * t);
}

double FilterSegment::vtune(double t) const
{
    return evaluate(v2, rate, t);
}

FilterState FilterSegment::state(double t) const
{
    return {evaluate(v1, rate, t), evaluate(v2, rate, t)};
}

double FilterSegment::integrate(const std::function<double(double)>& g, double t0, double t1) const
{
    if (t1 <= t0)
        return 0.0;

    // Grow the pieces from one fast time constant, so the early decay is resolved
    double piece = rate[0] > 0.0 ? std::min(t1 - t0, 0.5 / rate[0]) : t1 - t0;
    piece = std::max(piece, (t1 - t0) * 1e-6);
    double sum = 0.0;
    double start = t0;
    while (start < t1) {
        const double stop = std::min(t1, start + piece);
        const double half = 0.5 * (stop - start);
        const double middle = start + half;
        double part = 0.0;
        for (int k = 0; k < 8; ++k)
            part += weights[k] * g(vtune(middle + half * nodes[k]));
        sum += part * half;
        start = stop;
        piece *= 2.0;
    }
    return sum;
}

}  // namespace model
