// Logic pins
#pragma once

#include "params.hpp"

#include <cstdint>
#include <memory>
#include <string>

namespace model {

struct LogicInputs {
    bool clk = false;
    bool rst_n = false;
    bool div = false;
    int fc_q = 0;
    bool lead_ref = false;
    bool lead_div = false;
    bool vt_hi = false;
    bool vt_lo = false;
    int addr = 0;
    int wdata = 0;
    bool we = false;
};

struct LogicOutputs {
    bool fc_en = false;
    bool fc_clr = false;
    bool en = false;
    int band = 0;
    int trim = 0;
    bool hold = true;
    int vsel = 0;
    int chan = 0;
    int rdata = 0;
};

class Logic {
public:
    virtual ~Logic() = default;

    virtual LogicOutputs evaluate(const LogicInputs& inputs) = 0;

    // Inner registers by path below synth_logic
    virtual std::uint64_t peek(const std::string& path, int& width) = 0;
    virtual void poke(const std::string& path, std::uint64_t value) = 0;
};

std::unique_ptr<Logic> make_logic();

// vtune monitor thresholds
// Each comparator trips the margin inside its rail and releases the hysteresis further toward vmid. The values
// are vtmon's at tt in its own bench (run vtmon-3, schematic), the mean of its two sides.
constexpr double monitor_margin_v = 0.43;
constexpr double monitor_hysteresis_v = 0.044;

struct MonitorFlags {
    bool high = false;
    bool low = false;
};

// The typical trips at a supply
MonitorTrips typical_trips(double vdd);

// Comparator outputs at a vtune, given their outputs just before
MonitorFlags monitor_flags(double vtune, const MonitorTrips& trips, MonitorFlags before);
MonitorFlags monitor_flags(double vtune, double vdd, MonitorFlags before);

}  // namespace model
