# Reference spur measures with known answers

import importlib.machinery
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "model"))
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import params  # noqa: E402
import spur  # noqa: E402

REFERENCE = 80e6
PERIOD = 1 / REFERENCE
POINTS = [0.35, 0.8, 0.9, 1.0, 1.45]


def waveform(function, periods=10, steps=400, stretch=0.0):
    """Samples of function over periods, on a grid whose steps vary by stretch around the mean."""
    count = periods * steps
    times = []
    time = 0.0
    for index in range(count + 1):
        times.append(time)
        time += PERIOD / steps * (1 + stretch * math.sin(0.37 * index))
    return times, [function(t) for t in times]


def test_tone_with_harmonic_and_offset():
    times, values = waveform(lambda t: 0.9 + 1e-3 * math.sin(2 * math.pi * REFERENCE * t + 0.4)
                             + 0.5e-3 * math.cos(4 * math.pi * REFERENCE * t))
    assert spur.tone_amplitude(times, values, REFERENCE, 2 * PERIOD, 6) == pytest.approx(1e-3, rel=1e-3)


def test_tone_on_uneven_grid():
    times, values = waveform(lambda t: 2e-4 * math.cos(2 * math.pi * REFERENCE * t), stretch=0.5)
    assert spur.tone_amplitude(times, values, REFERENCE, PERIOD, 8) == pytest.approx(2e-4, rel=1e-3)


def test_drift_is_removed():
    # A ramp of 10 mV a period would read as 3.2 mV at the reference without the drift removed
    times, values = waveform(lambda t: 0.5 + 1e7 * t + 3e-4 * math.sin(2 * math.pi * REFERENCE * t))
    assert spur.tone_amplitude(times, values, REFERENCE, 1.5 * PERIOD, 6) == pytest.approx(3e-4, rel=2e-3)


def test_harmonic_alone_reads_nothing():
    times, values = waveform(lambda t: 1e-3 * math.sin(4 * math.pi * REFERENCE * t))
    assert spur.tone_amplitude(times, values, REFERENCE, 0.0, 8) < 1e-7


def test_narrow_pulses_read_their_fundamental():
    # A 20 mV pulse 250 ps wide each period has a fundamental of 2 * 20 mV * width / period * sinc
    width = 250e-12

    def pulse(t):
        return 0.02 if (t % PERIOD) < width else 0.0

    times, values = waveform(pulse, steps=2000)
    expected = 2 * 0.02 * width / PERIOD * math.sin(math.pi * width / PERIOD) / (math.pi * width / PERIOD)
    assert spur.tone_amplitude(times, values, REFERENCE, PERIOD, 8) == pytest.approx(expected, rel=5e-3)


def test_spur_level_known_answer():
    # 140 MHz/V and 1 mV at 80 MHz give a modulation index of 1.75e-3, so each sideband is 8.75e-4
    assert spur.spur_dbc(140e6, 1e-3, REFERENCE) == pytest.approx(-61.16, abs=0.01)
    assert spur.spur_dbc(70e6, 1e-3, REFERENCE) == pytest.approx(-61.16 - 6.02, abs=0.01)


@pytest.mark.parametrize("gain, amplitude", [(0.0, 1e-3), (140e6, -1e-3), (140e6, float("nan")), (None, 1e-3)])
def test_spur_level_refuses_bad_input(gain, amplitude):
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(gain, amplitude, REFERENCE)


@pytest.mark.parametrize("start, periods", [(-PERIOD, 4), (0.0, 11), (0.0, 1), (0.0, 2.5)])
def test_window_must_be_whole_periods_inside_the_record(start, periods):
    times, values = waveform(lambda t: math.sin(2 * math.pi * REFERENCE * t))
    with pytest.raises(spur.SpurError):
        spur.tone_amplitude(times, values, REFERENCE, start, periods)


def test_sparse_record_fails():
    times, values = waveform(lambda t: math.sin(2 * math.pi * REFERENCE * t), steps=8)
    with pytest.raises(spur.SpurError):
        spur.tone_amplitude(times, values, REFERENCE, 0.0, 4)


def test_sample_that_is_not_finite_fails():
    times, values = waveform(lambda t: math.sin(2 * math.pi * REFERENCE * t))
    values[37] = float("nan")
    with pytest.raises(spur.SpurError, match="finite"):
        spur.tone_amplitude(times, values, REFERENCE, 0.0, 4)
    times[2000] = float("inf")
    with pytest.raises(spur.SpurError, match="finite"):
        spur.tone_amplitude(times, values, REFERENCE, 0.0, 4)


