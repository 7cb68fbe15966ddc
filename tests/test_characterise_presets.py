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


def curve(gain=100e6, centre=1.94e9):
    return [(v, centre + gain * (v - 0.9)) for v in (0.35, 0.8, 0.9, 1.0, 1.45)]


def test_vtune_interpolation():
    assert presets.interpolate_vtune(curve(), 1.945e9, 1.8) == pytest.approx(0.95)
    assert presets.interpolate_vtune(curve(), 1.935e9, 1.8) == pytest.approx(0.85)
    assert presets.interpolate_vtune(list(reversed(curve())), 1.90e9, 1.8) == pytest.approx(0.5)
    points = [(0.35, 1.90e9), (0.8, 1.93e9), (0.9, 1.94e9), (1.0, 1.95e9), (1.45, 1.96e9)]
    assert presets.interpolate_vtune(points, 1.955e9, 1.8) == pytest.approx(1.225)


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


def test_presets_from_a_characterisation():
    read = params.read(Path(__file__).resolve().parent / "cases" / "characterise_params.txt")
    vmid = {band: curve[2] for band, curve in read["band"].items()}
    for modulus, band, vtune in ((24, 8, 0.82489), (25, 5, 0.93842)):
        assert presets.pick_band(vmid, modulus)[0] == band
        points = list(zip(read["vtune_points"], read["band"][band]))
        assert presets.interpolate_vtune(points, modulus * 80e6, read["vdd"]) == pytest.approx(vtune, abs=1e-4)
