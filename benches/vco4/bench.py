#!/usr/bin/env python3
# 4 GHz core bench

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

POINTS_V = [0.2, 0.4, 0.8, 0.85, 0.9, 0.95, 1.0, 1.4, 1.6]
ENDS_C = {"cold": -40.0, "hot": 85.0}
GAIN_HALF_SPAN_V = 0.05
# The checked window ends this far from either rail
WINDOW_MARGIN_V = 0.35
# Each plate of the pair that stands in for capbank4 at mid-range, a side in um
FIXED_UM = 8.03
BIAS_PORTS = "en hold vsel0 vsel1 iref"
STEP = 5e-12
STOP = 40e-9
# The quiet channel bias settles the varactor legs in about 9 ns, so the window starts well after it
WINDOW_START = 30e-9
MIN_CYCLES = 30
SLOTS = 2
# The core's range, twice the LO's 1.915 to 2.005 GHz
CORE_LOW_HZ = 3.83e9
CORE_HIGH_HZ = 4.01e9
BANK_HZ = 4e9
BANK_CODES = 16
BANK_LINE = re.compile(r"^bank code (\S+) c_ff (\S+) g_us (\S+)\s*$", re.M)


def say(text):
    print(f"vco4 bench: {text}", file=sys.stderr, flush=True)


def frequency(times, positive, negative, start, min_cycles=MIN_CYCLES):
    """Mean frequency over the whole cycles of the differential tank voltage from start."""
    tank = [p - n for p, n in zip(positive, negative)]
    rises = fixture.crossings(times, tank, 0.0, True, start=start)
    cycles = len(rises) - 1
    if cycles < min_cycles:
        raise fixture.Failure(f"only {max(cycles, 0)} whole cycles from {start:.3g} s, {min_cycles} needed "
                              "(no oscillation, or too slow)")
    return cycles / (rises[-1] - rises[0])


def _checked_curve(points, values):
    if len(points) != len(values) or len(points) < 2:
        raise fixture.Failure(f"a curve needs two or more points and one value each, got {len(points)} "
                              f"and {len(values)}")
    if any(b <= a for a, b in zip(points, points[1:])):
        raise fixture.Failure("the curve's vtune points do not rise")


def at_vtune(points, frequencies, vtune):
    """Frequency at vtune, linear between the curve's points."""
    _checked_curve(points, frequencies)
    if not points[0] <= vtune <= points[-1]:
        raise fixture.Failure(f"vtune {vtune:.3f} V lies outside the curve, {points[0]:g} to {points[-1]:g} V")
    for (v0, f0), (v1, f1) in zip(zip(points, frequencies), zip(points[1:], frequencies[1:])):
        if v0 <= vtune <= v1:
            return f0 + (f1 - f0) * (vtune - v0) / (v1 - v0)


def vtune_for(points, frequencies, target):
    """vtune at which a rising curve gives target, linear between its points."""
    _checked_curve(points, frequencies)
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise fixture.Failure("the frequency does not rise with vtune along the whole curve")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise fixture.Failure(f"{target / 1e9:.4f} GHz lies outside the curve, {frequencies[0] / 1e9:.4f} to "
                              f"{frequencies[-1] / 1e9:.4f} GHz")
    for (v0, f0), (v1, f1) in zip(zip(points, frequencies), zip(points[1:], frequencies[1:])):
        if f0 <= target <= f1:
            return v0 + (v1 - v0) * (target - f0) / (f1 - f0)


def gain_near(points, frequencies, vmid, half_span=GAIN_HALF_SPAN_V):
    """Tuning gain in Hz/V over vmid +- half_span."""
    low = at_vtune(points, frequencies, vmid - half_span)
    high = at_vtune(points, frequencies, vmid + half_span)
    return (high - low) / (2 * half_span)


def vtune_move(points, home, far, vmid):
    """How far vtune moves from vmid to hold home's frequency at vmid once the curve has become far."""
    return vtune_for(points, far, at_vtune(points, home, vmid)) - vmid


