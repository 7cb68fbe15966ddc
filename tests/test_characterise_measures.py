# Characterisation measure known answers

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "characterise"))

import characterise as bench  # noqa: E402

Failure = bench.Failure


def grid(stop, step):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def test_crossings_both_directions():
    times = grid(4e-9, 1e-12)
    wave = [math.sin(2 * math.pi * 1e9 * t + 0.3) for t in times]
    rising = bench.crossings(times, wave, 0.0, True)
    falling = bench.crossings(times, wave, 0.0, False)
    assert rising[0] == pytest.approx((2 * math.pi - 0.3) / (2 * math.pi * 1e9), abs=1e-15)
    assert falling[0] == pytest.approx((math.pi - 0.3) / (2 * math.pi * 1e9), abs=1e-15)
    assert len(bench.crossings(times, wave, 0.0, True, start=1.5e-9, stop=3.5e-9)) == 2


def test_window_average():
    times = grid(10e-9, 0.3e-9)
    values = [2 * t / 1e-9 for t in times]
    assert bench.window_average(times, values, 1.05e-9, 5.05e-9) == pytest.approx(6.1)
    with pytest.raises(Failure):
        bench.window_average(times, values, 1e-9, 11e-9)


def steps(time):
    """vset offset of a load run: +1, then -1, then +1, with the bench's ramps."""
    down, up = bench.OSC["load_ramps"]
    rise = bench.OSC["load_ramp_time"]
    if time < down:
        return 1.0
    if time < down + rise:
        return 1 - 2 * (time - down) / rise
    if time < up:
        return -1.0
    if time < up + rise:
        return -1 + 2 * (time - up) / rise
    return 1.0


def oscillator_wave(frequency=2e9, load=0.8e-12, ripple=0.05, step=5e-12, chirp=0.0, vtune=0.9,
                    stop=None, shape=None, drift=0.0):
    stop = bench.OSC["stop"] if stop is None else stop
    times = grid(stop, step)
    phase = [2 * math.pi * (frequency * t + 0.5 * chirp * t * t) for t in times]
    tank_p = [0.5 * math.sin(p) + 0.6 for p in phase]
    tank_n = [-0.5 * math.sin(p) + 0.6 for p in phase]
    offset = [0.05 * shape(t) if shape else 0.0 for t in times]
    line = [vtune + r + ripple / 2 * math.cos(2 * p) for r, p in zip(offset, phase)]
    charge = [load * 1e12 * (r + ripple / 2 * math.cos(2 * p)) + 0.3 + drift * t for r, p, t in
              zip(offset, phase, times)]
    return {"time": times, "v(tank_p)": tank_p, "v(tank_n)": tank_n, "v(vtune)": line, "v(charge)": charge}


def figures(wave, steps_per_cycle=50):
    return bench.curve_figures(wave, bench.OSC["window"], 16, steps_per_cycle)


def test_curve_figures():
    result = figures(oscillator_wave())
    assert result["frequency"] == pytest.approx(2e9, rel=1e-6)
    assert result["ripple"] == pytest.approx(0.05, rel=0.01)
    assert result["vtune_mean"] == pytest.approx(0.9, abs=1e-4)
    assert result["swing"] == pytest.approx(2.0, rel=0.01)
    assert abs(result["drift"]) < 1e3
    assert figures(oscillator_wave(frequency=1.8e9, step=4e-12))["frequency"] == pytest.approx(1.8e9, rel=1e-6)


def test_curve_drift_sign():
    assert figures(oscillator_wave(chirp=1e16))["drift"] > 0
    assert figures(oscillator_wave(chirp=-1e16))["drift"] < 0


def test_curve_refuses_coarse_steps_and_no_oscillation():
    with pytest.raises(Failure, match="time points a cycle"):
        figures(oscillator_wave(step=12e-12))
    wave = oscillator_wave()
    wave["v(tank_p)"] = [0.6] * len(wave["time"])
    wave["v(tank_n)"] = [0.6] * len(wave["time"])
    with pytest.raises(Failure, match="whole cycles"):
        figures(wave)


def load(wave):
    return bench.load_figure(wave, bench.OSC["load_windows"])


def test_load_figure():
    stop = bench.OSC["load_stop"]
    assert load(oscillator_wave(stop=stop, shape=steps)) == pytest.approx(0.8e-12, rel=1e-3)
    assert load(oscillator_wave(stop=stop, shape=steps, load=1.6e-12)) == pytest.approx(1.6e-12, rel=1e-3)

    # A charge drift linear in time cancels
    drifting = oscillator_wave(stop=stop, shape=steps, drift=2e6)
    assert load(drifting) == pytest.approx(0.8e-12, rel=1e-3)


