// Loop filter in closed form
#pragma once

#include <functional>

namespace model {

struct FilterState {
    double v1 = 0.0;
    double vtune = 0.0;
};

struct FilterInputs {
    double r = 0.0;
    double c1 = 0.0;
    double c2 = 0.0;
    double current = 0.0;
    // Held network from vset: to vtune, to C1 past R, and between the two beside R
    double hold_conductance = 0.0;
    double precharge_conductance = 0.0;
    double bridge_conductance = 0.0;
    double vset = 0.0;
};

// Node voltages a + b t + p0 exp(-rate0 t) + p1 exp(-rate1 t), exact while the inputs hold
class FilterSegment {
public:
    FilterSegment(const FilterState& start, const FilterInputs& inputs);

    double vtune(double t) const;
    FilterState state(double t) const;
    double fastest_rate() const { return rate[0]; }
    double slowest_rate() const { return rate[1]; }

    // Integrate g(vtune(t)) over [t0, t1]
    double integrate(const std::function<double(double)>& g, double t0, double t1) const;

private:
    struct Node {
        double a = 0.0;
        double b = 0.0;
        double p[2] = {0.0, 0.0};
    };

    static double evaluate(const Node& node, const double rate[2], double t);

    Node v1;
    Node v2;
    double rate[2] = {0.0, 0.0};
};

}  // namespace model
