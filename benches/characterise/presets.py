# Loop presets from the characterisation

import math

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


def search_trials(vmid_hz, modulus, levels=2, reference_hz=REFERENCE_HZ):
    """Bands that the search may try over its next levels bits, from the bands in vmid_hz.

    The search is followed as pick_band makes it up to its first trial band that vmid_hz lacks, and every band
    that either outcome of that trial and of the trials after it could lead to is returned. Returns an empty list
    once vmid_hz holds every trial of the search.
    """
    if levels < 1:
        raise PresetError(f"the search must look at least one bit ahead, not {levels}")
    threshold = WINDOW_CYCLES * modulus - HALF_STEP_COUNTS
    bits = (8, 4, 2, 1)
    code = 0
    for index, bit in enumerate(bits):
        if (code | bit) not in vmid_hz:
            codes, trials = [code], set()
            for later in bits[index:index + levels]:
                trials |= {known | later for known in codes}
                codes = [choice for known in codes for choice in (known, known | later)]
            return sorted(trials)
        if window_count(vmid_hz[code | bit], reference_hz) > threshold:
            code |= bit
    return []


def interpolate_vtune(points, target, vdd, offsets=None):
    """vtune at which a band's curve, given as (vtune, frequency) pairs, reaches the target frequency.

    offsets, when given, are the vtune node's mean minus the held level at each point, in the order of points. The
    curve is then taken against the node's mean, and so is the vtune returned.
    """
    if offsets is not None and len(offsets) != len(points):
        raise PresetError(f"{len(offsets)} offsets for a curve of {len(points)} points")
    shifts = sorted(zip(points, offsets if offsets is not None else [0.0] * len(points)))
    points = [point for point, _ in shifts]
    if len(points) < 2:
        raise PresetError("a curve needs at least two points")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if not f1 > f0:
            raise PresetError(f"frequency does not rise with vtune between {v0:.3f} V and {v1:.3f} V: {points}")
    low, high = WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V
    if points[0][0] > low + 1e-9 or points[-1][0] < high - 1e-9:
        raise PresetError(f"the curve must span {low:.3f} V to {high:.3f} V: {points}")

    # Move each point to the node's mean, and the window's ends with the end points
    low, high = low + shifts[0][1], high + shifts[-1][1]
    points = [(v + offset, f) for (v, f), offset in shifts]
    for (v0, _), (v1, _) in zip(points, points[1:]):
        if not v1 > v0:
            raise PresetError(f"the offsets put the node voltages out of order: {points}")

    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= target <= f1:
            vtune = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
            if low - 1e-9 <= vtune <= high + 1e-9:
                return vtune
    raise PresetError(f"{target / 1e9:.6f} GHz needs vtune outside {low:.3f} V to {high:.3f} V on this band "
                      f"({points[0][1] / 1e9:.6f} to {points[-1][1] / 1e9:.6f} GHz there)")


def reference_edges(first_edge, stop, step_at=None, step_ppm=0.0, reference_hz=REFERENCE_HZ, step_s=0.0):
    """Rising edges of the reference, with a frequency step at step_at that keeps the phase continuous, and every
    edge after step_at moved step_s earlier."""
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
    if step_s:
        if step_at is None:
            raise PresetError("a phase step needs a time")
        rising = [edge - step_s if edge > step_at else edge for edge in rising]
        if any(later <= earlier for earlier, later in zip(rising, rising[1:])):
            raise PresetError(f"a phase step of {step_s:.3e} s puts the reference edges out of order")
    return rising


def reference_pwl(first_edge, stop, vdd, step_at=None, step_ppm=0.0, reference_hz=REFERENCE_HZ, edge=EDGE_S,
                  step_s=0.0):
    """PWL points of the reference as SPICE continuation lines."""
    half = edge / 2
    if first_edge - half <= 0:
        raise PresetError(f"the first edge at {first_edge:.3e} s must come after its own half ramp")
    rising = reference_edges(first_edge, stop, step_at, step_ppm, reference_hz, step_s)
    points = [(0.0, 0.0)]
    for index, start in enumerate(rising):
        following = rising[index + 1] if index + 1 < len(rising) else start + 1.0 / reference_hz
        falling = 0.5 * (start + following)
        points += [(start - half, 0.0), (start + half, vdd), (falling - half, vdd), (falling + half, 0.0)]
    return "\n".join(f"+ {time:.6e} {value:g}" for time, value in points)


def curve_value(points, vtune):
    """Frequency of a band's curve, given as (vtune, frequency) pairs, at vtune by straight lines between points."""
    points = sorted(points)
    if len(points) < 2:
        raise PresetError("a curve needs at least two points")
    if not points[0][0] - 1e-9 <= vtune <= points[-1][0] + 1e-9:
        raise PresetError(f"{vtune:.4f} V lies outside the curve, {points[0][0]:.3f} V to {points[-1][0]:.3f} V")
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if vtune <= v1 + 1e-12:
            return f0 + (vtune - v0) * (f1 - f0) / (v1 - v0)
    return points[-1][1]


