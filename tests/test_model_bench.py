# Model bench range and band picks with known answers

import importlib.machinery
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import characterise  # noqa: E402


def bench_module():
    loader = importlib.machinery.SourceFileLoader("model_bench", str(ROOT / "benches" / "model" / "run"))
    specification = importlib.util.spec_from_loader(loader.name, loader)
    module = importlib.util.module_from_spec(specification)
    loader.exec_module(module)
    return module


def straight_curves(top=2.14e9, step=25e6, gain=130e6, bands=range(16)):
    """Every band at the window's ends and vmid, vmid at top less step a code, the node 1 mV above the held level."""
    return {band: [(point, point + 0.001, top - step * band + gain * (point - 0.9)) for point in (0.35, 0.9, 1.45)]
            for band in bands}


def test_band_table_lists_every_run_in_ghz():
    print("model bench: the tuning table holds each run as code, node and GHz")
    lines = bench_module().band_table(straight_curves()).splitlines()
    assert lines[0].startswith("#") and len(lines) == 1 + 48
    assert lines[1] == "0 0.3510 2.068500"
    assert lines[-1] == "15 1.4510 1.836500"


def test_band_table_needs_every_band_at_three_points():
    print("model bench: a band missing, or held at vmid alone, fails the range")
    bench = bench_module()
    with pytest.raises(bench.BenchError, match=r"bands \[3\]"):
        bench.band_table({band: runs for band, runs in straight_curves().items() if band != 3})
    short = straight_curves()
    short[5] = short[5][1:2]
    with pytest.raises(bench.BenchError, match="band 5 has 1 runs"):
        bench.band_table(short)


def test_range_from_measure_bands(tmp_path):
    print("model bench: range and overlap of straight bands through the measure tool")
    measure = ROOT / "build" / "bin" / "measure"
    if not measure.exists():
        pytest.fail(f"{measure} is missing (run make tools)")
    bench = bench_module()
    table = tmp_path / "table.txt"
    table.write_text(bench.band_table(straight_curves()))
    result = subprocess.run([str(measure), "bands", str(table)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    found = bench.band_figures(result.stdout)
    # Band 15 reaches down to 1.6935 GHz at 0.35 V and band 0 up to 2.2115 GHz at 1.45 V
    assert found["f_low_ghz"] == pytest.approx(1.6935, abs=2e-4)
    assert found["f_high_ghz"] == pytest.approx(2.2115, abs=2e-4)
    # Each band spans 143 MHz and the next starts 25 MHz lower, so adjacent bands share 118 MHz, 82.5 %
    assert found["overlap_pct"] == pytest.approx(100 * 118 / 143, abs=0.2)


def test_band_figures_in_either_order():
    bench = bench_module()
    text = "f_low_ghz = 1.732\nf_high_ghz = 2.144\noverlap_pct = 83.5\n"
    reordered = "overlap_pct = 83.5\nf_high_ghz = 2.144\nnote = 1\nf_low_ghz = 1.732\n"
    assert bench.band_figures(text) == bench.band_figures(reordered) == {
        "f_low_ghz": 1.732, "f_high_ghz": 2.144, "overlap_pct": 83.5}


@pytest.mark.parametrize("text, message", [
    ("f_low_ghz = 1.732\nf_high_ghz = 2.144\n", "no overlap_pct"),
    ("f_low_ghz = 1.732\nf_high_ghz = 2.144\noverlap_pct = many\n", "not a number"),
    ("f_low_ghz = 1.732\nf_low_ghz = 1.8\nf_high_ghz = 2.144\noverlap_pct = 83.5\n", "twice"),
    ("f_low_ghz = 2.144\nf_high_ghz = 1.732\noverlap_pct = 83.5\n", "runs from"),
    ("", "no f_low_ghz"),
])
def test_band_figures_fail_on_garbled_output(text, message):
    bench = bench_module()
    with pytest.raises(bench.BenchError, match=message):
        bench.band_figures(text)


def vmid_figures(top=2.14e9, step=25e6):
    figures = {(band, 0.9, None): {"frequency": top - step * band} for band in range(16)}
    figures.update({(band, 0.35, None): {"frequency": 1.0e9} for band in range(16)})
    return figures


def test_search_picks_each_channel_from_the_vmid_runs():
    print("characterise: the search keeps band 9 for 1.92 GHz and band 5 for 2.00 GHz on 25 MHz steps")
    # Band 9 sits at 1.915 GHz, 20 counts over 320 N less 40 at N = 24, and band 10 at 1.890 GHz under it.
    # Band 6 at 1.990 GHz gives exactly 320 N less 40 at N = 25, which the search drops.
    picks = characterise.search_picks(vmid_figures(), [24, 25], 0.9)
    assert picks == {24: 9, 25: 5}
    assert characterise.search_picks(vmid_figures(), [25, 24], 0.9) == picks
    # The end runs at 1 GHz are never taken for the search
    assert characterise.search_picks(vmid_figures(top=2.165e9), [24], 0.9) == {24: 10}


def test_search_picks_fail_without_a_trial_band():
    figures = vmid_figures()
    del figures[(8, 0.9, None)]
    with pytest.raises(characterise.Failure, match="band search for N = 24: .*band 8"):
        characterise.search_picks(figures, [24], 0.9)
