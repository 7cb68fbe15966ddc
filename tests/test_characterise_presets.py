# Loop preset known answers

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "characterise"))

import params  # noqa: E402
import presets  # noqa: E402


def linear_bands(top=2.13e9, step=21e6):
    return {band: top - step * band for band in range(16)}


def test_band_search_for_both_channels():
    band, trials = presets.pick_band(linear_bands(), 24)
    assert band == 10
    assert [(code, kept) for code, _, kept in trials] == [(8, True), (12, False), (10, True), (11, False)]
    assert presets.pick_band(linear_bands(), 25)[0] == 6


def test_band_search_keeps_a_bit_only_above_the_threshold():
    # Band 10 sits exactly on 320 N - 40 counts, so its bit is dropped
    curves = linear_bands()
    curves[10] = 1.91e9
    assert presets.window_count(1.91e9) == pytest.approx(320 * 24 - 40)
    assert presets.pick_band(curves, 24)[0] == 9
    curves[10] = 1.91e9 + 1e3
    assert presets.pick_band(curves, 24)[0] == 10


def test_band_search_ends_at_the_codes_ends():
    assert presets.pick_band(linear_bands(top=3.0e9), 24)[0] == 15
    assert presets.pick_band(linear_bands(top=1.5e9), 24)[0] == 0


def test_band_search_needs_the_trial_bands():
    curves = linear_bands()
    del curves[12]
    with pytest.raises(presets.PresetError, match="band 12"):
        presets.pick_band(curves, 24)


def test_search_trials_look_two_bits_ahead():
    bands = linear_bands()
    assert presets.search_trials({}, 24) == [4, 8, 12]
    assert presets.search_trials({}, 24, levels=1) == [8]
    assert presets.search_trials({}, 24, levels=4) == list(range(1, 16))
    known = {band: bands[band] for band in (4, 8, 12)}
    # N = 24 keeps 8 and drops 12, N = 25 drops 8 and keeps 4
    assert presets.search_trials(known, 24) == [9, 10, 11]
    assert presets.search_trials(known, 25) == [5, 6, 7]
    known.update({band: bands[band] for band in (9, 10, 11)})
    assert presets.search_trials(known, 24) == []
    assert presets.pick_band(known, 24)[0] == 10


def test_search_trials_follow_the_kept_bits_in_either_order():
    # Band 12 kept moves the search up, dropped moves it down
    bands = linear_bands(top=2.4e9)
    assert presets.pick_band(bands, 24)[0] == 15
    assert presets.search_trials({8: bands[8], 12: bands[12]}, 24) == [13, 14, 15]
    assert presets.search_trials({8: bands[8], 12: 1.0e9}, 24) == [9, 10, 11]


def test_search_trials_need_a_level():
    with pytest.raises(presets.PresetError, match="at least one bit"):
        presets.search_trials({}, 24, levels=0)


def curve(gain=100e6, centre=1.94e9):
    return [(v, centre + gain * (v - 0.9)) for v in (0.35, 0.8, 0.9, 1.0, 1.45)]


def test_vtune_interpolation():
    assert presets.interpolate_vtune(curve(), 1.945e9, 1.8) == pytest.approx(0.95)
    assert presets.interpolate_vtune(curve(), 1.935e9, 1.8) == pytest.approx(0.85)
    assert presets.interpolate_vtune(list(reversed(curve())), 1.90e9, 1.8) == pytest.approx(0.5)
    points = [(0.35, 1.90e9), (0.8, 1.93e9), (0.9, 1.94e9), (1.0, 1.95e9), (1.45, 1.96e9)]
    assert presets.interpolate_vtune(points, 1.955e9, 1.8) == pytest.approx(1.225)


def test_vtune_on_the_node_moves_by_a_flat_offset():
    offsets = [0.02] * 5
    assert presets.interpolate_vtune(curve(), 1.945e9, 1.8, offsets) == pytest.approx(0.97)
    assert presets.interpolate_vtune(curve(), 1.935e9, 1.8, offsets) == pytest.approx(0.87)
    assert presets.interpolate_vtune(curve(), 1.945e9, 1.8, [0.0] * 5) == pytest.approx(0.95)


