# Block characterisation at one corner

import fcntl
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import netlist as netlists  # noqa: E402
import presets  # noqa: E402

REFERENCE_HZ = 80e6
MODULUS = 24
SLOTS = 3
WINDOW_MARGIN_V = 0.35
TRIM_STEP_V = 0.1
TRIM_CODE = 16
# The pump's gates on out load vtune by about 0.16 pF at tt, an eighth of the varactors' load. It is read at the
# loop's crossover.
PUMP_LOAD_HZ = 2e6

# Leaf cells that each part simulates
LEAVES = ["coil", "vco_core", "capbank", "lo_buffer", "prescaler", "counters", "fcounter", "pfd", "pump",
          "loop_filter", "bias", "lockwin"]
PART_CELLS = {
    "osc": ["coil", "vco_core", "capbank", "lo_buffer", "bias", "pump", "loop_filter", "prescaler", "counters",
            "fcounter"],
    "pump": ["bias", "pump", "loop_filter"],
    "pfd": ["bias", "pump", "pfd"],
    "divider": ["prescaler", "counters", "fcounter", "pfd"],
    "filter": ["loop_filter"],
    "static": ["bias", "pump", "pfd", "loop_filter", "prescaler", "counters", "fcounter", "lockwin"],
}

# Oscillator runs. A curve run holds vset and measures once the varactor channel legs have mostly settled from
# the start-up step of the tank common mode. A load run steps vset between two flat levels, each held for some
# three time constants of those legs, so the load is the one that the loop sees and not the smaller one of a fast
# ramp.
OSC = {
    "fastest_hz": 2.3e9, "steps_per_cycle": 50, "window": 20e-9, "stop": 30.5e-9, "save_from": 19.5e-9,
    "min_cycles": 16, "drift_limit": 1e-3, "runs_per_deck": 7,
    "load_step": 0.05, "load_windows": [(28e-9, 30e-9), (60e-9, 62e-9), (92e-9, 94e-9)],
    "load_ramps": [30e-9, 62e-9], "load_ramp_time": 1e-9, "load_stop": 94e-9, "load_save_from": 27.5e-9,
}



def shorten_curves(start, stop):
    """Move the frequency window of every curve run to start and stop, in seconds, and end the runs there.

    With the bias nodes preset, a window from 12 ns reads within about 0.1 MHz of one from 20 ns.
    """
    if not 0.5e-9 < start < stop:
        raise Failure(f"a curve window from {start * 1e9:g} to {stop * 1e9:g} ns is not a window")
    # Round to the femtosecond, so the window ends exactly where the run's own record does
    OSC.update(window=round(start, 15), stop=round(stop, 15), save_from=round(start - 0.5e-9, 15))


def shorten_loads(hold):
    """Hold every level of the load runs for hold seconds in place of 32 ns, each window the last 2 ns of a level."""
    if not 6e-9 < hold:
        raise Failure(f"a load level of {hold * 1e9:g} ns leaves no time to settle")
    def exact(value):
        return round(value, 15)

    OSC.update(load_windows=[(exact(k * hold - 4e-9), exact(k * hold - 2e-9)) for k in (1, 2, 3)],
               load_ramps=[exact(hold - 2e-9), exact(2 * hold - 2e-9)], load_stop=exact(3 * hold - 2e-9),
               load_save_from=exact(hold - 4.5e-9))


# Bias presets. The start-up step of the tank common mode pulls the varactor channels and the slow bias node
# behind them away from their operating point, and that node takes microseconds to recover. Each band's runs
# therefore start those nodes at the levels that leave them settled once the tank swings, found by short runs
# that refine the presets from the offsets seen just after the swing builds up. The runs find them at vmid, and
# in the last end_passes passes also at the two ends of the tuning window, since the start-up charge follows the
# varactor capacitance; a curve run between levels takes its presets straight between the nearest two. Each step
# solves the quiet node and the channels together, since each moves the other. The presets move by under 2 mV from
# one bank code to the next, so a characterisation may run the passes on a few bands and take the others straight
# between the nearest two.
BIAS = {"stop": 6e-9, "window": (3.5e-9, 5.5e-9), "start_window": 0.1e-9, "passes": 6, "end_passes": 3,
        "limit": 1e-3, "curve_limit": 2e-3, "instance": "xcore"}
CLOCK_EDGE = 40e-12
REFERENCE_EDGE = 60e-12
# Fixed step of the PFD overlap and divider delay decks
TIMING_STEP = "2p"

# Output impedance of the bias cell's vset at vmid and tt, ladder tap and transmission gate (6.5 kOhm at vlo and
# 8.2 kOhm at vhi)
VSET_TAP_OHM = 7.5e3
VSET_PIN_OHM = 450


def say(text):
    print(f"characterise: {text}", file=sys.stderr, flush=True)


class Failure(Exception):
    pass


# Waveforms and measures

