// Event-driven loop model
#include "loop.hpp"

#include "curve.hpp"
#include "drift.hpp"
#include "filter.hpp"
#include "logic.hpp"

#include <algorithm>
#include <cmath>
#include <deque>
#include <limits>
#include <queue>
#include <random>

namespace model {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

enum class Kind {
    held_start,
    reset_release,
    pfd_reset,
    reference,
    divider_rise,
    sample_ref,
    sample_div,
    clock_fall,
    divider_fall,
};

struct Event {
    double time = 0.0;
    Kind kind = Kind::reference;
    long sequence = 0;

    bool operator>(const Event& other) const
    {
        if (time != other.time)
            return time > other.time;
        if (kind != other.kind)
            return static_cast<int>(kind) > static_cast<int>(other.kind);
        return sequence > other.sequence;
    }
};

std::uint64_t gray_to_binary(std::uint64_t gray)
{
    std::uint64_t binary = gray;
    for (std::uint64_t shift = gray >> 1; shift; shift >>= 1)
        binary ^= shift;
    return binary;
}

std::uint64_t binary_to_gray(std::uint64_t binary)
{
    return binary ^ (binary >> 1);
}

}  // namespace

class Engine {
public:
    Engine(const Params& params, const Scenario& scenario);

    void run_until(double end);
    int read_register(int address);
    double frequency(double v) const;
    double pump_current(int code, double v, bool up_side) const;
    double offset_current(int code, double v) const;
    int physical_band() const;
    int visited_band() const;
    int modulus() const;
    double c2(double v) const;
    bool oscillating() const;
    void build_curves();
    void follow_drift();

    Params params;
    Scenario scenario;
    std::array<Curve, band_count> bands;
    Curve load;
    std::array<Curve, trim_count> up_curves;
    std::array<Curve, trim_count> down_curves;

    std::unique_ptr<Logic> logic;
    LogicInputs in;
    LogicOutputs out;

    double now = 0.0;
    FilterState filter;
    double divider_phase = 0.0;

    bool counting = false;
    double count_phase = 0.0;
    int count_base = 0;
    std::size_t window_index = 0;
    CountWindow window;

    bool up = false;
    bool down = false;
    bool resetting = false;

    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> events;
    long sequence = 0;
    long reference_index = 0;
    std::deque<double> pending_rises;
    double last_divider_rise = -never;
    std::size_t next_write = 0;
    std::deque<RegisterWrite> host_writes;
    std::mt19937 random;
    int crossings = 0;
    bool held = false;
    MonitorFlags monitor;

    struct Drift {
        Params home;
        Params far;
        double start_s = 0.0;
        double length_s = 0.0;
        double share = 0.0;
    };
    std::optional<Drift> drift;

    std::vector<double> reference_edges;
    std::vector<double> divider_edges;
    std::vector<FrequencyPoint> history;
    std::vector<CountWindow> windows;

private:
    void schedule(double time, Kind kind) { events.push({time, kind, sequence++}); }
    double reference_time(long index) const;
    bool stopped(double time) const;
    void schedule_reference();
    void advance(double end);
    void handle(const Event& event);
    void on_reference();
    void on_divider_rise();
    void pfd_edge(bool reference_side);
    void evaluate();
    void apply_outputs();
    void resolve_crossing();
    int count_now() const;
    double drift_offset() const;
};

