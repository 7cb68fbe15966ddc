#!/usr/bin/env python3
# Quadrature divider bench

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import characterise as fixture  # noqa: E402

Failure = fixture.Failure

FREQUENCIES_HZ = [3.4e9, 3.9e9, 4.4e9]
# Differential peak amplitudes of the first pass, in volts; the second pass splits the step where division starts
COARSE_V = [0.01, 0.02, 0.04, 0.08, 0.16, 0.32]
FINE_COUNT = 6
SENSE_DIVIDERS = 6
# The tank's common mode, which the input coupling blocks
COMMON_V = 0.5
# The input of one lo_buffer on each output in the decks without buffers, 12.8 fF at 2 GHz in a small-signal run
STANDING_LOAD = "13f"
BIAS_PORTS = "en hold vsel0 vsel1 iref"
SENSE = {"step": 2e-12, "stop": 20e-9, "window": 8e-9}
SELF = {"step": 2e-12, "stop": 20e-9, "window": 8e-9}
# The varactor legs settle in about 9 ns, so the core decks read from 30 ns as the core bench does
CORE = {"step": 2e-12, "stop": 40e-9, "window": 30e-9}
BAND = 8
# A dividing output holds every period within this share of two input periods
PERIOD_TOLERANCE = 0.01
# A rise counts only once the output has passed this share of its own amplitude on either side of zero
HYSTERESIS_SHARE = 0.25
MIN_CYCLES = 12
EXPECTED_LAG_DEG = 90.0


def say(text):
    print(f"div2iq bench: {text}", file=sys.stderr, flush=True)


# Measures