def test_window_mean_of_a_ramp():
    times, values = [0.0, 1e-9, 3e-9], [0.5, 0.7, 1.1]
    assert spur.window_mean(times, values, 0.5e-9, 2e-9) == pytest.approx(0.75)


def test_vtune_record_reads_its_columns(tmp_path):
    path = tmp_path / "vtune.txt"
    path.write_text(" time                     v(vtune)\n 0.0 0.9\n 1e-12 0.91\n")
    assert spur.vtune_record(path) == ([0.0, 1e-12], [0.9, 0.91])


@pytest.mark.parametrize("text", ["", "time v(vtune)\n", "time v(vtune)\n0 0.9\n1e-12\n",
                                  "time v(vtune)\n0 0.9\n1e-12 0.9x\n", "time v(tank)\n0 0.9\n1e-12 0.91\n"])
def test_vtune_record_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "vtune.txt"
    path.write_text(text)
    with pytest.raises(spur.SpurError):
        spur.vtune_record(path)


def test_vtune_record_missing_file(tmp_path):
    with pytest.raises(spur.SpurError):
        spur.vtune_record(tmp_path / "absent.txt")


def curve(vmid_hz, gain=140e6):
    return [vmid_hz + gain * (point - 0.9) for point in POINTS]


def test_gain_is_the_slope_of_the_nearest_parabola():
    bent = [1.87e9, 1.905e9, 1.92e9, 1.934e9, 1.96e9]
    # Parabola through vlo, vmid and vhi: slope at vmid is (f(vhi) - f(vlo)) / 0.2 V
    assert spur.local_gain(bent, POINTS, 0.9) == pytest.approx(145e6)
    parabola = [1.9e9 + 1e8 * (p - 0.9) + 3e8 * (p - 0.9) ** 2 for p in POINTS]
    assert spur.local_gain(parabola, POINTS, 0.95) == pytest.approx(1e8 + 6e8 * 0.05, rel=1e-9)
    assert spur.local_gain(parabola, POINTS, 0.85) == pytest.approx(1e8 - 6e8 * 0.05, rel=1e-9)
    with pytest.raises(spur.SpurError):
        spur.local_gain(bent[:2], POINTS[:2], 0.9)


def test_trim_code_follows_the_slope_on_the_settling_side():
    # 125 MHz/V over the 0.1 V step reads the nominal 50 counts: code 16 at N = 24, 18 at N = 25
    assert spur.trim_code(curve(1.925e9, 125e6), 2, 1.92e9) == 16
    assert spur.trim_code(curve(2.005e9, 125e6), 2, 2.0e9) == 18
    # 140 MHz/V reads 56 counts and lowers the current to 36 units
    assert spur.trim_code(curve(1.925e9), 2, 1.92e9) == 12
    # Twice the nominal gain asks for 20 units, below the 24-unit floor
    assert spur.trim_code(curve(1.925e9, 250e6), 2, 1.92e9) == 0
    # vmid below the channel: the loop settles above vmid, so the slope is taken towards vhi (7 MHz, code 31)
    below = [1.85e9, 1.901e9, 1.915e9, 1.922e9, 1.95e9]
    assert spur.trim_code(below, 2, 1.92e9) == 31
    # vmid above the channel: towards vlo (14 MHz, code 12), though the vhi side would give 31
    above = [1.85e9, 1.91e9, 1.924e9, 1.931e9, 1.95e9]
    assert spur.trim_code(above, 2, 1.92e9) == 12


def test_trim_code_refuses_a_flat_curve_or_an_end_point():
    with pytest.raises(spur.SpurError, match="not positive"):
        spur.trim_code([1.92e9] * 5, 2, 1.92e9)
    with pytest.raises(spur.SpurError, match="either side"):
        spur.trim_code(curve(1.925e9), 4, 1.92e9)


def linear_records(top=2.135e9, step=21e6, gain=140e6, offsets=(0.0,) * 5):
    """Records of a characterisation whose bands are straight lines, vmid at top less step a code."""
    return {"corner": "tt", "vdd": 1.8, "reference_hz": REFERENCE, "vtune_points": list(POINTS),
            "band": {code: curve(top - step * code, gain) for code in range(16)},
            "vtune_offset_v": {code: list(offsets) for code in range(16)},
            "vtune_load_f": [1.0e-12, 0.8e-12, 0.7e-12, 0.6e-12, 0.4e-12]}