Engine::Engine(const Params& params_in, const Scenario& scenario_in)
    : params(params_in), scenario(scenario_in), random(scenario_in.crossing.seed)
{
    if (scenario.bypass.enabled && scenario.bypass.band >= 0 && scenario.bypass.band < band_count)
        params.require_band(scenario.bypass.band);
    build_curves();

    // Start a run from enable where the chip has its filter, discharged while it was off
    const double start = scenario.start_vtune.value_or(scenario.bypass.enabled ? params.vmid() : 0.0);
    filter = {scenario.start_c1.value_or(start), start};
    if (scenario.held_offset_hz) {
        if (scenario.held_from_s > 0.0)
            schedule(scenario.held_from_s, Kind::held_start);
        else
            held = true;
    }
    for (std::size_t k = 1; k < scenario.band_drift.size(); ++k) {
        if (!(scenario.band_drift[k].time > scenario.band_drift[k - 1].time))
            throw Error("the band drift's points must come in rising time order");
    }
    std::stable_sort(scenario.writes.begin(), scenario.writes.end(),
              [](const RegisterWrite& a, const RegisterWrite& b) { return a.time < b.time; });

    if (scenario.bypass.enabled) {
        // Place a divided edge the start phase before the first reference edge
        const Bypass& bypass = scenario.bypass;
        if (bypass.band < 0 || bypass.band >= band_count || bypass.trim < 0 || bypass.trim >= trim_count ||
            bypass.vsel < 0 || bypass.vsel > 3)
            throw Error("bypass codes must lie in band 0 to 15, trim 0 to 31 and vsel 0 to 3");
        out.en = true;
        out.hold = bypass.hold;
        out.vsel = bypass.vsel;
        out.band = bypass.band;
        out.trim = bypass.trim;
        out.chan = bypass.modulus == 25 ? 1 : 0;
        const double completion =
            scenario.first_reference_edge_s - bypass.start_phase_s - params.divider_delay_s;
        if (completion <= 0.0)
            throw Error("the first divided edge would fall before time zero; move the first reference edge "
                        "or the start phase");
        // A negative phase lets the first count run longer than N, so no divided edge comes earlier
        divider_phase = modulus() - frequency(start) * completion;
    } else {
        logic = make_logic();
        in.rst_n = false;
        evaluate();
        schedule(scenario.reset_release_s, Kind::reset_release);
    }
    schedule_reference();
}

void Engine::build_curves()
{
    for (int code = 0; code < band_count; ++code) {
        if (params.band_read[code] && !params.vmid_only[code])
            bands[code] = band_curve(params, code);
    }
    load = Curve(params.vtune_points, params.vtune_load(), Extend::hold);
    for (int code = 0; code < trim_count; ++code) {
        up_curves[code] = Curve(params.vtune_points, params.pump_up_a[code], Extend::hold);
        down_curves[code] = Curve(params.vtune_points, params.pump_dn_a[code], Extend::hold);
    }
}

void Engine::follow_drift()
{
    if (!drift)
        return;
    const double share = std::clamp((now - drift->start_s) / drift->length_s, 0.0, 1.0);
    if (share == drift->share)
        return;
    drift->share = share;
    params = blend(drift->home, drift->far, share);
    build_curves();
}

double Engine::reference_time(long index) const
{
    const double period = 1.0 / params.reference_hz;
    const double plain = scenario.first_reference_edge_s + index * period;
    if (plain <= scenario.step_at_s || (scenario.step_ppm == 0.0 && scenario.step_phase_s == 0.0))
        return plain;
    if (scenario.step_ppm == 0.0)
        return plain - scenario.step_phase_s;
    const double phase = (scenario.step_at_s - scenario.first_reference_edge_s) / period;
    return scenario.step_at_s + (index - phase) * period / (1.0 + scenario.step_ppm * 1e-6) -
           scenario.step_phase_s;
}

bool Engine::stopped(double time) const
{
    return scenario.stop_at_s >= 0.0 && time >= scenario.stop_at_s &&
           time < scenario.stop_at_s + scenario.stop_length_s;
}

void Engine::schedule_reference()
{
    while (stopped(reference_time(reference_index)))
        ++reference_index;
    schedule(reference_time(reference_index), Kind::reference);
}

int Engine::physical_band() const
{
    int code = out.band;
    for (int bit = 0; bit < 4; ++bit) {
        if (scenario.bank_bits[bit] == BitFault::open)
            code &= ~(1 << bit);
        else if (scenario.bank_bits[bit] == BitFault::closed)
            code |= 1 << bit;
    }
    return code;
}

int Engine::visited_band() const
{
    // Fail on a band that the file lacks only once the logic visits it, since start-up and the search try few bands
    const int band = physical_band();
    if (params.band_read[band])
        return band;
    std::string held;
    for (int code = 0; code < band_count; ++code) {
        if (params.band_read[code])
            held += (held.empty() ? "" : ", ") + std::to_string(code);
    }
    throw Error("the logic visits band " + std::to_string(band) + ", which the characterisation file lacks (it holds "
                "band " + held + ")");
}

int Engine::modulus() const
{
    if (scenario.forced_modulus > 0)
        return scenario.forced_modulus;
    return out.chan ? 25 : 24;
}

bool Engine::oscillating() const
{
    return out.en && !((scenario.dead_bands >> physical_band()) & 1);
}

