# Reference spur measures with known answers

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "spur"))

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


def test_wrdata_reads_columns(tmp_path):
    path = tmp_path / "vtune.txt"
    path.write_text(" time                     v(vtune)\n 0.0 0.9\n 1e-12 0.91\n")
    assert spur.read_wrdata(path) == {"time": [0.0, 1e-12], "v(vtune)": [0.9, 0.91]}


@pytest.mark.parametrize("text", ["", "time v(vtune)\n", "time v(vtune)\n0 0.9\n1e-12\n",
                                  "time v(vtune)\n0 0.9\n1e-12 nan\n", "time v(vtune)\n0 0.9\n1e-12 0.9x\n"])
def test_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "vtune.txt"
    path.write_text(text)
    with pytest.raises(spur.SpurError):
        spur.read_wrdata(path)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(spur.SpurError):
        spur.read_wrdata(tmp_path / "absent.txt")


def curve(vmid_hz, gain=140e6):
    return [vmid_hz + gain * (point - 0.9) for point in POINTS]


def test_band_search_keeps_the_highest_code_above_the_margin():
    # Band 8 clears 1.910 GHz at vmid and band 9 does not
    curves = {8: curve(1.925e9), 9: curve(1.904e9)}
    assert spur.search_band(curves, POINTS, 1.92e9) == 8
    curves = {8: curve(1.935e9), 9: curve(1.912e9)}
    with pytest.raises(spur.SpurError):
        spur.search_band(curves, POINTS, 1.92e9)
    curves = {8: curve(1.905e9), 9: curve(1.884e9)}
    with pytest.raises(spur.SpurError):
        spur.search_band(curves, POINTS, 1.92e9)


def test_lock_vtune_and_gain():
    bent = [1.87e9, 1.905e9, 1.92e9, 1.934e9, 1.96e9]
    assert spur.lock_vtune(bent, POINTS, 1.92e9) == pytest.approx(0.9)
    assert spur.lock_vtune(bent, POINTS, 1.9125e9) == pytest.approx(0.85)
    # Parabola through vlo, vmid and vhi: slope at vmid is (f(vhi) - f(vlo)) / 0.2 V
    assert spur.local_gain(bent, POINTS, 0.9) == pytest.approx(145e6)
    parabola = [1.9e9 + 1e8 * (p - 0.9) + 3e8 * (p - 0.9) ** 2 for p in POINTS]
    assert spur.local_gain(parabola, POINTS, 0.95) == pytest.approx(1e8 + 6e8 * 0.05, rel=1e-9)
    with pytest.raises(spur.SpurError):
        spur.lock_vtune(bent, POINTS, 2.0e9)


def test_trim_code_follows_the_slope_on_the_settling_side():
    assert spur.trim_code(curve(1.925e9), POINTS, 1.92e9) == 16
    # Twice the gain halves the pump current to 50 uA, below the 60 uA floor
    assert spur.trim_code(curve(1.925e9, 280e6), POINTS, 1.92e9) == 0
    # vmid below the channel: the loop settles above vmid, so the slope is taken towards vhi (7 MHz, code 31)
    below = [1.85e9, 1.901e9, 1.915e9, 1.922e9, 1.95e9]
    assert spur.trim_code(below, POINTS, 1.92e9) == 31
    # vmid above the channel: towards vlo (14 MHz, code 16), though the vhi side would give 31
    above = [1.85e9, 1.91e9, 1.924e9, 1.931e9, 1.95e9]
    assert spur.trim_code(above, POINTS, 1.92e9) == 16


def test_interpolate_holds_the_ends():
    assert spur.interpolate(POINTS, [5, 4, 3, 2, 1], 0.85) == pytest.approx(3.5)
    assert spur.interpolate(POINTS, [5, 4, 3, 2, 1], 0.1) == 5
    assert spur.interpolate(POINTS, [5, 4, 3, 2, 1], 1.7) == 1


def test_bench_fails_without_characterisation(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/spur/run"), "--out", str(tmp_path),
                             "--characterise", str(tmp_path / "absent")], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "spur_dbc" not in result.stdout
