# Measurements of the logic bench, known answers

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "build/bin/logic_measures"
PERIOD = 12.5e-9


@pytest.fixture(scope="module", autouse=True)
def build():
    subprocess.run(["make", "--no-print-directory", "logic-measures"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)


def run(*args):
    result = subprocess.run([str(TOOL)] + [str(a) for a in args], capture_output=True, text=True)
    match = re.fullmatch(r"\w+ = (\S+)\n", result.stdout)
    return result.returncode, float(match.group(1)) if match else None


def write(path, rows):
    path.write_text("".join(" ".join(repr(v) for v in row) + "\n" for row in rows))
    return path


@pytest.mark.parametrize("slope, modulus, code", [
    (50, 24, 16), (50, 25, 18), (51, 24, 15), (49, 24, 17), (70, 24, 5), (28, 24, 31), (112, 24, 0),
    (0, 24, -1), (-5, 24, -1)])
def test_trim_code(slope, modulus, code):
    assert run("trim", slope, modulus) == (0, code)


@pytest.mark.parametrize("ppm, settle", [(10, 16e-6), (-10, 16e-6), (5, 15e-6)])
def test_settle_after_a_frequency_error(tmp_path, ppm, settle):
    target = 1.92e9
    rows = [(k * 1e-6, target * (1 + (ppm * 1e-6 if k < 10 else 0))) for k in range(40)]
    code, value = run("settle", target, 0, write(tmp_path / "history.txt", rows))
    assert code == 0
    assert value == pytest.approx(settle)


def test_settle_counts_only_from_the_start_time(tmp_path):
    target = 2.0e9
    rows = [(k * 1e-6, target * (1 + (50e-6 if k < 10 else 0))) for k in range(40)]
    code, value = run("settle", target, 20e-6, write(tmp_path / "history.txt", rows))
    assert (code, value) == (0, pytest.approx(27e-6))


def reacquired(tmp_path, offsets):
    references = [(k * PERIOD,) for k in range(len(offsets))]
    dividers = [(k * PERIOD + offset,) for k, offset in enumerate(offsets)]
    return run("reacquired", 0, 1, 1e-9, write(tmp_path / "references.txt", references),
               write(tmp_path / "dividers.txt", dividers))


@pytest.mark.parametrize("sign", [1, -1])
def test_reacquired_when_edges_come_within_the_window(tmp_path, sign):
    offsets = [sign * 2e-9] * 40 + [sign * 0.5e-9] * 60
    assert reacquired(tmp_path, offsets) == (0, pytest.approx(40 * PERIOD))


def test_reacquired_restarts_after_a_late_edge(tmp_path):
    offsets = [2e-9] * 40 + [0.5e-9] * 30 + [3e-9] + [-0.2e-9] * 29
    assert reacquired(tmp_path, offsets) == (0, pytest.approx(71 * PERIOD))


def test_never_reacquired(tmp_path):
    assert reacquired(tmp_path, [2e-9] * 50) == (0, -1)


def monitor(tmp_path, trip, release, samples):
    return run("monitor", trip, release, write(tmp_path / "vtune.txt", [(v,) for v in samples]))


@pytest.mark.parametrize("samples, expected", [
    ([1.36, 1.37, 1.38, 1.36], 1), ([1.36, 1.34, 1.38, 1.36], -1), ([1.31, 1.30, 1.29, 1.31], 0),
    ([1.31, 1.33, 1.29, 1.31], -1), ([0.90, 0.90, 0.90, 0.90], 0)])
def test_monitor_high_comparator(tmp_path, samples, expected):
    assert monitor(tmp_path, 1.35, 1.32, samples) == (0, expected)


@pytest.mark.parametrize("samples, expected", [
    ([0.44, 0.43, 0.44, 0.40], 1), ([0.44, 0.46, 0.44, 0.40], -1), ([0.49, 0.50, 0.90, 0.49], 0),
    ([1.36, 1.37, 1.38, 1.36], 0)])
def test_monitor_low_comparator(tmp_path, samples, expected):
    assert monitor(tmp_path, 0.45, 0.48, samples) == (0, expected)


def test_monitor_swapped_points_read_the_other_side(tmp_path):
    assert monitor(tmp_path, 1.35, 1.32, [1.40] * 4) == (0, 1)
    assert monitor(tmp_path, 1.32, 1.35, [1.40] * 4) == (0, 0)


def test_monitor_rejects_equal_points_and_no_samples(tmp_path):
    assert monitor(tmp_path, 1.35, 1.35, [1.40] * 4) == (1, None)
    path = tmp_path / "empty.txt"
    path.write_text("# nothing\n")
    assert run("monitor", 1.35, 1.32, path) == (1, None)
    assert run("monitor", 1.35, 1.32) == (2, None)


@pytest.mark.parametrize("text", ["0 1.92e9\n1e-6 fast\n", "0 1.92e9 3\n", "# nothing\n\n"])
def test_garbled_history_fails(tmp_path, text):
    path = tmp_path / "history.txt"
    path.write_text(text)
    assert run("settle", 1.92e9, 0, path) == (1, None)


def test_missing_file_and_bad_usage_fail(tmp_path):
    assert run("settle", 1.92e9, 0, tmp_path / "missing.txt") == (1, None)
    assert run("settle", 1.92e9) == (2, None)