double Engine::frequency(double v) const
{
    if (held)
        return (out.chan ? 25 : 24) * params.reference_hz + *scenario.held_offset_hz;
    const int band = visited_band();
    if (params.vmid_only[band]) {
        // Give a band known only at vmid its vmid frequency, and only while the hold switch keeps it there
        if (!out.hold || out.vsel != 0)
            params.require_curve(band, (out.hold ? "a hold away from vmid" : "the loop") + std::string(" at ") +
                                           std::to_string(v) + " V");
        return params.vmid_hz[band] + scenario.band_offset_hz + drift_offset();
    }
    return bands[band].value(v) + scenario.band_offset_hz + drift_offset();
}

double Engine::drift_offset() const
{
    // Interpolate the drift at the start of the segment, which is at most a reference period long
    const std::vector<DriftPoint>& path = scenario.band_drift;
    if (path.empty())
        return 0.0;
    if (now <= path.front().time)
        return path.front().offset_hz;
    if (now >= path.back().time)
        return path.back().offset_hz;
    const auto after = std::upper_bound(path.begin(), path.end(), now,
                                        [](double time, const DriftPoint& point) { return time < point.time; });
    const DriftPoint& before = *(after - 1);
    const double share = (now - before.time) / (after->time - before.time);
    return before.offset_hz + share * (after->offset_hz - before.offset_hz);
}

double Engine::c2(double v) const
{
    return params.filter_c2_f + load.value(v);
}

double Engine::pump_current(int code, double v, bool up_side) const
{
    // Hold the window's end values beyond it, tapering to nothing at the rails
    const Curve& curve = up_side ? up_curves[code] : down_curves[code];
    double current = curve.value(v);
    if (v > curve.high())
        current *= std::max(0.0, (params.vdd - v) / (params.vdd - curve.high()));
    else if (v < curve.low())
        current *= std::max(0.0, v / curve.low());
    return current;
}

double Engine::offset_current(int code, double v) const
{
    if (!params.static_phase_s)
        return 0.0;

    // Add to the overlap's own charge what holds the loop at the measured static phase
    const double phase = *params.static_phase_s;
    const double up_current = pump_current(code, v, true);
    const double down_current = pump_current(code, v, false);
    const double gain = phase >= 0.0 ? up_current : down_current;
    return -(gain * phase + params.pfd_overlap_s * (up_current - down_current)) * params.reference_hz;
}

int Engine::count_now() const
{
    return count_base + (counting ? static_cast<int>(std::floor(count_phase)) : 0);
}

void Engine::evaluate()
{
    if (!logic)
        return;
    monitor = monitor_flags(filter.vtune, params.monitor_trips(), monitor);
    in.vt_hi = monitor.high || scenario.vt_hi_stuck;
    in.vt_lo = monitor.low || scenario.vt_lo_stuck;
    out = logic->evaluate(in);
}

void Engine::apply_outputs()
{
    if (!logic)
        return;

    // Clear and gate the fcounter
    const double fraction = divider_phase - std::floor(divider_phase);
    if (out.fc_clr) {
        count_base = 0;
        count_phase = fraction;
    }
    if (out.fc_en && !counting) {
        counting = true;
        count_phase = fraction;
        window = {};
        window.start = now;
        window.band = out.band;
        window.vsel = out.vsel;
        window.hold = out.hold;
    } else if (!out.fc_en && counting) {
        counting = false;
        int counted = static_cast<int>(std::floor(count_phase));
        if (window_index < scenario.fcounter_errors.size())
            counted += scenario.fcounter_errors[window_index];
        ++window_index;
        count_base += counted;
        window.stop = now;
        window.count = counted;
        windows.push_back(window);
    }
}

int Engine::read_register(int address)
{
    if (!logic)
        throw Error("a run with the logic bypassed has no registers");
    in.addr = address;
    in.we = false;
    return logic->evaluate(in).rdata;
}

void Engine::run_until(double end)
{
    while (true) {
        const double next = events.empty() ? end : std::min(end, events.top().time);
        advance(next);
        if (now < next)
            continue;
        if (events.empty() || events.top().time > end) {
            now = end;
            return;
        }
        const Event event = events.top();
        events.pop();
        handle(event);
    }
}