def test_vtune_on_the_node_with_offsets_that_close_up_the_points():
    # 0.8 V lifts to 0.808 V and 0.9 V to 0.912 V, so 1.935 GHz, halfway between them, is at 0.86 V
    offsets = [0.0004, 0.008, 0.012, 0.001, -0.0003]
    assert presets.interpolate_vtune(curve(), 1.935e9, 1.8, offsets) == pytest.approx(0.86)
    # 0.9 V lifts to 0.912 V and 1.0 V to 1.001 V, so 1.9425 GHz, a quarter of the way, is at 0.93425 V
    assert presets.interpolate_vtune(curve(), 1.9425e9, 1.8, offsets) == pytest.approx(0.93425)
    # The offsets follow their points into any order
    reordered = list(reversed(curve()))
    assert presets.interpolate_vtune(reordered, 1.935e9, 1.8, list(reversed(offsets))) == pytest.approx(0.86)


def test_vtune_on_the_node_moves_the_window_with_the_end_points():
    offsets = [0.01, 0.0, 0.0, 0.0, -0.01]
    assert presets.interpolate_vtune(curve(), curve()[0][1], 1.8, offsets) == pytest.approx(0.36)
    assert presets.interpolate_vtune(curve(), curve()[-1][1], 1.8, offsets) == pytest.approx(1.44)


def test_vtune_on_the_node_fails_on_bad_offsets():
    with pytest.raises(presets.PresetError, match="out of order"):
        presets.interpolate_vtune(curve(), 1.94e9, 1.8, [0.0, 0.11, 0.0, 0.0, 0.0])
    with pytest.raises(presets.PresetError, match="4 offsets"):
        presets.interpolate_vtune(curve(), 1.94e9, 1.8, [0.0] * 4)


def test_vtune_outside_the_window_fails():
    with pytest.raises(presets.PresetError, match="outside"):
        presets.interpolate_vtune(curve(), 1.80e9, 1.8)
    with pytest.raises(presets.PresetError, match="outside"):
        presets.interpolate_vtune(curve(), 2.0e9, 1.8)


def test_falling_or_short_curve_fails():
    points = curve()
    points[3] = (1.0, 1.93e9)
    with pytest.raises(presets.PresetError, match="does not rise"):
        presets.interpolate_vtune(points, 1.935e9, 1.8)
    with pytest.raises(presets.PresetError, match="span"):
        presets.interpolate_vtune(curve()[1:], 1.94e9, 1.8)
    with pytest.raises(presets.PresetError, match="two points"):
        presets.interpolate_vtune(curve()[:1], 1.94e9, 1.8)


def test_reference_without_step():
    edges = presets.reference_edges(1e-9, 40e-9)
    assert edges == pytest.approx([1e-9, 13.5e-9, 26e-9, 38.5e-9, 51e-9])


def test_reference_step_keeps_phase_continuous():
    edges = presets.reference_edges(1e-9, 100e-9, step_at=50e-9, step_ppm=1000)
    period = 12.5e-9
    assert edges[:4] == pytest.approx([1e-9, 13.5e-9, 26e-9, 38.5e-9])

    # Cycles counted at the old rate up to the step and at the new rate after it
    def cycles(time):
        if time <= 50e-9:
            return (time - 1e-9) / period
        return (50e-9 - 1e-9) / period + (time - 50e-9) * 1.001 / period

    for index, edge in enumerate(edges):
        assert cycles(edge) == pytest.approx(index, abs=1e-9)
    assert edges[6] - edges[5] == pytest.approx(period / 1.001)


def test_reference_step_of_opposite_sign():
    edges = presets.reference_edges(1e-9, 100e-9, step_at=50e-9, step_ppm=-1000)
    assert edges[4] - edges[3] == pytest.approx(11.5e-9 + 1e-9 / 0.999)
    assert edges[6] - edges[5] == pytest.approx(12.5e-9 / 0.999)