def bias_nodes(netlist, cell="vco_core", node="quiet"):
    """The slow bias node of the oscillator core and every node that a resistor leg ties to it.

    Returns an empty list when the cell has no such node. Fails when the cell is missing.
    """
    text = join_lines(netlist)
    lines, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split("$")[0].split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, found = True, True
            ports = {word.lower() for word in words[2:]}
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            lines.append([word.lower() for word in words])
    if not found:
        raise PresetError(f"the netlist holds no subcircuit {cell}")
    if not any(node in words[1:] for words in lines):
        return []
    legs = []
    for words in lines:
        if not words[0].startswith("x"):
            continue
        model = words[-1] if "=" not in words[-1] else next(word for word in reversed(words) if "=" not in word)
        terminals = [word for word in words[1:] if "=" not in word][:-1]
        if "res_" in model and node in terminals[:2]:
            other = terminals[1] if terminals[0] == node else terminals[0]
            if other != node and other not in ports and other not in legs:
                legs.append(other)
    return [node] + legs


def join_lines(text):
    """Netlist text with its continuation lines joined."""
    return "\n".join(text.replace("\r", "").replace("\n+", " ").splitlines())


def next_preset(previous_preset, previous_offset, preset, offset, least_gain=0.1, most_gain=3.0):
    """Preset that brings a node's offset at the first divider edge to zero, from its last two runs.

    The offset is taken as straight in the preset between the two runs. A node leaks part of its preset away
    before the edge, so the gain is usually under one. When the presets of its neighbours moved it more than its
    own did, the gain falls outside least_gain to most_gain and the offset is taken off in full instead, as it is
    after two runs at the same preset.
    """
    gain = 1.0
    if abs(preset - previous_preset) > 1e-6:
        gain = (offset - previous_offset) / (preset - previous_preset)
        if not least_gain <= gain <= most_gain:
            gain = 1.0
    return preset - offset / gain


def plate_pairs(nodes):
    """Pairs of segment nodes that differ only in the side letter, p before n, in the order of nodes."""
    return [(node, node.replace("p", "n", 1)) for node in nodes
            if "p" in node and node.replace("p", "n", 1) in nodes]


def cycle_average(times, values, tank, start, stop):
    """Average of values over the whole tank cycles between start and stop, from rising zero crossings of tank.

    Whole cycles keep the tank ripple out of the average. Fails with fewer than one whole cycle in the window.
    """
    rises = []
    for index in range(1, len(times)):
        if tank[index - 1] < 0.0 <= tank[index] and start <= times[index - 1] and times[index] <= stop:
            share = -tank[index - 1] / (tank[index] - tank[index - 1])
            rises.append(times[index - 1] + share * (times[index] - times[index - 1]))
    if len(rises) < 2:
        raise PresetError(f"fewer than one whole tank cycle from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    first, last = rises[0], rises[-1]

    def at(time):
        for index in range(1, len(times)):
            if times[index] >= time:
                share = (time - times[index - 1]) / (times[index] - times[index - 1])
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]

    points = [(first, at(first))] + [(t, v) for t, v in zip(times, values) if first < t < last] + [(last, at(last))]
    area = sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (last - first)


# Coupled presets of the bias nodes

STEP_LIMIT = 10.0


def _pass_vectors(history, nodes):
    """Presets and offsets of each pass as lists in the order of nodes, checked."""
    vectors = []
    for number, run in enumerate(history):
        if not isinstance(run, dict) or set(run) != set(nodes):
            found = sorted(run) if isinstance(run, dict) else run
            raise PresetError(f"pass {number} gives the nodes {found}, not {sorted(nodes)}")
        presets, offsets = [], []
        for node in nodes:
            try:
                preset, offset = (float(value) for value in run[node])
            except (TypeError, ValueError):
                raise PresetError(f"pass {number}: {node} has no preset and offset pair: {run[node]!r}") from None
            if not (math.isfinite(preset) and math.isfinite(offset)):
                raise PresetError(f"pass {number}: {node} has a preset or offset that is not finite")
            presets.append(preset)
            offsets.append(offset)
        vectors.append((presets, offsets))
    return vectors


