# Characterisation file

import math

BANDS = 16
CODES = 32
POINTS = 5

# Records of each part: name, count of numbers (None when the record is keyed by a code)
PART_RECORDS = {
    "osc": ["band", "vtune_offset_v", "vtune_load_f", "vtune_ripple_v"],
    "pump": ["pump_up_a", "pump_dn_a", "hold_r_ohm", "precharge_r_ohm", "bridge_r_ohm", "vset_v", "pump_load_f"],
    "pfd": ["pfd_overlap_s"],
    "divider": ["divider_delay_s"],
    "filter": ["filter_r_ohm", "filter_c1_f", "filter_c2_f"],
    "static": ["static_phase_s"],
}
PARTS = tuple(PART_RECORDS)

# The static phase part adds two runs of about 230 ns with the divider at full speed, so it runs only when asked for
DEFAULT_PARTS = tuple(part for part in PARTS if part != "static")
COMMON_RECORDS = ["corner", "vdd", "reference_hz", "vtune_points"]
OPTIONAL_RECORDS = ["lockwin_s", "static_phase_s"]
KEYED = {"band": BANDS, "vtune_offset_v": BANDS, "pump_up_a": CODES, "pump_dn_a": CODES}
WIDTHS = {
    "vdd": 1, "reference_hz": 1, "vtune_points": POINTS, "band": POINTS, "vtune_offset_v": POINTS,
    "vtune_load_f": POINTS, "vtune_ripple_v": 1, "pump_up_a": POINTS, "pump_dn_a": POINTS, "pfd_overlap_s": 1,
    "divider_delay_s": 1, "filter_r_ohm": 1, "filter_c1_f": 1, "filter_c2_f": 1, "hold_r_ohm": 1,
    "precharge_r_ohm": 1, "bridge_r_ohm": 1, "vset_v": 3, "pump_load_f": POINTS,
    "lockwin_s": 1, "static_phase_s": 1,
}


class ParamsError(ValueError):
    pass


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParamsError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ParamsError(f"{where}: {text!r} is not finite")
    return value


def _code(text, limit, where):
    if not text.isdigit() or int(text) >= limit:
        raise ParamsError(f"{where}: code {text!r} is not an integer from 0 to {limit - 1}")
    return int(text)


def parse(text, parts=DEFAULT_PARTS, bands=range(BANDS)):
    """Read the records of a characterisation file, failing on any missing, repeated, unknown or garbled one."""
    unknown_parts = set(parts) - set(PARTS)
    if unknown_parts:
        raise ParamsError(f"unknown parts {sorted(unknown_parts)}")
    params = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        name, fields = line[0], line[1:]
        where = f"line {number} ({name})"
        if name not in WIDTHS and name != "corner":
            raise ParamsError(f"{where}: unknown record")
        if name == "corner":
            if len(fields) != 1:
                raise ParamsError(f"{where}: expected one corner name")
            if "corner" in params:
                raise ParamsError(f"{where}: repeated record")
            params["corner"] = fields[0]
            continue
        width = WIDTHS[name]
        if name in KEYED:
            if len(fields) != width + 1:
                raise ParamsError(f"{where}: expected a code and {width} numbers, found {len(fields)} fields")
            code = _code(fields[0], KEYED[name], where)
            table = params.setdefault(name, {})
            if code in table:
                raise ParamsError(f"{where}: code {code} repeated")
            table[code] = [_number(field, where) for field in fields[1:]]
            continue
        if len(fields) != width:
            raise ParamsError(f"{where}: expected {width} numbers, found {len(fields)}")
        if name in params:
            raise ParamsError(f"{where}: repeated record")
        values = [_number(field, where) for field in fields]
        params[name] = values[0] if width == 1 else values

    # Check that every record of the chosen parts is there
    required = COMMON_RECORDS + [name for part in parts for name in PART_RECORDS[part]]
    for name in required:
        if name not in params:
            raise ParamsError(f"record {name} is missing")
    for name in params:
        if name not in required and name not in OPTIONAL_RECORDS:
            raise ParamsError(f"record {name} belongs to a part that was not asked for")
    expected = {"band": set(bands), "vtune_offset_v": set(bands), "pump_up_a": set(range(CODES)),
                "pump_dn_a": set(range(CODES))}
    for name, codes in expected.items():
        if name in params and set(params[name]) != codes:
            missing = sorted(codes - set(params[name]))
            extra = sorted(set(params[name]) - codes)
            raise ParamsError(f"record {name}: codes missing {missing}, codes not expected {extra}")

    points = params["vtune_points"]
    if any(b <= a for a, b in zip(points, points[1:])):
        raise ParamsError(f"vtune_points must rise: {points}")
    for code, offsets in sorted(params.get("vtune_offset_v", {}).items()):
        nodes = [point + offset for point, offset in zip(points, offsets)]
        if any(b <= a for a, b in zip(nodes, nodes[1:])):
            raise ParamsError(f"vtune_offset_v {code} leaves the band's node voltages out of order: {nodes}")
    if params["vdd"] <= 0:
        raise ParamsError(f"vdd must be positive: {params['vdd']}")
    for name in ("vtune_load_f", "pump_load_f"):
        if name in params and any(value < 0 for value in params[name]):
            raise ParamsError(f"{name} must not be negative: {params[name]}")
    if "vset_v" in params and not params["vset_v"][0] < params["vset_v"][1] < params["vset_v"][2]:
        raise ParamsError(f"vset_v must hold vlo < vmid < vhi: {params['vset_v']}")
    return params


