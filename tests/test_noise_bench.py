# Noise bench operating point with known answers

import importlib.machinery
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def bench_module():
    loader = importlib.machinery.SourceFileLoader("noise_bench", str(ROOT / "benches" / "noise" / "run"))
    specification = importlib.util.spec_from_loader(loader.name, loader)
    module = importlib.util.module_from_spec(specification)
    loader.exec_module(module)
    return module


def vmid_runs(top=2.14e9, step=25e6):
    return {band: (0.9, 0.911, top - step * band) for band in range(16)}


def test_search_picks_both_channels():
    print("noise bench: the search keeps band 9 for N = 24 and band 5 for N = 25 on 25 MHz steps")
    bench = bench_module()
    assert bench.search_picks(vmid_runs()) == {24: 9, 25: 5}
    assert bench.search_picks(vmid_runs(), moduli=(25, 24)) == {24: 9, 25: 5}


def test_search_picks_fail_without_a_trial_band():
    bench = bench_module()
    runs = vmid_runs()
    del runs[4]
    with pytest.raises(bench.BenchError, match="N = 25: .*band 4"):
        bench.search_picks(runs)


OUTPUT = "bw_mhz = 1.9\nband_n24 = 9\nband_n25 = 5\ntrim_n24 = 12\ntrim_n25 = 17\nvtune_n24 = 0.8812\nvtune_n25 = 0.9433\n"


def test_operating_point_of_each_channel():
    print("noise bench: band, trim and vtune of each channel from the model's figures")
    bench = bench_module()
    channels = bench.operating_point(OUTPUT, {24: 9, 25: 5})
    assert channels == {24: (9, 12, pytest.approx(0.8812)), 25: (5, 17, pytest.approx(0.9433))}
    reordered = "".join(reversed(OUTPUT.splitlines(keepends=True)))
    assert bench.operating_point(reordered, {25: 5, 24: 9}) == channels


@pytest.mark.parametrize("text, message", [
    (OUTPUT.replace("band_n25 = 5", "band_n25 = 6"), "band 6 for N = 25, and the band search picked band 5"),
    (OUTPUT.replace("vtune_n24 = 0.8812\n", ""), "no vtune_n24"),
    (OUTPUT.replace("trim_n24 = 12", "trim_n24 = 1.5"), "unreadable"),
    (OUTPUT.replace("trim_n25 = 17", "trim_n25 = 40"), "outside 0 to 31"),
    (OUTPUT + "band_n24 = 9\n", "twice"),
])
def test_operating_point_fails_on_garbled_figures(text, message):
    bench = bench_module()
    with pytest.raises(bench.BenchError, match=message):
        bench.operating_point(text, {24: 9, 25: 5})


def test_bench_fails_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches/noise/run")], capture_output=True, text=True,
                            cwd=tmp_path, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert "jitter_ps" not in result.stdout
