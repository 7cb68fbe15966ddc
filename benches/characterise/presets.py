# Loop presets from the characterisation

REFERENCE_HZ = 80e6
WINDOW_CYCLES = 320
HALF_STEP_COUNTS = 40
EDGE_S = 75e-12
WINDOW_MARGIN_V = 0.35


class PresetError(ValueError):
    pass


def window_count(frequency, reference_hz=REFERENCE_HZ):
    """Oscillator cycles that the fcounter sees in the search window."""
    return frequency * WINDOW_CYCLES / reference_hz


def pick_band(vmid_hz, modulus, reference_hz=REFERENCE_HZ):
    """Search bits 3 to 0 as the logic does, keeping a bit while the count stays above 320 N less half a step.

    vmid_hz maps a band code to its frequency at vmid. Returns the band and the trials as (code, count, kept).
    """
    threshold = WINDOW_CYCLES * modulus - HALF_STEP_COUNTS
    code = 0
    trials = []
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if trial not in vmid_hz:
            raise PresetError(f"the band search needs band {trial}, which was not characterised")
        count = window_count(vmid_hz[trial], reference_hz)
        kept = count > threshold
        trials.append((trial, count, kept))
        if kept:
            code = trial
    return code, trials


def interpolate_vtune(points, target, vdd):
    """vtune at which a band's curve, given as (vtune, frequency) pairs, reaches the target frequency."""
    points = sorted(points)
    if len(points) < 2:
        raise PresetError("a curve needs at least two points")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if not f1 > f0:
            raise PresetError(f"frequency does not rise with vtune between {v0:.3f} V and {v1:.3f} V: {points}")
    low, high = WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V
    if points[0][0] > low + 1e-9 or points[-1][0] < high - 1e-9:
        raise PresetError(f"the curve must span {low:.3f} V to {high:.3f} V: {points}")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= target <= f1:
            vtune = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
            if low - 1e-9 <= vtune <= high + 1e-9:
                return vtune
    raise PresetError(f"{target / 1e9:.6f} GHz needs vtune outside {low:.3f} V to {high:.3f} V on this band "
                      f"({points[0][1] / 1e9:.6f} to {points[-1][1] / 1e9:.6f} GHz there)")


def reference_edges(first_edge, stop, step_at=None, step_ppm=0.0, reference_hz=REFERENCE_HZ):
    """Rising edges of the reference, with a frequency step at step_at that keeps the phase continuous."""
    period = 1.0 / reference_hz
    scale = 1.0 + step_ppm * 1e-6
    if not scale > 0:
        raise PresetError(f"a step of {step_ppm} ppm leaves no frequency")
    rising = [first_edge]
    while rising[-1] < stop:
        last = rising[-1]
        if step_at is None or last + period <= step_at:
            gap = period
        elif last < step_at:
            # Run the rest of the cycle at the new frequency
            gap = (step_at - last) + (period - (step_at - last)) / scale
        else:
            gap = period / scale
        rising.append(last + gap)
    return rising


def reference_pwl(first_edge, stop, vdd, step_at=None, step_ppm=0.0, reference_hz=REFERENCE_HZ, edge=EDGE_S):
    """PWL points of the reference as SPICE continuation lines."""
    half = edge / 2
    if first_edge - half <= 0:
        raise PresetError(f"the first edge at {first_edge:.3e} s must come after its own half ramp")
    rising = reference_edges(first_edge, stop, step_at, step_ppm, reference_hz)
    points = [(0.0, 0.0)]
    for index, start in enumerate(rising):
        following = rising[index + 1] if index + 1 < len(rising) else start + 1.0 / reference_hz
        falling = 0.5 * (start + following)
        points += [(start - half, 0.0), (start + half, vdd), (falling - half, vdd), (falling + half, 0.0)]
    return "\n".join(f"+ {time:.6e} {value:g}" for time, value in points)