def read(path, parts=DEFAULT_PARTS, bands=range(BANDS)):
    with open(path) as handle:
        return parse(handle.read(), parts, bands)


def _numbers(values):
    return " ".join(f"{value:.6e}" for value in values)


def format_params(params, parts=DEFAULT_PARTS, bands=range(BANDS)):
    """Write the records in the file's order, and read them back so that nothing garbled is written."""
    lines = [
        f"corner {params['corner']}",
        f"vdd {params['vdd']:g}",
        f"reference_hz {params['reference_hz']:g}",
        "vtune_points " + " ".join(f"{value:.4f}" for value in params["vtune_points"]),
    ]
    if "osc" in parts:
        lines += [f"band {code} {_numbers(params['band'][code])}" for code in sorted(bands)]
        lines += [f"vtune_offset_v {code} {_numbers(params['vtune_offset_v'][code])}" for code in sorted(bands)]
        lines.append(f"vtune_load_f {_numbers(params['vtune_load_f'])}")
        lines.append(f"vtune_ripple_v {params['vtune_ripple_v']:.6e}")
    if "pump" in parts:
        for name in ("pump_up_a", "pump_dn_a"):
            lines += [f"{name} {code} {_numbers(params[name][code])}" for code in range(CODES)]
    for part in ("pfd", "divider", "filter", "static"):
        if part in parts:
            lines += [f"{name} {params[name]:.6e}" for name in PART_RECORDS[part]]
    if "pump" in parts:
        lines += [f"{name} {params[name]:.6e}" for name in ("hold_r_ohm", "precharge_r_ohm", "bridge_r_ohm")]
        lines.append(f"vset_v {_numbers(params['vset_v'])}")
        lines.append(f"pump_load_f {_numbers(params['pump_load_f'])}")
    if "lockwin_s" in params:
        lines.append(f"lockwin_s {params['lockwin_s']:.6e}")
    if "static_phase_s" in params and "static" not in parts:
        lines.append(f"static_phase_s {params['static_phase_s']:.6e}")
    text = "\n".join(lines) + "\n"
    parse(text, parts, bands)
    return text


def write(path, params, parts=DEFAULT_PARTS, bands=range(BANDS)):
    text = format_params(params, parts, bands)
    with open(path, "w") as handle:
        handle.write(text)


# Curve table of a characterisation that leaves out vtune points

def format_curves(values):
    """Curve runs, loads and ripple of an oscillator part, read back so that nothing garbled is written."""
    lines = [f"corner {values['corner']}", f"vdd {values['vdd']:g}"]
    for band in sorted(values["curves"]):
        lines += [f"curve {band} {held:.4f} {node:.6f} {frequency:.6e}" for held, node, frequency
                  in values["curves"][band]]
    lines += [f"load {held:.4f} {farad:.6e}" for held, farad in values["loads"]]
    lines.append(f"ripple {values['ripple']:.6e}")
    text = "\n".join(lines) + "\n"
    parse_curves(text)
    return text