def target_window(points, home, far, low, high):
    """Calibration targets at home whose frequency the far curve reaches inside [low, high], and their overlap.

    Returns the lowest and highest target in volts, None for both when the two curves share no frequency inside
    the window, and the shared span in Hz, negative by the gap when there is none.
    """
    far_low, far_high = at_vtune(points, far, low), at_vtune(points, far, high)
    home_low, home_high = at_vtune(points, home, low), at_vtune(points, home, high)
    shared_low, shared_high = max(far_low, home_low), min(far_high, home_high)
    if shared_high < shared_low:
        return None, None, shared_high - shared_low
    return (vtune_for(points, home, shared_low), vtune_for(points, home, shared_high), shared_high - shared_low)


def bank_table(text, codes=BANK_CODES, frequency_hz=BANK_HZ):
    """Capacitance in fF and Q of the bank at each code, from the AC deck's "bank code" lines."""
    found = {}
    for match in BANK_LINE.finditer(text):
        try:
            code, capacitance, conductance = int(match[1]), float(match[2]), float(match[3])
        except ValueError:
            raise fixture.Failure(f"the bank line {match[0].strip()!r} holds no numbers") from None
        if code in found:
            raise fixture.Failure(f"the bank deck printed code {code} twice")
        if not (math.isfinite(capacitance) and capacitance > 0 and math.isfinite(conductance) and conductance > 0):
            raise fixture.Failure(f"code {code} reads {capacitance:g} fF and {conductance:g} uS, which give no Q")
        quality = 2 * math.pi * frequency_hz * capacitance * 1e-15 / (conductance * 1e-6)
        found[code] = (capacitance, quality)
    missing = [code for code in range(codes) if code not in found]
    if missing or len(found) != codes:
        raise fixture.Failure(f"the bank deck printed {len(found)} codes, missing {missing or 'none'} of 0 to "
                              f"{codes - 1}")
    return [found[code] for code in range(codes)]


def bank_figures(table):
    """End capacitances, least and largest step between adjacent codes, and Q with every bit on and at worst."""
    steps = [high[0] - low[0] for low, high in zip(table, table[1:])]
    return {"c_band0_ff": table[0][0], "c_band15_ff": table[-1][0], "step_min_ff": min(steps),
            "step_max_ff": max(steps), "q_band15": table[-1][1], "q_min": min(quality for _, quality in table)}


def header_at(text, temp):
    """The corner's header with its one .temp line set to temp."""
    pattern = r"^\.temp[ \t]+\S+[ \t]*$"
    found = re.findall(pattern, text, re.M | re.I)
    if len(found) != 1:
        raise fixture.Failure(f"the header holds {len(found)} .temp lines, not one")
    return re.sub(pattern, f".temp {temp:g}", text, flags=re.M | re.I)


def point_name(vtune):
    return f"{vtune:.2f}".replace(".", "v")