def test_reference_phase_step_moves_later_edges():
    plain = presets.reference_edges(1e-9, 100e-9)
    edges = presets.reference_edges(1e-9, 100e-9, step_at=50e-9, step_s=200e-12)
    assert edges[:4] == pytest.approx(plain[:4], abs=1e-18)
    assert [a - b for a, b in zip(plain[4:], edges[4:])] == pytest.approx([200e-12] * (len(edges) - 4), abs=1e-18)

    # A step the other way moves them later, and one longer than a period is refused
    edges = presets.reference_edges(1e-9, 100e-9, step_at=50e-9, step_s=-300e-12)
    assert edges[4] - plain[4] == pytest.approx(300e-12, abs=1e-18)
    with pytest.raises(presets.PresetError, match="out of order"):
        presets.reference_edges(1e-9, 100e-9, step_at=50e-9, step_s=13e-9)
    with pytest.raises(presets.PresetError, match="needs a time"):
        presets.reference_edges(1e-9, 100e-9, step_s=200e-12)


def test_reference_pwl():
    text = presets.reference_pwl(1e-9, 30e-9, 1.8)
    points = [tuple(map(float, line.split()[1:])) for line in text.splitlines()]
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((1e-9 - 37.5e-12, 0.0))
    assert points[2] == pytest.approx((1e-9 + 37.5e-12, 1.8))
    assert points[3] == pytest.approx((7.25e-9 - 37.5e-12, 1.8))
    assert {value for _, value in points} == {0.0, 1.8}


def test_reference_pwl_refuses_an_edge_at_zero():
    with pytest.raises(presets.PresetError):
        presets.reference_pwl(10e-12, 30e-9, 1.8)


def shipped_example():
    """The shipped example, with zero offsets for its curves unless it holds its own."""
    text = (Path(__file__).resolve().parent / "cases" / "characterise_params.txt").read_text()
    if "\nvtune_offset_v " not in text:
        text += "".join(f"vtune_offset_v {band} 0 0 0 0 0\n" for band in range(16))
    return text


def test_presets_from_a_characterisation():
    read = params.parse(shipped_example())
    vmid = {band: curve[2] for band, curve in read["band"].items()}
    for modulus, band, vtune in ((24, 8, 0.82489), (25, 5, 0.93842)):
        assert presets.pick_band(vmid, modulus)[0] == band
        points = list(zip(read["vtune_points"], read["band"][band]))
        assert presets.interpolate_vtune(points, modulus * 80e6, read["vdd"]) == pytest.approx(vtune, abs=1e-4)


# Bias nodes and their presets

CORE = """* core
.subckt vco_core outp outn vtune vbp vdd vss
xquietup quiet vdd vss sky130_fd_pr__res_high_po_0p35 l=0.8 $ divider
xdecap vss quiet vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=1 as=1 pd=1 ps=1
xcouple outp xp0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xlegp0 xp0 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7
xlegn0 quiet
+ xn0 vss sky130_fd_pr__res_high_po_0p35 l=2.7
xvar xp0 vtune xp0 vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5
.ends vco_core
.subckt other a quiet
xr a quiet vss sky130_fd_pr__res_high_po_0p35 l=1
.ends other
"""


def test_bias_nodes_are_the_node_and_its_legs():
    assert presets.bias_nodes(CORE) == ["quiet", "xp0", "xn0"]


def test_bias_nodes_empty_without_the_node_and_failing_without_the_cell():
    assert presets.bias_nodes(CORE.replace("quiet", "calm")) == []
    with pytest.raises(presets.PresetError):
        presets.bias_nodes(CORE.replace("vco_core", "nokit_core"))


def test_next_preset_solves_a_leaking_node():
    # The node keeps 0.6 of its preset at the edge and sits 50 mV low unpreset
    def offset(preset):
        return 0.6 * preset - 0.05

    preset = presets.next_preset(0.0, offset(0.0), 0.05, offset(0.05))
    assert preset == pytest.approx(0.05 / 0.6)
    assert offset(preset) == pytest.approx(0.0, abs=1e-12)
    assert presets.next_preset(0.05, offset(0.05), 0.0, offset(0.0)) == pytest.approx(0.05 / 0.6)