def test_load_figure_fails_without_steps():
    with pytest.raises(Failure, match="did not follow"):
        load(oscillator_wave(stop=bench.OSC["load_stop"]))
    with pytest.raises(Failure, match="whole cycles"):
        load(oscillator_wave(stop=bench.OSC["load_stop"], frequency=0.5e9, shape=steps))


def test_osc_summary_takes_the_largest_in_either_order():
    points = [0.35, 0.9, 1.45]
    run = {"frequency": 2e9, "drift": 0.0, "ripple": 0.1, "vtune_mean": 0.0}
    for first, second in ((0.9e-12, 0.6e-12), (0.6e-12, 0.9e-12)):
        results, loads = {}, {}
        for band, value, ripple in ((3, first, 0.2 if first > second else 0.05),
                                    (4, second, 0.05 if first > second else 0.2)):
            for point in points:
                results[(band, point, None)] = dict(run, ripple=ripple, vtune_mean=point,
                                                    frequency=2e9 + 1e8 * point - 2e7 * band)
                loads[(band, point)] = value
        summary = bench.osc_summary(points, [3, 4], results, loads)
        assert summary["vtune_load_f"] == pytest.approx([0.9e-12] * 3)
        assert summary["vtune_ripple_v"] == pytest.approx(0.2)
        assert summary["band"][4][0] == pytest.approx(2e9 + 0.35e8 - 8e7)


def test_osc_summary_fails_on_drift_and_missing_runs():
    points = [0.9]
    results = {(0, 0.9, None): {"frequency": 2e9, "drift": 5e6, "ripple": 0.1, "vtune_mean": 0.9}}
    loads = {(0, 0.9): 1e-12}
    with pytest.raises(Failure, match="still moves"):
        bench.osc_summary(points, [0], results, loads)
    results[(0, 0.9, None)]["drift"] = 1e4
    assert bench.osc_summary(points, [0], results, loads)["vtune_load_f"] == [1e-12]
    with pytest.raises(Failure, match="no oscillator run"):
        bench.osc_summary(points, [0, 1], results, loads)
    with pytest.raises(Failure, match="load runs"):
        bench.osc_summary(points, [0], results, {})


def test_load_bands():
    assert bench.load_bands(range(16)) == [0, 15]
    assert bench.load_bands([9, 4, 6]) == [4, 9]
    assert bench.load_bands([7]) == [7]


def test_charge_load():
    period = 500e-12
    times = grid(3e-9, 1e-12)
    edges = [0.2e-9 + k * period for k in range(5)]

    # 30 fF charged by a 20 ps square pulse of current at each rise, discharged at each fall
    def current(t):
        for edge in edges:
            if edge <= t < edge + 20e-12:
                return -30e-15 * 1.8 / 20e-12
            if edge + period / 2 <= t < edge + period / 2 + 20e-12:
                return 30e-15 * 1.8 / 20e-12
        return 0.0

    values = [current(t) for t in times]
    assert bench.charge_load(times, values, edges[1:4], period, 1.8) == pytest.approx(30e-15, rel=0.05)
    with pytest.raises(Failure):
        bench.charge_load(times, values, [2.9e-9], period, 1.8)


def square(times, rises, width, high=1.8, edge=20e-12):
    values = []
    for t in times:
        value = 0.0
        for rise in rises:
            if rise - edge / 2 <= t < rise + edge / 2:
                value = high * (t - rise + edge / 2) / edge
            elif rise + edge / 2 <= t < rise + width - edge / 2:
                value = high
            elif rise + width - edge / 2 <= t < rise + width + edge / 2:
                value = high * (1 - (t - rise - width + edge / 2) / edge)
        values.append(value)
    return values


def test_divider_delay():
    period = 500e-12
    times = grid(30e-9, 2e-12)
    clock = square(times, [0.1e-9 + k * period for k in range(60)], period / 2)
    divided = square(times, [0.1e-9 + k * 24 * period + 370e-12 for k in range(3)], 12 * period)
    assert bench.divider_delay(times, clock, divided, 1.8, period, 24) == pytest.approx(370e-12, abs=1e-12)
    with pytest.raises(Failure, match="not 25 clock periods"):
        bench.divider_delay(times, clock, divided, 1.8, period, 25)
    late = square(times, [0.1e-9 + k * 24 * period + 520e-12 for k in range(3)], 12 * period)
    with pytest.raises(Failure, match="tenth"):
        bench.divider_delay(times, clock, late, 1.8, period, 24)


def test_pfd_overlap_in_either_order():
    times = grid(5e-9, 1e-12)
    early = square(times, [1.0e-9], 500e-12)
    late = square(times, [1.1e-9], 300e-12)
    assert bench.pfd_overlap(times, early, late, 1.8, 0.5e-9) == pytest.approx(300e-12, abs=2e-12)
    assert bench.pfd_overlap(times, late, early, 1.8, 0.5e-9) == pytest.approx(300e-12, abs=2e-12)
    never = [0.0] * len(times)
    with pytest.raises(Failure):
        bench.pfd_overlap(times, early, never, 1.8, 0.5e-9)


