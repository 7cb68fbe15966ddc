# Drift bench cases

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "characterise"))

import params as params_file  # noqa: E402
import presets  # noqa: E402

# Far ends of each corner: the other end of the temperature range, and at tt the supply's ends too
FAR_ENDS = {
    "tt": {"cold": {"temp": -40}, "hot": {"temp": 85}, "low": {"vdd": 1.71}, "high": {"vdd": 1.89}},
    "ss_hot": {"cold": {"temp": -40}},
    "ff_cold": {"hot": {"temp": 85}},
}

# The far runs take what moves the loop along the drift. A slow change of the divider delay moves only the
# oscillator's phase, which the loop follows, and the PFD overlap acts on the static phase alone, so the far runs
# leave out divider, PFD and noise, and the model keeps their home values.
FAR_PARTS = ("osc", "pump", "filter")

CASE_FIGURES = ("losses", "slips", "vtune_mv", "pm_min_deg", "bw_min_mhz", "bw_max_mhz", "unreachable",
                "pm_below_floor", "outside_mv")
CHANNEL_FIGURES = ("losses", "vtune_mv", "pm_min_deg", "pm_below_floor", "pm_floor_vtune_v", "outside_mv")
TRIP_FIGURES = ("trip_hi_start_v", "trip_lo_start_v", "trip_hi_end_v", "trip_lo_end_v")

# Figures of the vtune monitor's deck that the model takes
VTMON_FIGURES = ("hi_trip_v", "hi_hysteresis_mv", "lo_trip_v", "lo_hysteresis_mv")
VTMON_LINE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", re.I)


# The logic holds band 0 through start-up, before its search, so every end runs it at vmid
STARTUP_BAND = 0


class DriftError(ValueError):
    pass


# A band whose count at vmid lies this close to the search's threshold may be kept or dropped by the model's
# calibration, whose window sees the held node settle, so the search is followed both ways there
CLOSE_COUNTS = 10


def search_stage(vmid_hz, moduli, levels=2):
    """Bands to run at vmid next so that each modulus's band search can go levels bits further, and every search
    that a close count may take one bit further, with the start-up band at the first stage. Empty once vmid_hz
    holds every band that the searches try."""
    try:
        wanted = {band for modulus in moduli for band in presets.search_trials(vmid_hz, modulus, levels)}
    except presets.PresetError as error:
        raise DriftError(f"band search: {error}") from None
    for modulus in moduli:
        wanted |= search_outcomes(vmid_hz, modulus)[1]
    if not vmid_hz:
        wanted.add(STARTUP_BAND)
    return sorted(wanted - set(vmid_hz))


def search_outcomes(vmid_hz, modulus, close=CLOSE_COUNTS):
    """Bands that the logic's search may end on, taking both ways at a trial whose count lies within close counts
    of the threshold, and the trial bands that vmid_hz lacks to follow every way to its end."""
    threshold = presets.WINDOW_CYCLES * modulus - presets.HALF_STEP_COUNTS
    ends, missing = set(), set()

    def follow(code, bits):
        if not bits:
            ends.add(code)
            return
        trial = code | bits[0]
        if trial not in vmid_hz:
            missing.add(trial)
            return
        margin = presets.window_count(vmid_hz[trial]) - threshold
        if margin > -close:
            follow(trial, bits[1:])
        if margin <= close:
            follow(code, bits[1:])

    follow(0, (8, 4, 2, 1))
    return ends, missing


def search_picks(vmid_hz, moduli, close=CLOSE_COUNTS):
    """Every band that the search of any modulus may end on, its own pick first."""
    picks = []
    for modulus in moduli:
        try:
            band, _ = presets.pick_band(vmid_hz, modulus)
        except presets.PresetError as error:
            raise DriftError(f"band search for N = {modulus}: {error}") from None
        ends, missing = search_outcomes(vmid_hz, modulus, close)
        if missing:
            raise DriftError(f"band search for N = {modulus}: bands {sorted(missing)} were not run at vmid")
        picks += [band] + sorted(ends - {band})
    return picks


def preset_bands(bands):
    """Bands whose bias presets a characterisation refines: the lowest and highest, which every other band lies
    between."""
    if not bands:
        raise DriftError("no bands to preset")
    return sorted({min(bands), max(bands)})