def test_next_preset_for_a_node_that_keeps_its_preset_and_one_that_barely_moves():
    assert presets.next_preset(0.0, 0.01, -0.01, 0.0) == pytest.approx(-0.01)
    assert presets.next_preset(0.0, -0.002, 0.0, 0.0005) == pytest.approx(-0.0005)
    assert presets.next_preset(0.002, -0.004, 0.004, -0.001) == pytest.approx(0.004 + 0.001 / 1.5)



def test_next_preset_takes_the_offset_off_in_full_when_neighbours_moved_the_node():
    # Gains of 0.02, 5 and -1 are not the node's own, so the last offset is simply taken off
    assert presets.next_preset(0.0, -0.05, 0.05, -0.049) == pytest.approx(0.099)
    assert presets.next_preset(0.0, -0.05, 0.05, 0.2) == pytest.approx(-0.15)
    assert presets.next_preset(0.0, -0.05, 0.05, -0.1) == pytest.approx(0.15)
    assert presets.next_preset(0.00296, 0.00173, 0.00187, 0.00197) == pytest.approx(-0.0001)


def test_plate_pairs():
    assert presets.plate_pairs(["quiet", "xp0", "xp1", "xn0", "xn1"]) == [("xp0", "xn0"), ("xp1", "xn1")]
    assert presets.plate_pairs(["quiet", "xp0"]) == []


def test_cycle_average_keeps_whole_cycles():
    # A 1 GHz tone of 0.5 V on 1.2 V, sampled every 10 ps, averaged from 0.25 ns to 3.1 ns
    import math
    times = [index * 1e-11 for index in range(400)]
    tank = [math.sin(2 * math.pi * 1e9 * t + 0.3) for t in times]
    values = [1.2 + 0.5 * math.sin(2 * math.pi * 1e9 * t + 1.0) for t in times]
    assert presets.cycle_average(times, values, tank, 0.25e-9, 3.1e-9) == pytest.approx(1.2, abs=2e-4)
    plain = [value for t, value in zip(times, values) if 0.25e-9 <= t <= 3.1e-9]
    assert abs(sum(plain) / len(plain) - 1.2) > 0.01
    ramp = [2.0 * t / 1e-9 for t in times]
    assert presets.cycle_average(times, ramp, tank, 0.0, 3.99e-9) == pytest.approx(2.0 * 2.45, rel=2e-3)


def test_cycle_average_fails_without_a_whole_cycle():
    times = [index * 1e-11 for index in range(100)]
    with pytest.raises(presets.PresetError):
        presets.cycle_average(times, [1.0] * 100, [1.0] * 100, 0.0, 1e-9)


# Coupled presets of the quiet node and the channels

def linear_plant(gains, unpreset):
    """Offsets of a linear system of nodes, offset = unpreset + gains . preset, as a pass dict."""
    nodes = list(unpreset)

    def run(preset):
        return {node: (preset[node], unpreset[node] + sum(gains[node][other] * preset[other] for other in nodes))
                for node in nodes}

    return run


# The quiet node keeps its own preset and takes a little of the channels' charge; a channel keeps 0.6 of its own
# preset over the quiet node's and follows the quiet node for the rest
COUPLED = {"quiet": {"quiet": 0.98, "xp0": 0.0257}, "xp0": {"quiet": 0.4, "xp0": 0.6}}
UNPRESET = {"quiet": -0.0005, "xp0": -0.150}


def passes_to_converge(plant, nodes, limit=1e-9, most=6):
    history = [plant({node: 0.0 for node in nodes})]
    while max(abs(offset) for _, offset in history[-1].values()) > limit:
        if len(history) >= most:
            return None, history
        nxt = presets.coupled_presets(history) if len(history) > 1 else \
            {node: -offset for node, (_, offset) in history[-1].items()}
        history.append(plant(nxt))
    return len(history), history