def test_lock_point_on_straight_bands():
    # Band 10 sits at 1.925 GHz at vmid, 15 counts above 320 N less 40, and band 11 below it
    found = spur.lock_point(linear_records(), 24)
    assert found["band"] == 10
    assert found["vtune"] == pytest.approx(0.9 - 5e6 / 140e6)
    assert found["gain"] == pytest.approx(140e6)
    assert found["load"] == pytest.approx(0.8e-12 - 0.1e-12 * (0.1 - 5e6 / 140e6) / 0.1)
    assert found["code"] == 12
    assert [code for code, _, kept in found["trials"] if kept] == [8, 10]


def test_lock_point_follows_the_gain_and_the_channel():
    doubled = spur.lock_point(linear_records(gain=280e6), 24)
    assert doubled["gain"] == pytest.approx(280e6)
    assert doubled["vtune"] == pytest.approx(0.9 - 5e6 / 280e6)
    assert doubled["code"] == 0
    # 2.000 GHz: band 6 is at 2.009 GHz at vmid and band 7 at 1.988 GHz, under 320 N less 40
    upper = spur.lock_point(linear_records(), 25)
    assert upper["band"] == 6
    assert upper["vtune"] == pytest.approx(0.9 - 9e6 / 140e6)


def test_lock_point_is_keyed_to_the_node_mean():
    # A flat lift of 10 mV moves the lock vtune by 10 mV and leaves the gain and the trim alone
    lifted = spur.lock_point(linear_records(offsets=(0.01,) * 5), 24)
    assert lifted["vtune"] == pytest.approx(0.9 - 5e6 / 140e6 + 0.01)
    assert lifted["gain"] == pytest.approx(140e6)
    assert (lifted["band"], lifted["code"]) == (10, 12)
    # Lifts of 7, 11 and 1 mV at vlo, vmid and vhi spread the 14 MHz below vmid over 104 mV and squeeze the
    # 14 MHz above it into 90 mV, so the parabola through them has a slope of 137.8 MHz/V at the lock point
    moved = spur.lock_point(linear_records(offsets=(0.0, 0.007, 0.011, 0.001, 0.0)), 24)
    assert moved["vtune"] == pytest.approx(0.911 - 0.104 * 5 / 14)
    assert moved["gain"] == pytest.approx(137.82e6, rel=1e-3)
    assert moved["code"] == 12


def test_lock_point_from_a_characterisation_file():
    found = spur.lock_point(params.read(CASES / "characterise_params.txt"), 24)
    assert found["band"] == 8
    assert found["vtune"] == pytest.approx(0.8 + 0.1 * (1.92e9 - 1.918209e9) / (1.925405e9 - 1.918209e9))
    assert 60e6 < found["gain"] < 80e6
    # 7.2 MHz from vlo to vmid is 29 counts, so the pump would need 193 uA and the code stops at 31
    assert found["code"] == 31


@pytest.mark.parametrize("change, message", [
    (lambda records: records.pop("vtune_load_f"), "vtune_load_f"),
    (lambda records: records.pop("vtune_offset_v"), "vtune_offset_v"),
    (lambda records: records["vtune_offset_v"].pop(10), "vtune_offset_v of band 10"),
    (lambda records: records["vtune_offset_v"].update({10: [0.0, 0.0, 0.2, 0.0, 0.0]}), "out of order"),
    (lambda records: records["band"].pop(12), "band 12"),
    (lambda records: records.update(vtune_load_f=[1e-12] * 4), "4 varactor loads"),
    (lambda records: records.update(band={code: curve(2.4e9 - 10e6 * code) for code in range(16)}),
     "outside"),
])
def test_lock_point_refuses_missing_or_unusable_records(change, message):
    records = linear_records()
    change(records)
    with pytest.raises(spur.SpurError, match=message):
        spur.lock_point(records, 24)


class FakeModel:
    """Stands in for the model run that the bench makes, printing the logic's codes."""

    def __init__(self, stdout, returncode=0, stderr="model: done\n"):
        self.stdout, self.returncode, self.stderr = stdout, returncode, stderr


def bench_module():
    loader = importlib.machinery.SourceFileLoader("model_bench", str(ROOT / "benches" / "model" / "run"))
    specification = importlib.util.spec_from_loader(loader.name, loader)
    module = importlib.util.module_from_spec(specification)
    loader.exec_module(module)
    return module


def picked_file(tmp_path, bands, drop=()):
    """The characterisation case cut down to the picked bands, as the model bench's characterisation writes it."""
    path = tmp_path / "params.txt"
    path.write_text("".join(line + "\n" for line in (CASES / "characterise_params.txt").read_text().splitlines()
                            if (line.split()[:1] not in (["band"], ["vtune_offset_v"]) or int(line.split()[1]) in bands)
                            and line.split()[:1] not in [[name] for name in drop]))
    return path


