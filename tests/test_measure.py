# measure tool known answers

import bisect
import csv
import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
MEASURE = ROOT / "build" / "bin" / "measure"

REFERENCE_PERIOD = 12.5e-9


@pytest.fixture(scope="session")
def measure():
    subprocess.run(["make", "--no-print-directory", "tools"], cwd=ROOT, check=True)

    def run(*arguments):
        return subprocess.run([str(MEASURE), *map(str, arguments)], capture_output=True, text=True)

    return run


# Waveform builders

def write_wrdata(path, names, columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = [" " + " ".join(f"{name:<15}" for name in names) + " "]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .12e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def pwl(corners, times):
    """Sample a piecewise-linear signal given by (time, value) corners."""
    corner_times = [corner[0] for corner in corners]
    values = []
    for time in times:
        index = bisect.bisect_right(corner_times, time)
        if index == 0:
            values.append(corners[0][1])
        elif index == len(corners):
            values.append(corners[-1][1])
        else:
            (t0, v0), (t1, v1) = corners[index - 1], corners[index]
            values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
    return values


def pulse_corners(rising, width, rise=100e-12, high=1.8):
    """Corners of a pulse train whose rising ramps are centred on the given times."""
    corners = [(0.0, 0.0)]
    for centre in rising:
        start = centre - rise / 2
        corners += [(start, 0.0), (start + rise, high), (start + rise + width, high),
                    (start + 2 * rise + width, 0.0)]
    return corners


def grid(stop, step, corners=()):
    """Time grid of a fixed step, merged with the corners of a PWL signal."""
    count = int(stop / step)
    times = {round(index * step, 16) for index in range(count + 1)}
    times.update(round(time, 16) for time, _ in corners if 0.0 <= time <= stop)
    return sorted(times)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


def clock_pair(tmp_path, errors, divider_width=2e-9, first_edge=8e-9):
    """Reference at 80 MHz and a divider pulse offset by the given error at each edge."""
    reference_edges = [first_edge + index * REFERENCE_PERIOD for index in range(len(errors))]
    divider_edges = [edge + error for edge, error in zip(reference_edges, errors)]
    reference = pulse_corners(reference_edges, REFERENCE_PERIOD / 2 - 100e-12)
    divider = pulse_corners(divider_edges, divider_width)
    stop = reference_edges[-1] + REFERENCE_PERIOD
    times = grid(stop, 47e-12, reference + divider)
    return write_wrdata(tmp_path / "pair.txt", ["time", "v(xs.ref)", "v(xs.div)"],
                        [times, pwl(reference, times), pwl(divider, times)])


def ok(result):
    assert result.returncode == 0, result.stderr
    return figures(result)


# Phase

@pytest.mark.parametrize("error_ps", [37.0, -37.0])
def test_phase_sign(measure, tmp_path, error_ps):
    path = clock_pair(tmp_path, [error_ps * 1e-12] * 12)
    values = ok(measure("phase", path, "--ref", "v(xs.ref)", "--div", "v(xs.div)", "--vth", 0.9))
    assert values["lock_ps"] == pytest.approx(37.0, abs=0.01)
    assert values["last_ps"] == pytest.approx(error_ps, abs=0.01)
    assert values["edges"] == 12


def test_phase_window_and_cycles(measure, tmp_path):
    errors_ps = [400.0 * (-0.6) ** index for index in range(16)]
    path = clock_pair(tmp_path, [error * 1e-12 for error in errors_ps])
    cycles = tmp_path / "cycles.csv"
    arguments = ["phase", path, "--ref", "v(xs.ref)", "--div", "v(xs.div)", "--vth", 0.9]

    values = ok(measure(*arguments, "--cycles", cycles))
    assert values["lock_ps"] == pytest.approx(abs(errors_ps[6]), abs=0.01)
    assert values["last_ps"] == pytest.approx(errors_ps[-1], abs=0.01)
    assert values["edges"] == 16

    values = ok(measure(*arguments, "--last", 3))
    assert values["lock_ps"] == pytest.approx(abs(errors_ps[13]), abs=0.01)

    with cycles.open() as file:
        rows = list(csv.DictReader(file))
    assert list(rows[0]) == ["cycle", "t_ref_ns", "error_ps"]
    assert [int(row["cycle"]) for row in rows] == list(range(16))
    assert float(rows[1]["t_ref_ns"]) == pytest.approx(8.0 + 12.5, abs=1e-6)
    for row, expected in zip(rows, errors_ps):
        assert float(row["error_ps"]) == pytest.approx(expected, abs=0.01)


def test_phase_ngspice_case(measure):
    path = CASES / "phase_pair.txt"
    late = ok(measure("phase", path, "--ref", "v(xs.ref)", "--div", "v(xs.late)", "--vth", 0.9, "--last", 3))
    early = ok(measure("phase", path, "--ref", "v(xs.ref)", "--div", "v(xs.early)", "--vth", 0.9, "--last", 3))
    assert late["last_ps"] == pytest.approx(37.0, abs=0.01)
    assert early["last_ps"] == pytest.approx(-37.0, abs=0.01)
    assert late["lock_ps"] == early["lock_ps"] == pytest.approx(37.0, abs=0.01)
    assert late["edges"] == 4


def test_phase_unlocked_fails(measure, tmp_path):
    errors = [index * 2e-9 for index in range(12)]
    path = clock_pair(tmp_path, errors, divider_width=1e-9)
    result = measure("phase", path, "--ref", "v(xs.ref)", "--div", "v(xs.div)", "--vth", 0.9)
    assert result.returncode != 0
    assert result.stdout == ""


def test_phase_window_longer_than_record_fails(measure, tmp_path):
    path = clock_pair(tmp_path, [37e-12] * 5)
    result = measure("phase", path, "--ref", "v(xs.ref)", "--div", "v(xs.div)", "--vth", 0.9)
    assert result.returncode != 0
    assert result.stdout == ""


# Frequency

def test_freq_sine(measure, tmp_path):
    frequency = 2.0e9
    times = [index * 7e-12 for index in range(int(20e-9 / 7e-12) + 1)]
    values = [0.9 - 0.6 * math.cos(2 * math.pi * frequency * time) for time in times]
    path = write_wrdata(tmp_path / "sine.txt", ["time", "v(out)"], [times, values])

    result = ok(measure("freq", path, "--signal", "v(out)", "--vth", 0.9))
    assert result["freq_ghz"] == pytest.approx(2.0, abs=1e-4)
    assert result["cycles"] == 39


def test_freq_window(measure, tmp_path):
    switch = 10e-9
    times = [index * 5e-12 for index in range(int(20e-9 / 5e-12) + 1)]
    phases = [1e9 * time if time < switch else 1e9 * switch + 2e9 * (time - switch) for time in times]
    values = [0.9 + 0.6 * math.sin(2 * math.pi * phase) for phase in phases]
    path = write_wrdata(tmp_path / "step.txt", ["time", "v(out)"], [times, values])

    early = ok(measure("freq", path, "--signal", "v(out)", "--vth", 0.9, "--to", 9.6e-9))
    late = ok(measure("freq", path, "--signal", "v(out)", "--vth", 0.9, "--from", 10.4e-9))
    assert early["freq_ghz"] == pytest.approx(1.0, abs=1e-4)
    assert late["freq_ghz"] == pytest.approx(2.0, abs=1e-4)
    assert late["cycles"] == 18


def test_freq_differential(measure, tmp_path):
    frequency = 1.92e9
    times = [index * 6e-12 for index in range(int(15e-9 / 6e-12) + 1)]
    common = [0.9 + 0.4 * math.sin(2 * math.pi * 0.1e9 * time) for time in times]
    swing = [0.3 * math.sin(2 * math.pi * frequency * time) for time in times]
    positive = [mode + value for mode, value in zip(common, swing)]
    negative = [mode - value for mode, value in zip(common, swing)]
    path = write_wrdata(tmp_path / "lo.txt", ["time", "v(lo_p)", "v(lo_n)"], [times, positive, negative])

    result = ok(measure("freq", path, "--signal", "v(lo_p)", "--minus", "v(lo_n)", "--vth", 0))
    assert result["freq_ghz"] == pytest.approx(1.92, abs=1e-4)

    swapped = ok(measure("freq", path, "--signal", "v(lo_n)", "--minus", "v(lo_p)", "--vth", 0))
    assert swapped["freq_ghz"] == pytest.approx(1.92, abs=1e-4)


def test_chatter_guard(measure, tmp_path):
    # Ripple on each rising ramp stays inside the hysteresis, and a runt pulse between cycles
    # crosses the threshold without reaching the confirm level.
    corners = [(0.0, 0.0)]
    for index in range(6):
        start = 2e-9 + index * 1e-9
        corners += [(start, 0.0), (start + 40e-12, 0.95), (start + 50e-12, 0.87),
                    (start + 60e-12, 0.87), (start + 100e-12, 1.8), (start + 500e-12, 1.8),
                    (start + 560e-12, 0.0), (start + 700e-12, 0.0), (start + 720e-12, 0.95),
                    (start + 740e-12, 0.0)]
    last_crossing = 60e-12 + 40e-12 * (0.9 - 0.87) / (1.8 - 0.87)
    reference = pulse_corners([2e-9 + index * 1e-9 + last_crossing for index in range(6)], 400e-12, rise=20e-12)
    times = grid(8e-9, 13e-12, corners + reference)
    path = write_wrdata(tmp_path / "chatter.txt", ["time", "v(ref)", "v(div)"],
                        [times, pwl(reference, times), pwl(corners, times)])

    result = ok(measure("freq", path, "--signal", "v(div)", "--vth", 0.9))
    assert result["freq_ghz"] == pytest.approx(1.0, abs=1e-6)
    assert result["cycles"] == 5

    # Expect the last upward crossing of the ramp (61.3 ps), not the first (37.9 ps)
    result = ok(measure("phase", path, "--ref", "v(ref)", "--div", "v(div)", "--vth", 0.9, "--last", 4))
    assert result["lock_ps"] == pytest.approx(0.0, abs=0.01)


# Bands

BANDS_WORST_FIRST = """\
# code vtune_volts freq_ghz
1 0.0 1.960
0 0.0 2.000
0 0.9 2.031
0 1.8 2.060
1 1.8 2.030
2 0.0 1.935
1 0.9 1.994   # mid-range point
2 1.8 1.995
3 0.0 1.915

3 1.8 1.970
"""

BANDS_WORST_LAST = """\
0 0.0 2.000
0 1.8 2.060
1 0.0 1.965
1 1.8 2.040
2 0.0 1.940
2 1.8 2.000
3 0.0 1.915
3 0.9 1.930
3 1.8 1.960
"""

BANDS_GAP = """\
0 0.0 2.000
0 1.8 2.060
1 0.0 1.920
1 1.8 1.980
"""


def bands(measure, tmp_path, text):
    path = tmp_path / "bands.txt"
    path.write_text(text)
    return measure("bands", path)


def test_bands_worst_first(measure, tmp_path):
    values = ok(bands(measure, tmp_path, BANDS_WORST_FIRST))
    assert values["f_low_ghz"] == pytest.approx(1.915, abs=1e-9)
    assert values["f_high_ghz"] == pytest.approx(2.060, abs=1e-9)
    assert values["overlap_pct"] == pytest.approx(100 * 30 / 70, abs=1e-6)
    assert values["worst_pair"] == 0
    assert values["step_mhz"] == pytest.approx(35.0, abs=1e-6)


def test_bands_worst_last(measure, tmp_path):
    values = ok(bands(measure, tmp_path, BANDS_WORST_LAST))
    assert values["overlap_pct"] == pytest.approx(100 * 20 / 60, abs=1e-6)
    assert values["worst_pair"] == 2
    assert values["step_mhz"] == pytest.approx(32.5, abs=1e-6)


def test_bands_gap_is_negative(measure, tmp_path):
    values = ok(bands(measure, tmp_path, BANDS_GAP))
    assert values["overlap_pct"] == pytest.approx(-100 * 20 / 60, abs=1e-6)
    assert values["worst_pair"] == 0
    assert values["step_mhz"] == pytest.approx(80.0, abs=1e-6)


def test_bands_warnings_keep_figures(measure, tmp_path):
    single = BANDS_GAP + "2 0.9 1.930\n"
    result = bands(measure, tmp_path, single)
    values = ok(result)
    assert values["overlap_pct"] == pytest.approx(-100 * 20 / 60, abs=1e-6)
    assert values["worst_pair"] == 0
    assert "code 2" in result.stderr

    rising = "0 0.0 1.900\n0 1.8 1.960\n1 0.0 1.940\n1 1.8 2.000\n"
    result = bands(measure, tmp_path, rising)
    assert ok(result)["overlap_pct"] == pytest.approx(100 * 100 / 60, abs=1e-6)
    assert "warning" in result.stderr


@pytest.mark.parametrize("text", [
    "0 0.0 2.000\n0 1.8 2.060\n2 0.0 1.920\n2 1.8 1.980\n",
    "0 0.0 2.000\n0 1.8 2.060\n",
    "0 0.0 2.000\n0 1.8 2.060\n1 0.0 1.9x0\n1 1.8 1.980\n",
    "0 0.0 2.000\n0 1.8 2.060\n1 0.0\n1 1.8 1.980\n",
    "0 0.0 2.000\n0 1.8 2.060\n1.5 0.0 1.92\n1 1.8 1.980\n",
    "# empty\n",
], ids=["missing code", "one code", "bad number", "short line", "fractional code", "no rows"])
def test_bands_unreadable(measure, tmp_path, text):
    result = bands(measure, tmp_path, text)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


# Garbled waveforms

GOOD_ROWS = [
    " 0.0e+00  0.0  0.0 ",
    " 1.0e-10  1.8  0.0 ",
    " 5.0e-10  1.8  1.8 ",
    " 6.0e-10  0.0  1.8 ",
    " 1.0e-09  0.0  0.0 ",
    " 1.1e-09  1.8  0.0 ",
    " 1.5e-09  1.8  1.8 ",
    " 1.6e-09  0.0  1.8 ",
    " 2.0e-09  0.0  0.0 ",
]

HEADER = " time            v(a)            v(b)           "

GARBLED = {
    "missing column": [" time            v(a)            v(c)           "] + GOOD_ROWS,
    "not a number": [HEADER] + GOOD_ROWS[:4] + [" 1.0e-09  0.0  zero "] + GOOD_ROWS[5:],
    "short row": [HEADER] + GOOD_ROWS[:4] + [" 1.0e-09  0.0 "] + GOOD_ROWS[5:],
    "long row": [HEADER] + GOOD_ROWS[:4] + [" 1.0e-09  0.0  0.0  0.0 "] + GOOD_ROWS[5:],
    "time goes back": [HEADER] + GOOD_ROWS[:4] + [" 5.5e-10  0.0  0.0 "] + GOOD_ROWS[5:],
    "no header": GOOD_ROWS,
    "repeated time": [" time            v(a)            time            v(b)           "]
    + [" {0}  {1}  {0}  {2} ".format(*row.split()) for row in GOOD_ROWS],
    "flat signal": [HEADER] + [" {}  0.9  0.9 ".format(row.split()[0]) for row in GOOD_ROWS],
    "threshold above swing": None,
    "missing file": None,
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_waveform_fails(measure, tmp_path, case):
    path = tmp_path / "wave.txt"
    lines = GARBLED[case]
    if case == "threshold above swing":
        lines = [HEADER] + GOOD_ROWS
    if lines is not None:
        path.write_text("\n".join(lines) + "\n")
    threshold = 2.5 if case == "threshold above swing" else 0.9

    for arguments in (["phase", path, "--ref", "v(a)", "--div", "v(b)", "--vth", threshold, "--last", 1],
                      ["freq", path, "--signal", "v(b)", "--vth", threshold]):
        result = measure(*arguments)
        assert result.returncode != 0, f"{case}: {result.stdout}"
        assert result.stdout == ""
        assert result.stderr


def test_good_rows_pass(measure, tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("\n".join([HEADER] + GOOD_ROWS) + "\n")
    values = ok(measure("freq", path, "--signal", "v(a)", "--vth", 0.9))
    assert values["freq_ghz"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    ["phase", "x.txt", "--ref", "v(a)", "--div", "v(b)"],
    ["phase", "x.txt", "--ref", "v(a)", "--div", "v(b)", "--vth", "0.9", "--last", "0"],
    ["freq", "x.txt", "--signal", "v(a)", "--vth", "high"],
    ["freq", "x.txt", "--signal", "v(a)", "--vth", "0.9", "--period", "1"],
    ["bands"],
    ["noise", "x.txt"],
])
def test_bad_command_line(measure, arguments):
    result = measure(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