def admittance(frequency, resistance, c1, c2):
    omega = 2 * math.pi * frequency
    return 1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1))


@pytest.mark.parametrize("resistance, c1, c2", [(23.5e3, 20e-12, 0.2e-12), (46e3, 12e-12, 0.0),
                                                (11.75e3, 40e-12, 0.1e-12)])
def test_filter_elements(resistance, c1, c2):
    frequencies = [10 ** (2 + k / 20) for k in range(141)]
    values = [admittance(f, resistance, c1, c2) for f in frequencies]
    fitted = bench.filter_elements(frequencies, values, 20e6)
    assert fitted[0] == pytest.approx(resistance, rel=1e-3)
    assert fitted[1] == pytest.approx(c1, rel=1e-3)
    assert fitted[2] == pytest.approx(c2, abs=2e-15)


def test_filter_that_is_no_rc_fails():
    frequencies = [10 ** (2 + k / 20) for k in range(141)]
    with pytest.raises(Failure):
        bench.filter_elements(frequencies, [1 / 1e3 + 0j for _ in frequencies], 20e6)
    lossy = [admittance(f, 23.5e3, 20e-12, 0.2e-12) + 1e-5 for f in frequencies]
    with pytest.raises(Failure, match="does not fit"):
        bench.filter_elements(frequencies, lossy, 20e6)


def held_points(source, hold, precharge, resistor, level=0.9, span=0.02):
    """Source currents of a star network: a level behind source to a node joined by hold to out and by precharge
    to C1, with R from out to C1. Each point gives the currents into the out and C1 sources in uA."""
    def currents(out, c1, held):
        conductances = [1 / source, 1 / hold if held else 0.0, 1 / precharge if held else 0.0]
        node = (level * conductances[0] + out * conductances[1] + c1 * conductances[2]) / sum(conductances)
        into_out = (node - out) * conductances[1] + (c1 - out) / resistor
        into_c1 = (node - c1) * conductances[2] + (out - c1) / resistor
        return into_out * 1e6, into_c1 * 1e6

    points = {}
    for held in ("high", "low"):
        for node in ("out", "c1"):
            for side, offset in (("up", span / 2), ("down", -span / 2)):
                out = level + (offset if node == "out" else 0.0)
                c1 = level + (offset if node == "c1" else 0.0)
                points[(held, node, side)] = currents(out, c1, held == "high")
    return points


def test_held_network_known_star():
    source, hold, precharge, resistor = 7000.0, 1400.0, 1000.0, 23400.0
    network = bench.held_network(held_points(source, hold, precharge, resistor), 0.02)
    total = 1 / source + 1 / hold + 1 / precharge
    assert network["hold_r_ohm"] == pytest.approx(source * hold * total, rel=1e-6)
    assert network["precharge_r_ohm"] == pytest.approx(source * precharge * total, rel=1e-6)
    assert network["bridge_r_ohm"] == pytest.approx(hold * precharge * total, rel=1e-6)
    assert network["hold_r_ohm"] == pytest.approx(18200, rel=0.01)


def test_held_network_tells_the_switches_apart():
    one = bench.held_network(held_points(7000.0, 1400.0, 1000.0, 23400.0), 0.02)
    other = bench.held_network(held_points(7000.0, 1000.0, 1400.0, 23400.0), 0.02)
    assert one["hold_r_ohm"] == pytest.approx(other["precharge_r_ohm"], rel=1e-6)
    assert one["precharge_r_ohm"] == pytest.approx(other["hold_r_ohm"], rel=1e-6)
    assert one["hold_r_ohm"] > one["precharge_r_ohm"]


def test_held_network_fails_without_a_point_or_a_precharge_path():
    points = held_points(7000.0, 1400.0, 1000.0, 23400.0)
    del points[("high", "c1", "down")]
    with pytest.raises(Failure, match="lacks"):
        bench.held_network(points, 0.02)
    with pytest.raises(Failure, match="no precharge path"):
        bench.held_network(held_points(7000.0, 1400.0, 1e15, 23400.0), 0.02)


def modulated_rises(f0, deviation, tone, stop):
    """Zero crossings of a carrier whose frequency is f0 + deviation sin(2 pi tone t)."""
    def phase(t):
        return f0 * t - deviation / (2 * math.pi * tone) * math.cos(2 * math.pi * tone * t)

    rises, t = [], 0.0
    for k in range(1, int(f0 * stop)):
        target = k + phase(0.0)
        for _ in range(30):
            t -= (phase(t) - target) / (f0 + deviation * math.sin(2 * math.pi * tone * t))
        rises.append(t)
    return rises