def setup():
    """Header, netlist, supply, temperature and run folder from signoff, or the typical corner without it."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "vco4" / "tt").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        try:
            vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            raise fixture.Failure("signoff set a header but no readable SIGNOFF_VDD or SIGNOFF_TEMP") from None
        corner = os.environ.get("SIGNOFF_CORNER") or "corner"
        header_text = Path(header).read_text()
        netlist = Path(netlist).resolve()
    else:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise fixture.Failure("PDK_ROOT is not set, and signoff gave no header")
        library = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
        corner, vdd, temp = "tt", 1.8, 27.0
        header_text = f"* typical corner\n.lib {library} tt\n.temp 27\n.param vdd=1.8\n"
        netlist = ROOT / "ip" / "bias.spice"
    cells = [ROOT / "ip" / f"{cell}.spice" for cell in ("coil4", "vco4_core", "capbank4")]
    for path in (netlist, *cells):
        if not path.exists():
            raise fixture.Failure(f"{path} is missing")
    return folder, corner, vdd, temp, header_text, netlist


def fields(name, header, netlist, vdd):
    return {"name": name, "header": header, "netlist": netlist, "coil": ROOT / "ip" / "coil4.spice",
            "core": ROOT / "ip" / "vco4_core.spice", "vdd": f"{vdd:g}", "vmid": f"{vdd / 2:.4f}",
            "bias_ports": BIAS_PORTS, "fixed_um": f"{FIXED_UM:g}", "bank": ROOT / "ip" / "capbank4.spice"}


def tune_job(folder, tag, header, netlist, vdd):
    values = {**fields(f"{tag}", header, netlist, vdd), "step": f"{STEP:.3e}", "stop": f"{STOP:.3e}",
              "start": f"{WINDOW_START - 1e-9:.3e}"}
    values.update({f"v{index}": f"{vtune:g}" for index, vtune in enumerate(POINTS_V)})
    deck = fixture.fill("tune.cir", values, folder=HERE)

    def read(run, text, done):
        wave = fixture.read_wrdata(run / "tune.txt")
        found = []
        for index in range(len(POINTS_V)):
            for side in "pn":
                if f"v({side}{index})" not in wave:
                    raise fixture.Failure(f"{run}/tune.txt has no column v({side}{index})")
            found.append(frequency(wave["time"], wave[f"v(p{index})"], wave[f"v(n{index})"], WINDOW_START))
        match = re.search(r"^core_ma\s*=\s*(\S+)", text, re.M)
        if not match:
            raise fixture.Failure(f"ngspice {tag} printed no core_ma")
        return {"frequencies": found, "core_ma": float(match.group(1))}

    return fixture.Job(f"tune_{tag}", folder / f"tune_{tag}", deck, read)


def loop_gain_job(folder, header, netlist, vdd):
    deck = fixture.fill("loop_gain.cir", fields("home", header, netlist, vdd), folder=HERE)

    def read(run, text, done):
        wave = fixture.read_wrdata(run / "loop_gain.txt")
        for name in ("frequency", "susceptance", "gpair", "gloss"):
            if name not in wave:
                raise fixture.Failure(f"{run}/loop_gain.txt has no column {name}")
        return fixture.loop_gain(wave["frequency"], wave["susceptance"], wave["gpair"], wave["gloss"])

    return fixture.Job("loop_gain", folder / "loop_gain", deck, read)


def bands_job(folder, header, netlist, vdd):
    values = {**fields("bands", header, netlist, vdd), "step": f"{STEP:.3e}", "stop": f"{STOP:.3e}",
              "start": f"{WINDOW_START - 1e-9:.3e}", "window_low": f"{WINDOW_MARGIN_V:g}",
              "window_high": f"{vdd - WINDOW_MARGIN_V:g}"}
    deck = fixture.fill("bands.cir", values, folder=HERE)

    def read(run, text, done):
        wave = fixture.read_wrdata(run / "bands.txt")
        found = []
        for index in range(6):
            for side in "pn":
                if f"v({side}{index})" not in wave:
                    raise fixture.Failure(f"{run}/bands.txt has no column v({side}{index})")
            found.append(frequency(wave["time"], wave[f"v(p{index})"], wave[f"v(n{index})"], WINDOW_START))
        return {0: found[:3], 15: found[3:]}

    return fixture.Job("bands", folder / "bands", deck, read)


def bank_job(folder, header, vdd):
    deck = fixture.fill("bank_q.cir", fields("bank", header, "", vdd), folder=HERE)
    return fixture.Job("bank_q", folder / "bank_q", deck, lambda run, text, done: bank_table(text))


def run_bank(folder, corner, vdd, header_text, netlist):
    """Band 0 and band 15 with the core at the window's ends and vmid, and the bank's C and Q at 4 GHz."""
    header = folder / "header_home.spice"
    header.write_text(header_text)
    say(f"{corner}, {vdd:g} V: bank bands and Q")
    done = fixture.run_jobs([bands_job(folder, header, netlist, vdd), bank_job(folder, header, vdd)], slots=SLOTS)
    for band, values in done["bands"].items():
        for place, value in zip(("low", "vmid", "high"), values):
            print(f"f_band{band}_{place}_ghz = {value / 1e9:.4f}")
    print(f"top_margin_mhz = {(done['bands'][0][1] - CORE_HIGH_HZ) / 1e6:.1f}")
    print(f"bottom_margin_mhz = {(CORE_LOW_HZ - done['bands'][15][1]) / 1e6:.1f}")
    for name, value in bank_figures(done["bank_q"]).items():
        print(f"{name} = {value:.2f}")


def main():
    parser = argparse.ArgumentParser(description="4 GHz core bench")
    parser.add_argument("--bank", action="store_true", help="run capbank4's end bands and Q instead of the core")
    options = parser.parse_args()
    started = time.monotonic()
    try:
        folder, corner, vdd, temp, header_text, netlist = setup()
        if options.bank:
            run_bank(folder, corner, vdd, header_text, netlist)
            say(f"done in {time.monotonic() - started:.0f} s")
            return
        vmid = vdd / 2
        temperatures = {"home": temp}
        temperatures.update({end: value for end, value in ENDS_C.items() if value != temp})
        jobs = [loop_gain_job(folder, folder / "header_home.spice", netlist, vdd)]
        for tag, value in temperatures.items():
            header = folder / f"header_{tag}.spice"
            header.write_text(header_at(header_text, value))
            jobs.append(tune_job(folder, tag, header, netlist, vdd))
        say(f"{corner}, {vdd:g} V, {temp:g} C: {len(jobs)} decks, temperatures "
            + ", ".join(f"{tag} {value:g} C" for tag, value in temperatures.items()))
        done = fixture.run_jobs(jobs, slots=SLOTS)

        home = done["tune_home"]["frequencies"]
        say(f"loop gain and {len(POINTS_V)} points at each temperature read")
        for vtune, value in zip(POINTS_V, home):
            print(f"f_{point_name(vtune)}_ghz = {value / 1e9:.4f}")
        print(f"gain_mhz_v = {gain_near(POINTS_V, home, vmid) / 1e6:.1f}")
        print(f"f_vmid_ghz = {at_vtune(POINTS_V, home, vmid) / 1e9:.4f}")
        print(f"loop_gain = {done['loop_gain']:.3f}")
        print(f"core_ma = {done['tune_home']['core_ma']:.3f}")
        for tag, value in temperatures.items():
            if tag == "home":
                continue
            far = done[f"tune_{tag}"]["frequencies"]
            print(f"f_vmid_{tag}_ghz = {at_vtune(POINTS_V, far, vmid) / 1e9:.4f}")
            print(f"gain_{tag}_mhz_v = {gain_near(POINTS_V, far, vmid) / 1e6:.1f}")
            print(f"shift_{tag}_mhz = {(at_vtune(POINTS_V, far, vmid) - at_vtune(POINTS_V, home, vmid)) / 1e6:.1f}")
            target = at_vtune(POINTS_V, home, vmid)
            if far[0] <= target <= far[-1]:
                print(f"vtune_move_{tag}_v = {vtune_move(POINTS_V, home, far, vmid):.3f}")
            else:
                say(f"at {tag} the frequency of vmid lies beyond the curve's {POINTS_V[0]:g} to {POINTS_V[-1]:g} V, "
                    "so no vtune move is printed")
            low, high, shared = target_window(POINTS_V, home, far, WINDOW_MARGIN_V, vdd - WINDOW_MARGIN_V)
            print(f"overlap_{tag}_mhz = {shared / 1e6:.1f}")
            if low is not None:
                print(f"target_low_{tag}_v = {low:.3f}")
                print(f"target_high_{tag}_v = {high:.3f}")
    except fixture.Failure as error:
        print(f"vco4 bench: error: {error}", file=sys.stderr)
        sys.exit(1)
    say(f"done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
