#!/usr/bin/env python3
# Clock multiplexer and varactor switch bench

import argparse
import math
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import characterise as fixture  # noqa: E402

Failure = fixture.Failure

ACTIVE_HZ = 2.2e9
# The idle input runs at an unrelated rate, so any of it that leaks through breaks the output's periods
IDLE_HZ = 1.7e9
EDGE_S = 40e-12
MUX = {"step": 2e-12, "stop": 12e-9, "start": 4e-9}
# Every output period must lie within this share of the active clock's period
PERIOD_TOLERANCE = 0.03
MIN_CYCLES = 8
# Stand-in for the 4 GHz core's varactor gates, the larger of the two cores' loads
VARACTOR_F = 1.3e-12
LOOP_FILTER_OHM = 21.9e3
LEVELS = 11
AC_HZ = 10e6


def say(text):
    print(f"dclkmux bench: {text}", file=sys.stderr, flush=True)


# Measures

def _checked_record(times, *signals):
    if len(times) < 3:
        raise Failure(f"a record of {len(times)} samples is too short")
    for signal in signals:
        if len(signal) != len(times):
            raise Failure(f"a signal of {len(signal)} samples does not match its {len(times)} times")
        if not all(math.isfinite(value) for value in signal):
            raise Failure("a signal holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise Failure("the record's times do not rise")


def duty(times, values, level, start, min_cycles=MIN_CYCLES):
    """Mean high time over the mean period, over whole cycles from the first rise after start."""
    _checked_record(times, values)
    rises = fixture.crossings(times, values, level, True, start=start)
    falls = fixture.crossings(times, values, level, False, start=start)
    if len(rises) < min_cycles + 1:
        raise Failure(f"{len(rises)} rises after {start:.3e} s, fewer than {min_cycles + 1}")
    highs = []
    for rise, following in zip(rises, rises[1:]):
        inside = [fall for fall in falls if rise < fall < following]
        if len(inside) != 1:
            raise Failure(f"the cycle from {rise:.4e} s holds {len(inside)} falls")
        highs.append(inside[0] - rise)
    return sum(highs) / (rises[-1] - rises[0])


def delay(times, source, output, level, start, rising=True, min_cycles=MIN_CYCLES):
    """Mean time from each source crossing to the first output crossing after it, in the same direction."""
    _checked_record(times, source, output)
    causes = fixture.crossings(times, source, level, rising, start=start)
    effects = fixture.crossings(times, output, level, rising, start=start)
    delays = []
    for cause, following in zip(causes, causes[1:]):
        inside = [effect for effect in effects if cause < effect <= following]
        if inside:
            delays.append(inside[0] - cause)
    if len(delays) < min_cycles:
        raise Failure(f"{len(delays)} output edges follow their input, fewer than {min_cycles}")
    return sum(delays) / len(delays)


def period_spread(times, values, level, start, period, min_cycles=MIN_CYCLES):
    """Largest departure of any output period from period, as a share of it."""
    _checked_record(times, values)
    if not period > 0:
        raise Failure(f"a period of {period:g} s is not positive")
    rises = fixture.crossings(times, values, level, True, start=start)
    if len(rises) < min_cycles + 1:
        raise Failure(f"{len(rises)} rises after {start:.3e} s, fewer than {min_cycles + 1}")
    return max(abs((later - earlier) / period - 1) for earlier, later in zip(rises, rises[1:]))


def on_resistance(offset_v, currents):
    """Resistance of a joined switch at each level, from the current that its 1 mV offset drives into vtune."""
    if not offset_v > 0:
        raise Failure(f"an offset of {offset_v:g} V is not positive")
    if not currents:
        raise Failure("no on-state current to read")
    resistances = []
    for current in currents:
        if not math.isfinite(current) or current >= 0:
            raise Failure(f"a current of {current:g} A does not flow from the gate side into vtune")
        resistances.append(offset_v / -current)
    return resistances


def capacitance(imaginary_current, hz):
    """Capacitance from the imaginary part of the current at hz with 1 V of drive."""
    if not hz > 0:
        raise Failure(f"a frequency of {hz:g} Hz is not positive")
    if not math.isfinite(imaginary_current) or imaginary_current <= 0:
        raise Failure(f"an imaginary current of {imaginary_current:g} A is not capacitive")
    return imaginary_current / (2 * math.pi * hz)


def worst(values):
    if not values:
        raise Failure("no values to take the worst of")
    return max(values)


def pole_hz(resistance, capacitance_f):
    if not (resistance > 0 and capacitance_f > 0):
        raise Failure(f"no pole from {resistance:g} Ohm and {capacitance_f:g} F")
    return 1 / (2 * math.pi * resistance * capacitance_f)


def levels(vdd, count=LEVELS):
    low, high = fixture.WINDOW_MARGIN_V, vdd - fixture.WINDOW_MARGIN_V
    if not (count >= 2 and high > low):
        raise Failure(f"no window of {count} levels at {vdd:g} V")
    return [low + (high - low) * index / (count - 1) for index in range(count)]


# Runs

def setup():
    """Header, netlist, supply and run folder from signoff, or the typical corner without it."""
    return fixture.block_corner(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dclkmux" / "tt",
                                ("prescaler", "counters", "fcounter"), ("dclk_mux", "varactor_switch"))


def clock_fields(side, hz):
    period = 1 / hz
    return {f"period{side}": f"{period:.6e}", f"width{side}": f"{period / 2 - EDGE_S:.6e}",
            f"delay{side}": "0.1n"}


def mux_job(folder, header, netlist, vdd, core):
    active, idle = ("4", "2") if core else ("2", "4")
    name = f"mux_core{core}"
    values = {"name": name, "header": header, "netlist": netlist, "divider": ROOT / "ip" / "divider.spice",
              "mux": ROOT / "ip" / "dclk_mux.spice", "vdd": f"{vdd:g}", "core": f"{vdd if core else 0:g}",
              "edge": f"{EDGE_S:.3e}", "step": f"{MUX['step']:.3e}", "stop": f"{MUX['stop']:.3e}",
              **clock_fields(active, ACTIVE_HZ), **clock_fields(idle, IDLE_HZ)}
    deck = fixture.fill("mux.cir", values, folder=HERE)

    def read(run, text, done):
        wave = fixture.read_wrdata(run / "mux.txt")
        try:
            times, source, output = wave["time"], wave[f"v(dclk{active})"], wave["v(dclk)"]
            supply = wave["i(vmuxsupply)"]
        except KeyError as error:
            raise Failure(f"{run / 'mux.txt'} has no column {error}") from None
        level, start = vdd / 2, MUX["start"]
        result = {"duty_in": duty(times, source, level, start), "duty_out": duty(times, output, level, start),
                  "delay_rise": delay(times, source, output, level, start, True),
                  "delay_fall": delay(times, source, output, level, start, False),
                  "spread": period_spread(times, output, level, start, 1 / ACTIVE_HZ),
                  "current": -fixture.window_average(times, supply, start, times[-1])}
        say(f"core {core}: duty {100 * result['duty_out']:.2f} % from {100 * result['duty_in']:.2f} %, "
            f"delay {result['delay_rise'] * 1e12:.1f} / {result['delay_fall'] * 1e12:.1f} ps")
        return result

    return fixture.Job(name, folder / name, deck, read)


def ac_runs(points):
    lines = []
    for index, level in enumerate(points):
        lines += [f"alter vtune dc={level:.5f}", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
                  "let offimag = imag(i(vmeter))", f"wrdata ac{index}.txt offimag"]
    return "\n".join(lines)


def switch_job(folder, header, netlist, vdd):
    points = levels(vdd)
    values = {"name": "switch", "header": header, "netlist": netlist, "switch": ROOT / "ip" / "varactor_switch.spice",
              "vdd": f"{vdd:g}", "vmid": f"{vdd / 2:.5f}", "varactor": f"{VARACTOR_F:.4e}",
              "low": f"{points[0]:.5f}", "high": f"{points[-1] + 1e-6:.6f}",
              "level_step": f"{points[1] - points[0]:.6f}", "ac_runs": ac_runs(points)}
    deck = fixture.fill("switch.cir", values, folder=HERE)

    def read(run, text, done):
        wave = fixture.read_wrdata(run / "dc.txt")
        try:
            on_currents, off_currents, parked = wave["i(voffset)"], wave["i(vmeter)"], wave["v(gateoff)"]
        except KeyError as error:
            raise Failure(f"{run / 'dc.txt'} has no column {error}") from None
        if len(on_currents) != len(points):
            raise Failure(f"the sweep gave {len(on_currents)} levels, expected {len(points)}")
        capacitances = []
        for index in range(len(points)):
            ac = fixture.read_wrdata(run / f"ac{index}.txt")
            if "offimag" not in ac or len(ac["offimag"]) != 1:
                raise Failure(f"{run / f'ac{index}.txt'} does not hold one offimag value")
            capacitances.append(capacitance(ac["offimag"][0], AC_HZ))
        return {"ron": on_resistance(1e-3, on_currents), "coff": capacitances,
                "leak": [abs(current) for current in off_currents],
                "parked": max(abs(value - vdd / 2) for value in parked)}

    return fixture.Job("switch", folder / "switch", deck, read)


def run_mux(folder, corner, vdd, header, netlist, slots):
    say(f"multiplexer at {corner}, {ACTIVE_HZ / 1e9:g} GHz on the active input and {IDLE_HZ / 1e9:g} GHz idle")
    done = fixture.run_jobs([mux_job(folder, header, netlist, vdd, core) for core in (0, 1)], slots=slots)
    results = [done["mux_core0"], done["mux_core1"]]
    for core, result in enumerate(results):
        print(f"mux{core}_duty_in_pct = {100 * result['duty_in']:.2f}")
        print(f"mux{core}_duty_pct = {100 * result['duty_out']:.2f}")
        print(f"mux{core}_delay_rise_ps = {result['delay_rise'] * 1e12:.1f}")
        print(f"mux{core}_delay_fall_ps = {result['delay_fall'] * 1e12:.1f}")
        print(f"mux{core}_period_spread_pct = {100 * result['spread']:.2f}")
        print(f"mux{core}_ua = {result['current'] * 1e6:.1f}")
    spread = worst([result["spread"] for result in results])
    print(f"mux_duty_worst_pct = {100 * max((result['duty_out'] for result in results), key=lambda d: abs(d - 0.5)):.2f}")
    print(f"mux_period_spread_pct = {100 * spread:.2f}")
    if spread > PERIOD_TOLERANCE:
        raise Failure(f"an output period is {100 * spread:.1f} % off the active clock's, so the idle input shows")


def run_switch(folder, corner, vdd, header, netlist, slots):
    say(f"varactor switch at {corner}")
    done = fixture.run_jobs([switch_job(folder, header, netlist, vdd)], slots=slots)
    result = done["switch"]
    ron, coff = worst(result["ron"]), worst(result["coff"])
    print(f"switch_ron_ohm = {ron:.0f}")
    print(f"switch_ron_mid_ohm = {result['ron'][len(result['ron']) // 2]:.0f}")
    print(f"switch_ron_share_pct = {100 * ron / LOOP_FILTER_OHM:.2f}")
    print(f"switch_pole_mhz = {pole_hz(ron, VARACTOR_F) / 1e6:.1f}")
    print(f"switch_coff_ff = {coff * 1e15:.2f}")
    print(f"switch_leak_pa = {worst(result['leak']) * 1e12:.1f}")
    print(f"switch_parked_mv = {result['parked'] * 1e3:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Clock multiplexer and varactor switch bench")
    parser.add_argument("--switch", action="store_true", help="run the varactor switch in place of the multiplexer")
    parser.add_argument("--slots", type=int, default=int(os.environ.get("DCLKMUX_SLOTS", "2")),
                        help="ngspice runs at a time")
    options = parser.parse_args()
    started = time.monotonic()
    try:
        if options.slots < 1:
            raise Failure(f"{options.slots} slots run nothing")
        folder, corner, vdd, header, netlist = setup()
        if options.switch:
            run_switch(folder, corner, vdd, header, netlist, options.slots)
        else:
            run_mux(folder, corner, vdd, header, netlist, options.slots)
    except Failure as error:
        print(f"dclkmux bench: error: {error}", file=sys.stderr)
        sys.exit(1)
    say(f"done in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
