# Start-up bench read-out

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "startup" / "post.py"

ENABLE_S = 10e-9
TANK_HZ = 2e9
STEP_S = 50e-12
STOP_S = 2.01e-6
LEG_OHM = 1000.0


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def write_record(path, tau=0.1e-6, final=4e-3, start=0.0, dip=0.04, swing=0.5,
                 names=("v(en)", "v(vdd)", "v(tank_p)", "v(tank_n)", "v(xcore.quiet)", "i(vsense)")):
    """A tail current that moves from start to final with time constant tau from enable, a 2f0 ripple on it, and
    a quiet node that dips at enable and relaxes over 0.5 us."""
    rows = []
    for index in range(int(STOP_S / STEP_S) + 1):
        t = index * STEP_S
        on = t >= ENABLE_S
        since = t - ENABLE_S
        tail = final + (start - final) * math.exp(-since / tau) if on else 0.0
        tail *= 1 + 0.1 * math.cos(4 * math.pi * TANK_HZ * t)
        quiet = 1.75 - (dip * math.exp(-since / 0.5e-6) if on else 0.0)
        phase = math.sin(2 * math.pi * TANK_HZ * t) * (swing if on else 0.0)
        rows.append([t, 1.8 if on else 0.0, 1.8, 0.6 + phase, 0.6 - phase, quiet, tail + (1.8 - quiet) / LEG_OHM])
    path.write_text("time " + " ".join(names) + "\n" +
                    "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_settling_of_a_rising_current(tmp_path):
    write_record(tmp_path / "startup.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # 0.1 us times ln(1000) is 0.691 us, and a group of 16 cycles lasts 8 ns
    assert abs(values["tail_settle_us"] - 0.691) < 0.012
    assert abs(values["tail_current_ma"] - 4.0) < 0.002


def test_settling_of_a_falling_current(tmp_path):
    write_record(tmp_path / "startup.txt", tau=0.15e-6, start=8e-3)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    # 0.15 us times ln(1000) is 1.036 us
    assert abs(figures(result.stdout)["tail_settle_us"] - 1.036) < 0.012


def test_quiet_leg_is_taken_off(tmp_path):
    write_record(tmp_path / "startup.txt", tau=0.02e-6, dip=0.04)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    # 20 ns times ln(1000) is 0.138 us; the leg's 40 uA dip alone would hold it out to about 1.15 us
    assert abs(figures(result.stdout)["tail_settle_us"] - 0.138) < 0.012


def test_missing_record_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "tail_settle_us" not in result.stdout


def test_record_without_the_sense_current_fails(tmp_path):
    write_record(tmp_path / "startup.txt",
                 names=("v(en)", "v(vdd)", "v(tank_p)", "v(tank_n)", "v(xcore.quiet)", "i(vother)"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "i(vsense)" in result.stderr


def test_tank_that_never_starts_fails(tmp_path):
    write_record(tmp_path / "startup.txt", swing=0.0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "whole cycles" in result.stderr


def test_current_still_moving_at_the_end_fails(tmp_path):
    write_record(tmp_path / "startup.txt", tau=1e-6)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "still outside" in result.stderr
