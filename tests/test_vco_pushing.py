# Oscillator bench pushing ratio

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco" / "bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_gain_against_the_held_vtune():
    print("vco gain: runs held near 0.85 and 0.95 V, slope against the window's vtune")
    below = {"frequency": 1.9030e9, "vtune_mean": 0.8530}
    above = {"frequency": 1.9160e9, "vtune_mean": 0.9530}
    assert bench.tuning_gain(below, above) == pytest.approx(130e6)
    assert bench.tuning_gain({**below, "frequency": 1.9160e9}, {**above, "frequency": 1.9030e9}) == \
        pytest.approx(-130e6)


@pytest.mark.parametrize("below, above", [(0.953, 0.853), (0.9, 0.9)])
def test_gain_fails_on_runs_out_of_order(below, above):
    print(f"vco gain: runs held at {below} and {above} V must fail")
    with pytest.raises(bench.fixture.Failure):
        bench.tuning_gain({"frequency": 1.9e9, "vtune_mean": below}, {"frequency": 1.91e9, "vtune_mean": above})


def test_pushing_ratio_against_the_gain():
    print("vco pushing: 65 MHz/V of tone pushing on a 130 MHz/V gain")
    assert bench.pushing_ratio(65e6, 130e6) == pytest.approx(0.5)
    assert bench.pushing_ratio(20e6, 160e6) == pytest.approx(0.125)


@pytest.mark.parametrize("tone, gain", [(84e6, 0.0), (84e6, -137e6), (float("nan"), 137e6), (-1e6, 137e6),
                                        (84e6, float("inf"))])
def test_pushing_ratio_fails_on_a_bad_figure(tone, gain):
    print(f"vco pushing: tone {tone} Hz/V on gain {gain} Hz/V must fail")
    with pytest.raises(bench.fixture.Failure):
        bench.pushing_ratio(tone, gain)
