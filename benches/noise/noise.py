# Noise characterisation

import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import characterise as fixture  # noqa: E402
import params as params_file  # noqa: E402
import netlist as netlists  # noqa: E402

Failure = fixture.Failure
BOLTZMANN = 1.380649e-23

# Impulse sensitivity run. The kicks carry about 1 % of the tank's largest charge, so the phase response stays
# linear, and each is followed by cycles in which the amplitude settles far enough to extrapolate its phase.
ISF = {"steps_per_cycle": 200, "kicks": 20, "spacing_cycles": 6, "warm_up": 5e-9,
       "charge": 30e-15, "edge": 5e-12, "flat": 5e-12, "harmonics": 3, "bias_points": 16,
       "frequency_tolerance": 0.01, "extrapolation_limit": 0.25}

# Devices of the core whose noise follows the cycle, and the tail among them
ACTIVE = ("xtail", "xpp", "xpn", "xnp", "xnn")
TAIL = "xtail"

# Noise sweeps, and the part of them that the model reads
SWEEP = "dec 5 1e3 1e10"
TABLE_TOP_HZ = 1e8
FLICKER_HZ = 1e4

# Edge timing: the output pull-up of each path, switched fully on with its output at half the supply
EDGES = {"pfd": ("pfd", "xmupo2"), "divider": ("counters", "xdivbuf_p")}
NOISE_RECORD_HZ = 1e8

# PFD delay run, reference edges through 100 Ohm
PFD_EDGE = fixture.REFERENCE_EDGE
PFD_DELAY = 2e-9


