// Verilated logic
#include "logic.hpp"
#include "params.hpp"

#include "Vsynth_logic.h"
#include "verilated.h"
#include "verilated_vpi.h"

#include <cmath>

namespace model {

namespace {

class VerilatedLogic : public Logic {
public:
    VerilatedLogic() : context(std::make_unique<VerilatedContext>())
    {
        context->debug(0);
        context->threads(1);
        Verilated::threadContextp(context.get());
        top = std::make_unique<Vsynth_logic>(context.get(), "TOP");
    }

    // Point Verilator at this model first, since scopes are erased through the thread's context
    ~VerilatedLogic() override
    {
        Verilated::threadContextp(context.get());
        top->final();
        top.reset();
    }

    LogicOutputs evaluate(const LogicInputs& in) override
    {
        top->clk = in.clk;
        top->rst_n = in.rst_n;
        top->div = in.div;
        top->fc_q = static_cast<std::uint16_t>(in.fc_q & 0x3fff);
        top->lead_ref = in.lead_ref;
        top->lead_div = in.lead_div;
        top->vt_hi = in.vt_hi;
        top->vt_lo = in.vt_lo;
        top->addr = static_cast<std::uint8_t>(in.addr & 0xf);
        top->wdata = static_cast<std::uint8_t>(in.wdata & 0xff);
        top->we = in.we;
        top->eval();

        LogicOutputs out;
        out.fc_en = top->fc_en;
        out.fc_clr = top->fc_clr;
        out.en = top->en;
        out.band = top->band & 0xf;
        out.trim = top->trim & 0x1f;
        out.hold = top->hold;
        out.vsel = top->vsel & 0x3;
        out.chan = top->chan & 0x1;
        out.rdata = top->rdata & 0xff;
        return out;
    }

    std::uint64_t peek(const std::string& path, int& width) override
    {
        vpiHandle handle = find(path);
        width = vpi_get(vpiSize, handle);
        if (width < 1 || width > 64)
            throw Error("logic signal " + path + " is " + std::to_string(width) + " bits wide, outside 1 to 64");
        s_vpi_value value;
        value.format = vpiVectorVal;
        vpi_get_value(handle, &value);
        std::uint64_t result = value.value.vector[0].aval;
        if (width > 32)
            result |= static_cast<std::uint64_t>(value.value.vector[1].aval) << 32;
        return result;
    }

    void poke(const std::string& path, std::uint64_t data) override
    {
        vpiHandle handle = find(path);
        s_vpi_vecval words[2] = {};
        words[0].aval = static_cast<decltype(words[0].aval)>(data & 0xffffffffu);
        words[1].aval = static_cast<decltype(words[1].aval)>(data >> 32);
        s_vpi_value value;
        value.format = vpiVectorVal;
        value.value.vector = words;
        vpi_put_value(handle, &value, nullptr, vpiNoDelay);
    }

private:
    vpiHandle find(const std::string& path)
    {
        // Point VPI at this model, since several may have lived in this thread
        Verilated::threadContextp(context.get());
        const std::string name = "TOP.synth_logic." + path;
        vpiHandle handle = vpi_handle_by_name(const_cast<PLI_BYTE8*>(name.c_str()), nullptr);
        if (!handle)
            throw Error("logic signal " + name + " is not visible through VPI");
        return handle;
    }

    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vsynth_logic> top;
};

}  // namespace

std::unique_ptr<Logic> make_logic()
{
    return std::make_unique<VerilatedLogic>();
}

MonitorTrips typical_trips(double vdd)
{
    if (!std::isfinite(vdd) || vdd <= 2 * (monitor_margin_v + monitor_hysteresis_v))
        throw Error("the vtune monitor's thresholds cross at a supply of " + std::to_string(vdd) + " V");
    return {vdd - monitor_margin_v, monitor_hysteresis_v, monitor_margin_v, monitor_hysteresis_v};
}

MonitorFlags monitor_flags(double vtune, const MonitorTrips& trips, MonitorFlags before)
{
    if (!std::isfinite(vtune))
        throw Error("the vtune monitor was given a vtune of " + std::to_string(vtune) + " V");

    // Trip at the margin, release past the hysteresis
    MonitorFlags flags = before;
    if (vtune > trips.high_trip_v)
        flags.high = true;
    else if (vtune < trips.high_trip_v - trips.high_hysteresis_v)
        flags.high = false;
    if (vtune < trips.low_trip_v)
        flags.low = true;
    else if (vtune > trips.low_trip_v + trips.low_hysteresis_v)
        flags.low = false;
    return flags;
}

MonitorFlags monitor_flags(double vtune, double vdd, MonitorFlags before)
{
    return monitor_flags(vtune, typical_trips(vdd), before);
}

}  // namespace model
