// Waveform reading and edges
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// Hysteresis around the threshold, as a fraction of the signal swing
constexpr double hysteresis_fraction = 0.05;

struct Waveform {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;
};

struct Edges {
    std::vector<double> times;
    double minimum = 0.0;
    double maximum = 0.0;
    double hysteresis = 0.0;
};

Waveform read_waveform(const std::string& path);

bool parse_number(const std::string& token, double& value);

Edges rising_edges(const std::vector<double>& time, const std::vector<double>& values,
                   double threshold, std::size_t first, std::size_t last);

Edges rising_edges(const std::vector<double>& time, const std::vector<double>& values,
                   double threshold);

}  // namespace measure