def parse_curves(text):
    """Corner, vdd, each band's runs as (held vtune, node vtune, frequency), the loads and the ripple."""
    values = {"curves": {}, "loads": []}
    widths = {"corner": 1, "vdd": 1, "curve": 4, "load": 2, "ripple": 1}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        name, fields = line[0], line[1:]
        where = f"line {number} ({name})"
        if name not in widths:
            raise ParamsError(f"{where}: unknown record")
        if len(fields) != widths[name]:
            raise ParamsError(f"{where}: expected {widths[name]} fields, found {len(fields)}")
        if name in ("corner", "vdd", "ripple") and name in values:
            raise ParamsError(f"{where}: repeated record")
        if name == "corner":
            values["corner"] = fields[0]
        elif name == "curve":
            band = _code(fields[0], BANDS, where)
            held, node, frequency = (_number(field, where) for field in fields[1:])
            if not frequency > 0:
                raise ParamsError(f"{where}: the frequency must be positive")
            values["curves"].setdefault(band, []).append((held, node, frequency))
        elif name == "load":
            held, farad = (_number(field, where) for field in fields)
            if farad < 0:
                raise ParamsError(f"{where}: the load must not be negative")
            values["loads"].append((held, farad))
        else:
            values[name] = _number(fields[0], where)
    for name in ("corner", "vdd", "ripple"):
        if name not in values:
            raise ParamsError(f"record {name} is missing")
    if not values["curves"]:
        raise ParamsError("the table holds no curve run")
    for band, runs in values["curves"].items():
        for name, index in (("held", 0), ("node", 1)):
            levels = [run[index] for run in runs]
            if any(b <= a for a, b in zip(levels, levels[1:])):
                raise ParamsError(f"band {band}: the {name} vtune levels must rise: {levels}")
    levels = [held for held, _ in values["loads"]]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ParamsError(f"the load levels must rise: {levels}")
    return values


def _read_with(path, parse):
    with open(path) as handle:
        return parse(handle.read())


def _write_text(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def read_curves(path):
    return _read_with(path, parse_curves)


def write_curves(path, values):
    _write_text(path, format_curves(values))


# Bias presets of the oscillator runs

def format_bias_levels(levels):
    """Settled level and preset levels of each band's bias nodes at each vtune level, read back.

    levels maps a band to (settled level, {vtune level: {node: preset level}}).
    """
    lines = []
    for band, (target, at) in sorted(levels.items()):
        for vtune, nodes in sorted(at.items()):
            lines.append(f"bias {band} {vtune:.4f} {target:.6f} " +
                         " ".join(f"{node} {value:.6f}" for node, value in nodes.items()))
    text = "".join(f"{line}\n" for line in lines)
    parse_bias_levels(text)
    return text


def parse_bias_levels(text):
    """Each band's (settled level, {vtune level: {node: preset level}}) from bias records."""
    levels = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        where = f"line {number} ({line[0]})"
        if line[0] != "bias":
            raise ParamsError(f"{where}: unknown record")
        if len(line) < 6 or len(line) % 2:
            raise ParamsError(f"{where}: expected a band, vtune, settled level and node-level pairs")
        band = _code(line[1], BANDS, where)
        vtune, target = _number(line[2], where), _number(line[3], where)
        nodes = {}
        for node, value in zip(line[4::2], line[5::2]):
            if node in nodes:
                raise ParamsError(f"{where}: node {node} repeated")
            nodes[node] = _number(value, where)
        known_target, at = levels.setdefault(band, (target, {}))
        if abs(known_target - target) > 1e-9:
            raise ParamsError(f"{where}: band {band} has two settled levels, {known_target} and {target}")
        if vtune in at:
            raise ParamsError(f"{where}: band {band} at {vtune:.4f} V repeated")
        if at and set(nodes) != set(next(iter(at.values()))):
            raise ParamsError(f"{where}: band {band} names other nodes at {vtune:.4f} V")
        at[vtune] = nodes
    return levels


def read_bias_levels(path):
    return _read_with(path, parse_bias_levels)


def write_bias_levels(path, levels):
    _write_text(path, format_bias_levels(levels))