def test_tone_pushing():
    rises = modulated_rises(2e9, 1e6, 10e6, 200e-9)
    rises = [t for t in rises if t <= rises[0] + 200e-9]
    pushing, sideband = bench.tone_pushing(rises, 10e6, 0.01)
    assert pushing == pytest.approx(100e6, rel=0.01)
    assert sideband == pytest.approx(20 * math.log10(0.1 / 2), abs=0.1)
    half = bench.tone_pushing(modulated_rises(2e9, 0.5e6, 10e6, 200e-9), 10e6, 0.01)[0]
    assert half == pytest.approx(50e6, rel=0.02)
    with pytest.raises(Failure, match="tone periods"):
        bench.tone_pushing(rises[:100], 10e6, 0.01)


def test_loop_gain():
    frequencies = [1.2e9 + k * 5e6 for k in range(281)]
    susceptance = [(f - 2.0e9) * 1e-12 for f in frequencies]
    core = [-3e-3 - 1e-12 * (f - 2.0e9) for f in frequencies]
    tank = [1e-3] * len(frequencies)
    assert bench.loop_gain(frequencies, susceptance, core, tank) == pytest.approx(3.0)
    with pytest.raises(Failure, match="cross"):
        bench.loop_gain(frequencies, [1.0] * len(frequencies), core, tank)
    with pytest.raises(Failure, match="not positive"):
        bench.loop_gain(frequencies, susceptance, core, [-1e-3] * len(frequencies))


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b) \n 0.0 1.0 2.0 \n 1.0e-9 1.5 2.5 \n")
    assert bench.read_wrdata(path)["v(b)"] == [2.0, 2.5]
    path.write_text(" frequency i(v1) i(v1) \n 1e3 -1e-9 2e-6 \n")
    assert bench.read_wrdata(path, complex_columns=True)["i(v1)"] == [complex(-1e-9, 2e-6)]
    path.write_text(" time v(a) \n 0.0 1.0 \n 1e-9 \n")
    with pytest.raises(Failure):
        bench.read_wrdata(path)
    path.write_text(" time v(a) \n 0.0 x \n")
    with pytest.raises(Failure):
        bench.read_wrdata(path)
    path.write_text("")
    with pytest.raises(Failure):
        bench.read_wrdata(path)
    path.write_text(" time v(a) \n 0.0 nan \n 1e-9 inf \n")
    with pytest.raises(Failure, match="not finite"):
        bench.read_wrdata(path)
    with pytest.raises(Failure, match="can't be read"):
        bench.read_wrdata(tmp_path / "absent.txt")


def test_least_squares():
    rows = [[1.0, x, x * x] for x in (0.0, 1.0, 2.0, 3.0, 4.0)]
    values = [2 - 3 * x + 0.5 * x * x for x in (0.0, 1.0, 2.0, 3.0, 4.0)]
    assert bench.least_squares(rows, values) == pytest.approx([2, -3, 0.5])


STEPPING = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting source stepping\nWarning: source stepping failed\n")


def test_log_accepts_stepping_rescued_by_the_transient_operating_point():
    text = STEPPING + "Note: Transient op started\nNote: Transient op finished successfully\ndone divider\n"
    assert bench.log_problems(text) == []


def test_log_refuses_source_stepping_that_nothing_rescued():
    assert bench.log_problems(STEPPING + "done divider\n") == ["Warning: source stepping failed"]


def test_log_refuses_errors_even_after_a_rescue():
    text = STEPPING + "Note: Transient op finished successfully\nError: no such vector v(div)\n"
    assert bench.log_problems(text) == ["Error: no such vector v(div)"]


# Bias presets

def bias_wave(offsets, target=1.75, frequency=2e9, stop=10e-9, step=5e-12):
    """Tank at 2 GHz and bias nodes at target plus their offsets, the plates swinging 0.4 V in opposite phase."""
    times = grid(stop, step)
    phase = [2 * math.pi * frequency * t for t in times]
    wave = {"time": times, "v(tank_p)": [0.5 + 0.4 * math.sin(p) for p in phase],
            "v(tank_n)": [0.5 - 0.4 * math.sin(p) for p in phase]}
    for node, offset in offsets.items():
        swing = 0.4 if node.startswith("xp") else -0.4 if node.startswith("xn") else 0.0
        wave[f"v(xcore.{node})"] = [target + offset + swing * math.sin(p + 0.2) for p in phase]
    return wave