def test_coupled_presets_solve_a_coupled_linear_system_in_five_passes():
    # Broyden's steps end on a linear system of two unknowns within twice two steps, so the fifth pass is exact,
    # and the fourth is already within 0.02 mV
    count, history = passes_to_converge(linear_plant(COUPLED, UNPRESET), ["quiet", "xp0"])
    assert count == 5
    assert max(abs(offset) for _, offset in history[3].values()) < 2e-5
    assert max(abs(offset) for _, offset in history[2].values()) > 1e-3
    solved = presets.solve([[0.98, 0.0257], [0.4, 0.6]], [0.0005, 0.150])
    assert history[-1]["quiet"][0] == pytest.approx(solved[0], abs=1e-9)
    assert history[-1]["xp0"][0] == pytest.approx(solved[1], abs=1e-9)


def test_coupled_presets_with_eight_channels_in_plate_pairs():
    nodes = ["quiet"] + [f"x{side}{index}" for side in "pn" for index in range(4)]
    gains = {node: {other: 0.0 for other in nodes} for node in nodes}
    gains["quiet"]["quiet"] = 0.98
    for node in nodes[1:]:
        gains["quiet"][node] = 0.0032
        gains[node]["quiet"] = 0.4
        gains[node][node] = 0.6
    unpreset = {node: -0.150 for node in nodes}
    unpreset["quiet"] = -0.0005
    count, history = passes_to_converge(linear_plant(gains, unpreset), nodes)
    assert count is not None and count <= 6
    assert max(abs(offset) for _, offset in history[-1].values()) < 1e-9


def test_coupled_step_reads_a_channel_move_as_the_channels_doing():
    # The fifth pass at ss_rc_low: the channels rose 5.1 mV and the quiet preset fell 0.15 mV, which held the quiet
    # offset almost still. Taken alone that reads as a quiet gain of 0.107, and the old step overshot by far.
    plant = linear_plant(COUPLED, UNPRESET)
    first = plant({"quiet": 0.0, "xp0": 0.25})
    second = plant({"quiet": -0.00015, "xp0": 0.2551})
    old_gain = (second["quiet"][1] - first["quiet"][1]) / (-0.00015)
    assert 0.1 < old_gain < 0.2
    old = presets.next_preset(*first["quiet"], *second["quiet"])
    new = presets.coupled_presets([first, second])
    old_offset = plant({"quiet": old, "xp0": new["xp0"]})["quiet"][1]
    new_offsets = plant(new)
    assert abs(old_offset) > 2 * abs(second["quiet"][1])
    assert abs(new_offsets["quiet"][1]) < 0.05 * abs(second["quiet"][1])
    assert abs(new_offsets["xp0"][1]) < abs(second["xp0"][1])
    # The next step, which has learned the channels' own gain as well, brings both under the 1 mV check
    last = plant(presets.coupled_presets([first, second, new_offsets]))
    assert max(abs(offset) for _, offset in last.values()) < 1e-3
    assert max(abs(offset) for _, offset in last.values()) < max(abs(offset) for _, offset in new_offsets.values()) / 3


def test_secant_jacobian_starts_from_the_identity_or_a_given_estimate():
    plant = linear_plant(COUPLED, UNPRESET)
    assert presets.secant_jacobian([plant({"quiet": 0.0, "xp0": 0.0})], ["quiet", "xp0"]) == [[1.0, 0.0], [0.0, 1.0]]
    start = [[0.98, 0.0257], [0.4, 0.6]]
    history = [plant({"quiet": 0.001, "xp0": 0.2})]
    assert presets.secant_jacobian(history, ["quiet", "xp0"], start) == start
    # With the true gains to start from, one pass is enough
    nxt = presets.coupled_presets(history, start=start)
    assert all(abs(offset) < 1e-12 for _, offset in plant(nxt).values())
    # A step along one node corrects the estimate along that node only
    two = [plant({"quiet": 0.0, "xp0": 0.0}), plant({"quiet": 0.0, "xp0": 0.1})]
    matrix = presets.secant_jacobian(two, ["quiet", "xp0"])
    assert matrix[0] == pytest.approx([1.0, 0.0257])
    assert matrix[1] == pytest.approx([0.0, 0.6])
    with pytest.raises(presets.PresetError, match="2 by 2"):
        presets.secant_jacobian(two, ["quiet", "xp0"], [[1.0]])