def read_wrdata(path, complex_columns=False):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise Failure(f"{path} can't be read: {error.strerror}") from None
    if not names or not rows:
        raise Failure(f"{path} holds no data")
    width = len(names)
    columns = [[] for _ in range(width)]
    for number, row in enumerate(rows, 2):
        if len(row) != width:
            raise Failure(f"{path} line {number}: {len(row)} fields, expected {width}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise Failure(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise Failure(f"{path} line {number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if complex_columns:
        # A complex vector takes two columns under one name
        result = {names[0]: columns[0]}
        for index in range(1, width, 2):
            pairs = zip(columns[index], columns[index + 1])
            result[names[index]] = [complex(real, imaginary) for real, imaginary in pairs]
        return result
    return dict(zip(names, columns))


def crossings(times, values, level, rising=True, start=None, stop=None):
    """Times at which values cross level in one direction, linearly interpolated between samples."""
    found = []
    for index in range(1, len(times)):
        v0, v1 = values[index - 1] - level, values[index] - level
        if rising and not (v0 < 0 <= v1):
            continue
        if not rising and not (v0 > 0 >= v1):
            continue
        t0, t1 = times[index - 1], times[index]
        at = t0 + (t1 - t0) * v0 / (v0 - v1)
        if (start is None or at >= start) and (stop is None or at <= stop):
            found.append(at)
    return found


def window_average(times, values, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoidal, with the ends interpolated."""
    if not times[0] <= start < stop <= times[-1]:
        raise Failure(f"average window {start:.4e} to {stop:.4e} s lies outside the record")

    def at(time):
        index = max(1, min(len(times) - 1, _search(times, time)))
        t0, t1 = times[index - 1], times[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)

    points = [(start, at(start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, at(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def _search(times, time):
    low, high = 0, len(times)
    while low < high:
        middle = (low + high) // 2
        if times[middle] < time:
            low = middle + 1
        else:
            high = middle
    return low


def curve_figures(wave, window_start, min_cycles, steps_per_cycle):
    """Frequency, drift across the window, vtune ripple and mean, and tank swing of one curve run.

    wave holds time, v(tank_p), v(tank_n) and v(vtune). The window runs over whole cycles from window_start.
    """
    times = wave["time"]
    tank = [p - n for p, n in zip(wave["v(tank_p)"], wave["v(tank_n)"])]
    rises = crossings(times, tank, 0.0, True, start=window_start)
    cycles = len(rises) - 1
    if cycles < min_cycles:
        raise Failure(f"only {max(cycles, 0)} whole cycles in the frequency window, {min_cycles} needed "
                      "(no oscillation, or too slow)")
    first, last = rises[0], rises[-1]
    frequency = cycles / (last - first)
    half = cycles // 2
    early = half / (rises[half] - first)
    late = half / (rises[2 * half] - rises[half])
    samples = sum(1 for t in times if first <= t <= last)
    if samples < steps_per_cycle * cycles:
        raise Failure(f"{samples / cycles:.1f} time points a cycle, fewer than {steps_per_cycle}")
    inside = [index for index, t in enumerate(times) if first <= t <= last]
    vtune = [wave["v(vtune)"][index] for index in inside]
    swing = [tank[index] for index in inside]
    return {"frequency": frequency, "drift": late - early, "ripple": max(vtune) - min(vtune),
            "vtune_mean": window_average(times, wave["v(vtune)"], first, last), "swing": max(swing) - min(swing),
            "cycles": cycles}


def load_figure(wave, windows):
    """Varactor load from the charge and vtune averaged over whole cycles in three flat windows, high, low, high.

    wave holds time, v(tank_p), v(tank_n), v(vtune) and v(charge), the varactor charge in pC as volts. Taking the
    mean of the two high windows cancels a charge drift that is linear in time.
    """
    times = wave["time"]
    tank = [p - n for p, n in zip(wave["v(tank_p)"], wave["v(tank_n)"])]
    averages = []
    for start, stop in windows:
        rises = crossings(times, tank, 0.0, True, start=start, stop=stop)
        if len(rises) < 3:
            raise Failure(f"fewer than two whole cycles in the load window {start:.3e} to {stop:.3e} s")
        span = (rises[0], rises[-1])
        averages.append((window_average(times, wave["v(charge)"], *span) * 1e-12,
                         window_average(times, wave["v(vtune)"], *span)))
    (q1, v1), (q2, v2), (q3, v3) = averages
    step = (v1 + v3) / 2 - v2
    if not step > 0:
        raise Failure(f"vtune did not follow the steps ({v1:.4f}, {v2:.4f}, {v3:.4f} V)")
    return ((q1 + q3) / 2 - q2) / step


def charge_load(times, current, edges, period, vdd):
    """Capacitance that a clock input presents, from the charge the driver gives on each rising edge."""
    loads = []
    for edge in edges:
        start, stop = edge - 0.05 * period, edge + 0.45 * period
        if start < times[0] or stop > times[-1]:
            raise Failure(f"the edge at {edge:.3e} s is not inside the record")
        charge = -window_average(times, current, start, stop) * (stop - start)
        loads.append(charge / vdd)
    if not loads:
        raise Failure("no clock edge to measure the load on")
    return sum(loads) / len(loads)


def divider_delay(times, clock, divided, vdd, period, modulus):
    """Delay from the clock edge that completes the count to the rising edge of the divided clock.

    The edge taken is the last clock rise before the divided rise; the divider must be faster than one clock
    period, and a delay under a tenth of a period is taken as the sign of an edge late by a whole period.
    """
    level = vdd / 2
    clock_rises = crossings(times, clock, level, True)
    divided_rises = crossings(times, divided, level, True)
    if len(divided_rises) < 2:
        raise Failure(f"the divider gave {len(divided_rises)} rising edges, at least 2 are needed")
    measured = divided_rises[-1] - divided_rises[-2]
    if abs(measured / (modulus * period) - 1) > 0.02:
        raise Failure(f"the divided period is {measured:.4e} s, not {modulus} clock periods")
    before = [t for t in clock_rises if t < divided_rises[-1]]
    if not before:
        raise Failure("no clock edge before the divided edge")
    delay = divided_rises[-1] - before[-1]
    if delay < 0.1 * period:
        raise Failure(f"divider delay of {delay:.3e} s is under a tenth of a clock period, so the divider is "
                      "probably slower than one period and the edge is ambiguous")
    return delay


def pfd_overlap(times, up, dn, vdd, start):
    """Time that up and dn are both high after the first pair of coincident edges past start."""
    level = vdd / 2
    up_rise = crossings(times, up, level, True, start=start)
    dn_rise = crossings(times, dn, level, True, start=start)
    if not up_rise or not dn_rise:
        raise Failure("up or dn did not rise after the coincident edges")
    up_fall = crossings(times, up, level, False, start=up_rise[0])
    dn_fall = crossings(times, dn, level, False, start=dn_rise[0])
    if not up_fall or not dn_fall:
        raise Failure("up or dn did not fall, so the PFD did not reset")
    overlap = min(up_fall[0], dn_fall[0]) - max(up_rise[0], dn_rise[0])
    if not overlap > 0:
        raise Failure(f"up and dn were never high together (overlap {overlap:.3e} s)")
    return overlap


def filter_elements(frequencies, admittances, check_up_to):
    """R, C1 and C2 of R in series with C1, beside C2, from the admittance at frequencies in hertz.

    The lowest frequency must lie far below the corner of R and C1. The fit is checked against every point up
    to check_up_to and fails beyond a 2 % misfit.
    """
    pairs = sorted(zip(frequencies, admittances), key=lambda pair: pair[0])
    usable = [pair for pair in pairs if pair[0] <= check_up_to]
    if len(usable) < 3:
        raise Failure("the filter sweep holds fewer than three points below the fit limit")
    f_low, y_low = usable[0]
    f_high, y_high = usable[-1]
    total = y_low.imag / (2 * math.pi * f_low)
    if not total > 0:
        raise Failure(f"the filter shows no capacitance at {f_low:g} Hz")

    # Take R near the corner and C2 at the top, in turn, until they settle
    c2 = 0.0
    resistance = (1 / y_high).real
    for _ in range(50):
        c1 = total - c2
        if not (c1 > 0 and resistance > 0):
            raise Failure(f"the filter fit left R {resistance:.4g} or C1 {c1:.4g} not positive")
        corner = 1 / (2 * math.pi * resistance * c1)
        f_mid, y_mid = min(usable, key=lambda pair: abs(math.log(pair[0] / corner)))
        resistance = (1 / (y_mid - 2j * math.pi * f_mid * c2)).real
        omega = 2 * math.pi * f_high
        c2 = (y_high - 1 / (resistance + 1 / (1j * omega * c1))).imag / omega
    c1 = total - c2
    for frequency, measured in usable:
        omega = 2 * math.pi * frequency
        model = 1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1))
        if abs(model - measured) > 0.02 * abs(measured):
            raise Failure(f"the filter does not fit R {resistance:.4g} in series with C1 {c1:.4g} beside C2 "
                          f"{c2:.4g} at {frequency:.4g} Hz ({measured:.4g} S measured, {model:.4g} S fitted)")
    return resistance, c1, c2


def tone_pushing(rises, tone_hz, amplitude):
    """Supply pushing from the phase modulation that a supply tone puts on the zero crossings.

    Fits t_k = a + b k + c k^2 + s sin(w t_k) + d cos(w t_k) over whole tone periods, so the modulation is the
    sideband pair at the tone offset. Returns pushing in Hz/V and the level of each sideband in dBc.
    """
    if len(rises) < 20:
        raise Failure(f"{len(rises)} zero crossings are too few for the tone fit")
    span = rises[-1] - rises[0]
    if span * tone_hz < 0.999:
        raise Failure(f"the record holds {span * tone_hz:.2f} tone periods, at least one is needed")
    omega = 2 * math.pi * tone_hz
    rows = [[1.0, k, k * k, math.sin(omega * t), math.cos(omega * t)] for k, t in enumerate(rises)]
    coefficients = least_squares(rows, rises)
    deviation = math.hypot(coefficients[3], coefficients[4])
    period = coefficients[1]
    beta = 2 * math.pi * deviation / period
    pushing = beta * tone_hz / amplitude
    sideband = 20 * math.log10(beta / 2) if beta > 0 else -math.inf
    return pushing, sideband


def loop_gain(frequencies, susceptance, core, tank):
    """Small-signal loop gain, -Gcore/Gtank, where the total susceptance first crosses zero."""
    for index in range(1, len(frequencies)):
        b0, b1 = susceptance[index - 1], susceptance[index]
        if (b0 < 0 <= b1) or (b0 > 0 >= b1):
            share = b0 / (b0 - b1)
            g_core = core[index - 1] + share * (core[index] - core[index - 1])
            g_tank = tank[index - 1] + share * (tank[index] - tank[index - 1])
            if not g_tank > 0:
                raise Failure(f"the tank conductance {g_tank:.4g} S at resonance is not positive")
            return -g_core / g_tank
    raise Failure("the susceptance does not cross zero in the sweep")


def least_squares(rows, values):
    """Least-squares solution of rows x = values, by the normal equations with scaled columns."""
    width = len(rows[0])
    scales = [max(abs(row[j]) for row in rows) or 1.0 for j in range(width)]
    scaled = [[row[j] / scales[j] for j in range(width)] for row in rows]
    matrix = [[sum(row[i] * row[j] for row in scaled) for j in range(width)] for i in range(width)]
    vector = [sum(row[i] * value for row, value in zip(scaled, values)) for i in range(width)]
    for column in range(width):
        pivot = max(range(column, width), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise Failure("the fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(column + 1, width):
            factor = matrix[row][column] / matrix[column][column]
            for j in range(column, width):
                matrix[row][j] -= factor * matrix[column][j]
            vector[row] -= factor * vector[column]
    solution = [0.0] * width
    for row in reversed(range(width)):
        solution[row] = (vector[row] - sum(matrix[row][j] * solution[j] for j in range(row + 1, width))) / \
            matrix[row][row]
    return [value / scale for value, scale in zip(solution, scales)]


def osc_summary(points, bands, figures, loads, drift_limit=None, plan=None, load_points=None):
    """Band curves, the largest varactor load at each point over the load bands and the largest ripple.

    figures maps (band, vtune, None) to the figures of that curve run, and loads maps (band, vtune) to a load.
    plan maps each band to its own vtune points, and load_points gives those of the loads, both points by default.
    Fails when a run's frequency still moved by more than drift_limit, as a share, across its window.
    """
    drift_limit = OSC["drift_limit"] if drift_limit is None else drift_limit
    plan = plan or {band: list(points) for band in bands}
    load_points = list(points) if load_points is None else list(load_points)
    missing = [(band, point) for band in bands for point in plan[band] if (band, point, None) not in figures]
    if missing:
        raise Failure(f"no oscillator run at band and vtune {missing}")
    load_bands = sorted({band for band, _ in loads})
    if load_points and (not load_bands or any((band, point) not in loads for band in load_bands
                                              for point in load_points)):
        raise Failure(f"the load runs do not cover every vtune point: {sorted(loads)}")
    runs = [figures[(band, point, None)] for band in bands for point in plan[band]]
    curves = {band: [figures[(band, point, None)]["frequency"] for point in plan[band]] for band in bands}
    largest = [max(loads[(band, point)] for band in load_bands) for point in load_points]
    ripple = max(run["ripple"] for run in runs)
    worst = max(runs, key=lambda run: abs(run["drift"]) / run["frequency"])
    offset = max(abs(figures[(band, point, None)]["vtune_mean"] - point) for band in bands for point in plan[band])
    for band in bands:
        say(f"band {band}: " + " ".join(f"{value / 1e9:.5f}" for value in curves[band]) + " GHz")
        if any(b <= a for a, b in zip(curves[band], curves[band][1:])):
            say(f"warning: band {band} does not rise with vtune at every point")
    for band in load_bands:
        say(f"varactor load on band {band}: " + " ".join(f"{loads[(band, point)] * 1e12:.3f}"
                                                         for point in load_points) + " pF")
    say(f"vtune ripple {ripple * 1e3:.1f} mV peak to peak, largest mean offset from vset {offset * 1e3:.2f} mV")
    say(f"largest frequency drift across the window {worst['drift'] / 1e6:+.3f} MHz")
    if abs(worst["drift"]) / worst["frequency"] > drift_limit:
        raise Failure(f"the frequency still moves by {worst['drift'] / 1e6:.2f} MHz across the window, so the "
                      "varactor bias has not settled")
    return {"band": curves, "vtune_load_f": largest, "vtune_ripple_v": ripple}


# Set-up

POINT_NAMES = ("lo", "down", "mid", "up", "hi")


def parse_points(text, bands):
    """Indices into the five vtune points of each band's curve runs and of the load runs.

    text is groups split by semicolons, such as "lo,mid,hi;8=lo,down,mid,up,hi;load=lo,hi". The first group
    gives every band's points, a group BAND=POINTS one band's own, and load=POINTS those of the load runs, which
    take the first group's by default.
    """
    def names(group, where):
        words = group.split(",")
        unknown = [word for word in words if word not in POINT_NAMES]
        if unknown or len(set(words)) != len(words):
            raise Failure(f"--points {text!r}: {where} must list distinct points from {', '.join(POINT_NAMES)}")
        return sorted(POINT_NAMES.index(word) for word in words)

    groups = text.split(";")
    if "=" in groups[0]:
        raise Failure(f"--points {text!r}: the first group gives every band's points and names no band")
    every = names(groups[0], "the first group")
    plan, load = {band: every for band in bands}, None
    seen = set()
    for group in groups[1:]:
        key, equals, value = group.partition("=")
        if not equals or key in seen:
            raise Failure(f"--points {text!r}: {group!r} must be BAND=POINTS or load=POINTS, each once")
        seen.add(key)
        if key == "load":
            load = names(value, "load")
        elif key.isdigit() and int(key) in plan:
            plan[int(key)] = names(value, f"band {key}")
        else:
            raise Failure(f"--points {text!r}: {key!r} is not one of the bands {sorted(plan)}")
    return plan, every if load is None else load


def block_corner(folder, leaves, cells):
    """Run folder, corner, supply, header and leaf netlist of a block bench outside the synthesizer's leaves.

    signoff's environment gives them. Without it the typical corner is written into folder with the given leaves as
    the netlist. Every file in cells must exist.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise Failure("signoff set a header but no readable SIGNOFF_VDD") from None
        corner = os.environ.get("SIGNOFF_CORNER") or "corner"
        header, netlist = Path(header).resolve(), Path(netlist).resolve()
    else:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise Failure("PDK_ROOT is not set, and signoff gave no header")
        library = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
        corner, vdd = "tt", 1.8
        header = folder / "header.spice"
        header.write_text(f"* typical corner\n.lib {library} tt\n.temp 27\n.param vdd=1.8\n")
        netlist = folder / "netlist.spice"
        netlist.write_text("".join((ROOT / "ip" / f"{leaf}.spice").read_text() + "\n" for leaf in leaves))
    for path in (header, netlist, *(ROOT / "ip" / f"{cell}.spice" for cell in cells)):
        if not path.exists():
            raise Failure(f"{path} is missing")
    return folder, corner, vdd, header, netlist


class Setup:
    """Corner, supply, header, leaf netlist and run folder."""

    def __init__(self, folder, parts):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
            if not self.corner:
                raise Failure("signoff set a header but no SIGNOFF_CORNER")
            try:
                self.vdd = float(os.environ["SIGNOFF_VDD"])
            except (KeyError, ValueError):
                raise Failure("signoff set a header but no readable SIGNOFF_VDD") from None
        else:
            pdk = os.environ.get("PDK_ROOT")
            if not pdk:
                raise Failure("PDK_ROOT is not set, and signoff gave no header")
            library = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
            if not library.exists():
                raise Failure(f"{library} is missing")
            self.corner, self.vdd = "tt", 1.8
            self.header = self.folder / "header.spice"
            self.header.write_text(f"* typical corner\n.lib {library} tt\n.temp 27\n.param vdd=1.8\n")
            self.netlist = self.folder / "netlist.spice"
            pieces = []
            for leaf in LEAVES:
                path = ROOT / "ip" / f"{leaf}.spice"
                if not path.exists():
                    raise Failure(f"{path} is missing")
                pieces.append(path.read_text())
            self.netlist.write_text("\n".join(pieces))
        for path in (self.header, self.netlist):
            if not path.exists():
                raise Failure(f"{path} is missing")

        # Simulate the extracted fingers of a switch as one instance, which gives the same waveforms
        try:
            self.netlist, changes = netlists.merged(self.netlist, self.folder)
        except netlists.NetlistError as error:
            raise Failure(str(error)) from None
        for cell, (before, after) in sorted(changes.items()):
            say(f"{cell}: {before} transistor fingers merged into {after} instances")
        text = self.netlist.read_text()
        defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
        needed = sorted({cell for part in parts for cell in PART_CELLS.get(part, [])})
        missing = [cell for cell in needed if cell not in defined]
        if missing:
            raise Failure(f"the netlist {self.netlist} lacks {', '.join(missing)}, which "
                          f"{', '.join(parts)} need; list them as cells of the bench")
        self.parent = ROOT / "ip" / "divider.spice"
        if not self.parent.exists():
            raise Failure(f"{self.parent} is missing")
        try:
            self.bias = presets.bias_nodes(text)
        except presets.PresetError as error:
            raise Failure(f"{self.netlist}: {error}") from None
        self.vmid = self.vdd / 2
        self.between_bands = []
        self.points = [WINDOW_MARGIN_V, self.vmid - TRIM_STEP_V, self.vmid, self.vmid + TRIM_STEP_V,
                       self.vdd - WINDOW_MARGIN_V]

    def fields(self, name):
        return {"name": name, "header": self.header, "netlist": self.netlist, "vdd": f"{self.vdd:g}",
                "vmid": f"{self.vmid:.4f}", "parents": f'.include "{self.parent}"', "bias": "",
                "bias_save": self.bias_probes()}

    def bias_probes(self):
        return " ".join(f"v({BIAS['instance']}.{node})" for node in self.bias)


def bias_lines(nodes):
    """Parameters and initial conditions that preset the bias nodes, set for each run by alterparam."""
    lines = [f".param bias_{node}=0" for node in nodes]
    lines += [f".ic v({BIAS['instance']}.{node})={{bias_{node}}}" for node in nodes]
    return "\n".join(lines)


def bias_commands(levels):
    """Control lines that set the preset levels of one run, or none when the run starts unpreset."""
    if not levels:
        return []
    return [f"alterparam bias_{node}={value:.5f}" for node, value in levels.items()] + ["reset"]


def bias_offsets(wave, nodes, target, start, stop):
    """Offsets of the bias nodes from target over the whole tank cycles in a window, each plate pair at its mean."""
    tank = [p - n for p, n in zip(wave["v(tank_p)"], wave["v(tank_n)"])]
    offsets = {}
    for node in nodes:
        if f"v({BIAS['instance']}.{node})" not in wave:
            raise Failure(f"the record holds no v({BIAS['instance']}.{node})")
        try:
            offsets[node] = presets.cycle_average(wave["time"], wave[f"v({BIAS['instance']}.{node})"], tank,
                                                  start, stop) - target
        except presets.PresetError as error:
            raise Failure(f"{node}: {error}") from None
    for plus, minus in presets.plate_pairs(nodes):
        offsets[plus] = offsets[minus] = 0.5 * (offsets[plus] + offsets[minus])
    return offsets


def band_presets(history):
    """Next preset of each bias node from a band's passes, each a dict of node to (preset, offset).

    The first pass takes each offset off in full. Later ones solve all nodes together, from Broyden's estimate of
    how each node's offset moves with every node's preset (presets.coupled_presets).
    """
    if not history:
        return {}
    last = history[-1]
    if len(history) == 1:
        return {node: -offset for node, (_, offset) in last.items()}
    try:
        return presets.coupled_presets(history)
    except presets.PresetError as error:
        raise Failure(str(error)) from None


def fill(template, values, folder=HERE):
    text = (Path(folder) / template).read_text()

    def field(match):
        if match.group(1) not in values:
            raise Failure(f"{template} asks for {match.group(1)}, which the bench does not set")
        return str(values[match.group(1)])

    return re.sub(r"\{\{(\w+)\}\}", field, text)


# Running ngspice

PROBLEMS = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|fatal|failed|no such vector|"
                      r"could not find a valid modelname|unknown subckt", re.I | re.M)


GMIN_STEPPING = re.compile(r"^warning: (dynamic|true) gmin stepping failed$", re.I)
SOURCE_STEPPING = re.compile(r"^warning: source stepping failed$", re.I)
TRANSIENT_OP = re.compile(r"^note: transient op finished successfully$", re.I | re.M)


def log_problems(text):
    """Lines of an ngspice log that void its run."""
    # Gmin and source stepping may fail on the way to an operating point that a later method finds
    rescued = bool(TRANSIENT_OP.search(text))
    return [line for line in text.splitlines()
            if PROBLEMS.search(line) and not GMIN_STEPPING.search(line)
            and not (rescued and SOURCE_STEPPING.search(line))]


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class Job:
    """One ngspice deck in its own folder, with the jobs it waits for and what reads its results."""

    def __init__(self, name, folder, deck, read, after=(), markers=1):
        self.name, self.folder, self.deck, self.read = name, Path(folder), deck, read
        self.after, self.markers = list(after), markers
        self.command = ["ngspice", "-b", "deck.cir"]
        self.process = self.log = self.started = None
        self.text = self.result = None

    def prepare(self, done):
        self.text = self.deck(done) if callable(self.deck) else self.deck

    def start(self):
        if self.folder.exists():
            shutil.rmtree(self.folder)
        self.folder.mkdir(parents=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "deck.cir").write_text(self.text)
        self.log = open(self.folder / "ngspice.log", "w")
        self.started = time.monotonic()
        self.process = subprocess.Popen(self.command, cwd=self.folder, stdout=self.log, stderr=subprocess.STDOUT)

    def finish(self, done):
        self.log.close()
        return self.check(done, self.process.returncode)

    def check(self, done, status=0):
        text = (self.folder / "ngspice.log").read_text(errors="replace")
        problems = log_problems(text)
        if status != 0 or problems:
            detail = "\n".join(problems[:5] or text.splitlines()[-10:])
            raise Failure(f"ngspice {self.name} in {self.folder} ended with status {status}:\n{detail}")
        count = len(re.findall(r"^done ", text, re.M))
        if count != self.markers:
            raise Failure(f"ngspice {self.name} finished {count} of {self.markers} runs, see {self.folder}")
        self.result = self.read(self.folder, text, done)
        return self.result


def runnable_tasks(text):
    """Tasks running or ready to run now, from the fourth field of /proc/loadavg ("4/312"), less the reader."""
    fields = text.split()
    match = re.fullmatch(r"(\d+)/(\d+)", fields[3]) if len(fields) == 5 else None
    if match is None or int(match.group(1)) < 1 or int(match.group(1)) > int(match.group(2)):
        raise Failure(f"/proc/loadavg reads {text.strip()!r}, with no count of running tasks")
    return int(match.group(1)) - 1


def machine_full(read=lambda: Path("/proc/loadavg").read_text(), cores=None):
    """True while the tasks running or ready to run fill every core that this process may use.

    signoff runs eight benches at a time and each runs up to SLOTS decks, so the decks past a bench's first wait
    while the cores are full: three runs a core cost each about a fifth more CPU time than one a core.
    """
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    try:
        text = read()
    except OSError as error:
        raise Failure(f"/proc/loadavg can't be read: {error.strerror}") from None
    return runnable_tasks(text) >= cores


class DeckPool:
    """Decks that several scripts of one bench share, one lock file a deck in a folder of the bench's own.

    A deck holds its file's lock while it runs. The kernel drops the lock when the holder ends, so a script that
    dies never keeps a deck from the others.
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        self.files = sorted(path for path in self.folder.glob("deck*") if path.is_file()) \
            if self.folder.is_dir() else []
        if not self.files:
            raise Failure(f"the deck pool {self.folder} holds no deck files")

    @staticmethod
    def create(folder, count):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        for index in range(count):
            (folder / f"deck{index}").touch()
        return DeckPool(folder)

    def take(self):
        """An open file holding a free deck's lock, or None while every deck is taken."""
        for path in self.files:
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return handle
        return None

    def wait(self, poll=0.2):
        while True:
            handle = self.take()
            if handle is not None:
                return handle
            time.sleep(poll)

    @staticmethod
    def give(handle):
        if handle is not None:
            handle.close()


def run_jobs(jobs, slots=SLOTS, full=machine_full, given=None, pool=None):
    """Run jobs at most slots at a time, in the order given, each after the jobs it waits for.

    A job starts beside others only while the machine has a free core, and one a poll, so that benches started
    together do not all take the same free core. given holds results known before the run, such as a clock load
    measured earlier in the same bench, under the names of the jobs that would otherwise make them. With a pool,
    every job also holds one of its decks while it runs, so scripts that share the pool run no more decks in all.
    """
    waiting = list(jobs)
    running, done, tokens = [], dict(given or {}), {}
    started = time.monotonic()
    try:
        while waiting or running:
            for job in [job for job in waiting if all(name in done for name in job.after)]:
                if len(running) >= slots or (running and full()):
                    break
                if job.text is None:
                    job.prepare(done)
                token = pool.take() if pool is not None else None
                if pool is not None and token is None:
                    break
                tokens[job.name] = token
                waiting.remove(job)
                job.start()
                running.append(job)
                if len(running) > 1:
                    break
            if not running and waiting and not any(all(name in done for name in job.after) for job in waiting):
                raise Failure(f"jobs {[job.name for job in waiting]} wait for jobs that never ran")
            time.sleep(0.2)
            for job in [job for job in running if job.process.poll() is not None]:
                running.remove(job)
                DeckPool.give(tokens.pop(job.name, None))
                done[job.name] = job.finish(done)
                say(f"{job.name} done in {time.monotonic() - job.started:.0f} s "
                    f"({(time.monotonic() - started) / 60:.1f} min in)")
    finally:
        for job in running:
            if job.process.poll() is None:
                job.process.kill()
                job.process.wait()
        for token in tokens.values():
            DeckPool.give(token)
    return done


class Characterisation:
    """The characterisation script, run by a bench into a folder of its own run folder, with its log beside it."""

    def __init__(self, folder, options=(), environment=None):
        self.folder = Path(folder).resolve()
        self.folder.parent.mkdir(parents=True, exist_ok=True)
        self.log_path = self.folder.parent / f"{self.folder.name}.log"
        self.started = time.monotonic()
        command = [sys.executable, str(HERE / "run"), "--out", str(self.folder), *map(str, options)]
        say(" ".join(command[1:]) + f", log {self.log_path}")
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(command, cwd=ROOT, stdout=self.log, stderr=subprocess.STDOUT,
                                        start_new_session=True, env=environment)

    def wait(self, name="params.txt"):
        """Path of the file that the script wrote, once it has ended well."""
        status = self.process.wait()
        self.log.close()
        if status != 0:
            tail = self.log_path.read_text(errors="replace").strip().splitlines()[-3:] or ["no output"]
            raise Failure(f"the characterisation in {self.folder} exited with {status}: " + " / ".join(tail))
        path = self.folder / name
        if not path.exists():
            raise Failure(f"the characterisation wrote no {path}")
        say(f"characterisation in {self.folder} took {(time.monotonic() - self.started) / 60:.1f} min")
        return path

    def stop(self):
        # End the script's own ngspice runs with it, which share its process group
        if self.process.poll() is None:
            os.killpg(self.process.pid, signal.SIGKILL)
            self.process.wait()
        self.log.close()


def characterise(folder, options=()):
    """Run the characterisation script to its end and return the path of its params.txt."""
    run = Characterisation(folder, options)
    try:
        return run.wait()
    finally:
        run.stop()


# Jobs of each part

def clock_fields(setup, stop, step):
    period = 1.0 / (MODULUS * REFERENCE_HZ)
    return {"delay": "0.2n", "edge": f"{CLOCK_EDGE:.4e}", "width": f"{period / 2 - CLOCK_EDGE:.6e}",
            "period": f"{period:.6e}", "stop": stop, "step": step}


def dclk_load_job(setup):
    period = 1.0 / (MODULUS * REFERENCE_HZ)
    deck = fill("dclk_load.cir", {**setup.fields("dclk_load"), **clock_fields(setup, "4n", "2p")})

    def read(folder, text, done):
        wave = read_wrdata(folder / "dclk_load.txt")
        edges = [0.2e-9 + k * period for k in range(3, 7)]
        load = charge_load(wave["time"], wave["i(vclk)"], edges, period, setup.vdd)
        if not 1e-15 < load < 1e-12:
            raise Failure(f"the divider and fcounter clock load of {load:.3e} F is not credible")
        say(f"divider and fcounter clock load {load * 1e15:.2f} fF")
        return load

    return Job("dclk_load", setup.folder / "dclk_load", deck, read)


def oscillator_step():
    return 1.0 / (OSC["steps_per_cycle"] * OSC["fastest_hz"])


def vset_commands(setup, vtune, supply=None, load=False):
    """Control lines that hold vset at vtune, from the bias cell's ladder at vlo, vmid and vhi.

    The window's ends lie outside the ladder, so they come from a source behind the tap's impedance and a copy of
    its decoupling, which leave the hold switch the same AC ground. A run at another supply takes the source too,
    since the ladder would move vset with the supply. Either way the pin holds vset at vtune below a few MHz, as a
    loop held for microseconds holds it at its level. The pin takes up the ladder's own error of a few mV, because
    the model adds the recorded offset to the ladder's level (vset_v), so the offset must be taken from the point.
    A load run steps vset straight from the source, since the tap would slow the steps past the load windows and
    the load is the varactor's own.
    """
    selects = {setup.points[1]: (setup.vdd, 0), setup.points[2]: (0, 0), setup.points[3]: (0, setup.vdd)}
    lines = [f"alter vsetlevel dc={vtune:.5f}", f"alter vsetpin dc={vtune:.5f}"]
    if vtune in selects and supply is None and not load:
        select0, select1 = selects[vtune]
        return lines + [f"alter vsel0 dc={select0:g}", f"alter vsel1 dc={select1:g}", "alter rsetladder 1e-3",
                        "alter rsetcopy 1e12", f"alter rsetpin {VSET_PIN_OHM:g}"]
    lines += ["alter vsel0 dc=0", "alter vsel1 dc=0", "alter rsetladder 1e12", "alter rsetcopy 1e-3"]
    if load:
        return lines + ["alter rsettap 1e-3", "alter rsetpin 1e12"]
    return lines + [f"alter rsettap {VSET_TAP_OHM:g}", f"alter rsetpin {VSET_PIN_OHM:g}"]


def osc_run_block(setup, tag, band, vtune, supply, stop, save_from, probes, levels=None, load=False):
    lines = bias_commands(levels)
    lines += [f"alter vbit{bit} dc={setup.vdd if (band >> bit) & 1 else 0:g}" for bit in range(4)]
    lines += vset_commands(setup, vtune, supply, load)
    lines.append(f"alter vsupply dc={supply if supply is not None else setup.vdd:.5f}")
    lines.append(f"tran {oscillator_step():.4e} {stop:.4e} {save_from:.4e} {oscillator_step():.4e}")
    lines.append(f"wrdata {tag}.txt {probes}")
    lines.append(f"echo \"done {tag}\"")
    lines.append("destroy all")
    return "\n".join(lines)


def load_ramp():
    """PWL of the vset offset in a load run: high, low, then high again."""
    step, rise = OSC["load_step"], OSC["load_ramp_time"]
    down, up = OSC["load_ramps"]
    corners = [(0, step), (down, step), (down + rise, -step), (up, -step), (up + rise, step)]
    return "pwl(" + " ".join(f"{time:.4e} {value:g}" for time, value in corners) + ")"


def osc_fields(setup, name, done, supply=None, ramp="0", preset=False):
    return {**setup.fields(name), "dclk_load": f"{done['dclk_load']:.4e}",
            "supply": supply if supply is not None else f"{setup.vdd:g}", "ramp": ramp,
            "tap_ohm": f"{VSET_TAP_OHM:g}", "bias": bias_lines(setup.bias) if preset and setup.bias else ""}


def bias_jobs(setup, bands, ends=False, count=None):
    """Passes of short runs that refine each band's bias presets, and the names of the last pass.

    The passes run at vmid. With ends, the last END_PASSES passes also run each band at the two ends of the tuning
    window, starting from the vmid presets and from what the vmid passes learned of how the nodes move each other,
    since the start-up charge that the channels take follows the varactor capacitance and so vtune.
    """
    if not setup.bias:
        return [], None
    jobs, names, passes = [], [], []
    end_levels = [setup.points[0], setup.points[-1]] if ends else []
    count = BIAS["passes"] if count is None else count
    if ends and count <= BIAS["end_passes"]:
        raise Failure(f"{count} bias passes leave no pass at vmid alone before the {BIAS['end_passes']} at the ends")
    for number in range(count):
        previous = list(names)
        runs = [(band, setup.vmid) for band in bands]
        if number >= count - BIAS["end_passes"]:
            runs += [(band, level) for level in end_levels for band in bands]
        names = []
        for index, chunk in enumerate(_osc_chunks(runs)):
            name = f"bias{number}_{index}"
            names.append(name)

            def deck(done, chunk=chunk, name=name, number=number, before=list(passes)):
                blocks = []
                for band, level in chunk:
                    target, preset = bias_preset(done, before, band, level, setup.vmid)
                    values = None if preset is None else {node: target + value for node, value in preset.items()}
                    blocks.append(osc_run_block(setup, bias_tag(band, level, setup.vmid), band, level, None,
                                                BIAS["stop"], 0.0, f"v(tank_p) v(tank_n) {setup.bias_probes()}",
                                                values))
                return fill("osc.cir", {**osc_fields(setup, name, done, preset=number > 0),
                                        "runs": "\n\n".join(blocks)})

            def read(folder, text, done, chunk=chunk, before=list(passes)):
                result = {}
                for band, level in chunk:
                    target, used = bias_preset(done, before, band, level, setup.vmid)
                    wave = read_wrdata(folder / f"{bias_tag(band, level, setup.vmid)}.txt")
                    if used is None:
                        # Take the settled level from the operating point, before the tank swings
                        column = wave.get(f"v({BIAS['instance']}.{setup.bias[0]})", [])
                        start = [value for time, value in zip(wave["time"], column) if time <= BIAS["start_window"]]
                        if not start:
                            raise Failure(f"band {band} in {folder}: no {setup.bias[0]} at the start")
                        target = sum(start) / len(start)
                        used = {node: 0.0 for node in setup.bias}
                    try:
                        offsets = bias_offsets(wave, setup.bias, target, *BIAS["window"])
                    except Failure as error:
                        raise Failure(f"band {band} at {level:.4f} V in {folder}: {error}") from None
                    result[(band, level)] = {"target": target,
                                             "offsets": {node: (used[node], offsets[node]) for node in setup.bias}}
                return result

            jobs.append(Job(name, setup.folder / name, deck, read, after=["dclk_load"] + previous,
                            markers=len(chunk)))
        passes.append(list(names))
    return jobs, names


def bias_tag(band, level, vmid):
    return f"bias_{band}" if level == vmid else f"bias_{band}_{level:.4f}"


def bias_history(done, passes, band, level):
    """A band's runs at one vtune level, in the order of the passes named in passes (a list of job name lists)."""
    return [done[name][(band, level)] for names in passes for name in names if (band, level) in done[name]]


def bias_preset(done, passes, band, level, vmid):
    """Target and presets of the next run of a band at a level, from the passes so far, or None to run unpreset.

    At vmid the presets come from the band's own runs there. A window end starts from the vmid presets and from
    the vmid runs' estimate of how the offsets move with the presets, which its own runs then correct.
    """
    middle = bias_history(done, passes, band, vmid)
    if not middle:
        return None, None
    target = middle[0]["target"]
    if level == vmid:
        return target, band_presets([run["offsets"] for run in middle])
    own = bias_history(done, passes, band, level)
    if not own:
        return target, band_presets([run["offsets"] for run in middle])
    nodes = list(middle[-1]["offsets"])
    start = presets.secant_jacobian([run["offsets"] for run in middle], nodes)
    try:
        return target, presets.coupled_presets([run["offsets"] for run in own], start=start)
    except presets.PresetError as error:
        raise Failure(f"band {band} at {level:.4f} V: {error}") from None


def kept_bias_levels(setup, done, names):
    """Settled level and vmid preset levels of each band from the last bias pass, checked, and kept for later decks.

    Every level that the last pass ran, vmid and the window ends when they ran, must start within the limit. The
    presets at each level are kept in done["bias_levels_at"] for run_bias_levels.
    """
    if "bias_levels" in done:
        return done["bias_levels"]
    levels, at = {}, {}
    for name in names:
        for (band, level), run in sorted(done[name].items()):
            worst, offset = presets.worst_offset({node: value for node, (_, value) in run["offsets"].items()})
            say(f"band {band} at {level:.4f} V bias preset " +
                ", ".join(f"{node} {value * 1e3:+.2f}" for node, (value, _) in run["offsets"].items())
                + f" mV, worst start offset {worst} {offset * 1e3:+.2f} mV")
            if abs(offset) > BIAS["limit"]:
                raise Failure(f"band {band} at {level:.4f} V: {worst} starts {offset * 1e3:+.2f} mV from its settled "
                              f"level after the last preset pass")
            values = {node: run["target"] + value for node, (value, _) in run["offsets"].items()}
            at.setdefault(band, {})[level] = values
            if level == setup.vmid:
                levels[band] = (run["target"], values)
    missing = sorted(band for band in at if band not in levels)
    if missing:
        raise Failure(f"the last bias pass ran bands {missing} without vmid")

    # Take the bands that the passes left out straight between the nearest run bands
    runs = {band: (levels[band][0], at[band]) for band in at}
    between = sorted(set(setup.between_bands) - set(at))
    for band in between:
        try:
            target, at[band] = presets.band_between(runs, band)
        except presets.PresetError as error:
            raise Failure(str(error)) from None
        if setup.vmid not in at[band]:
            raise Failure(f"band {band} has no presets at vmid")
        levels[band] = (target, at[band][setup.vmid])
    if between:
        say(f"bands {', '.join(map(str, between))} take their presets between the run bands "
            f"{', '.join(map(str, sorted(runs)))}")
    done["bias_levels"] = levels
    done["bias_levels_at"] = at
    return levels


def run_bias_levels(setup, done, names, band, vtune):
    """Preset levels of a run of band at vtune, straight between those found at the nearest levels either side."""
    kept_bias_levels(setup, done, names)
    try:
        return presets.level_presets(done["bias_levels_at"][band], vtune)
    except (KeyError, presets.PresetError) as error:
        raise Failure(f"band {band} at {vtune:.4f} V: no bias presets ({error})") from None


def settled_level(levels, band):
    """Settled level of the bias node of a band, from its passes or taken between the run bands."""
    try:
        return levels[band][0]
    except KeyError:
        raise Failure(f"band {band}: no settled bias level, since the passes neither ran it nor took it between "
                      f"the run bands") from None


def _osc_chunks(runs):
    size = max(1, min(OSC["runs_per_deck"], math.ceil(len(runs) / SLOTS)))
    return [runs[index:index + size] for index in range(0, len(runs), size)]


def osc_jobs(setup, runs, prefix="osc", bias=None):
    """Curve decks for runs given as (band, vtune, supply or None), a few runs to each deck.

    bias names the last bias pass. With it each run starts its bias nodes at its band's presets, and the read
    fails when they stray from their settled level in the frequency window.
    """
    return [curve_job(setup, f"{prefix}{number}", chunk, bias=bias) for number, chunk in enumerate(_osc_chunks(runs))]


def curve_job(setup, name, runs, bias=None, after=(), count=None):
    """One curve deck. runs is a list of (band, vtune, supply or None), or a function of the finished jobs that
    gives count runs once the jobs named in after are done."""
    choose = runs if callable(runs) else (lambda done: runs)
    count = len(runs) if count is None else count
    probes = "v(tank_p) v(tank_n) v(vtune) v(vset)" + (f" {setup.bias_probes()}" if bias and setup.bias else "")

    def tags(chunk):
        return [f"run_{band}_{vtune:.4f}" + ("" if supply is None else f"_{supply:.4f}")
                for band, vtune, supply in chunk]

    def deck(done):
        chunk = choose(done)
        if len(chunk) != count:
            raise Failure(f"{name} was planned for {count} runs and was given {len(chunk)}")
        preset = bool(bias and setup.bias)
        blocks = [osc_run_block(setup, tag, band, vtune, supply, OSC["stop"], OSC["save_from"], probes,
                                run_bias_levels(setup, done, bias, band, vtune) if preset else None)
                  for tag, (band, vtune, supply) in zip(tags(chunk), chunk)]
        return fill("osc.cir", {**osc_fields(setup, name, done, preset=preset), "runs": "\n\n".join(blocks)})

    def read(folder, text, done):
        chunk = choose(done)
        levels = kept_bias_levels(setup, done, bias) if bias and setup.bias else {}
        figures = {}
        for run, tag in zip(chunk, tags(chunk)):
            try:
                wave = read_wrdata(folder / f"{tag}.txt")
                figures[run] = curve_figures(wave, OSC["window"], OSC["min_cycles"], OSC["steps_per_cycle"])
                if "v(vset)" not in wave:
                    raise Failure("the record holds no v(vset)")
                figures[run]["vset_mean"] = window_average(wave["time"], wave["v(vset)"], OSC["window"],
                                                           OSC["stop"])
                if levels:
                    offsets = bias_offsets(wave, setup.bias, settled_level(levels, run[0]), OSC["window"],
                                           OSC["stop"])
                    worst, offset = presets.worst_offset(offsets)
                    figures[run]["bias_offset"] = offset
                    if abs(offset) > BIAS["curve_limit"]:
                        raise Failure(f"{worst} sits {offset * 1e3:+.2f} mV from its settled level in "
                                      "the frequency window")
            except Failure as error:
                raise Failure(f"{tag} in {folder}: {error}") from None
        worst = max(figures.items(), key=lambda item: abs(item[1]["vset_mean"] - item[0][1]))
        say(f"{name}: vset sits at most {(worst[1]['vset_mean'] - worst[0][1]) * 1e3:+.2f} mV from its point "
            f"(band {worst[0][0]} at {worst[0][1]:.4f} V)")
        return figures

    return Job(name, setup.folder / name, deck, read, after=["dclk_load"] + list(bias or []) + list(after),
               markers=count)


def load_jobs(setup, runs, prefix="load", bias=None):
    """Load decks for runs given as (band, vtune), each starting at its band's bias presets when bias is given."""
    return [load_job(setup, f"{prefix}{number}", chunk, bias=bias) for number, chunk in enumerate(_osc_chunks(runs))]


def load_job(setup, name, runs, bias=None, after=(), count=None):
    """One load deck. runs is a list of (band, vtune), or a function of the finished jobs that gives count runs
    once the jobs named in after are done."""
    choose = runs if callable(runs) else (lambda done: runs)
    count = len(runs) if count is None else count

    def tags(chunk):
        return [f"load_{band}_{vtune:.4f}" for band, vtune in chunk]

    def deck(done):
        chunk = choose(done)
        if len(chunk) != count:
            raise Failure(f"{name} was planned for {count} runs and was given {len(chunk)}")
        preset = bool(bias and setup.bias)
        blocks = [osc_run_block(setup, tag, band, vtune, None, OSC["load_stop"], OSC["load_save_from"],
                                "v(tank_p) v(tank_n) v(vtune) v(charge)",
                                run_bias_levels(setup, done, bias, band, vtune) if preset else None, load=True)
                  for tag, (band, vtune) in zip(tags(chunk), chunk)]
        return fill("osc.cir", {**osc_fields(setup, name, done, ramp=load_ramp(), preset=preset),
                                "runs": "\n\n".join(blocks)})

    def read(folder, text, done):
        chunk = choose(done)
        loads = {}
        for run, tag in zip(chunk, tags(chunk)):
            try:
                loads[run] = load_figure(read_wrdata(folder / f"{tag}.txt"), OSC["load_windows"])
            except Failure as error:
                raise Failure(f"{tag} in {folder}: {error}") from None
        return loads

    return Job(name, setup.folder / name, deck, read, after=["dclk_load"] + list(bias or []) + list(after),
               markers=count)


def load_bands(bands):
    """Bands that the load runs use: the ends of the tank capacitance range among those asked for."""
    return sorted({min(bands), max(bands)})


def search_picks(figures, moduli, vmid):
    """Band that the logic's search keeps for each modulus, from every band's curve run held at vmid.

    figures maps (band, vtune, supply) to the figures of a curve run, as the curve decks return them.
    """
    vmid_hz = {band: value["frequency"] for (band, vtune, supply), value in figures.items()
               if supply is None and abs(vtune - vmid) < 1e-6}
    picks = {}
    for modulus in moduli:
        try:
            picks[modulus], trials = presets.pick_band(vmid_hz, modulus, REFERENCE_HZ)
        except presets.PresetError as error:
            raise Failure(f"band search for N = {modulus}: {error}") from None
        say(f"band search for N = {modulus} keeps band {picks[modulus]} (" +
            ", ".join(f"band {band} {count:.1f} counts {'kept' if kept else 'dropped'}"
                      for band, count, kept in trials) + ")")
    return picks


def held_network(held, span):
    """Delta of the held network from the vset level, as the model takes it: hold_r_ohm to vtune,
    precharge_r_ohm to C1 and bridge_r_ohm between vtune and C1 beside R.

    held maps (hold, stepped node, side) to the currents into the out and C1 sources in uA, with the stepped
    node span V apart between its up and down sides. Hold low gives R alone, which is taken off the bridge.
    """
    def slope(hold, node):
        try:
            up, down = held[(hold, node, "up")], held[(hold, node, "down")]
        except KeyError as missing:
            raise Failure(f"the held network lacks the point {missing}") from None
        # Current drawn from each source per volt of the stepped node
        return [-(u - d) * 1e-6 / span for u, d in zip(up, down)]

    out_out, c1_out = slope("high", "out")
    out_c1, c1_c1 = slope("high", "c1")
    _, c1_out_low = slope("low", "out")
    across = -0.5 * (c1_out + out_c1)
    resistor = -c1_out_low
    # A bridge above ten times R would mean that the precharge switch never closed
    if not (resistor > 0 and across > 1.1 * resistor):
        raise Failure(f"the held network shows no precharge path: {across:.4g} S across with hold high, "
                      f"{resistor:.4g} S with it low")
    to_vtune, to_c1 = out_out - across, c1_c1 - across
    if not (to_vtune > 0 and to_c1 > 0):
        raise Failure(f"the held network has a conductance that is not positive: {to_vtune:.4g} S to vtune, "
                      f"{to_c1:.4g} S to C1")
    if abs(c1_out - out_c1) > 0.05 * across:
        raise Failure(f"the held network is not reciprocal: {-c1_out:.4g} and {-out_c1:.4g} S")
    return {"hold_r_ohm": 1 / to_vtune, "precharge_r_ohm": 1 / to_c1, "bridge_r_ohm": 1 / (across - resistor)}


def pump_job(setup):
    vdd, vmid = setup.vdd, setup.vmid
    steps = []

    # vset levels from the bias ladder
    for name, sel0, sel1 in (("vlo", vdd, 0), ("vmid", 0, 0), ("vhi", 0, vdd)):
        steps += [f"alter vsel0 dc={sel0:g}", f"alter vsel1 dc={sel1:g}", "op", "let level = v(vset)",
                  f"echo \"vset {name} $&level\""]
    steps += ["alter vsel0 dc=0", "alter vsel1 dc=0"]

    # Held network at vmid, from both sources' currents at 10 mV either side of out and of C1
    for hold in ("high", "low"):
        steps.append(f"alter vhold dc={vdd if hold == 'high' else 0:g}")
        for node, other in (("out", "c1"), ("c1", "out")):
            if hold == "low" and node == "c1":
                continue
            for side, offset in (("up", 0.01), ("down", -0.01)):
                steps += [f"alter v{node} dc={vmid + offset:.5f}", f"alter v{other} dc={vmid:.5f}", "op",
                          "let out_current = i(vout)*1e6", "let c1_current = i(vc1)*1e6",
                          f"echo \"held {hold} {node} {side} $&out_current $&c1_current\""]
    steps += ["alter vhold dc=0", f"alter vc1 dc={vmid:.5f}"]

    # Pump currents against trim code and out, C1 moved with out so R carries nothing
    for code in range(32):
        steps += [f"alter vt{bit} dc={vdd if (code >> bit) & 1 else 0:g}" for bit in range(5)]
        for direction in ("up", "dn"):
            on = direction == "up"
            steps += [f"alter vup dc={vdd if on else 0:g}", f"alter vupb dc={0 if on else vdd:g}",
                      f"alter vdn dc={0 if on else vdd:g}", f"alter vdnb dc={vdd if on else 0:g}"]
            for index, point in enumerate(setup.points):
                steps += [f"alter vout dc={point:.5f}", f"alter vc1 dc={point:.5f}", "op",
                          "let current = i(vout)*1e6", f"echo \"pump {direction} {code} {index} $&current\""]

    # Capacitance of the pump's own output on vtune, both switches off at the middle code
    steps += [f"alter vt{bit} dc={vdd if (TRIM_CODE >> bit) & 1 else 0:g}" for bit in range(5)]
    steps += ["alter vup dc=0", f"alter vupb dc={vdd:g}", "alter vdn dc=0", f"alter vdnb dc={vdd:g}"]
    for index, point in enumerate(setup.points):
        steps += [f"alter vout dc={point:.5f}", f"ac lin 1 {PUMP_LOAD_HZ:g} {PUMP_LOAD_HZ:g}",
                  f"let load = imag(i(vpump))/(2*pi*{PUMP_LOAD_HZ:g})*1e15", f"echo \"pump load {index} $&load\""]
    steps.append('echo "done pump"')
    deck = fill("pump.cir", {**setup.fields("pump"), "steps": "\n".join(steps)})

    def read(folder, text, done):
        levels = dict(re.findall(r"^vset (\w+) (\S+)$", text, re.M))
        held = {(hold, node, side): (float(out), float(c1)) for hold, node, side, out, c1 in
                re.findall(r"^held (high|low) (out|c1) (up|down) (\S+) (\S+)$", text, re.M)}
        currents = re.findall(r"^pump (up|dn) (\d+) (\d) (\S+)$", text, re.M)
        loads = dict(re.findall(r"^pump load (\d) (\S+)$", text, re.M))
        if sorted(loads) != [str(index) for index in range(len(setup.points))]:
            raise Failure(f"the pump deck printed its output capacitance at points {sorted(loads)}, not at each of "
                          f"the {len(setup.points)} vtune points")
        output = [float(loads[str(index)]) * 1e-15 for index in range(len(setup.points))]
        if not all(0.0 < value < 5e-12 for value in output):
            raise Failure(f"the pump's output capacitance reads {output} F, outside 0 to 5 pF")
        if set(levels) != {"vlo", "vmid", "vhi"} or len(held) != 6 or len(currents) != 320:
            raise Failure(f"the pump deck printed {len(levels)} levels, {len(held)} held points and "
                          f"{len(currents)} currents, not 3, 6 and 320")
        up = {code: [0.0] * 5 for code in range(32)}
        dn = {code: [0.0] * 5 for code in range(32)}
        for direction, code, index, value in currents:
            # Current into the out source is current into vtune; dn is reported as a positive sink
            amperes = float(value) * 1e-6
            (up if direction == "up" else dn)[int(code)][int(index)] = amperes if direction == "up" else -amperes
        for table, name in ((up, "up"), (dn, "dn")):
            if not all(value > 0 for values in table.values() for value in values):
                raise Failure(f"a pump {name} current is not positive: {table}")
        network = held_network(held, 0.02)
        vset = [float(levels[name]) for name in ("vlo", "vmid", "vhi")]
        say(f"pump {up[TRIM_CODE][2] * 1e6:.2f} uA up, {dn[TRIM_CODE][2] * 1e6:.2f} uA down at code "
            f"{TRIM_CODE} and vmid; held network {network['hold_r_ohm']:.0f} Ohm to vtune, "
            f"{network['precharge_r_ohm']:.0f} Ohm to C1, {network['bridge_r_ohm']:.0f} Ohm between; vset {vset}")
        say("pump output capacitance " + " ".join(f"{value * 1e12:.3f}" for value in output) + " pF")
        return {"pump_up_a": up, "pump_dn_a": dn, **network, "vset_v": vset, "pump_load_f": output}

    return Job("pump", setup.folder / "pump", deck, read)


def pfd_job(setup, step=TIMING_STEP):
    period = 1.0 / REFERENCE_HZ
    fields = {**setup.fields("pfd"), "delay": "2n", "edge": f"{REFERENCE_EDGE:.4e}",
              "width": f"{period / 2 - REFERENCE_EDGE:.6e}", "period": f"{period:.6e}",
              "stop": f"{2e-9 + 2.5 * period:.4e}", "step": step}
    deck = fill("pfd.cir", fields)

    def read(folder, text, done):
        wave = read_wrdata(folder / "pfd.txt")
        overlap = pfd_overlap(wave["time"], wave["v(up)"], wave["v(dn)"], setup.vdd, 2e-9 + 2 * period - 1e-9)
        say(f"PFD overlap {overlap * 1e12:.1f} ps")
        return overlap

    return Job("pfd", setup.folder / "pfd", deck, read)


def divider_job(setup, step=TIMING_STEP):
    period = 1.0 / (MODULUS * REFERENCE_HZ)
    stop = 0.2e-9 + 2.6 * MODULUS * period
    deck = fill("divider.cir", {**setup.fields("divider"), **clock_fields(setup, f"{stop:.4e}", step)})

    def read(folder, text, done):
        wave = read_wrdata(folder / "divider.txt")
        delay = divider_delay(wave["time"], wave["v(dclk)"], wave["v(div)"], setup.vdd, period, MODULUS)
        say(f"divider delay {delay * 1e12:.1f} ps")
        return delay

    return Job("divider", setup.folder / "divider", deck, read)


def filter_job(setup):
    deck = fill("filter.cir", {**setup.fields("filter"), "fstart": "100", "fstop": "1e9"})

    def read(folder, text, done):
        wave = read_wrdata(folder / "filter.txt", complex_columns=True)
        admittance = [-value for value in wave["i(vdrive)"]]
        resistance, c1, c2 = filter_elements(wave["frequency"], admittance, check_up_to=20e6)
        say(f"filter R {resistance / 1e3:.2f} kOhm, C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.4f} pF")
        return {"filter_r_ohm": resistance, "filter_c1_f": c1, "filter_c2_f": c2}

    return Job("filter", setup.folder / "filter", deck, read)


# Static phase with the real divider on an ideal clock. A short run finds a steady divided edge with the reference
# held low, and two runs then place the reference at leads 40 ps apart about it. The phase at which the pump's net
# charge over whole reference cycles is zero is read between the two. The pump's pulse charge still settles by
# several femtocoulombs a cycle until about 150 ns after the start (ff_cold), so the runs measure from 180 ns.
STATIC = {"edge_stop": 40e-9, "hold_end": 20e-9, "measure_from": 180e-9, "cycles": 3, "stop": 232e-9,
          "step": 10e-12, "max_step": 50e-12, "leads": (-35e-12, 5e-12), "varactor": 0.9e-12}

# A fixed 10 ps step leaves about -10 ps of false charge from the pump's edges, so the lead runs take the
# static phase bench's trtol and chgtol
STATIC_OPTIONS = ".options method=trap trtol=1 chgtol=1e-16"


def cycle_charge(times, current, vdd, start, cycles, reference, divided):
    """Mean divided-minus-reference phase and net charge into vtune per cycle over whole reference cycles from start."""
    period = 1.0 / REFERENCE_HZ
    references = crossings(times, reference, vdd / 2, start=start)
    if len(references) < cycles + 1:
        raise Failure(f"the reference crosses {len(references)} times after {start * 1e9:.1f} ns, "
                      f"not the {cycles + 1} that {cycles} cycles need")
    references = references[:cycles + 1]
    edges = crossings(times, divided, vdd / 2, start=references[0] - period / 2, stop=references[-1])
    phases = []
    for edge in references[:-1]:
        near = [divided_edge - edge for divided_edge in edges if abs(divided_edge - edge) < period / 2]
        if len(near) != 1:
            raise Failure(f"the reference edge at {edge * 1e9:.3f} ns has {len(near)} divided edges within "
                          "half a period")
        phases.append(near[0])
    return sum(phases) / len(phases), _integral(times, current, references[0], references[-1]) / cycles


def _integral(times, values, start, stop):
    """Integral of values over start to stop by trapezoids, the samples interpolated at the ends."""
    total = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high <= low:
            continue
        span = times[index] - times[index - 1]
        slope = (values[index] - values[index - 1]) / span
        at_low = values[index - 1] + slope * (low - times[index - 1])
        at_high = values[index - 1] + slope * (high - times[index - 1])
        total += 0.5 * (at_low + at_high) * (high - low)
    return total


def zero_charge_phase(points):
    """Phase at which the net charge per cycle crosses zero, between the two bracketing (phase, charge) points."""
    if len(points) < 2:
        raise Failure("the static phase needs at least two runs")
    points = sorted(points)
    for (phase0, charge0), (phase1, charge1) in zip(points, points[1:]):
        if not phase1 > phase0:
            raise Failure(f"two runs give the same phase of {phase0 * 1e12:.2f} ps")
        if charge0 <= 0.0 <= charge1:
            if charge1 == charge0:
                raise Failure("the net charge does not change between two runs")
            return phase0 - charge0 * (phase1 - phase0) / (charge1 - charge0)
    raise Failure("the net charge does not rise through zero across the runs: " +
                  ", ".join(f"{phase * 1e12:+.1f} ps {charge * 1e15:+.3f} fC" for phase, charge in points))


def static_phase_jobs(setup):
    reference_period = 1.0 / REFERENCE_HZ
    common = {**setup.fields("static_phase"), **clock_fields(setup, "", f"{STATIC['step']:.3e}"),
              "ref_edge": f"{REFERENCE_EDGE:.4e}", "ref_width": f"{reference_period / 2 - REFERENCE_EDGE:.6e}",
              "ref_period": f"{reference_period:.6e}", "hold_end": f"{STATIC['hold_end']:.4e}",
              "hold_release": f"{STATIC['hold_end'] + 0.1e-9:.4e}", "varactor": f"{STATIC['varactor']:.4e}",
              "max_step": f"{STATIC['max_step']:.3e}"}

    # Find the third divided edge with the reference held low, past any early edges of the start
    edge_deck = fill("static_phase.cir", {
        **common, "options": ".options method=trap", "stop": f"{STATIC['edge_stop']:.4e}", "refdelay": "1u",
        "measure": f"meas tran divided when v(div)={setup.vmid:.4f} rise=3\n"
                   'echo "static phase: divided edge at $&divided"'})

    def read_edge(folder, text, done):
        found = re.findall(r"^static phase: divided edge at (\S+)$", text, re.M)
        if len(found) != 1:
            raise Failure(f"the static phase edge run printed {len(found)} divided edges, not 1")
        edge = float(found[0])
        if not reference_period < edge < STATIC["edge_stop"]:
            raise Failure(f"the third divided edge at {edge * 1e9:.3f} ns lies outside "
                          f"{reference_period * 1e9:.1f} to {STATIC['edge_stop'] * 1e9:.1f} ns")
        return edge

    jobs = [Job("static_edge", setup.folder / "static_edge", edge_deck, read_edge)]

    # Lead the divided edge by each reference delay
    def lead_job(index, lead):
        def deck(done):
            delay = done["static_edge"] - reference_period + lead
            return fill("static_phase.cir", {
                **common, "options": STATIC_OPTIONS, "stop": f"{STATIC['stop']:.4e}", "refdelay": f"{delay:.6e}",
                "measure": "wrdata static.txt v(ref) v(div) i(vsense)"})

        def read(folder, text, done):
            wave = read_wrdata(folder / "static.txt")
            phase, charge = cycle_charge(wave["time"], wave["i(vsense)"], setup.vdd, STATIC["measure_from"],
                                         STATIC["cycles"], wave["v(ref)"], wave["v(div)"])
            say(f"static phase run {index}: divided edge {phase * 1e12:+.2f} ps from the reference, "
                f"{charge * 1e15:+.4f} fC a cycle")
            return phase, charge

        return Job(f"static_lead_{index}", setup.folder / f"static_lead_{index}", deck, read, after=["static_edge"])

    jobs += [lead_job(index, lead) for index, lead in enumerate(STATIC["leads"])]
    return jobs


def static_phase(done):
    """Static phase from the lead runs, divided edge minus reference edge."""
    points = [done[f"static_lead_{index}"] for index in range(len(STATIC["leads"]))]
    phase = zero_charge_phase(points)
    if not abs(phase) < 0.5e-9:
        raise Failure(f"a static phase of {phase * 1e12:.1f} ps is not credible")
    say(f"static phase {phase * 1e12:+.2f} ps (divided edge minus reference edge)")
    return phase