def test_bench_takes_the_logic_codes_from_the_model(tmp_path):
    print("model bench: the spur runs at the band and trim code that the model printed for N = 24")
    bench = bench_module()
    path = picked_file(tmp_path, [8, 11])
    found = bench.lock_point(path, [8, 11], "band_n24 = 8\ntrim_n24 = 12\nband_n25 = 11\ntrim_n25 = 20\n")
    assert (found["band"], found["code"]) == (8, 12)
    rule = spur.lock_point(params.read(CASES / "characterise_params.txt"), 24)
    assert (rule["band"], rule["code"]) == (8, 31)
    assert found["vtune"] == pytest.approx(rule["vtune"])


def test_bench_fails_when_the_logic_leaves_the_picked_bands(tmp_path):
    print("model bench: a band that the characterisation did not pick fails the spur")
    bench = bench_module()
    path = picked_file(tmp_path, [8, 11])
    with pytest.raises(bench.BenchError, match="settled on band 9 .* picked bands \\[8, 11\\]"):
        bench.lock_point(path, [8, 11], "band_n24 = 9\ntrim_n24 = 12\n")


@pytest.mark.parametrize("output", ["band_n24 = 8\n", "band_n24 = 8\ntrim_n24 = twelve\n", ""])
def test_bench_fails_on_garbled_model_figures(tmp_path, output):
    print("model bench: garbled model figures fail the spur")
    bench = bench_module()
    with pytest.raises(bench.BenchError, match="model figures"):
        bench.lock_point(picked_file(tmp_path, [8]), [8], output)


def test_bench_fails_on_a_missing_record(tmp_path):
    print("model bench: a characterisation without its loads fails the spur")
    bench = bench_module()
    path = picked_file(tmp_path, [8], drop=["vtune_load_f"])
    with pytest.raises(bench.BenchError, match="vtune_load_f"):
        bench.lock_point(path, [8], "band_n24 = 8\ntrim_n24 = 12\n")


def test_model_failure_names_its_last_line(tmp_path, monkeypatch):
    print("model bench: a model that exits non-zero fails with its last message")
    bench = bench_module()
    monkeypatch.setattr(bench.subprocess, "run", lambda *words, **options: FakeModel(
        "", 1, "model run: band 9 holds only its vmid point, so it cannot serve a hold at 0.8 V\n"))
    with pytest.raises(bench.BenchError, match="band 9 holds only its vmid point"):
        bench.run_model(["model", "run", "calibration.txt"])
    monkeypatch.setattr(bench.subprocess, "run", lambda *words, **options: FakeModel("model: no figures\n"))
    with pytest.raises(bench.BenchError, match="printed no figures"):
        bench.run_model(["model", "run", "calibration.txt"])


def test_logic_codes_known_answers():
    text = "bw_mhz = 1.8\nband_n24 = 7\nband_n25 = 3\ntrim_n24 = 12\ntrim_n25 = 9\n"
    assert spur.logic_codes(text, 24) == (7, 12)
    assert spur.logic_codes(text, 25) == (3, 9)


@pytest.mark.parametrize("text, complaint", [
    ("band_n24 = 7\n", "no trim_n24"),
    ("trim_n24 = 12\n", "no band_n24"),
    ("band_n24 = 7\ntrim_n24 = 1.5\n", "not a whole number"),
    ("band_n24 = 16\ntrim_n24 = 12\n", "outside 0 to 15"),
    ("band_n24 = 7\ntrim_n24 = 32\n", "outside 0 to 31"),
    ("band_n24 = 7\nband_n24 = 8\ntrim_n24 = 12\n", "twice"),
])
def test_logic_codes_fail_on_garbled_figures(text, complaint):
    with pytest.raises(spur.SpurError, match=complaint):
        spur.logic_codes(text, 24)


def test_bench_fails_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches/model/run")], capture_output=True, text=True,
                            cwd=tmp_path, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
    assert "spur_dbc" not in result.stdout


def test_bench_fails_on_a_missing_header(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in ("pfd", "pump", "loop_filter", "bias")))
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "absent.spice"),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    result = subprocess.run([sys.executable, str(ROOT / "benches/model/run")], capture_output=True, text=True,
                            cwd=tmp_path, env=environment)
    assert result.returncode != 0
    assert "absent.spice is missing" in result.stderr
    assert "spur_dbc" not in result.stdout
