# Reference spur measures

import cmath
import math

COUNT_WINDOW_S = 4e-6
TRIM_NOMINAL_COUNTS = 56
TRIM_CODES = 32
PUMP_FLOOR_A = 60e-6
PUMP_STEP_A = 2.5e-6
PUMP_NOMINAL_A = 100e-6
SEARCH_MARGIN_HZ = 40 / COUNT_WINDOW_S


class SpurError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SpurError(f"{path}: {error.strerror}") from None
    if not names or not rows:
        raise SpurError(f"{path} holds no data")
    columns = [[] for _ in names]
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise SpurError(f"{path} line {number}: {len(row)} fields, expected {len(names)}")
        for column, field in zip(columns, row):
            try:
                value = float(field)
            except ValueError:
                raise SpurError(f"{path} line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise SpurError(f"{path} line {number}: {field!r} is not finite")
            column.append(value)
    return dict(zip(names, columns))


def _window(times, values, start, stop):
    """Samples of the piecewise-linear waveform from start to stop, with both ends interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise SpurError("the waveform needs at least two samples and as many values as times")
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


def spur_dbc(gain_hz_per_v, amplitude_v, reference_hz):
    """First sideband against the carrier for a tone of amplitude_v on vtune, narrowband FM."""
    for name, value in (("gain", gain_hz_per_v), ("amplitude", amplitude_v), ("reference", reference_hz)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SpurError(f"the {name} must be a positive number, not {value!r}")
    return 20 * math.log10(gain_hz_per_v * amplitude_v / (2 * reference_hz))


def search_band(curves, points, channel_hz):
    """Band that the search settles on: the highest code whose vmid frequency clears the channel less 40 counts.

    curves maps codes to frequencies at the points, and needs that code and the next one (or the previous one
    at the ends) to tell.  Returns the code, or raises SpurError with the direction to look.
    """
    middle = len(points) // 2
    threshold = channel_hz - SEARCH_MARGIN_HZ
    codes = sorted(curves)
    kept = [code for code in codes if curves[code][middle] > threshold]
    if not kept:
        raise SpurError(f"no band given clears {threshold / 1e9:.5f} GHz at vmid; look at lower codes")
    band = max(kept)
    if band == codes[-1] and band < 15:
        raise SpurError(f"band {band} clears {threshold / 1e9:.5f} GHz at vmid, and the next code was not given")
    if any(curves[code][middle] <= threshold for code in codes if code < band):
        raise SpurError("the vmid frequencies do not fall as the code rises")
    return band


def lock_vtune(curve, points, channel_hz):
    """vtune at which the band's piecewise-linear curve crosses the channel."""
    for (v0, f0), (v1, f1) in zip(zip(points, curve), zip(points[1:], curve[1:])):
        if f1 <= f0:
            raise SpurError("the tuning curve does not rise with vtune")
        if f0 <= channel_hz <= f1:
            return v0 + (channel_hz - f0) * (v1 - v0) / (f1 - f0)
    raise SpurError(f"the band reaches {curve[0] / 1e9:.5f} to {curve[-1] / 1e9:.5f} GHz, not the channel "
                    f"{channel_hz / 1e9:.5f} GHz")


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


def interpolate(points, values, vtune):
    """Piecewise-linear value at vtune, held flat beyond the end points."""
    if vtune <= points[0]:
        return values[0]
    for (v0, y0), (v1, y1) in zip(zip(points, values), zip(points[1:], values[1:])):
        if vtune <= v1:
            return y0 + (y1 - y0) * (vtune - v0) / (v1 - v0)
    return values[-1]


def trim_code(curve, points, channel_hz):
    """Pump code that the trim gives from the vmid count and the count at vlo or vhi on the settling side."""
    middle = len(points) // 2
    side = middle - 1 if curve[middle] > channel_hz else middle + 1
    counts = round(abs(curve[middle] - curve[side]) * COUNT_WINDOW_S)
    if counts <= 0:
        raise SpurError("the trim slope is not positive")
    current = PUMP_NOMINAL_A * TRIM_NOMINAL_COUNTS / counts
    return min(TRIM_CODES - 1, max(0, round((current - PUMP_FLOOR_A) / PUMP_STEP_A)))