def test_bias_offsets_share_each_plate_pair():
    nodes = ["quiet", "xp0", "xn0", "xp1", "xn1"]
    wave = bias_wave({"quiet": -0.002, "xp0": 0.004, "xn0": 0.002, "xp1": -0.010, "xn1": -0.010})
    offsets = bench.bias_offsets(wave, nodes, 1.75, 3.1e-9, 5.3e-9)
    assert offsets["quiet"] == pytest.approx(-0.002, abs=2e-5)
    assert offsets["xp0"] == pytest.approx(0.003, abs=2e-5)
    assert offsets["xn0"] == pytest.approx(0.003, abs=2e-5)
    assert offsets["xp1"] == pytest.approx(-0.010, abs=2e-5)


def test_bias_offsets_fail_without_a_node_or_a_cycle():
    wave = bias_wave({"quiet": 0.0})
    with pytest.raises(Failure, match="no v"):
        bench.bias_offsets(wave, ["quiet", "xp0"], 1.75, 3e-9, 5e-9)
    with pytest.raises(Failure, match="whole tank cycle"):
        bench.bias_offsets(wave, ["quiet"], 1.75, 3e-9, 3.2e-9)


def test_band_presets_first_against_the_offset_then_solved_together():
    assert bench.band_presets([]) == {}

    # The quiet node keeps its preset and the channel 0.6 of its own, so a joint step closes both at once
    def offsets(quiet, channel):
        return {"quiet": (quiet, quiet - 0.003), "xp0": (channel, 0.6 * channel - 0.080)}

    first = offsets(0.0, 0.0)
    assert bench.band_presets([first]) == pytest.approx({"quiet": 0.003, "xp0": 0.080})
    second = offsets(0.003, 0.080)
    third = offsets(*bench.band_presets([first, second]).values())
    fourth = offsets(*bench.band_presets([first, second, third]).values())
    assert fourth["xp0"] == pytest.approx((0.080 / 0.6, 0.0), abs=1e-9)
    assert fourth["quiet"] == pytest.approx((0.003, 0.0), abs=1e-9)
    with pytest.raises(Failure, match="nodes"):
        bench.band_presets([first, {"quiet": (0.003, 0.0)}])


def test_bias_lines_and_commands():
    lines = bench.bias_lines(["quiet", "xp0"]).splitlines()
    assert lines == [".param bias_quiet=0", ".param bias_xp0=0",
                     ".ic v(xcore.quiet)={bias_quiet}", ".ic v(xcore.xp0)={bias_xp0}"]
    assert bench.bias_commands(None) == []
    assert bench.bias_commands({"quiet": 1.75, "xp0": 1.8812345}) == [
        "alterparam bias_quiet=1.75000", "alterparam bias_xp0=1.88123", "reset"]


def test_osc_summary_follows_each_band_points():
    points = [0.35, 0.8, 0.9, 1.0, 1.45]
    plan = {0: [0.35, 0.9, 1.45], 8: points}
    results = {(band, point, None): {"frequency": 2e9 + 1e8 * point - 1e7 * band, "drift": 0.0,
                                     "ripple": 0.1 + 0.01 * band, "vtune_mean": point}
               for band in plan for point in plan[band]}
    loads = {(band, point): 1e-12 * (1 + point) * (2 if band == 8 else 1) for band in (0, 8) for point in (0.35, 1.45)}
    summary = bench.osc_summary(points, [0, 8], results, loads, plan=plan, load_points=[0.35, 1.45])
    assert summary["band"][0] == pytest.approx([2.035e9, 2.09e9, 2.145e9])
    assert len(summary["band"][8]) == 5
    assert summary["vtune_load_f"] == pytest.approx([2.7e-12, 4.9e-12])
    assert summary["vtune_ripple_v"] == pytest.approx(0.18)
    del results[(8, 0.8, None)]
    with pytest.raises(Failure, match="no oscillator run"):
        bench.osc_summary(points, [0, 8], results, loads, plan=plan, load_points=[0.35, 1.45])
    with pytest.raises(Failure, match="load runs"):
        bench.osc_summary(points, [0], results, loads, plan=plan, load_points=[0.35, 0.9])


def test_osc_summary_without_load_runs():
    points = [0.35, 0.8, 0.9, 1.0, 1.45]
    results = {(band, 0.9, None): {"frequency": 2e9 - 1e7 * band, "drift": 0.0, "ripple": 0.1, "vtune_mean": 0.9}
               for band in (4, 8)}
    summary = bench.osc_summary(points, [4, 8], results, {}, plan={4: [0.9], 8: [0.9]}, load_points=[])
    assert summary["vtune_load_f"] == []
    assert summary["band"][8] == pytest.approx([1.92e9])
    with pytest.raises(Failure, match="load runs"):
        bench.osc_summary(points, [4, 8], results, {}, plan={4: [0.9], 8: [0.9]}, load_points=[0.9])


class BiasSetup:
    bias = ["quiet", "xp0"]
    vmid = 0.9
    points = [0.35, 0.8, 0.9, 1.0, 1.45]
    folder = Path("unused")