def say(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


# Impulse sensitivity

def kick_times(start, period, count, spacing):
    """Centre of each kick, one every spacing cycles, at golden-ratio steps of the cycle phase.

    The golden-ratio sequence keeps the phases spread over the cycle even when the oscillator runs a little off the
    period assumed here, which a plain 1 / count step would bunch.
    """
    step = (math.sqrt(5) - 1) / 2
    return [start + (index * spacing + (0.5 + index * step) % 1.0) * period for index in range(count)]


def kick_pwl(times, charge, edge, flat):
    """Trapezoidal current pulses of the given charge centred on times, as PWL points."""
    peak = charge / (edge + flat)
    points = ["0 0"]
    for centre in times:
        start = centre - flat / 2 - edge
        for at, value in ((start, 0.0), (start + edge, peak), (start + edge + flat, peak),
                          (start + 2 * edge + flat, 0.0)):
            points.append(f"{at:.6e} {value:.6e}")
    return " ".join(points)


def settled(values):
    """Limit of a sequence that settles geometrically, by Aitken's extrapolation of its last three values.

    A sequence that no longer moves, or does not shrink geometrically, gives its last value.
    """
    x0, x1, x2 = values[-3:]
    first, second = x2 - x1, (x2 - x1) - (x1 - x0)
    if second == 0 or not 0 < first / (x1 - x0 or math.inf) < 1:
        return x2
    return x2 - first * first / second


def impulse_sensitivity(rises, reference, kicks, charge):
    """Phase step per unit charge of each kick, and the phase of the cycle at which it came.

    rises are the rising zero crossings of the differential tank voltage in the kicked run and reference those of
    the same run without kicks, so their difference holds the kicks alone and no drift. After each kick the
    difference settles geometrically as the amplitude recovers, and its limit, extrapolated from the last three
    crossings before the next kick, is the kick's lasting shift. A kick that makes the later crossings early advances
    the phase. Returns the samples as (phase in rad, sensitivity in rad/C), the mean period and the largest
    extrapolation as a share of the rms step of all kicks.
    """
    count = min(len(rises), len(reference))
    if count < 4:
        raise Failure(f"only {count} zero crossings in the impulse sensitivity runs")
    if abs(rises[0] - reference[0]) > 1e-12:
        raise Failure("the kicked and reference runs do not start on the same crossing")
    period = (reference[count - 1] - reference[0]) / (count - 1)
    firsts = []
    for kick in kicks:
        later = [index for index in range(count) if reference[index] > kick]
        if not later or later[0] == 0:
            raise Failure(f"the kick at {kick:.4e} s has no crossing on both sides")
        firsts.append(later[0])
    if any(b - a < 3 for a, b in zip(firsts, firsts[1:])) or count - firsts[-1] < 3:
        raise Failure("fewer than three crossings follow a kick before the next one")

    # Lasting shift after each kick
    shifts = [rises[index] - reference[index] for index in range(count)]
    levels, extrapolations = [shifts[firsts[0] - 1]], []
    for first, after in zip(firsts, firsts[1:] + [count]):
        level = settled(shifts[first:after])
        extrapolations.append(abs(level - shifts[after - 1]))
        levels.append(level)

    # Judge the extrapolation against the rms step, since a kick near a zero of the sensitivity has almost no step
    steps = [after - before for before, after in zip(levels, levels[1:])]
    rms_step = math.sqrt(sum(step * step for step in steps) / len(steps))
    if rms_step == 0:
        raise Failure("the kicks moved the phase by nothing")

    samples = []
    for kick, first, before, after in zip(kicks, firsts, levels, levels[1:]):
        local = reference[first] - reference[first - 1]
        phase = 2 * math.pi * ((kick - rises[first - 1]) / local % 1.0)
        samples.append((phase, -2 * math.pi * (after - before) / local / charge))
    return samples, period, max(extrapolations) / rms_step


def fourier_fit(samples, harmonics):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a0 + sum a_k cos(k x) + b_k sin(k x) through the samples."""
    if len(samples) < 2 * harmonics + 2:
        raise Failure(f"{len(samples)} samples are too few for {harmonics} harmonics")
    rows = [[1.0] + [f(k * phase) for k in range(1, harmonics + 1) for f in (math.cos, math.sin)]
            for phase, _ in samples]
    return fixture.least_squares(rows, [value for _, value in samples])


def fourier_value(coefficients, phase):
    harmonics = (len(coefficients) - 1) // 2
    return coefficients[0] + sum(coefficients[2 * k - 1] * math.cos(k * phase)
                                 + coefficients[2 * k] * math.sin(k * phase) for k in range(1, harmonics + 1))


def fourier_rms(coefficients):
    """Root mean square over a cycle, by Parseval."""
    harmonics = (len(coefficients) - 1) // 2
    power = coefficients[0] ** 2 + sum((coefficients[2 * k - 1] ** 2 + coefficients[2 * k] ** 2) / 2
                                       for k in range(1, harmonics + 1))
    return math.sqrt(power)


def interpolate(times, values, at):
    index = max(1, min(len(times) - 1, fixture._search(times, at)))
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)


# Noise densities

def log_interpolate(frequencies, values, at):
    """Value at a frequency, linear in log-log between the sweep points."""
    if not frequencies[0] <= at <= frequencies[-1]:
        raise Failure(f"{at:.4g} Hz lies outside the sweep from {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    index = max(1, min(len(frequencies) - 1, fixture._search(frequencies, at)))
    f0, f1 = frequencies[index - 1], frequencies[index]
    v0, v1 = max(values[index - 1], 1e-300), max(values[index], 1e-300)
    share = math.log(at / f0) / math.log(f1 / f0)
    return math.exp(math.log(v0) + share * (math.log(v1) - math.log(v0)))


def split_flicker(frequencies, density, carrier):
    """White level at the carrier and the flicker constant K of K / f, from a current noise density in A^2/Hz."""
    white = log_interpolate(frequencies, density, carrier)
    low = log_interpolate(frequencies, density, FLICKER_HZ)
    return white, max(low - white, 0.0) * FLICKER_HZ


def oscillator_phase_noise(isf, points, tank_white, tank_flicker):
    """Coefficients of the free-running phase noise S_phi(f) = white / f^2 + flicker / f^3, one-sided, rad^2/Hz.

    isf holds Fourier coefficients of the sensitivity h(phase) in rad/C to a differential charge. points holds, for
    each bias point over the cycle, its phase and per device the white density, flicker constant and the sign with
    which a slow current of that device reaches the tank. The white part follows Hajimiri and Lee with the
    cyclostationary weighting taken inside the cycle average, L = <h^2 S> / (2 (2 pi f)^2), and the flicker part is
    carried up by the average <h sign sqrt(K)> of each device. The tank's own noise is stationary.
    """
    if not points:
        raise Failure("no bias points for the oscillator noise")
    devices = sorted(points[0]["devices"])
    white = fourier_rms(isf) ** 2 * tank_white
    flicker = isf[0] ** 2 * tank_flicker
    for device in devices:
        weighted_white = 0.0
        weighted_flicker = 0.0
        for point in points:
            h = fourier_value(isf, point["phase"])
            density, constant, sign = point["devices"][device]
            weighted_white += h * h * density
            weighted_flicker += h * sign * math.sqrt(constant)
        white += weighted_white / len(points)
        flicker += (weighted_flicker / len(points)) ** 2
    return white / (4 * math.pi ** 2), flicker / (4 * math.pi ** 2)


def leeson(frequency, offset, q, signal_power, temperature, factor=1.0):
    """Leeson's phase noise in dBc/Hz well inside the tank's half bandwidth."""
    spread = (frequency / (2 * q * offset)) ** 2
    return 10 * math.log10(2 * factor * BOLTZMANN * temperature / signal_power * (1 + spread))


def figure_of_merit(pn_dbc, frequency, offset, power):
    return pn_dbc - 20 * math.log10(frequency / offset) + 10 * math.log10(power / 1e-3)


def edge_jitter(density, current, delay):
    """Timing noise of one edge: the charge noise over the path delay, S_i delay / 2, over the switching current.

    Each stage of the path moves its node with about the current of the output stage, and its white noise charge
    over its own transition shifts the edge by that charge over the current. Summed over the stages this is the
    accumulated form sigma^2 = kappa^2 delay with kappa^2 = S_i / (2 I^2).
    """
    if not (density > 0 and current > 0 and delay > 0):
        raise Failure(f"edge jitter needs a positive density, current and delay ({density}, {current}, {delay})")
    return math.sqrt(density * delay / (2 * current * current))


def temperature(header):
    found = re.search(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise Failure(f"{header} sets no .temp")
    return float(found.group(1)) + 273.15


# Netlist pieces

def subcircuits(netlist):
    """Each .subckt block of a netlist file by name."""
    try:
        return netlists.subcircuits(Path(netlist).read_text())
    except netlists.NetlistError as error:
        raise Failure(f"{netlist}: {error}") from None


def device_lines(netlist, cell, names):
    """Instance lines of the named devices of a cell, by name, without their comments."""
    blocks = subcircuits(netlist)
    if cell not in blocks:
        raise Failure(f"the netlist holds no subcircuit {cell}")
    found = {}
    for line in blocks[cell].splitlines()[1:-1]:
        words = line.split("$")[0].split(";")[0].split()
        if words and words[0].lower() in names:
            found[words[0].lower()] = words
    missing = [name for name in names if name not in found]
    if missing:
        raise Failure(f"{cell} has no device {', '.join(missing)}")
    return found


def passive_core(netlist):
    """The oscillator core without its tail and pair, as the subcircuit vco_core_passive."""
    blocks = subcircuits(netlist)
    if "vco_core" not in blocks:
        raise Failure("the netlist holds no subcircuit vco_core")
    lines = blocks["vco_core"].splitlines()
    kept = [line for line in lines[1:-1] if line.split()[0].lower() not in ACTIVE]
    if len(kept) != len(lines) - 2 - len(ACTIVE):
        raise Failure(f"vco_core does not hold each of {', '.join(ACTIVE)} once")
    header = lines[0].split()
    return "\n".join([" ".join([header[0], "vco_core_passive"] + header[2:]), *kept, ".ends vco_core_passive"])


def varactor_channels(netlist):
    """Channel nodes of the varactors, the devices whose gate is vtune."""
    blocks = subcircuits(netlist)
    nodes = []
    for line in blocks["vco_core"].splitlines()[1:-1]:
        words = line.split("$")[0].split()
        if words[0].lower().startswith("x") and len(words) > 4 and words[2].lower() == "vtune":
            nodes.append(words[1].lower())
    if not nodes:
        raise Failure("vco_core holds no varactor with its gate on vtune")
    return nodes


def placed(words, mapping, name=None, strict=False):
    """A device line with its terminals renamed. With strict, a terminal that mapping lacks fails."""
    terminals = [word for word in words[1:] if "=" not in word][:-1]
    rest = words[1 + len(terminals):]
    loose = [t for t in terminals if t.lower() not in mapping]
    if strict and loose:
        raise Failure(f"{words[0]} has terminals {', '.join(loose)} that the deck does not place")
    return " ".join([name or words[0]] + [mapping.get(t.lower(), t) for t in terminals] + rest)


# Jobs

def vset_for(values, band, node):
    """Held level that leaves the vtune node's mean at node, from the band's recorded offsets."""
    points, offsets = values["vtune_points"], values["vtune_offset_v"][band]
    nodes = [point + offset for point, offset in zip(points, offsets)]
    index = max(1, min(len(nodes) - 1, fixture._search(nodes, node)))
    share = (node - nodes[index - 1]) / (nodes[index] - nodes[index - 1])
    return node - (offsets[index - 1] + share * (offsets[index] - offsets[index - 1]))


def isf_job(setup, band, vset, carrier, bias_names, charge, name):
    """The impulse sensitivity run, or with no charge the reference run with the same breakpoints."""
    period = 1.0 / carrier
    kicks = kick_times(ISF["warm_up"], period, ISF["kicks"], ISF["spacing_cycles"])
    stop = kicks[-1] + ISF["spacing_cycles"] * period
    step = period / ISF["steps_per_cycle"]

    def deck(done):
        levels = fixture.kept_bias_levels(setup, done, bias_names) if setup.bias else {}
        bias = fixture.bias_lines(setup.bias) if levels else ""
        presets = fixture.bias_commands(levels[band][1]) if levels else []
        bits = "\n".join(f"vbit{bit} bit{bit} 0 {setup.vdd if (band >> bit) & 1 else 0:g}\nrbit{bit} bit{bit} b{bit} 1k"
                         for bit in range(4))
        return fixture.fill("isf.cir", {**setup.fields(name), "vset": f"{vset:.5f}", "bits": bits,
                                        "dclk_load": f"{done['dclk_load']:.4e}", "bias": bias,
                                        "presets": "\n".join(presets),
                                        "kicks": kick_pwl(kicks, charge, ISF["edge"], ISF["flat"]),
                                        "step": f"{step:.4e}", "stop": f"{stop:.4e}",
                                        "save_from": f"{ISF['warm_up'] - 4 * period:.4e}"}, folder=HERE)

    def read(folder, text, done):
        wave = fixture.read_wrdata(folder / "isf.txt")
        tank = [p - n for p, n in zip(wave["v(tank_p)"], wave["v(tank_n)"])]
        return {"wave": wave, "rises": fixture.crossings(wave["time"], tank, 0.0, True,
                                                         start=ISF["warm_up"] - 3 * period), "kicks": kicks}

    return fixture.Job(name, setup.folder / name, deck, read, after=["dclk_load"] + list(bias_names))


def isf_figures(kicked, reference, carrier):
    """Sensitivity, bias points and tank figures from the kicked and reference runs."""
    kicks = kicked["kicks"]
    samples, measured, residual = impulse_sensitivity(kicked["rises"], reference["rises"], kicks, ISF["charge"])
    if abs(measured * carrier - 1) > ISF["frequency_tolerance"]:
        raise Failure(f"the oscillator ran at {1 / measured / 1e9:.4f} GHz, not near {carrier / 1e9:.4f} GHz")
    if residual > ISF["extrapolation_limit"]:
        raise Failure(f"a kick's shift still had {residual * 100:.0f} % of the rms step to go before the next kick, so "
                      "the amplitude has not settled far enough to extrapolate")
    coefficients = fourier_fit(samples, ISF["harmonics"])

    # Sample the settled cycle before the first kick at the bias points
    wave, rises = reference["wave"], reference["rises"]
    times = wave["time"]
    tank = [p - n for p, n in zip(wave["v(tank_p)"], wave["v(tank_n)"])]
    before = [rise for rise in rises if rise < kicks[0]]
    if len(before) < 2:
        raise Failure("no whole cycle before the first kick")
    start, end = before[-2], before[-1]
    points = []
    for index in range(ISF["bias_points"]):
        phase = 2 * math.pi * (index + 0.5) / ISF["bias_points"]
        at = start + (end - start) * phase / (2 * math.pi)
        points.append({"phase": phase, **{name: interpolate(times, wave[f"v({name})"], at)
                                          for name in ("tank_p", "tank_n", "xcore.top", "vbp", "vtune")}})
    inside = [index for index, t in enumerate(times) if start <= t <= end]
    amplitude = (max(tank[i] for i in inside) - min(tank[i] for i in inside)) / 2
    common = sum((wave["v(tank_p)"][i] + wave["v(tank_n)"][i]) / 2 for i in inside) / len(inside)
    vtune = sum(wave["v(vtune)"][i] for i in inside) / len(inside)
    say(f"impulse sensitivity: {len(samples)} kicks at {1 / measured / 1e9:.4f} GHz, largest "
        f"extrapolation {residual * 100:.1f} % of the rms step, h rms {fourier_rms(coefficients):.4e} rad/C, h dc {coefficients[0]:.4e} "
        f"rad/C, amplitude {amplitude:.3f} V")
    return {"samples": samples, "isf": coefficients, "frequency": 1 / measured, "residual": residual,
            "points": points, "amplitude": amplitude, "common": common, "vtune": vtune}


def core_noise_job(setup, isf):
    devices = device_lines(setup.netlist, "vco_core", ACTIVE)

    mapping = {"outp": "p", "outn": "n", "top": "top", "vbp": "vbp", "vdd": "vdd", "vss": "0"}
    for words in devices.values():
        placed(words, mapping, strict=True)
    models = {name: [word for word in words[1:] if "=" not in word][-1] for name, words in devices.items()}

    def deck(done):
        points = isf["points"]
        carrier = isf["frequency"]
        lines = []
        for index, point in enumerate(points):
            lines += [f"alter vholdp dc={point['tank_p']:.6f}", f"alter vholdn dc={point['tank_n']:.6f}",
                      f"alter vtopdc dc={point['xcore.top']:.6f}", f"alter vbpdc dc={point['vbp']:.6f}", "op",
                      f"let itail = @m.{TAIL}.m{models[TAIL]}[id]", f'echo "point {index} tail $&itail"',
                      "ac lin 1 1e3 1e3", "let transfer = real(v(sense))", f'echo "point {index} transfer $&transfer"',
                      f"noise v(sense) itailac {SWEEP} 1", f"setplot noise{2 * index + 1}",
                      f"wrdata core_{index}.txt onoise_spectrum "
                      + " ".join(f"onoise.m.{name}.m{models[name]}" for name in ACTIVE),
                      f'echo "done point {index}"']
        return fixture.fill("core_noise.cir", {**setup.fields("core_noise"), "carrier": f"{carrier:.6e}",
                                               "devices": "\n".join(placed(words, mapping)
                                                                    for words in devices.values()),
                                               "steps": "\n".join(lines)}, folder=HERE)

    def read(folder, text, done):
        carrier = isf["frequency"]
        tails = dict(re.findall(r"^point (\d+) tail (\S+)$", text, re.M))
        transfers = dict(re.findall(r"^point (\d+) transfer (\S+)$", text, re.M))
        result = []
        for index, point in enumerate(isf["points"]):
            if str(index) not in tails or str(index) not in transfers:
                raise Failure(f"the core noise deck printed no tail current or transfer at point {index}")
            wave = fixture.read_wrdata(folder / f"core_{index}.txt")
            frequencies = wave["frequency"]
            total = [value ** 2 for value in wave["onoise_spectrum"]]
            parts = {name: [value ** 2 for value in wave[f"onoise.m.{name}.m{models[name]}"]] for name in ACTIVE}
            parts["bias"] = [max(t - sum(part[k] for part in parts.values()), 0.0) for k, t in enumerate(total)]
            sign = 1.0 if float(transfers[str(index)]) >= 0 else -1.0
            entry = {}
            for name, density in parts.items():
                white, constant = split_flicker(frequencies, density, carrier)
                entry[name] = (white, constant, sign if name in (TAIL, "bias") else 1.0)
            result.append({"phase": point["phase"], "devices": entry, "tail": abs(float(tails[str(index)]))})
        return result

    return fixture.Job("core_noise", setup.folder / "core_noise", deck, read, markers=ISF["bias_points"])


def tank_noise_job(setup, band, isf, dclk_load):
    channels = varactor_channels(setup.netlist)

    def deck(done):
        carrier = isf["frequency"]
        bits = "\n".join(f"vbit{bit} b{bit} 0 {setup.vdd if (band >> bit) & 1 else 0:g}" for bit in range(4))
        average = "(" + "+".join(f"v(xcore.{node})" for node in channels) + f")/{len(channels)}"
        return fixture.fill("tank_noise.cir", {**setup.fields("tank_noise"), "core": passive_core(setup.netlist),
                                               "common": f"{isf['common']:.6f}", "vtune": f"{isf['vtune']:.6f}",
                                               "bits": bits, "average": average, "sweep": SWEEP,
                                               "low": f"{carrier * 0.99:.6e}", "high": f"{carrier * 1.01:.6e}",
                                               "dclk_load": f"{dclk_load:.4e}"}, folder=HERE)

    def read(folder, text, done):
        carrier = isf["frequency"]
        sense = fixture.read_wrdata(folder / "tank_sense.txt")
        varactor = fixture.read_wrdata(folder / "tank_varactor.txt")
        admittance = fixture.read_wrdata(folder / "tank_ac.txt", complex_columns=True)
        density = [value ** 2 for value in sense["onoise_spectrum"]]
        white, constant = split_flicker(sense["frequency"], density, carrier)
        values = admittance["y"]
        if len(values) != 3:
            raise Failure(f"the tank admittance holds {len(values)} points, not 3")
        conductance = values[1].real
        if not conductance > 0:
            raise Failure(f"the tank's loss conductance {conductance:.4g} S is not positive")
        return {"white": white, "flicker": constant, "conductance": conductance,
                "varactor_hz": varactor["frequency"], "varactor": [value ** 2 for value in varactor["onoise_spectrum"]]}

    return fixture.Job("tank_noise", setup.folder / "tank_noise", deck, read)


def pump_noise_job(setup, codes, vtune):
    lines = [f"alter vout dc={vtune:.5f}"]
    count = 0
    for code in codes:
        lines += [f"alter vt{bit} dc={setup.vdd if (code >> bit) & 1 else 0:g}" for bit in range(5)]
        for state, on in (("on", True), ("off", False)):
            # Up and down both on is the reset pulse in lock; both off is the rest of the period
            level, complement = (setup.vdd, 0) if on else (0, setup.vdd)
            lines += [f"alter vup dc={level:g}", f"alter vupb dc={complement:g}", f"alter vdn dc={level:g}",
                      f"alter vdnb dc={complement:g}", f"noise v(sense) vout {SWEEP} 1",
                      f"setplot noise{2 * count + 1}", f"wrdata pump_{state}_{code}.txt onoise_spectrum",
                      f'echo "done {state} {code}"']
            count += 1
    deck = fixture.fill("pump_noise.cir", {**setup.fields("pump_noise"), "steps": "\n".join(lines)}, folder=HERE)

    def read(folder, text, done):
        result = {}
        for code in codes:
            for state in ("on", "off"):
                wave = fixture.read_wrdata(folder / f"pump_{state}_{code}.txt")
                result[(state, code)] = (wave["frequency"], [value ** 2 for value in wave["onoise_spectrum"]])
        return result

    return fixture.Job("pump_noise", setup.folder / "pump_noise", deck, read, markers=2 * len(codes))


def filter_noise_job(setup):
    deck = fixture.fill("filter_noise.cir", {**setup.fields("filter_noise"), "sweep": SWEEP}, folder=HERE)

    def read(folder, text, done):
        wave = fixture.read_wrdata(folder / "filter_noise.txt")
        return wave["frequency"], [value ** 2 for value in wave["onoise_spectrum"]]

    return fixture.Job("filter_noise", setup.folder / "filter_noise", deck, read)


def edge_noise_job(setup):
    mapping = {"vdd": "vdd", "vss": "0"}
    lines, steps = [], []
    for index, (path, (cell, name)) in enumerate(EDGES.items()):
        words = device_lines(setup.netlist, cell, (name,))[name]
        model = [word for word in words[1:] if "=" not in word][-1]
        if "pfet" not in model:
            raise Failure(f"{name} of {cell} is not the pull-up that the rising edge needs")
        drain, gate = [word.lower() for word in words[1:3]]
        lines += [placed(words, {**mapping, drain: f"out_{path}", gate: f"in_{path}"}, name=f"x{path}"),
                  f"vout_{path} out_{path} 0 {setup.vdd / 2:.4f}", f"vin_{path} in_{path} 0 dc 0 ac 1",
                  f"h{path} sense_{path} 0 vout_{path} 1"]
        steps += ["op", f"let current = abs(i(vout_{path}))", f'echo "{path} current $&current"',
                  f"noise v(sense_{path}) vin_{path} lin 2 {NOISE_RECORD_HZ:g} {2 * NOISE_RECORD_HZ:g} 1",
                  f"setplot noise{2 * index + 1}", "let density = onoise_spectrum[0]",
                  f'echo "{path} density $&density"', f'echo "done {path}"']
    deck = fixture.fill("edge_noise.cir", {**setup.fields("edge_noise"), "devices": "\n".join(lines),
                                           "steps": "\n".join(steps)}, folder=HERE)

    def read(folder, text, done):
        result = {}
        for path in EDGES:
            current = re.search(rf"^{path} current (\S+)$", text, re.M)
            density = re.search(rf"^{path} density (\S+)$", text, re.M)
            if not current or not density:
                raise Failure(f"the edge deck printed no current or density for {path}")
            result[path] = (float(density.group(1)) ** 2, float(current.group(1)))
        return result

    return fixture.Job("edge_noise", setup.folder / "edge_noise", deck, read, markers=len(EDGES))


def pfd_delay_job(setup):
    """Delay from the reference edge to the rise of up, in the characterisation's own PFD deck."""
    period = 1.0 / fixture.REFERENCE_HZ
    fields = {**setup.fields("pfd"), "delay": f"{PFD_DELAY:.4e}", "edge": f"{PFD_EDGE:.4e}",
              "width": f"{period / 2 - PFD_EDGE:.6e}", "period": f"{period:.6e}",
              "stop": f"{PFD_DELAY + 1.5 * period:.4e}", "step": "5p"}
    deck = fixture.fill("pfd.cir", fields)

    def read(folder, text, done):
        wave = fixture.read_wrdata(folder / "pfd.txt")
        edge = PFD_DELAY + period + PFD_EDGE / 2
        rises = fixture.crossings(wave["time"], wave["v(up)"], setup.vdd / 2, True, start=edge)
        if not rises or rises[0] - edge > period / 2:
            raise Failure("up did not rise within half a period of the reference edge")
        return rises[0] - edge

    return fixture.Job("pfd_delay", setup.folder / "pfd_delay", deck, read)


# Noise file

def table(frequencies, values, grid):
    return [log_interpolate(frequencies, values, at) for at in grid]


def format_noise(values):
    """Text of the noise file that the model reads."""
    def numbers(items):
        return " ".join(f"{value:.6e}" for value in items)

    lines = [
        "# Noise of the blocks at one corner, an estimate from .noise and the oscillator's impulse sensitivity",
        f"corner {values['corner']}",
        f"noise_hz {numbers(values['grid'])}",
        f"osc_hz {values['osc_hz']:.6e}",
        f"osc_white_rad2hz {values['osc_white']:.6e}",
        f"osc_flicker_rad2hz2 {values['osc_flicker']:.6e}",
        f"osc_power_w {values['osc_power']:.6e}",
        f"varactor_bias_v2hz {numbers(values['varactor'])}",
    ]
    for code in sorted(values["pump_on"]):
        lines.append(f"pump_on_a2hz {code} {numbers(values['pump_on'][code])}")
        lines.append(f"pump_off_a2hz {code} {numbers(values['pump_off'][code])}")
    lines += [
        f"filter_a2hz {numbers(values['filter'])}",
        f"pfd_edge_s {values['pfd_edge']:.6e}",
        f"divider_edge_s {values['divider_edge']:.6e}",
    ]
    for modulus, band, trim in values["channels"]:
        lines.append(f"channel {modulus} {band} {trim}")
    return "\n".join(lines) + "\n"


def characterise_noise(folder, params_path, channels, bands=range(params_file.BANDS)):
    """Run the noise decks at the corner signoff gives and write noise.txt into folder.

    channels maps the modulus to (band, trim, lock vtune node voltage), as the model calibrated them, and bands
    lists the bands that the characterisation file holds. The oscillator runs at the 2.00 GHz channel's band and
    vtune.
    """
    setup = fixture.Setup(folder, ["osc", "pump", "pfd", "divider", "filter"])
    values = params_file.read(params_path, bands=bands)
    modulus = max(channels)
    band, _, vtune = channels[modulus]
    carrier = modulus * values["reference_hz"]
    vset = vset_for(values, band, vtune)
    codes = sorted({trim for _, trim, _ in channels.values()})
    say(f"corner {setup.corner}: oscillator on band {band} at vtune {vtune:.4f} V (held at {vset:.4f} V), "
        f"pump codes {codes}, folder {setup.folder}")

    presets, last = fixture.bias_jobs(setup, [band])
    jobs = [fixture.dclk_load_job(setup), *presets,
            isf_job(setup, band, vset, carrier, last or [], ISF["charge"], "isf_kicked"),
            isf_job(setup, band, vset, carrier, last or [], 0.0, "isf_reference"),
            pump_noise_job(setup, codes, vtune), filter_noise_job(setup), edge_noise_job(setup),
            pfd_delay_job(setup)]
    done = fixture.run_jobs(jobs, slots=2)
    done["isf"] = isf_figures(done["isf_kicked"], done["isf_reference"], carrier)
    done.update(fixture.run_jobs([core_noise_job(setup, done["isf"]),
                                  tank_noise_job(setup, band, done["isf"], done["dclk_load"])], slots=2))

    # Oscillator from the impulse sensitivity and the device noise at the bias points
    isf, points, tank = done["isf"], done["core_noise"], done["tank_noise"]
    frequency = isf["frequency"]
    white, flicker = oscillator_phase_noise(isf["isf"], points, tank["white"], tank["flicker"])
    power = setup.vdd * sum(point["tail"] for point in points) / len(points)

    # Tank figures for the Leeson check
    inductance = coil_inductance(setup.netlist)
    q = 1 / (2 * math.pi * frequency * inductance * tank["conductance"])
    signal = isf["amplitude"] ** 2 * tank["conductance"] / 2
    kelvin = temperature(setup.header)
    charge_max = isf["amplitude"] / ((2 * math.pi * frequency) ** 2 * inductance)
    gamma_rms = fourier_rms(isf["isf"]) * charge_max
    gamma_dc = isf["isf"][0] * charge_max
    offset = 1e6
    pn = 10 * math.log10((white / offset ** 2 + flicker / offset ** 3) / 2)
    summary = {
        "osc_isf_pn_1mhz_dbc": pn,
        "osc_leeson_pn_1mhz_dbc": leeson(frequency, offset, q, signal, kelvin),
        "osc_tank_q": q,
        "osc_gamma_rms": gamma_rms,
        "osc_gamma_dc": gamma_dc,
        "osc_power_mw": power * 1e3,
        "osc_isf_fom_dbc": figure_of_merit(pn, frequency, offset, power),
    }
    summary["osc_excess_noise_db"] = pn - summary["osc_leeson_pn_1mhz_dbc"]

    # Referred densities on one grid
    pump = done["pump_noise"]
    grid = [f for f in pump[("on", codes[0])][0] if f <= TABLE_TOP_HZ * 1.0001]
    kappa = {path: done["edge_noise"][path] for path in EDGES}
    pfd_edge = edge_jitter(*kappa["pfd"], done["pfd_delay"])
    divider_edge = edge_jitter(*kappa["divider"], values["divider_delay_s"])
    record = {
        "corner": setup.corner, "grid": grid, "osc_hz": frequency, "osc_white": white, "osc_flicker": flicker,
        "osc_power": power, "varactor": table(tank["varactor_hz"], tank["varactor"], grid),
        "pump_on": {code: table(*pump[("on", code)], grid) for code in codes},
        "pump_off": {code: table(*pump[("off", code)], grid) for code in codes},
        "filter": table(*done["filter_noise"], grid), "pfd_edge": pfd_edge, "divider_edge": divider_edge,
        "channels": [(number, band_, trim) for number, (band_, trim, _) in sorted(channels.items())],
    }
    path = setup.folder / "noise.txt"
    path.write_text(format_noise(record))
    say(f"oscillator {pn:.1f} dBc/Hz at 1 MHz from the impulse sensitivity, Leeson with F = 1 "
        f"{summary['osc_leeson_pn_1mhz_dbc']:.1f} dBc/Hz (tank Q {q:.2f}), Gamma rms {gamma_rms:.3f}, "
        f"Gamma dc {gamma_dc:.4f}, core {power * 1e3:.2f} mW; PFD edge {pfd_edge * 1e15:.1f} fs, divider edge "
        f"{divider_edge * 1e15:.1f} fs")
    return path, summary


def coil_inductance(netlist):
    blocks = subcircuits(netlist)
    if "coil" not in blocks:
        raise Failure("the netlist holds no subcircuit coil")
    total = 0.0
    for line in blocks["coil"].splitlines()[1:-1]:
        words = line.split()
        if words[0].lower().startswith("l"):
            total += spice_number(words[3])
    if not total > 0:
        raise Failure("the coil holds no inductor")
    return total


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not found:
        raise Failure(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * scales.get(found.group(2) or "", 1.0)