def secant_jacobian(history, nodes, start=None):
    """Broyden's estimate of how every node's offset moves with every node's preset, from consecutive passes.

    history holds a band's passes in order, each a dict of node to (preset, offset). The estimate starts from
    start, a matrix in the order of nodes, or from the identity (each node keeps its own preset and no other's),
    and each step between passes corrects it in the direction of that step only, so that it gives the offset change
    that the step gave. The quiet node and the channel nodes move each other, so a step that moves the channels
    far and the quiet node little is read as mostly the channels' doing, not as a small gain of the quiet node.
    """
    size = len(nodes)
    matrix = [list(map(float, row)) for row in start] if start is not None else \
        [[1.0 if i == j else 0.0 for j in range(size)] for i in range(size)]
    if len(matrix) != size or any(len(row) != size for row in matrix):
        raise PresetError(f"the starting estimate is not {size} by {size}")
    vectors = _pass_vectors(history, nodes)
    for (p0, o0), (p1, o1) in zip(vectors, vectors[1:]):
        step = [b - a for a, b in zip(p0, p1)]
        change = [b - a for a, b in zip(o0, o1)]
        length = sum(value * value for value in step)
        if length < 1e-18:
            continue
        predicted = [sum(row[j] * step[j] for j in range(size)) for row in matrix]
        for i in range(size):
            miss = (change[i] - predicted[i]) / length
            for j in range(size):
                matrix[i][j] += miss * step[j]
    return matrix


def solve(matrix, vector):
    """Solution of matrix x = vector by Gaussian elimination with partial pivoting, or None when singular."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    scale = max((abs(value) for row in matrix for value in row), default=0.0)
    if not scale > 0:
        return None
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-9 * scale:
            return None
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for j in range(column, size + 1):
                rows[row][j] -= factor * rows[column][j]
    solution = [0.0] * size
    for row in reversed(range(size)):
        solution[row] = (rows[row][size] - sum(rows[row][j] * solution[j] for j in range(row + 1, size))) / \
            rows[row][row]
    return solution


def coupled_presets(history, start=None, step_limit=STEP_LIMIT):
    """Presets of every node that bring all their offsets to zero together, from a band's passes so far.

    history holds the passes in order, each a dict of node to (preset, offset), and start an estimate of the
    offsets' dependence on the presets to begin from (see secant_jacobian). The step solves the estimate for all
    nodes at once. When the estimate is singular, or its step is more than step_limit times the largest offset,
    the offsets are taken off in full instead, as the first pass does.
    """
    if not history:
        raise PresetError("no pass to take the presets from")
    nodes = list(history[-1]) if isinstance(history[-1], dict) else []
    if not nodes:
        raise PresetError(f"the last pass holds no nodes: {history[-1]!r}")
    matrix = secant_jacobian(history, nodes, start)
    presets, offsets = _pass_vectors(history[-1:], nodes)[0]
    step = solve(matrix, [-value for value in offsets])
    largest = max(abs(value) for value in offsets)
    if step is None or max(abs(value) for value in step) > step_limit * largest:
        step = [-value for value in offsets]
    return {node: preset + change for node, preset, change in zip(nodes, presets, step)}


def worst_offset(offsets):
    """The node whose offset is largest in size, and that offset, from a dict of node to offset.

    Equal sizes go to the node named first in sorted order, so the pick does not depend on the dict's order.
    """
    if not offsets:
        raise PresetError("no offsets to pick the worst from")
    node = min(sorted(offsets), key=lambda name: -abs(offsets[name]))
    return node, offsets[node]


def level_presets(levels, vtune):
    """Presets at vtune, straight between the presets found at the nearest vtune levels on either side.

    levels maps a vtune level to a dict of node to preset level. Outside the levels the nearest one is kept.
    """
    if not levels:
        raise PresetError("no presets to take the level from")
    points = sorted(levels)
    nodes = set(levels[points[0]])
    if any(set(levels[point]) != nodes for point in points):
        raise PresetError("the presets at the vtune levels do not name the same nodes")
    if vtune <= points[0]:
        return dict(levels[points[0]])
    if vtune >= points[-1]:
        return dict(levels[points[-1]])
    for v0, v1 in zip(points, points[1:]):
        if v0 <= vtune <= v1:
            share = (vtune - v0) / (v1 - v0)
            return {node: levels[v0][node] + share * (levels[v1][node] - levels[v0][node]) for node in nodes}
    raise PresetError(f"no presets around {vtune}")


def band_between(by_band, band):
    """A band's value, or one straight between the nearest bands on either side that by_band holds.

    by_band maps a band code to a number, or to a dict or tuple of numbers (nested too), the same keys at every
    band. A band outside the codes that by_band holds has no value.
    """
    if band in by_band:
        return by_band[band]
    below = [code for code in by_band if code < band]
    above = [code for code in by_band if code > band]
    if not below or not above:
        raise PresetError(f"band {band} lies outside the bands {sorted(by_band)} that were preset, not between two of them")
    low, high = max(below), min(above)
    share = (band - low) / (high - low)

    def blend(first, second):
        if isinstance(first, dict):
            if not isinstance(second, dict) or set(first) != set(second):
                raise PresetError(f"bands {low} and {high} were preset at different levels or different nodes")
            return {key: blend(first[key], second[key]) for key in first}
        if isinstance(first, tuple):
            if not isinstance(second, tuple) or len(first) != len(second):
                raise PresetError(f"bands {low} and {high} were preset at different levels or different nodes")
            return tuple(blend(one, other) for one, other in zip(first, second))
        return first + share * (second - first)

    return blend(by_band[low], by_band[high])
