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

// A band's curve against the node voltage, which sits above the held level by the band's offset
Points band_points(const Params& params, int band);
Curve band_curve(const Params& params, int band);

// Node voltage that the hold switch leaves on the band's oscillator, the offset taken as straight lines
// between the held points and flat beyond them
double held_vtune(const Params& params, int band, double vset);

// Frequency at the node voltage that a hold at vmid leaves, which a band known only at vmid also gives
double held_frequency(const Params& params, int band);

}  // namespace model