def _checked_record(times, *signals):
    if len(times) < 3:
        raise Failure(f"a record of {len(times)} samples is too short")
    for signal in signals:
        if len(signal) != len(times):
            raise Failure(f"a signal of {len(signal)} samples does not match its {len(times)} times")
        if not all(math.isfinite(value) for value in signal):
            raise Failure("a signal holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise Failure("the record's times do not rise")


def difference(positive, negative):
    if len(positive) != len(negative):
        raise Failure(f"the two sides hold {len(positive)} and {len(negative)} samples")
    return [p - n for p, n in zip(positive, negative)]


def hysteresis_rises(times, values, threshold, start=None):
    """Rising crossings of zero, each counted only after values fell below -threshold and then rose past +threshold.

    The time of each rise is the zero crossing just before the signal passed +threshold.
    """
    _checked_record(times, values)
    if not threshold > 0:
        raise Failure(f"a hysteresis of {threshold:g} V is not positive")
    found, armed, zero_at = [], False, None
    for index in range(1, len(times)):
        v0, v1 = values[index - 1], values[index]
        if v0 < 0 <= v1:
            zero_at = times[index - 1] + (times[index] - times[index - 1]) * v0 / (v0 - v1)
        if v1 < -threshold:
            armed, zero_at = True, None
        elif armed and v1 > threshold and zero_at is not None:
            if start is None or zero_at >= start:
                found.append(zero_at)
            armed, zero_at = False, None
    return found


def divides(times, values, input_hz, start, tolerance=PERIOD_TOLERANCE, min_cycles=MIN_CYCLES):
    """True when the differential output from start runs at exactly half the input frequency, period by period."""
    _checked_record(times, values)
    if not input_hz > 0:
        raise Failure(f"an input of {input_hz:g} Hz is not a frequency")
    if not times[0] <= start < times[-1]:
        raise Failure(f"the window from {start:.3g} s lies outside the record")
    kept = [value for t, value in zip(times, values) if t >= start]
    swing = max(kept) - min(kept)
    if swing <= 0:
        return False
    rises = hysteresis_rises(times, values, HYSTERESIS_SHARE * swing / 2, start=start)
    expected = int((times[-1] - start) * input_hz / 2)
    if len(rises) - 1 < min(min_cycles, expected - 1):
        return False
    target = 2 / input_hz
    return all(abs((later - earlier) / target - 1) <= tolerance for earlier, later in zip(rises, rises[1:]))


def whole_cycles(times, values, start, min_cycles=MIN_CYCLES):
    """Rising zero crossings from start, at least min_cycles whole cycles of them."""
    rises = fixture.crossings(times, values, 0.0, True, start=start)
    if len(rises) - 1 < min_cycles:
        raise Failure(f"only {max(len(rises) - 1, 0)} whole cycles from {start:.3g} s, {min_cycles} needed")
    return rises


def frequency(times, values, start, min_cycles=MIN_CYCLES):
    """Mean frequency over the whole cycles of a differential signal from start."""
    _checked_record(times, values)
    rises = whole_cycles(times, values, start, min_cycles)
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty(times, values, start, level=0.0, min_cycles=MIN_CYCLES):
    """Share of the whole cycles from start that values spend above level."""
    _checked_record(times, values)
    rises = fixture.crossings(times, values, level, True, start=start)
    falls = fixture.crossings(times, values, level, False, start=start)
    if len(rises) - 1 < min_cycles:
        raise Failure(f"only {max(len(rises) - 1, 0)} whole cycles from {start:.3g} s, {min_cycles} needed")
    high = 0.0
    for earlier, later in zip(rises, rises[1:]):
        inside = [fall for fall in falls if earlier < fall < later]
        if len(inside) != 1:
            raise Failure(f"the cycle from {earlier:.4g} s falls {len(inside)} times, not once")
        high += inside[0] - earlier
    return high / (rises[-1] - rises[0])


def phase_lag(times, reference, lagging, start, level=0.0, min_cycles=MIN_CYCLES):
    """Degrees by which lagging's rising crossings of level follow reference's, 0 to 360, over whole cycles."""
    _checked_record(times, reference, lagging)
    first = fixture.crossings(times, reference, level, True, start=start)
    second = fixture.crossings(times, lagging, level, True, start=start)
    if len(first) - 1 < min_cycles or len(second) - 1 < min_cycles:
        raise Failure(f"{len(first) - 1} and {len(second) - 1} whole cycles from {start:.3g} s, "
                      f"{min_cycles} needed of each")
    period = (first[-1] - first[0]) / (len(first) - 1)
    lags = []
    for earlier, later in zip(first, first[1:]):
        inside = [rise for rise in second if earlier <= rise < later]
        if len(inside) != 1:
            raise Failure(f"the lagging signal rises {len(inside)} times in the cycle from {earlier:.4g} s")
        lags.append((inside[0] - earlier) / period * 360.0)
    # Unwrap about the first lag, so a lag near 0 or 360 does not average to 180
    unwrapped = [lag - 360.0 * round((lag - lags[0]) / 360.0) for lag in lags]
    return (sum(unwrapped) / len(unwrapped)) % 360.0


def quadrature_error(lag_deg, expected=EXPECTED_LAG_DEG):
    """Signed error of a lag from expected, in degrees from -180 to 180."""
    if not math.isfinite(lag_deg):
        raise Failure("the lag is not finite")
    return (lag_deg - expected + 180.0) % 360.0 - 180.0


def sensitivity(amplitudes, passes):
    """Least amplitude from which every larger amplitude divided, and the largest that failed below it or 0.

    Fails when the largest amplitude did not divide, because the search then found no threshold.
    """
    if len(amplitudes) != len(passes) or not amplitudes:
        raise Failure(f"{len(amplitudes)} amplitudes and {len(passes)} results do not pair up")
    if any(later <= earlier for earlier, later in zip(amplitudes, amplitudes[1:])) or amplitudes[0] <= 0:
        raise Failure("the amplitudes are not positive and rising")
    if any(not isinstance(result, bool) for result in passes):
        raise Failure("a result is not a plain pass or fail")
    if not passes[-1]:
        raise Failure(f"the largest amplitude, {amplitudes[-1] * 1e3:g} mV, did not divide")
    index = len(passes) - 1
    while index > 0 and passes[index - 1]:
        index -= 1
    return amplitudes[index], (amplitudes[index - 1] if index > 0 else 0.0)


def edge_rate(times, values, level, start):
    """Rising crossings of level from start to the record's end, per second; 0 for a signal that never rises."""
    _checked_record(times, values)
    if not times[0] <= start < times[-1]:
        raise Failure(f"the window from {start:.3g} s lies outside the record")
    return len(fixture.crossings(times, values, level, True, start=start)) / (times[-1] - start)


def farthest(values, centre):
    """The value farthest from centre, the first of equals."""
    if not values:
        raise Failure("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise Failure("a value to pick the worst from is not finite")
    return max(values, key=lambda value: abs(value - centre))


def departure(values, centre):
    """The largest distance of any value from centre."""
    return abs(farthest(values, centre) - centre)


def fine_grid(low, high, count=FINE_COUNT):
    """count amplitudes evenly between low (failed) and high (divided), high included and low left out."""
    if not 0 <= low < high or count < 1:
        raise Failure(f"no grid between {low:g} and {high:g} V with {count} points")
    return [low + (high - low) * (index + 1) / count for index in range(count)]


# Runs

def setup():
    """Header, netlist, supply and run folder from signoff, or the typical corner without it."""
    return fixture.block_corner(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "div2iq" / "tt",
                                ("bias", "lo_buffer"), ("div2iq", "coil4", "vco4_core", "capbank4"))


def fields(name, header, netlist, vdd, run):
    return {"name": name, "header": header, "netlist": netlist, "divider": ROOT / "ip" / "div2iq.spice",
            "coil": ROOT / "ip" / "coil4.spice", "core": ROOT / "ip" / "vco4_core.spice",
            "bank": ROOT / "ip" / "capbank4.spice", "vdd": f"{vdd:g}", "vmid": f"{vdd / 2:.4f}",
            "bias_ports": BIAS_PORTS, "common": f"{COMMON_V:g}", "load": STANDING_LOAD,
            "step": f"{run['step']:.3e}", "stop": f"{run['stop']:.3e}", "start": f"{run['window'] - 1e-9:.3e}"}


def columns(wave, path, names):
    for name in names:
        if name not in wave:
            raise Failure(f"{path} has no column {name}")
    return [wave[name] for name in names]


def sense_job(folder, tag, header, netlist, vdd, input_hz, amplitudes):
    if len(amplitudes) != SENSE_DIVIDERS:
        raise Failure(f"the sensitivity deck holds {SENSE_DIVIDERS} dividers, not {len(amplitudes)}")
    values = fields(tag, header, netlist, vdd, SENSE)
    values["freq"] = f"{input_hz:.6e}"
    values.update({f"half{index}": f"{amplitude / 2:.6g}" for index, amplitude in enumerate(amplitudes)})
    deck = fixture.fill("sense.cir", values, folder=HERE)

    def read(run, text, done):
        wave = fixture.read_wrdata(run / "sense.txt")
        results = []
        for index in range(len(amplitudes)):
            ip, inn, qp, qn = columns(wave, run / "sense.txt",
                                      [f"v({side}{index})" for side in ("ip", "in", "qp", "qn")])
            results.append(divides(wave["time"], difference(ip, inn), input_hz, SENSE["window"])
                           and divides(wave["time"], difference(qp, qn), input_hz, SENSE["window"]))
        return results

    return fixture.Job(tag, folder / tag, deck, read)


def self_job(folder, header, netlist, vdd):
    deck = fixture.fill("self.cir", fields("self", header, netlist, vdd, SELF), folder=HERE)

    def read(run, text, done):
        wave = fixture.read_wrdata(run / "self.txt")
        ip, inn, qp, qn = columns(wave, run / "self.txt", ["v(ip)", "v(in)", "v(qp)", "v(qn)"])
        i_side, q_side = difference(ip, inn), difference(qp, qn)
        kept = [value for t, value in zip(wave["time"], i_side) if t >= SELF["window"]]
        return {"frequency": frequency(wave["time"], i_side, SELF["window"]),
                "q_frequency": frequency(wave["time"], q_side, SELF["window"]),
                "swing": max(kept) - min(kept), "current_ma": printed(text, "div_ma")}

    return fixture.Job("self", folder / "self", deck, read)


def printed(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise Failure(f"ngspice printed {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise Failure(f"ngspice printed {name} as {found[0]!r}") from None


def quadrature(times, i_side, q_side, start, level=0.0):
    lag = phase_lag(times, i_side, q_side, start, level)
    return {"lag": lag, "error": quadrature_error(lag), "duty_i": duty(times, i_side, start, level),
            "duty_q": duty(times, q_side, start, level)}


def core_job(folder, header, netlist, vdd, buffers):
    template = "iq.cir" if buffers else "core.cir"
    name = template[:-4]
    deck = fixture.fill(template, fields(name, header, netlist, vdd, CORE), folder=HERE)

    def read(run, text, done):
        path = run / f"{name}.txt"
        wave = fixture.read_wrdata(path)
        times, start = wave["time"], CORE["window"]
        tp, tn, ip, inn, qp, qn = columns(wave, path, ["v(tp)", "v(tn)", "v(ip)", "v(in)", "v(qp)", "v(qn)"])
        tank = difference(tp, tn)
        tank_hz = frequency(times, tank, start)
        i_side, q_side = difference(ip, inn), difference(qp, qn)
        for side, values in (("I", i_side), ("Q", q_side)):
            if not divides(times, values, tank_hz, start):
                raise Failure(f"the divider's {side} output does not run at half the tank's {tank_hz / 1e9:.4f} GHz")
        kept = [value for t, value in zip(times, tank) if t >= start]
        result = {"tank_hz": tank_hz, "tank_swing": (max(kept) - min(kept)) / 2,
                  "divider": quadrature(times, i_side, q_side, start), "div_ma": printed(text, "div_ma")}
        if buffers:
            outputs = columns(wave, path, ["v(lo_i_p)", "v(lo_i_n)", "v(lo_q_p)", "v(lo_q_n)"])
            level = vdd / 2
            cmos = quadrature(times, outputs[0], outputs[2], start, level)
            cmos["lag_n"] = phase_lag(times, outputs[1], outputs[3], start, level)
            cmos["duty_i_n"] = duty(times, outputs[1], start, level)
            cmos["duty_q_n"] = duty(times, outputs[3], start, level)
            result["cmos"] = cmos
            result["buffers_ma"] = printed(text, "buffers_ma")
        return result

    return fixture.Job(name, folder / name, deck, read)


def silent_job(folder, header, netlist, vdd):
    deck = fixture.fill("silent.cir", fields("silent", header, netlist, vdd, SELF), folder=HERE)

    def read(run, text, done):
        path = run / "silent.txt"
        wave = fixture.read_wrdata(path)
        ip, inn, dclk = columns(wave, path, ["v(ip)", "v(in)", "v(dclk4)"])
        return {"frequency": frequency(wave["time"], difference(ip, inn), SELF["window"]),
                "dclk_rate": edge_rate(wave["time"], dclk, vdd / 2, SELF["window"])}

    return fixture.Job("silent", folder / "silent", deck, read)


def run_sensitivity(folder, corner, vdd, header, netlist, slots):
    say(f"{corner}, {vdd:g} V: self-resonance and the first pass at {len(FREQUENCIES_HZ)} frequencies")
    jobs = [self_job(folder, header, netlist, vdd)]
    jobs += [sense_job(folder, f"coarse_{input_hz / 1e9:.1f}", header, netlist, vdd, input_hz, COARSE_V)
             for input_hz in FREQUENCIES_HZ]
    done = fixture.run_jobs(jobs, slots=slots)
    grids = {}
    for input_hz in FREQUENCIES_HZ:
        tag = f"{input_hz / 1e9:.1f}"
        passes = done[f"coarse_{tag}"]
        say(f"{tag} GHz first pass: " + ", ".join(f"{amplitude * 1e3:g} mV {'divides' if ok else 'fails'}"
                                                  for amplitude, ok in zip(COARSE_V, passes)))
        high, low = sensitivity(COARSE_V, passes)
        grids[tag] = fine_grid(low, high)
    say("second pass between the last amplitude that failed and the first that divided")
    jobs = [sense_job(folder, f"fine_{tag}", header, netlist, vdd, float(tag) * 1e9, grid)
            for tag, grid in grids.items()]
    done.update(fixture.run_jobs(jobs, slots=slots))

    resonance = done["self"]
    if abs(resonance["q_frequency"] / resonance["frequency"] - 1) > 1e-3:
        raise Failure(f"with the input silent I runs at {resonance['frequency'] / 1e9:.4f} GHz and Q at "
                      f"{resonance['q_frequency'] / 1e9:.4f} GHz")
    print(f"self_ghz = {resonance['frequency'] / 1e9:.4f}")
    print(f"self_input_ghz = {2 * resonance['frequency'] / 1e9:.4f}")
    print(f"self_swing_v = {resonance['swing']:.3f}")
    print(f"div_ma = {resonance['current_ma']:.3f}")
    print(f"div_mw = {resonance['current_ma'] * vdd:.3f}")
    worst = 0.0
    for tag, grid in grids.items():
        passes = done[f"fine_{tag}"]
        if not passes[-1]:
            raise Failure(f"at {tag} GHz the amplitude that divided in the first pass failed in the second")
        least, _ = sensitivity(grid, passes)
        worst = max(worst, least)
        print(f"sensitivity_{tag.replace('.', 'g')}_mv = {least * 1e3:.1f}")
    print(f"sensitivity_worst_mv = {worst * 1e3:.1f}")


def run_core(folder, corner, vdd, header, netlist, buffers, slots):
    say(f"{corner}, {vdd:g} V: 4 GHz core at band {BAND} and vmid driving the divider"
        + (" and the I and Q buffers, then the same with the input silent" if buffers else ""))
    jobs = [core_job(folder, header, netlist, vdd, buffers)]
    if buffers:
        jobs.append(silent_job(folder, header, netlist, vdd))
    done = fixture.run_jobs(jobs, slots=slots)
    result = done["iq" if buffers else "core"]
    print(f"tank_ghz = {result['tank_hz'] / 1e9:.4f}")
    print(f"tank_amplitude_v = {result['tank_swing']:.3f}")
    divider = result["divider"]
    print(f"div_lag_deg = {divider['lag']:.2f}")
    print(f"div_quadrature_error_deg = {divider['error']:.2f}")
    print(f"div_duty_i_pct = {100 * divider['duty_i']:.2f}")
    print(f"div_duty_q_pct = {100 * divider['duty_q']:.2f}")
    print(f"div_ma = {result['div_ma']:.3f}")
    if buffers:
        cmos = result["cmos"]
        print(f"lo_lag_deg = {cmos['lag']:.2f}")
        print(f"lo_lag_n_deg = {cmos['lag_n']:.2f}")
        errors = [quadrature_error(cmos["lag"]), quadrature_error(cmos["lag_n"])]
        print(f"quadrature_error_deg = {farthest(errors, 0.0):.2f}")
        print(f"phase_error_deg = {departure(errors, 0.0):.3f}")
        duties = [cmos["duty_i"], cmos["duty_i_n"], cmos["duty_q"], cmos["duty_q_n"]]
        for name, value in zip(("i_p", "i_n", "q_p", "q_n"), duties):
            print(f"duty_{name}_pct = {100 * value:.2f}")
        print(f"duty_worst_pct = {100 * farthest(duties, 0.5):.2f}")
        print(f"duty_error_pct = {100 * departure(duties, 0.5):.3f}")
        print(f"buffers_ma = {result['buffers_ma']:.3f}")
        silent = done["silent"]
        print(f"self_buffered_ghz = {silent['frequency'] / 1e9:.4f}")
        print(f"dclk4_silent_ghz = {silent['dclk_rate'] / 1e9:.4f}")


def main():
    parser = argparse.ArgumentParser(description="Quadrature divider bench")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--core", action="store_true", help="drive the divider from the 4 GHz core")
    mode.add_argument("--iq", action="store_true", help="add the I and Q buffers to the core run")
    parser.add_argument("--slots", type=int, default=int(os.environ.get("DIV2IQ_SLOTS", "1")),
                        help="ngspice runs at a time")
    options = parser.parse_args()
    started = time.monotonic()
    try:
        if options.slots < 1:
            raise Failure(f"{options.slots} slots run nothing")
        folder, corner, vdd, header, netlist = setup()
        if options.core or options.iq:
            run_core(folder, corner, vdd, header, netlist, options.iq, options.slots)
        else:
            run_sensitivity(folder, corner, vdd, header, netlist, options.slots)
    except Failure as error:
        print(f"div2iq bench: error: {error}", file=sys.stderr)
        sys.exit(1)
    say(f"done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