def read_clock_load(path):
    """Divider and fcounter clock load in farads, as the characterisation script wrote it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DriftError(f"{path} can't be read: {error.strerror}") from None
    words = text.split()
    if len(words) != 1:
        raise DriftError(f"{path} holds {len(words)} fields, not one clock load")
    try:
        load = params_file._number(words[0], str(path))
    except params_file.ParamsError as error:
        raise DriftError(str(error)) from None
    if not 1e-15 < load < 1e-12:
        raise DriftError(f"{path}: a clock load of {load:g} F is not credible")
    return load


def load_band(home_picks):
    """Band of the load runs at every end, the lowest of home's picks, so only temperature or supply moves the load.

    Between the bands that the picks span, the lower band's load is the larger above vmid and the smaller near the
    bottom of the window, by 1 to 3 percent either way. Above vmid, where the drift cases mostly run, the lowest
    pick stands for the larger of the two.
    """
    if not home_picks:
        raise DriftError("home picked no band to take the load on")
    return min(home_picks)


def far_header(text, temp=None, vdd=None):
    """The home header with its one .temp line or its one vdd parameter changed, and nothing else."""
    if (temp is None) == (vdd is None):
        raise DriftError("a far end changes exactly one of temperature and supply")
    if temp is not None:
        pattern, line = r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}"
    else:
        pattern, line = r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}"
    found = re.findall(pattern, text, re.M | re.I)
    if len(found) != 1:
        raise DriftError(f"the home header holds {len(found)} lines matching {pattern!r}, not one")
    return re.sub(pattern, line, text, flags=re.M | re.I)


def vtmon_deck(deck_text, header, netlist):
    """The vtune monitor bench deck with the corner's header and netlist in place of its own include."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith("."):
        raise DriftError("the monitor deck has no title line")
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    if len(body) == len(lines) - 1:
        raise DriftError("the monitor deck includes no cell, so it is not the bench deck")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def parse_vtmon(text):
    """Both trips in volts and both hysteresis figures in millivolts from the monitor deck's printout."""
    figures = {}
    for line in text.splitlines():
        match = VTMON_LINE.match(line)
        if not match or match.group(1) not in VTMON_FIGURES:
            continue
        name, value = match.groups()
        if name in figures:
            raise DriftError(f"the monitor deck printed {name} twice")
        try:
            figures[name] = params_file._number(value, name)
        except params_file.ParamsError as error:
            raise DriftError(str(error)) from None
    missing = [name for name in VTMON_FIGURES if name not in figures]
    if missing:
        raise DriftError(f"the monitor deck printed no {', '.join(missing)}")
    for name in ("hi_hysteresis_mv", "lo_hysteresis_mv"):
        if not figures[name] > 0:
            raise DriftError(f"{name} is {figures[name]:g}, not positive")
    if not figures["lo_trip_v"] + figures["lo_hysteresis_mv"] / 1e3 < \
            figures["hi_trip_v"] - figures["hi_hysteresis_mv"] / 1e3:
        raise DriftError("the monitor's low release lies above its high release")
    return figures


def monitor_record(figures):
    """The model's vtune_monitor_v record: vt_hi trip, its hysteresis, vt_lo trip, its hysteresis, all in volts."""
    return (f"vtune_monitor_v {figures['hi_trip_v']:.6f} {figures['hi_hysteresis_mv'] / 1e3:.6f} "
            f"{figures['lo_trip_v']:.6f} {figures['lo_hysteresis_mv'] / 1e3:.6f}\n")


def needed_bands(picks):
    """Bands whose curves each end needs: its own picks and home's, and at home every end's.

    picks maps each end, "home" among them, to the bands that calibration picks there.
    """
    if "home" not in picks or len(picks) < 2:
        raise DriftError("the bands need home and at least one far end")
    home = set(picks["home"])
    needed = {end: sorted(home | set(bands)) for end, bands in picks.items() if end != "home"}
    needed["home"] = sorted(set().union(*map(set, picks.values())))
    return needed


def parse_figures(lines):
    """Figures of a model drift run, failing on a garbled line or a missing figure."""
    figures = {}
    for line in lines:
        name, separator, value = line.partition(" = ")
        if not separator:
            raise DriftError(f"unreadable line {line!r}")
        try:
            figures[name.strip()] = params_file._number(value, name)
        except params_file.ParamsError as error:
            raise DriftError(str(error)) from None
    missing = [f"drift_{name}" for name in CASE_FIGURES + TRIP_FIGURES if f"drift_{name}" not in figures]
    if missing:
        raise DriftError(f"the model printed no {', '.join(missing)}")
    return figures


def combine(cases):
    """The bench's figures over every case: losses summed, the worst of the rest, and each case's own."""
    if not cases:
        raise DriftError("no drift case ran")
    summary = {
        "drift_losses": sum(figures["drift_losses"] for figures in cases.values()),
        "drift_slips": max(figures["drift_slips"] for figures in cases.values()),
        "drift_vtune_mv": max((figures["drift_vtune_mv"] for figures in cases.values()), key=abs),
        "drift_pm_min_deg": min(figures["drift_pm_min_deg"] for figures in cases.values()),
        "drift_bw_min_mhz": min(figures["drift_bw_min_mhz"] for figures in cases.values()),
        "drift_bw_max_mhz": max(figures["drift_bw_max_mhz"] for figures in cases.values()),
        "drift_unreachable": sum(figures["drift_unreachable"] for figures in cases.values()),
        "drift_pm_below_floor": sum(figures["drift_pm_below_floor"] for figures in cases.values()),
        "drift_outside_mv": max(figures["drift_outside_mv"] for figures in cases.values()),
    }
    for case, figures in cases.items():
        for name in CASE_FIGURES + TRIP_FIGURES:
            summary[f"drift_{case}_{name}"] = figures[f"drift_{name}"]
        for modulus in (24, 25):
            for name in CHANNEL_FIGURES:
                key = f"drift_{name}_n{modulus}"
                if key in figures:
                    summary[f"drift_{case}_{name}_n{modulus}"] = figures[key]
    return summary


def case_lines(case, figures):
    """One readable line a channel: margin floor, least margin, furthest vtune, losses and bandwidth range."""
    lines = []
    for modulus in (24, 25):
        suffix = f"_n{modulus}"
        if f"drift_losses{suffix}" not in figures:
            continue
        floor = figures.get(f"drift_pm_floor_vtune_v{suffix}")
        where = f"margin below 55 deg from vtune {floor:.4f} V" if floor is not None else "margin never below 55 deg"
        lines.append(f"{case} n{modulus}: {where}, least {figures[f'drift_pm_min_deg{suffix}']:.2f} deg, "
                     f"vtune furthest {figures[f'drift_vtune_mv{suffix}']:+.1f} mV from vmid, "
                     f"losses {figures[f'drift_losses{suffix}']:g}, bandwidth "
                     f"{figures[f'drift_bw_min_mhz{suffix}']:.3f} to {figures[f'drift_bw_max_mhz{suffix}']:.3f} MHz, "
                     f"{figures.get(f'drift_outside_mv{suffix}', 0.0):.1f} mV beyond the characterised points")
    return lines