void Engine::advance(double end)
{
    while (now < end) {
        const double v = filter.vtune;
        FilterInputs inputs;
        inputs.r = params.filter_r_ohm;
        inputs.c1 = params.filter_c1_f;
        inputs.c2 = c2(v);
        if (!out.en) {
            // Leave the filter floating, since the bias cell's ladder is off and vset with it
        } else if (out.hold) {
            // Settle where the hold switch leaves the node, above vset by the ripple it rectifies
            const double vset = params.vset_v[out.vsel == 0 ? 1 : out.vsel == 1 ? 0 : 2];
            inputs.hold_conductance = 1.0 / params.hold_r_ohm;
            inputs.precharge_conductance = 1.0 / params.precharge_r_ohm;
            inputs.bridge_conductance = 1.0 / params.bridge_r_ohm;
            inputs.vset = oscillating() ? held_vtune(params, visited_band(), vset) : vset;
        } else {
            double current = offset_current(out.trim, v);
            if (up)
                current += pump_current(out.trim, v, true);
            if (down)
                current -= pump_current(out.trim, v, false);
            inputs.current = current;
        }
        const FilterSegment segment(filter, inputs);
        const double span = end - now;

        if (!oscillating()) {
            filter = segment.state(span);
            now = end;
            return;
        }

        const auto g = [this](double vtune) { return frequency(vtune); };
        const double cycles = segment.integrate(g, 0.0, span);
        const double to_go = modulus() - divider_phase;
        if (cycles < to_go) {
            filter = segment.state(span);
            divider_phase += cycles;
            if (counting)
                count_phase += cycles;
            now = end;
            return;
        }

        // Find the oscillator edge that completes the count
        double low = 0.0;
        double high = span;
        double hit = to_go > 0.0 ? span * to_go / std::max(cycles, 1e-30) : 0.0;
        for (int iteration = 0; iteration < 100 && to_go > 0.0; ++iteration) {
            if (!(hit > low && hit < high))
                hit = 0.5 * (low + high);
            const double error = segment.integrate(g, 0.0, hit) - to_go;
            if (std::abs(error) < 1e-10 || high - low < 1e-18)
                break;
            if (error < 0.0)
                low = hit;
            else
                high = hit;
            const double rate = frequency(segment.vtune(hit));
            hit = rate > 0.0 ? hit - error / rate : 0.5 * (low + high);
        }
        filter = segment.state(hit);
        if (counting)
            count_phase += std::max(to_go, 0.0);
        divider_phase = 0.0;
        now += hit;
        pending_rises.push_back(now + params.divider_delay_s);
        schedule(now + params.divider_delay_s, Kind::divider_rise);

        // Return so the divided edge just scheduled is taken in time order
        return;
    }
}

void Engine::handle(const Event& event)
{
    now = event.time;
    switch (event.kind) {
    case Kind::held_start:
        held = true;
        break;
    case Kind::reset_release:
        in.rst_n = true;
        evaluate();
        apply_outputs();
        break;
    case Kind::pfd_reset:
        up = false;
        down = false;
        resetting = false;
        break;
    case Kind::reference:
        on_reference();
        break;
    case Kind::divider_rise:
        on_divider_rise();
        break;
    case Kind::sample_ref:
        in.lead_ref = up && !down;
        evaluate();
        break;
    case Kind::sample_div:
        in.lead_div = down && !up;
        evaluate();
        break;
    case Kind::clock_fall:
        in.clk = false;
        evaluate();
        break;
    case Kind::divider_fall:
        in.div = false;
        evaluate();
        break;
    }
}

void Engine::pfd_edge(bool reference_side)
{
    if (resetting)
        return;
    (reference_side ? up : down) = true;
    if (up && down) {
        resetting = true;
        schedule(now + params.pfd_overlap_s, Kind::pfd_reset);
    }
}

void Engine::on_reference()
{
    // Step the drifting tables once a reference period, far finer than the loop's settling
    follow_drift();
    reference_edges.push_back(now);
    pfd_edge(true);
    schedule(now + params.lock_window(), Kind::sample_ref);

    ++reference_index;
    schedule_reference();
    const double half_period = 0.5 * (reference_time(reference_index) - now);

    if (logic) {
        // Drive the host port for this edge
        bool writing = false;
        if (next_write < scenario.writes.size() && scenario.writes[next_write].time <= now) {
            in.addr = scenario.writes[next_write].address;
            in.wdata = scenario.writes[next_write].data;
            ++next_write;
            writing = true;
        } else if (!host_writes.empty()) {
            in.addr = host_writes.front().address;
            in.wdata = host_writes.front().data;
            host_writes.pop_front();
            writing = true;
        }
        in.we = writing;
        in.fc_q = count_now() & 0x3fff;
        evaluate();

        in.clk = true;
        evaluate();
        if (scenario.crossing.enabled)
            resolve_crossing();
        if (writing) {
            in.we = false;
            evaluate();
        }
        apply_outputs();
        schedule(now + std::min(half_period, 0.5 / params.reference_hz), Kind::clock_fall);
    }
}

