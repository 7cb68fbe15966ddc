# Parallel finger merging

import re
from pathlib import Path

TRANSISTOR = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)
SIDES = {"d": ("ad", "pd"), "s": ("as", "ps")}
MULTIPLIERS = {"m", "nf", "mult"}


class NetlistError(Exception):
    pass


def _instance(line):
    """Name, nets, model and parameters of a kit transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0].lower() != "x" or not TRANSISTOR.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"the transistor line has a parameter that is not name=value: {line[:80]}")
        if name.lower() in parameters:
            raise NetlistError(f"the transistor line sets {name} twice: {line[:80]}")
        parameters[name.lower()] = value
    return words[0], words[1:5], words[5], parameters


def _group_key(nets, model, parameters):
    """The same key for two fingers that are one device in parallel, drain and source either way round."""
    drain, gate, source, bulk = nets
    ends = {side: (net, tuple(parameters.get(word) for word in SIDES[side]))
            for side, net in (("d", drain), ("s", source))}
    rest = tuple(sorted((name, value) for name, value in parameters.items()
                        if name not in SIDES["d"] + SIDES["s"]))
    first, second = sorted([ends["d"], ends["s"]])
    return model.lower(), gate, bulk, first, second, rest


def merge_parallel(text):
    """Netlist text with each set of equal transistor fingers on the same nets as one instance with m.

    Fingers merge when they share model, gate, bulk and drain and source nets (either way round) and every size
    parameter, the diffusion areas and perimeters going with their own net. A line that is continued, carries
    a comment or a multiplier, or stands outside a subcircuit is left as it is. Returns the text and, for each
    subcircuit that changed, its transistor count before and after.
    """
    lines = text.splitlines()
    output, changes = [], {}
    name, groups, order, count = None, {}, [], 0
    for index, line in enumerate(lines):
        stripped = line.strip()
        head = stripped.split()[0].lower() if stripped else ""
        if head == ".subckt":
            if name is not None:
                raise NetlistError(f"the subcircuit {name} has no .ends before line {index + 1}")
            name, groups, order, count = stripped.split()[1], {}, [], 0
            output.append(line)
            continue
        if head == ".ends":
            if name is None:
                raise NetlistError(f"line {index + 1} ends a subcircuit that was never opened")
            for key in order:
                first, fingers = groups[key]
                output.append(first if fingers == 1 else f"{first} m={fingers}")
            if len(order) != count:
                changes[name] = (count, len(order))
            name = None
            output.append(line)
            continue
        following = lines[index + 1].lstrip() if index + 1 < len(lines) else ""
        found = None
        if name is not None and "$" not in stripped and ";" not in stripped and not following.startswith("+"):
            found = _instance(stripped)
        if found is None or MULTIPLIERS & set(found[3]):
            if found is not None:
                count += 1
                order.append(("line", index))
                groups[("line", index)] = (stripped, 1)
            else:
                output.append(line)
            continue
        count += 1
        key = _group_key(*found[1:])
        if key in groups:
            groups[key] = (groups[key][0], groups[key][1] + 1)
        else:
            groups[key] = (stripped, 1)
            order.append(key)
    if name is not None:
        raise NetlistError(f"the subcircuit {name} has no .ends")
    return "\n".join(output) + "\n", changes


def merged(source, folder):
    """Write the merged copy of the netlist file source into folder and return its path and the changes."""
    source = Path(source)
    try:
        text = source.read_text()
    except OSError as error:
        raise NetlistError(f"{source} can't be read: {error.strerror}") from None
    result, changes = merge_parallel(text)
    target = Path(folder) / "cells_merged.spice"
    target.write_text(f"* {source.name} with parallel fingers merged by benches/characterise/netlist.py\n" + result)
    return target, changes


def subcircuits(text):
    """Each .subckt block by name, without comment lines or blank lines."""
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        if words[0].lower() == ".subckt":
            if name is not None or len(words) < 2:
                raise NetlistError(f"a .subckt line is not closed or has no name: {stripped[:60]}")
            name, lines = words[1].lower(), []
        if name is None:
            raise NetlistError(f"a netlist line stands outside every .subckt: {stripped[:60]}")
        lines.append(stripped)
        if words[0].lower() == ".ends":
            if name in blocks:
                raise NetlistError(f"the subcircuit {name} is defined twice")
            blocks[name] = "\n".join(lines)
            name = None
    if name is not None:
        raise NetlistError(f"the subcircuit {name} has no .ends")
    if not blocks:
        raise NetlistError("the netlist defines no subcircuit")
    return blocks


def front_end(text, cell, keep, clock, ground, name):
    """The subcircuit cell of the netlist text, cut to the devices whose names start with one of keep, as name.

    For a block whose later stages sit behind a clock gate that stays shut through a run. Every device with a terminal
    on the port clock must be kept, so that the clock sees the whole input load, and every gate of a kept device must
    sit on a port or on a net that a kept device drives, so that nothing kept floats. Each port that no kept device
    reaches is tied to the port ground through 1 GOhm, which keeps the matrix whole. Every line of the cell must be a
    kit transistor. Returns the text and the transistor counts before and after.
    """
    blocks = subcircuits(text)
    if cell.lower() not in blocks:
        raise NetlistError(f"the netlist has no subcircuit {cell}")
    lines = blocks[cell.lower()].splitlines()
    ports = lines[0].split()[2:]
    for port in (clock, ground):
        if port not in ports:
            raise NetlistError(f"{cell} has no port {port}")
    devices = []
    for line in lines[1:-1]:
        found = _instance(line.split("$")[0])
        if line.startswith("+") or found is None:
            raise NetlistError(f"{cell} holds a line that is not one kit transistor: {line[:80]}")
        devices.append((found[0], found[1], line.split("$")[0].rstrip()))
    kept = [device for device in devices if device[0].lower().startswith(tuple(word.lower() for word in keep))]
    if not kept:
        raise NetlistError(f"no device of {cell} starts with {', '.join(keep)}")
    kept_names = {device[0] for device in kept}
    loading = [device[0] for device in devices if device[0] not in kept_names and clock in device[1]]
    if loading:
        raise NetlistError(f"{', '.join(loading)} of {cell} sit on {clock} but are not kept, so the clock would lose load")
    driven = {net for device in kept for net in (device[1][0], device[1][2])}
    floating = sorted({device[1][1] for device in kept} - driven - set(ports))
    if floating:
        raise NetlistError(f"the kept devices of {cell} have gates on {', '.join(floating)}, which nothing kept drives")
    reached = {net for device in kept for net in device[1]}
    ties = [f"rtie_{port} {port} {ground} 1g" for port in ports if port not in reached]
    body = [f".subckt {name} {' '.join(ports)}"] + [device[2] for device in kept] + ties + [f".ends {name}"]
    return "\n".join(body) + "\n", (len(devices), len(kept))
