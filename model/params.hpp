// Characterisation parameters
#pragma once

#include <array>
#include <optional>
#include <stdexcept>
#include <string>

namespace model {

constexpr int vtune_point_count = 5;
constexpr int band_count = 16;
constexpr int trim_count = 32;

using Points = std::array<double, vtune_point_count>;

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// vtune monitor trips. vt_hi rises above high_trip_v and falls below it less high_hysteresis_v, and vt_lo rises
// below low_trip_v and falls above it plus low_hysteresis_v.
struct MonitorTrips {
    double high_trip_v = 0.0;
    double high_hysteresis_v = 0.0;
    double low_trip_v = 0.0;
    double low_hysteresis_v = 0.0;
};

struct Params {
    std::string corner;
    double vdd = 0.0;
    double reference_hz = 0.0;
    Points vtune_points{};
    std::array<Points, band_count> band{};
    std::array<Points, band_count> vtune_offset_v{};
    std::array<bool, band_count> band_read{};

    // Bands known only at vmid, from the band search's own runs
    std::array<bool, band_count> vmid_only{};
    std::array<double, band_count> vmid_hz{};
    std::array<double, band_count> vmid_offset_v{};
    Points vtune_load_f{};
    double vtune_ripple_v = 0.0;

    // The pump's own output capacitance, which shares vtune with the varactors
    Points pump_load_f{};
    std::array<Points, trim_count> pump_up_a{};
    std::array<Points, trim_count> pump_dn_a{};
    double pfd_overlap_s = 0.0;
    double divider_delay_s = 0.0;
    double filter_r_ohm = 0.0;
    double filter_c1_f = 0.0;
    double filter_c2_f = 0.0;
    // Held network as a delta from the vset level: to vtune, to C1, and from vtune to C1 beside R
    double hold_r_ohm = 0.0;
    double precharge_r_ohm = 0.0;
    double bridge_r_ohm = 0.0;
    std::array<double, 3> vset_v{};
    std::optional<double> lockwin_s;

    // Divided edge minus reference edge where detector, pump, filter and lock window leave no net charge
    std::optional<double> static_phase_s;

    // Trips of the monitor's own deck at this corner, or the typical ones scaled to vdd when absent
    std::optional<MonitorTrips> monitor;

    double lock_window() const { return lockwin_s.value_or(1.0e-9); }
    double vmid() const { return vset_v[1]; }
    Points vtune_load() const;
    MonitorTrips monitor_trips() const;
    bool every_band() const;
    void require_band(int code) const;
    void require_curve(int code, const std::string& use) const;
};

// A drift end holds only what moves with temperature and supply, and the model keeps the home divider and PFD
enum class Records { full, drift_end };

Params read_params(const std::string& path, Records records = Records::full);
Params parse_params(const std::string& text, const std::string& name, Records records = Records::full);

}  // namespace model
