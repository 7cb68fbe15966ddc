# Oscillator bench gain known answers

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "vco"))

import bench  # noqa: E402

RUNS = [(0.35, 0.3502, 1.84e9), (0.8, 0.8078, 1.8924e9), (0.9, 0.9119, 1.9067e9), (1.0, 1.0012, 1.9189e9),
        (1.45, 1.4497, 1.9635e9)]


def test_gain_between_the_runs_either_side_of_vmid():
    print("vco gain: runs held at 0.8 and 1.0 V, slope against the node")
    assert bench.gain_at(RUNS, 0.9, 0.1) == pytest.approx((1.9189e9 - 1.8924e9) / (1.0012 - 0.8078))
    assert bench.gain_at(list(reversed(RUNS)), 0.9, 0.1) == pytest.approx(137.021e6, rel=1e-4)


def test_gain_fails_without_the_runs_either_side():
    print("vco gain: a band held at the window's ends alone has no gain")
    with pytest.raises(bench.fixture.Failure, match="no run held"):
        bench.gain_at([RUNS[0], RUNS[2], RUNS[4]], 0.9, 0.1)
