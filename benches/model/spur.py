# Reference spur measures

import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "characterise"))

import characterise  # noqa: E402
import presets  # noqa: E402

SLOPE_NOMINAL_COUNTS = 50
UNITS_NOMINAL = 40
UNITS_OFFSET = 24
MODULUS_NOMINAL = 24
TRIM_CODES = 32
SLOPE_LIMIT_COUNTS = 4095


class SpurError(ValueError):
    pass


def vtune_record(path):
    """Times and vtune of the lock run's wrdata file."""
    try:
        columns = characterise.read_wrdata(path)
    except OSError as error:
        raise SpurError(f"{path}: {error.strerror}") from None
    except characterise.Failure as error:
        raise SpurError(str(error)) from None
    for name in ("time", "v(vtune)"):
        if name not in columns:
            raise SpurError(f"{path} holds no {name} column")
    return columns["time"], columns["v(vtune)"]


def _window(times, values, start, stop):
    """Samples of the piecewise-linear waveform from start to stop, with both ends interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise SpurError("the waveform needs at least two samples and as many values as times")
    if not all(math.isfinite(value) for value in list(times) + list(values)):
        raise SpurError("the waveform holds a sample that is not finite")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise SpurError("the waveform's times must rise")
    if start < times[0] or stop > times[-1]:
        raise SpurError(f"the window {start:.4e} to {stop:.4e} s lies outside the waveform, "
                        f"{times[0]:.4e} to {times[-1]:.4e} s")

    def at(time):
        for index in range(1, len(times)):
            if times[index] >= time:
                t0, t1 = times[index - 1], times[index]
                return values[index - 1] + (values[index] - values[index - 1]) * (time - t0) / (t1 - t0)
        return values[-1]

    inside = [(t, v) for t, v in zip(times, values) if start < t < stop]
    return [(start, at(start))] + inside + [(stop, at(stop))]


def _mean(points):
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def _coefficient(points, omega):
    """Integral of the piecewise-linear waveform times exp(-j omega t), segment by segment and exact."""
    total = 0j
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        width = t1 - t0
        slope = (v1 - v0) / width
        e0, e1 = cmath.exp(-1j * omega * t0), cmath.exp(-1j * omega * t1)
        # Integrate v0 + slope (t - t0) against exp(-j omega t) by parts
        total += (v0 * e0 - v1 * e1) / (1j * omega) + slope * (e1 - e0) / (omega * omega)
    return total


def tone_amplitude(times, values, frequency, start, periods, min_points=20):
    """Peak amplitude at frequency over whole periods from start, after the drift is removed.

    The drift is the straight line through the means of the first and last periods, which removes a ramp
    exactly whatever the periodic part is.
    """
    if not (isinstance(periods, int) and periods >= 2):
        raise SpurError(f"the Fourier window needs a whole number of at least two periods, not {periods!r}")
    if not frequency > 0:
        raise SpurError(f"the frequency must be positive, not {frequency!r}")
    period = 1.0 / frequency
    stop = start + periods * period
    points = _window(times, values, start, stop)
    if len(points) < min_points * periods:
        raise SpurError(f"{len(points)} samples over {periods} periods, fewer than {min_points} a period")
    first = _mean(_window(times, values, start, start + period))
    last = _mean(_window(times, values, stop - period, stop))
    middle_first, middle_last = start + period / 2, stop - period / 2
    drift = (last - first) / (middle_last - middle_first)
    flat = [(t, v - (first + drift * (t - middle_first))) for t, v in points]
    omega = 2 * math.pi * frequency
    return abs(_coefficient(flat, omega)) * 2 / (stop - start)


def window_mean(times, values, start, stop):
    """Time average of the piecewise-linear waveform from start to stop."""
    return _mean(_window(times, values, start, stop))


def spur_dbc(gain_hz_per_v, amplitude_v, reference_hz):
    """First sideband against the carrier for a tone of amplitude_v on vtune, narrowband FM."""
    for name, value in (("gain", gain_hz_per_v), ("amplitude", amplitude_v), ("reference", reference_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SpurError(f"the {name} must be a positive number, not {value!r}")
    return 20 * math.log10(gain_hz_per_v * amplitude_v / (2 * reference_hz))


def local_gain(curve, points, vtune):
    """Slope of the parabola through the three tuning points nearest vtune, at vtune, in Hz/V."""
    if len(curve) != len(points) or len(points) < 3:
        raise SpurError("the gain needs at least three tuning points, one frequency each")
    nearest = sorted(range(len(points)), key=lambda index: abs(points[index] - vtune))[:3]
    (x0, y0), (x1, y1), (x2, y2) = sorted((points[index], curve[index]) for index in nearest)
    # Derivative of the Lagrange parabola
    return (y0 * (2 * vtune - x1 - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (2 * vtune - x0 - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (2 * vtune - x0 - x1) / ((x2 - x0) * (x2 - x1)))


def trim_code(curve, middle, channel_hz, reference_hz=presets.REFERENCE_HZ):
    """Pump code that the logic's trim gives from the vmid count and the count at vlo or vhi on the settling side.

    middle is the index of vmid among the curve's points. The code follows the sequencer's rounded division,
    round(UNITS_NOMINAL x S x N / (24 x slope)) - 24, clamped to the code range.
    """
    if not 0 < middle < len(curve) - 1:
        raise SpurError(f"vmid must have a point on either side, not index {middle} of {len(curve)}")
    side = middle - 1 if curve[middle] > channel_hz else middle + 1
    counts = round(abs(presets.window_count(curve[middle], reference_hz)
                       - presets.window_count(curve[side], reference_hz)))
    if counts <= 0:
        raise SpurError("the trim slope is not positive")
    counts = min(counts, SLOPE_LIMIT_COUNTS)
    modulus = round(channel_hz / reference_hz)

    # Integer division with half the divisor added, as the sequencer's divider does it
    numerator = 2 * UNITS_NOMINAL * SLOPE_NOMINAL_COUNTS * modulus + MODULUS_NOMINAL * counts
    units = numerator // (2 * MODULUS_NOMINAL * counts)
    return min(TRIM_CODES - 1, max(0, units - UNITS_OFFSET))


def lock_point(params, modulus, band=None):
    """Band, lock vtune, gain, varactor load and trim code of a channel, from a characterisation's records.

    The search and the trim see the band curves at the held points, as the logic does with vtune held at vset.
    A band given, such as the one that the logic picked in the model, replaces the search.
    The lock vtune and the gain come from the curve keyed to the vtune node's mean, since the hold switch lifts
    the node above the held point while the tank swings, and the locked loop sets that mean.
    """
    try:
        points, vdd, reference = params["vtune_points"], params["vdd"], params["reference_hz"]
        curves, offsets, loads = params["band"], params["vtune_offset_v"], params["vtune_load_f"]
    except KeyError as error:
        raise SpurError(f"the characterisation holds no record {error.args[0]}") from None
    if len(loads) != len(points):
        raise SpurError(f"{len(loads)} varactor loads for {len(points)} vtune points")
    middle = min(range(len(points)), key=lambda index: abs(points[index] - vdd / 2))
    target = modulus * reference
    try:
        if band is None:
            band, trials = presets.pick_band({code: curve[middle] for code, curve in curves.items()}, modulus,
                                             reference)
        else:
            trials = []
        if band not in curves:
            raise SpurError(f"the characterisation holds no curve of band {band}")
        if band not in offsets:
            raise SpurError(f"the characterisation holds no vtune_offset_v of band {band}")
        curve, shift = curves[band], offsets[band]
        vtune = presets.interpolate_vtune(list(zip(points, curve)), target, vdd, offsets=shift)
        load = presets.curve_value(list(zip(points, loads)), vtune)
    except presets.PresetError as error:
        raise SpurError(str(error)) from None
    gain = local_gain(curve, [point + offset for point, offset in zip(points, shift)], vtune)
    if not gain > 0:
        raise SpurError(f"the oscillator gain at {vtune:.4f} V on band {band} is not positive")
    return {"band": band, "vtune": vtune, "gain": gain, "load": load,
            "code": trim_code(curve, middle, target, reference), "trials": trials}


def logic_codes(text, modulus):
    """Band and trim code that the model's Verilated logic chose for a channel, from the model's figures."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in (f"band_n{modulus}", f"trim_n{modulus}"):
            if name in found:
                raise SpurError(f"the model printed {name} twice")
            if not value.strip().isdigit():
                raise SpurError(f"the model printed {name} = {value!r}, not a whole number")
            found[name] = int(value)
    for name, limit in ((f"band_n{modulus}", 16), (f"trim_n{modulus}", TRIM_CODES)):
        if name not in found:
            raise SpurError(f"the model printed no {name}")
        if found[name] >= limit:
            raise SpurError(f"the model printed {name} = {found[name]}, outside 0 to {limit - 1}")
    return found[f"band_n{modulus}"], found[f"trim_n{modulus}"]