@pytest.mark.parametrize("count, ends, expected", [(None, False, 6), (4, False, 4), (4, True, 4)])
def test_bias_jobs_make_the_passes_asked_for(count, ends, expected):
    jobs, last = bench.bias_jobs(BiasSetup(), [4, 8, 12], ends=ends, count=count)
    numbers = sorted({int(job.name[4:].split("_")[0]) for job in jobs})
    assert numbers == list(range(expected))
    assert last == [job.name for job in jobs if job.name.startswith(f"bias{expected - 1}_")]
    # Every pass but the first waits for the one before it
    second = [job for job in jobs if job.name.startswith("bias1_")]
    assert all("bias0_0" in job.after for job in second)


def test_bias_jobs_refuse_too_few_passes_for_the_ends():
    with pytest.raises(Failure, match="no pass at vmid alone"):
        bench.bias_jobs(BiasSetup(), [4], ends=True, count=3)


def test_parse_points_known_answers():
    plan, load = bench.parse_points("lo,down,mid,up,hi", range(16))
    assert plan == {band: [0, 1, 2, 3, 4] for band in range(16)} and load == [0, 1, 2, 3, 4]
    plan, load = bench.parse_points("hi,mid,lo;8=lo,down,mid,up,hi;load=hi,lo", range(16))
    assert plan[0] == [0, 2, 4] and plan[15] == [0, 2, 4] and plan[8] == [0, 1, 2, 3, 4]
    assert load == [0, 4]
    plan, load = bench.parse_points("mid", [3, 7])
    assert plan == {3: [2], 7: [2]} and load == [2]


@pytest.mark.parametrize("text, complaint", [
    ("", "distinct points"),
    ("lo,middle", "distinct points"),
    ("lo,lo", "distinct points"),
    ("8=lo,mid", "names no band"),
    ("lo,mid;8=lo;8=hi", "each once"),
    ("lo,mid;8", "BAND=POINTS"),
    ("lo,mid;16=lo", "not one of the bands"),
    ("lo,mid;x=lo", "not one of the bands"),
    ("lo,mid;load=", "distinct points"),
])
def test_parse_points_fails_on_garbled_text(text, complaint):
    with pytest.raises(Failure, match=complaint):
        bench.parse_points(text, range(16))


class Held:
    vdd = 1.8
    points = [0.35, 0.8, 0.9, 1.0, 1.45]


def test_vset_from_the_ladder_at_the_held_points():
    for vtune, select0, select1 in ((0.8, "1.8", "0"), (0.9, "0", "0"), (1.0, "0", "1.8")):
        lines = bench.vset_commands(Held, vtune)
        assert f"alter vsel0 dc={select0}" in lines and f"alter vsel1 dc={select1}" in lines
        assert "alter rsetladder 1e-3" in lines and "alter rsetcopy 1e12" in lines
        assert f"alter vsetpin dc={vtune:.5f}" in lines and lines[-1] == f"alter rsetpin {bench.VSET_PIN_OHM:g}"


def test_vset_from_the_source_behind_the_tap_elsewhere():
    for vtune, supply in ((0.35, None), (1.45, None), (0.9, 1.85)):
        lines = bench.vset_commands(Held, vtune, supply)
        assert f"alter vsetlevel dc={vtune:.5f}" in lines
        assert "alter rsetladder 1e12" in lines and "alter rsetcopy 1e-3" in lines
        assert f"alter rsettap {bench.VSET_TAP_OHM:g}" in lines and f"alter vsetpin dc={vtune:.5f}" in lines
        assert lines[-1] == f"alter rsetpin {bench.VSET_PIN_OHM:g}"
    lines = bench.vset_commands(Held, 0.9, load=True)
    assert "alter rsetladder 1e12" in lines and "alter rsettap 1e-3" in lines
    assert "alter rsetpin 1e12" in lines and f"alter rsetpin {bench.VSET_PIN_OHM:g}" not in lines


# Static phase with the real divider

def pulse_train(times, edges, vdd, width=2e-9, ramp=20e-12):
    """Pulses of vdd that rise through vdd / 2 at each edge."""
    values = []
    for time in times:
        level = 0.0
        for edge in edges:
            if edge - ramp / 2 <= time <= edge + width:
                level = min(1.0, (time - edge + ramp / 2) / ramp)
        values.append(level * vdd)
    return values


def static_case(lead, up=100e-6, down=100e-6):
    """Reference at 80 MHz, divided edge lead later, pump current for the time between them."""
    period = 12.5e-9
    times = grid(60e-9, 5e-12)
    references = [5e-9 + k * period for k in range(5)]
    divided = [edge + lead for edge in references]
    reference = pulse_train(times, references, 1.8)
    divider = pulse_train(times, divided, 1.8)
    current = []
    for time in times:
        value = 0.0
        for edge in references:
            if lead > 0 and edge <= time < edge + lead:
                value = up
            if lead < 0 and edge + lead <= time < edge:
                value = -down
        current.append(value)
    return times, current, reference, divider