def test_coupled_presets_take_the_offsets_off_in_full_when_the_estimate_fails():
    # Two passes that moved the presets and left the offsets where they were give a singular estimate
    first = {"quiet": (0.0, -0.002), "xp0": (0.0, -0.05)}
    second = {"quiet": (0.002, -0.002), "xp0": (0.05, -0.05)}
    assert presets.coupled_presets([first, second]) == pytest.approx({"quiet": 0.004, "xp0": 0.1})
    # A step far beyond the offsets is not taken either
    third = {"quiet": (0.002, -0.002), "xp0": (0.05, -0.0499)}
    step = presets.coupled_presets([first, third], step_limit=10.0)
    assert step == pytest.approx({"quiet": 0.004, "xp0": 0.0999})


def test_coupled_presets_fail_on_garbled_or_missing_passes():
    good = {"quiet": (0.0, -0.002), "xp0": (0.0, -0.05)}
    with pytest.raises(presets.PresetError, match="no pass"):
        presets.coupled_presets([])
    with pytest.raises(presets.PresetError, match="nodes"):
        presets.coupled_presets([good, {"quiet": (0.002, 0.0)}])
    with pytest.raises(presets.PresetError, match="nodes"):
        presets.coupled_presets([{"quiet": (0.0, -0.002)}, good])
    with pytest.raises(presets.PresetError, match="pair"):
        presets.coupled_presets([good, {"quiet": (0.002, 0.0), "xp0": "0.05 -0.01"}])
    with pytest.raises(presets.PresetError, match="pair"):
        presets.coupled_presets([good, {"quiet": (0.002, 0.0), "xp0": (0.05,)}])
    with pytest.raises(presets.PresetError, match="finite"):
        presets.coupled_presets([good, {"quiet": (0.002, float("nan")), "xp0": (0.05, 0.0)}])
    with pytest.raises(presets.PresetError, match="no nodes"):
        presets.coupled_presets([{}])


def test_worst_offset_in_either_order():
    assert presets.worst_offset({"quiet": 0.5e-3, "xp0": -0.9e-3}) == ("xp0", -0.9e-3)
    assert presets.worst_offset({"xp0": -0.9e-3, "quiet": 0.5e-3}) == ("xp0", -0.9e-3)
    assert presets.worst_offset({"quiet": -1.06e-3, "xp0": 0.91e-3}) == ("quiet", -1.06e-3)
    assert presets.worst_offset({"xp0": 0.91e-3, "quiet": -1.06e-3}) == ("quiet", -1.06e-3)
    # Equal sizes go to the first name in sorted order, whatever the dict's order
    assert presets.worst_offset({"xp0": 1e-3, "quiet": -1e-3}) == ("quiet", -1e-3)
    assert presets.worst_offset({"quiet": -1e-3, "xp0": 1e-3}) == ("quiet", -1e-3)
    with pytest.raises(presets.PresetError):
        presets.worst_offset({})


def test_level_presets_straight_between_the_nearest_levels():
    levels = {0.35: {"quiet": 1.65, "xp0": 1.80}, 0.9: {"quiet": 1.66, "xp0": 1.82},
              1.45: {"quiet": 1.67, "xp0": 1.90}}
    assert presets.level_presets(levels, 0.9) == pytest.approx({"quiet": 1.66, "xp0": 1.82})
    assert presets.level_presets(levels, 1.0) == pytest.approx({"quiet": 1.66 + 0.01 / 5.5, "xp0": 1.82 + 0.08 / 5.5})
    assert presets.level_presets(levels, 0.8) == pytest.approx({"quiet": 1.66 - 0.01 / 5.5, "xp0": 1.82 - 0.02 / 5.5})
    assert presets.level_presets(levels, 0.35) == pytest.approx(levels[0.35])
    assert presets.level_presets(levels, 1.5) == pytest.approx(levels[1.45])
    assert presets.level_presets({0.9: levels[0.9]}, 1.2) == pytest.approx(levels[0.9])
    with pytest.raises(presets.PresetError, match="same nodes"):
        presets.level_presets({0.35: {"quiet": 1.65}, 0.9: levels[0.9]}, 0.5)
    with pytest.raises(presets.PresetError):
        presets.level_presets({}, 0.9)