void Engine::resolve_crossing()
{
    // Find a divided edge inside the window on either side of this clock edge. A divided edge at this very instant
    // is still pending, since a reference edge is handled first at a tie, so it counts as one just after.
    const Crossing& crossing = scenario.crossing;
    const bool before = now - last_divider_rise < crossing.window_s;
    bool after = false;
    for (double rise : pending_rises) {
        if (rise >= now && rise - now < crossing.window_s)
            after = true;
    }
    if (!before && !after)
        return;

    int width = 0;
    const std::uint64_t counter = logic->peek(crossing.counter_path, width);
    const std::uint64_t mask = width >= 64 ? ~0ull : (1ull << width) - 1;
    std::uint64_t old_value = counter;
    std::uint64_t new_value = counter;
    if (before)
        old_value = binary_to_gray((gray_to_binary(counter) - 1) & mask);
    else
        new_value = binary_to_gray((gray_to_binary(counter) + 1) & mask);

    // Settle each changing bit to its old or new value at random
    std::uint64_t resolved = old_value;
    const std::uint64_t changing = old_value ^ new_value;
    for (int bit = 0; bit < width; ++bit) {
        if (((changing >> bit) & 1) && (random() & 1))
            resolved ^= 1ull << bit;
    }
    logic->poke(crossing.first_stage_path, resolved);
    evaluate();
    ++crossings;
}

void Engine::on_divider_rise()
{
    if (!pending_rises.empty())
        pending_rises.pop_front();
    if (!divider_edges.empty())
        history.push_back({now, modulus() / (now - divider_edges.back())});
    divider_edges.push_back(now);
    last_divider_rise = now;
    pfd_edge(false);
    schedule(now + params.lock_window(), Kind::sample_div);

    if (logic) {
        in.div = true;
        evaluate();
        schedule(now + 0.5 / params.reference_hz, Kind::divider_fall);
    }
}

// Loop

Loop::Loop(const Params& params, const Scenario& scenario) : engine(std::make_unique<Engine>(params, scenario)) {}

Loop::~Loop() = default;

void Loop::run_until(double time)
{
    engine->run_until(time);
}

bool Loop::run_until(const std::function<bool(Loop&)>& done, double limit)
{
    const double period = 1.0 / engine->params.reference_hz;
    while (engine->now < limit) {
        engine->run_until(std::min(limit, engine->now + period));
        if (done(*this))
            return true;
    }
    return false;
}

void Loop::start_drift(const Params& far, double length_s)
{
    if (!(length_s > 0.0))
        throw Error("a drift needs a positive length");
    blend(engine->params, far, 0.0);
    engine->drift = Engine::Drift{engine->params, far, engine->now, length_s, 0.0};
}

double Loop::drift_share() const
{
    return engine->drift ? engine->drift->share : 0.0;
}

void Loop::write_register(int address, int data)
{
    if (!engine->logic)
        throw Error("a run with the logic bypassed has no registers");
    engine->host_writes.push_back({engine->now, address, data});
}

int Loop::read_register(int address)
{
    return engine->read_register(address);
}

int Loop::status()
{
    return read_register(reg_status);
}

bool Loop::locked()
{
    return status() & status_locked;
}

double Loop::time() const { return engine->now; }
double Loop::vtune() const { return engine->filter.vtune; }
double Loop::c1() const { return engine->filter.v1; }
double Loop::oscillator_hz() const { return engine->oscillating() ? engine->frequency(engine->filter.vtune) : 0.0; }
int Loop::band() const { return engine->out.band; }
int Loop::trim() const { return engine->out.trim; }
int Loop::vsel() const { return engine->out.vsel; }
int Loop::modulus() const { return engine->modulus(); }
bool Loop::hold() const { return engine->out.hold; }
bool Loop::enabled() const { return engine->out.en; }
bool Loop::lead_ref() const { return engine->in.lead_ref; }
bool Loop::lead_div() const { return engine->in.lead_div; }
bool Loop::vt_hi() const { return engine->in.vt_hi; }
bool Loop::vt_lo() const { return engine->in.vt_lo; }
const std::vector<double>& Loop::reference_edges() const { return engine->reference_edges; }
const std::vector<double>& Loop::divider_edges() const { return engine->divider_edges; }
const std::vector<FrequencyPoint>& Loop::frequency_history() const { return engine->history; }
const std::vector<CountWindow>& Loop::count_windows() const { return engine->windows; }
int Loop::crossings_resolved() const { return engine->crossings; }
const Params& Loop::params() const { return engine->params; }

}  // namespace model