def test_cycle_charge_known_answer():
    times, current, reference, divider = static_case(30e-12)
    phase, charge = bench.cycle_charge(times, current, 1.8, 4e-9, 3, reference, divider)
    assert phase == pytest.approx(30e-12, abs=0.2e-12)
    assert charge == pytest.approx(100e-6 * 30e-12, rel=0.05)


def test_cycle_charge_divided_edge_first():
    times, current, reference, divider = static_case(-20e-12, down=50e-6)
    phase, charge = bench.cycle_charge(times, current, 1.8, 4e-9, 3, reference, divider)
    assert phase == pytest.approx(-20e-12, abs=0.2e-12)
    assert charge == pytest.approx(-50e-6 * 20e-12, rel=0.05)


def test_cycle_charge_needs_cycles():
    times, current, reference, divider = static_case(30e-12)
    with pytest.raises(Failure, match="crosses"):
        bench.cycle_charge(times, current, 1.8, 4e-9, 8, reference, divider)


def test_cycle_charge_missing_divided_edge():
    times, current, reference, _ = static_case(30e-12)
    flat = [0.0] * len(times)
    with pytest.raises(Failure, match="0 divided edges"):
        bench.cycle_charge(times, current, 1.8, 4e-9, 3, reference, flat)


def test_zero_charge_phase_between_runs():
    # Charge of 1 fC per 10 ps through zero at -19 ps, in either order of the runs
    points = [(-35e-12, -1.6e-15), (5e-12, 2.4e-15)]
    assert bench.zero_charge_phase(points) == pytest.approx(-19e-12, abs=1e-16)
    assert bench.zero_charge_phase(points[::-1]) == pytest.approx(-19e-12, abs=1e-16)


def test_zero_charge_phase_not_bracketed():
    with pytest.raises(Failure, match="does not rise through zero"):
        bench.zero_charge_phase([(-35e-12, 0.5e-15), (5e-12, 2.4e-15)])
    with pytest.raises(Failure, match="does not rise through zero"):
        bench.zero_charge_phase([(-35e-12, 1.6e-15), (5e-12, -2.4e-15)])
    with pytest.raises(Failure, match="at least two"):
        bench.zero_charge_phase([(-35e-12, -1.6e-15)])


def test_static_phase_reads_the_lead_runs():
    done = {"static_lead_0": (-35e-12, -1.6e-15), "static_lead_1": (5e-12, 2.4e-15)}
    assert bench.static_phase(done) == pytest.approx(-19e-12, abs=1e-16)
    with pytest.raises(KeyError):
        bench.static_phase({"static_lead_0": (-35e-12, -1.6e-15)})


def test_runnable_tasks_known_answers():
    assert bench.runnable_tasks("6.60 6.94 4.29 9/164 28201\n") == 8
    assert bench.runnable_tasks("0.00 0.01 0.05 1/80 123") == 0


@pytest.mark.parametrize("text", ["", "6.60 6.94 4.29 164 28201", "6.60 6.94 4.29 x/164 28201",
                                  "6.60 6.94 4.29 0/164 28201", "6.60 6.94 4.29 170/164 28201",
                                  "6.60 6.94 4.29 9/164"])
def test_runnable_tasks_fail_on_garbled_text(text):
    with pytest.raises(Failure, match="no count of running tasks"):
        bench.runnable_tasks(text)


def test_machine_full_at_a_task_a_core():
    assert bench.machine_full(lambda: "1 1 1 9/300 5", cores=8)
    assert not bench.machine_full(lambda: "1 1 1 8/300 5", cores=8)
    assert bench.machine_full(lambda: "1 1 1 3/300 5", cores=2)


def test_machine_full_fails_without_the_file():
    def missing():
        raise FileNotFoundError(2, "No such file or directory")

    with pytest.raises(Failure, match="can't be read"):
        bench.machine_full(missing, cores=8)


class FakeProcess:
    def poll(self):
        return 0

    def kill(self):
        pass

    def wait(self):
        return 0


class FakeJob:
    def __init__(self, name, log, after=()):
        self.name, self.after, self.text, self.log = name, list(after), None, log

    def prepare(self, done):
        self.text = "deck"

    def start(self):
        self.started = 0.0
        self.process = FakeProcess()
        self.log.append(("start", self.name))

    def finish(self, done):
        self.log.append(("end", self.name))
        return self.name