def test_band_between_takes_the_nearest_run_bands():
    print("presets: a band between run bands takes their presets straight between them")
    runs = {0: (1.60, {0.35: {"quiet": 1.65, "xp0": 1.80}, 0.9: {"quiet": 1.66, "xp0": 1.82}}),
            5: (1.65, {0.35: {"quiet": 1.70, "xp0": 1.90}, 0.9: {"quiet": 1.61, "xp0": 1.92}}),
            15: (1.55, {0.35: {"quiet": 1.60, "xp0": 2.10}, 0.9: {"quiet": 1.71, "xp0": 2.12}})}
    target, levels = presets.band_between(runs, 2)
    assert target == pytest.approx(1.62)
    assert levels[0.35] == pytest.approx({"quiet": 1.67, "xp0": 1.84})
    assert levels[0.9] == pytest.approx({"quiet": 1.64, "xp0": 1.86})
    target, levels = presets.band_between(runs, 13)
    assert target == pytest.approx(1.57)
    assert levels[0.9] == pytest.approx({"quiet": 1.69, "xp0": 2.08})
    assert presets.band_between(runs, 5) == runs[5]
    backwards = dict(reversed(list(runs.items())))
    assert presets.band_between(backwards, 2)[1][0.35] == pytest.approx({"quiet": 1.67, "xp0": 1.84})


def test_band_between_fails_outside_the_run_bands_or_on_unlike_runs():
    runs = {3: (1.6, {0.9: {"quiet": 1.66}}), 8: (1.6, {0.9: {"quiet": 1.67}})}
    with pytest.raises(presets.PresetError, match="between two"):
        presets.band_between(runs, 1)
    with pytest.raises(presets.PresetError, match="between two"):
        presets.band_between(runs, 9)
    with pytest.raises(presets.PresetError, match="levels"):
        presets.band_between({3: runs[3][0:1] + ({0.35: {"quiet": 1.6}},), 8: runs[8]}, 5)
    with pytest.raises(presets.PresetError, match="different nodes"):
        presets.band_between({3: (1.6, {0.9: {"xp0": 1.8}}), 8: runs[8]}, 5)


def test_band_between_takes_a_preset_band_as_it_is():
    print("presets test: bands between preset bands")
    by_band = {2: {0.9: {"quiet": 0.10, "xp0": 1.00}}, 10: {0.9: {"quiet": 0.30, "xp0": 1.40}}}
    assert presets.band_between(by_band, 2) is by_band[2]
    middle = presets.band_between(by_band, 4)
    assert middle[0.9]["quiet"] == pytest.approx(0.15)
    assert middle[0.9]["xp0"] == pytest.approx(1.10)


def test_band_between_takes_the_nearest_bands_on_either_side():
    assert presets.band_between({0: 1.0, 4: 2.0, 12: 10.0}, 6) == pytest.approx(4.0)
    assert presets.band_between({12: 10.0, 4: 2.0, 0: 1.0}, 3) == pytest.approx(1.75)


def test_band_between_refuses_a_band_outside_or_unlike_levels():
    with pytest.raises(presets.PresetError, match="outside"):
        presets.band_between({2: 1.0, 10: 2.0}, 11)
    with pytest.raises(presets.PresetError, match="outside"):
        presets.band_between({2: 1.0, 10: 2.0}, 1)
    with pytest.raises(presets.PresetError, match="different levels"):
        presets.band_between({2: {0.9: {"quiet": 0.1}}, 10: {0.35: {"quiet": 0.2}}}, 5)
