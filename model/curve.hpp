// Monotone curves against vtune
#pragma once

#include "params.hpp"

namespace model {

enum class Extend { saturate, hold };

class Curve {
public:
    Curve() = default;
    Curve(const Points& x, const Points& y, Extend extend);

    double value(double v) const;
    double slope(double v) const;
    double low() const { return x[0]; }
    double high() const { return x[vtune_point_count - 1]; }

private:
    Points x{};
    Points y{};
    Points d{};
    Extend extend = Extend::hold;
};

}  // namespace model