def test_run_jobs_start_one_at_a_time_while_the_machine_is_full(monkeypatch):
    monkeypatch.setattr(bench.time, "sleep", lambda seconds: None)
    log = []
    jobs = [FakeJob(name, log) for name in ("a", "b", "c")]
    done = bench.run_jobs(jobs, slots=3, full=lambda: True)
    assert done == {"a": "a", "b": "b", "c": "c"}
    assert log == [("start", "a"), ("end", "a"), ("start", "b"), ("end", "b"), ("start", "c"), ("end", "c")]


def test_run_jobs_fill_their_slots_one_a_poll_while_cores_are_free(monkeypatch):
    monkeypatch.setattr(bench.time, "sleep", lambda seconds: None)
    log = []
    jobs = [FakeJob(name, log) for name in ("a", "b", "c")]
    bench.run_jobs(jobs, slots=3, full=lambda: False)
    assert log[:2] == [("start", "a"), ("start", "b")]
    assert log.count(("start", "c")) == 1


def test_run_jobs_fail_when_the_load_cannot_be_read(monkeypatch):
    monkeypatch.setattr(bench.time, "sleep", lambda seconds: None)

    def unreadable():
        raise Failure("/proc/loadavg can't be read: No such file or directory")

    with pytest.raises(Failure, match="can't be read"):
        bench.run_jobs([FakeJob(name, []) for name in ("a", "b")], slots=2, full=unreadable)


class PumpSetup:
    vdd = 1.8
    vmid = 0.9
    points = [0.35, 0.8, 0.9, 1.0, 1.45]
    folder = Path("unused")

    def fields(self, name):
        return {"name": name, "header": "header.spice", "netlist": "netlist.spice", "vdd": "1.8", "vmid": "0.9000"}


def pump_log(loads):
    lines = ["vset vlo 0.8", "vset vmid 0.9", "vset vhi 1.0"]
    held = held_points(7.5e3, 400.0, 900.0, 23.5e3)
    lines += [f"held {hold} {node} {side} {out:.6f} {c1:.6f}" for (hold, node, side), (out, c1) in held.items()
              if hold == "high" or node == "out"]
    for code in range(32):
        for direction, sign in (("up", 1), ("dn", -1)):
            lines += [f"pump {direction} {code} {index} {sign * (60 + 2.5 * code):g}" for index in range(5)]
    lines += [f"pump load {index} {value:g}" for index, value in loads]
    return "\n".join(lines + ["done pump"]) + "\n"


def test_pump_job_reads_the_output_capacitance():
    job = bench.pump_job(PumpSetup())
    assert "ac lin 1 2e+06 2e+06" in job.deck
    assert "imag(i(vpump))" in job.deck and "vpump out pumpout 0" in job.deck
    assert job.deck.count("pump load") == 5
    result = job.read(Path("unused"), pump_log(enumerate([319.0, 415.0, 418.0, 373.0, 360.0])), {})
    assert result["pump_load_f"] == pytest.approx([0.319e-12, 0.415e-12, 0.418e-12, 0.373e-12, 0.360e-12])
    assert result["pump_up_a"][16][2] == pytest.approx(100e-6)
    assert result["pump_dn_a"][4][0] == pytest.approx(70e-6)


@pytest.mark.parametrize("loads", [list(enumerate([400.0] * 4)), list(enumerate([400.0, -5.0, 400.0, 400.0, 400.0])),
                                   list(enumerate([400.0, 400.0, 400.0, 400.0, 9000.0]))],
                         ids=["point missing", "negative", "far too large"])
def test_pump_job_refuses_a_bad_output_capacitance(loads):
    job = bench.pump_job(PumpSetup())
    with pytest.raises(Failure, match="output capacitance"):
        job.read(Path("unused"), pump_log(loads), {})


def test_block_corner_from_signoff(tmp_path, monkeypatch):
    print("block corner: signoff's header, netlist, supply and corner are taken as given")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    folder, corner, vdd, got_header, got_netlist = bench.block_corner(tmp_path / "run", ("bias",), ("bias",))
    assert (corner, vdd, got_header, got_netlist) == ("ss_hot", 1.71, header, netlist)
    assert folder.is_dir()


@pytest.mark.parametrize("vdd, cells, match", [("", ("bias",), "SIGNOFF_VDD"), ("1.8 V", ("bias",), "SIGNOFF_VDD"),
                                               ("1.8", ("nocell",), "nocell.spice is missing")])
def test_block_corner_fails_on_a_bad_environment(tmp_path, monkeypatch, vdd, cells, match):
    print(f"block corner: supply {vdd!r} with cells {cells} must fail")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(bench.Failure, match=match):
        bench.block_corner(tmp_path / "run", ("bias",), cells)


def test_block_corner_without_signoff_or_kit(tmp_path, monkeypatch):
    print("block corner: no signoff header and no PDK_ROOT must fail")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.Failure, match="PDK_ROOT"):
        bench.block_corner(tmp_path / "run", ("bias",), ("bias",))
