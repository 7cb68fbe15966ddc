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
    assert values["start_error_ps"] == pytest.approx(error_ps, abs=0.01)
    assert values["last_ppm"] == pytest.approx(0.0, abs=0.5)
    assert values["edges"] == 12
    assert values["slipped_cycles"] == 0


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
    assert late["start_error_ps"] == pytest.approx(37.0, abs=0.01)
    assert late["edges"] == 5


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


def drifting_errors(count, ppm, zero_at):
    """Errors of a divider running ppm fast, whose edge meets the reference at edge zero_at."""
    divider_period = REFERENCE_PERIOD / (1 + ppm * 1e-6)
    return [(index - zero_at) * (divider_period - REFERENCE_PERIOD) for index in range(count)]


def holds_lock(values, max_ps=150.0, max_ppm=160.0):
    """Judge lock on phase and frequency together, with the lock window's 160 ppm as the frequency bound."""
    return values["lock_ps"] <= max_ps and abs(values["last_ppm"]) <= max_ppm


def phase(measure, path, *extra, reference="v(xs.ref)", divider="v(xs.div)"):
    return measure("phase", path, "--ref", reference, "--div", divider, "--vth", 0.9, *extra)


def test_phase_fast_divider_fails_lock(measure, tmp_path):
    # Divider 2600 ppm fast, crossing the reference in the middle of the last ten of 40 edges
    errors = drifting_errors(40, 2600.0, 34.5)
    values = ok(phase(measure, clock_pair(tmp_path, errors)))
    step_ps = 1e12 * REFERENCE_PERIOD * 2600e-6 / 1.0026
    assert values["lock_ps"] == pytest.approx(4.5 * step_ps, abs=0.05)
    assert values["lock_ps"] < 150.0
    assert values["last_ppm"] == pytest.approx(2600.0, abs=1.0)
    assert values["start_error_ps"] == pytest.approx(34.5 * step_ps, abs=0.05)
    assert values["start_error_ppm"] == pytest.approx(2600.0, abs=1.0)
    assert values["edges"] == 40
    assert not holds_lock(values)

    locked = ok(phase(measure, clock_pair(tmp_path, [37e-12] * 40)))
    assert holds_lock(locked)


@pytest.mark.parametrize("ppm", [1300.0, -1300.0])
def test_phase_frequency_sign_and_scale(measure, tmp_path, ppm):
    errors = drifting_errors(30, ppm, 25.0)
    values = ok(phase(measure, clock_pair(tmp_path, errors)))
    assert values["last_ppm"] == pytest.approx(ppm, abs=1.0)
    assert values["start_error_ppm"] == pytest.approx(ppm, abs=1.0)
    assert values["last_ps"] == pytest.approx(errors[-1] * 1e12, abs=0.05)


def test_phase_start_and_last_windows(measure, tmp_path):
    # Start 2000 ppm slow for five cycles, then hold the phase reached
    errors = [index * REFERENCE_PERIOD * 2000e-6 for index in range(6)]
    errors += [errors[-1]] * 18
    values = ok(phase(measure, clock_pair(tmp_path, errors)))
    expected_ppm = (1 / (1 + 2000e-6) - 1) * 1e6
    assert values["start_error_ppm"] == pytest.approx(expected_ppm, abs=1.0)
    assert values["start_error_ps"] == pytest.approx(0.0, abs=0.01)
    assert values["last_ppm"] == pytest.approx(0.0, abs=0.5)
    assert values["lock_ps"] == pytest.approx(errors[-1] * 1e12, abs=0.05)

    # Take the start over two cycles only
    values = ok(phase(measure, clock_pair(tmp_path, errors), "--start", 2))
    assert values["start_error_ppm"] == pytest.approx(expected_ppm, abs=1.0)


def test_phase_swapped_clocks(measure, tmp_path):
    errors = [200e-12 - index * 15e-12 for index in range(14)] + [10e-12 * (-1) ** index for index in range(12)]
    path = clock_pair(tmp_path, errors, divider_width=REFERENCE_PERIOD / 2 - 100e-12)
    straight = ok(phase(measure, path))
    swapped = ok(phase(measure, path, reference="v(xs.div)", divider="v(xs.ref)"))
    assert straight["start_error_ps"] == pytest.approx(200.0, abs=0.01)
    assert swapped["start_error_ps"] == pytest.approx(-200.0, abs=0.01)
    assert straight["last_ps"] == pytest.approx(-10.0, abs=0.01)
    assert swapped["last_ps"] == pytest.approx(10.0, abs=0.01)
    assert straight["start_error_ppm"] == pytest.approx(-swapped["start_error_ppm"], rel=0.01)
    assert straight["start_error_ppm"] > 1000.0


def test_phase_worst_late_in_window(measure, tmp_path):
    errors = [5e-12] * 20 + [-90e-12]
    values = ok(phase(measure, clock_pair(tmp_path, errors)))
    assert values["lock_ps"] == pytest.approx(90.0, abs=0.01)
    errors = [5e-12] * 11 + [90e-12] + [5e-12] * 9
    values = ok(phase(measure, clock_pair(tmp_path, errors)))
    assert values["lock_ps"] == pytest.approx(90.0, abs=0.01)


def test_phase_first_edge_near_record_start(measure, tmp_path):
    # The first reference edge, 1 ns into the record, keeps its divider edge 200 ps later
    errors = [200e-12 - index * 10e-12 for index in range(20)]
    values = ok(phase(measure, clock_pair(tmp_path, errors, first_edge=1e-9)))
    assert values["start_error_ps"] == pytest.approx(200.0, abs=0.01)
    assert values["edges"] == 20


def test_phase_partner_before_record_dropped(measure, tmp_path):
    # The first divider edge would lie before the record, so its reference edge is left out
    errors = [-300e-12] * 20
    path = clock_pair(tmp_path, errors, first_edge=0.2e-9)
    cycles = tmp_path / "cycles.csv"
    values = ok(phase(measure, path, "--cycles", cycles))
    assert values["edges"] == 19
    assert values["start_error_ps"] == pytest.approx(-300.0, abs=0.01)
    with cycles.open() as file:
        assert int(next(csv.DictReader(file))["cycle"]) == 1


def edited_pair(tmp_path, errors, drop=(), extra=()):
    """Clock pair with divider edges removed or added, by index and by time."""
    reference_edges = [8e-9 + index * REFERENCE_PERIOD for index in range(len(errors))]
    divider_edges = [edge + error for index, (edge, error) in enumerate(zip(reference_edges, errors))
                     if index not in drop]
    divider_edges = sorted(divider_edges + list(extra))
    reference = pulse_corners(reference_edges, REFERENCE_PERIOD / 2 - 100e-12)
    divider = pulse_corners(divider_edges, 1e-9)
    stop = reference_edges[-1] + REFERENCE_PERIOD
    times = grid(stop, 47e-12, reference + divider)
    return write_wrdata(tmp_path / "edited.txt", ["time", "v(xs.ref)", "v(xs.div)"],
                        [times, pwl(reference, times), pwl(divider, times)])


@pytest.mark.parametrize("drop,extra", [
    ((5,), ()),
    ((), (8e-9 + 5.5 * REFERENCE_PERIOD,)),
    ((0,), ()),
    ((), (3e-9,)),
    ((), (8e-9 + 19.5 * REFERENCE_PERIOD,)),
    ((20,), ()),
], ids=["missing", "extra", "missing first", "extra first", "extra last", "missing last"])
def test_phase_missing_or_extra_edge_fails(measure, tmp_path, drop, extra):
    path = edited_pair(tmp_path, [20e-12] * 21, drop, extra)
    result = phase(measure, path)
    assert result.returncode == 1, result.stdout
    assert result.stdout == ""
    assert "missing" in result.stderr


def test_phase_slip_reported(measure, tmp_path):
    # A missing edge and a later extra one leave the end of the record paired again
    extra = (8e-9 + 10.3 * REFERENCE_PERIOD,)
    values = ok(phase(measure, edited_pair(tmp_path, [20e-12] * 24, (6,), extra)))
    assert values["slipped_cycles"] == 4
    assert values["lock_ps"] == pytest.approx(20.0, abs=0.01)
    assert values["edges"] == 24


# Model against transistors

def edge_file(tmp_path, name, errors_ps, header=True):
    path = tmp_path / name
    if header:
        rows = ["cycle,t_ref_ns,error_ps"]
        rows += [f"{index},{8.0 + 12.5 * index:.4f},{error:.6f}" for index, error in enumerate(errors_ps)]
    else:
        rows = [f"{error:.6f}" for error in errors_ps]
    path.write_text("\n".join(rows) + "\n")
    return path


def compare(measure, transistor, model):
    return measure("compare", transistor, "--model", model)


TRANSISTOR_PS = [200.0, 140.0, 60.0, -20.0, -45.0, -30.0, -10.0, 2.0, 4.0, 1.0]


def test_compare_identical(measure, tmp_path):
    transistor = edge_file(tmp_path, "t.csv", TRANSISTOR_PS)
    model = edge_file(tmp_path, "m.txt", TRANSISTOR_PS, header=False)
    values = ok(compare(measure, transistor, model))
    assert values["diff_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["excursion_ps"] == pytest.approx(200.0, abs=1e-6)
    assert values["edges"] == 10


def test_compare_factor_of_two(measure, tmp_path):
    transistor = edge_file(tmp_path, "t.csv", TRANSISTOR_PS)
    model = edge_file(tmp_path, "m.txt", [2 * error for error in TRANSISTOR_PS], header=False)
    values = ok(compare(measure, transistor, model))
    assert values["diff_pct"] == pytest.approx(100.0, abs=1e-6)
    assert values["worst_edge"] == 0

    # Share of the transistor run's excursion, so the order of the files matters
    values = ok(compare(measure, model, transistor))
    assert values["diff_pct"] == pytest.approx(50.0, abs=1e-6)
    assert values["excursion_ps"] == pytest.approx(400.0, abs=1e-6)


@pytest.mark.parametrize("edge,offset,share", [(0, 30.0, 15.0), (9, -45.0, 22.5), (4, 12.0, 6.0)])
def test_compare_worst_edge(measure, tmp_path, edge, offset, share):
    model_ps = list(TRANSISTOR_PS)
    model_ps[edge] += offset
    model_ps[(edge + 5) % 10] += offset / 3
    transistor = edge_file(tmp_path, "t.csv", TRANSISTOR_PS)
    model = edge_file(tmp_path, "m.csv", model_ps)
    values = ok(compare(measure, transistor, model))
    assert values["diff_pct"] == pytest.approx(share, abs=1e-6)
    assert values["diff_ps"] == pytest.approx(abs(offset), abs=1e-6)
    assert values["worst_edge"] == edge


def test_compare_sign_of_model(measure, tmp_path):
    transistor = edge_file(tmp_path, "t.csv", TRANSISTOR_PS)
    model = edge_file(tmp_path, "m.txt", [-error for error in TRANSISTOR_PS], header=False)
    assert ok(compare(measure, transistor, model))["diff_pct"] == pytest.approx(200.0, abs=1e-6)


def test_compare_model_sign(measure, tmp_path):
    transistor = edge_file(tmp_path, "t.csv", TRANSISTOR_PS)
    model = edge_file(tmp_path, "m.csv", [-error for error in TRANSISTOR_PS])
    values = ok(measure("compare", transistor, "--model", model, "--model-sign", -1))
    assert values["diff_pct"] == pytest.approx(0.0, abs=1e-6)
    values = ok(measure("compare", transistor, "--model", model, "--model-sign", 1))
    assert values["diff_pct"] == pytest.approx(200.0, abs=1e-6)
    for sign in ("2", "0", "minus"):
        assert measure("compare", transistor, "--model", model, "--model-sign", sign).returncode == 2


def test_compare_edge_counts(measure, tmp_path):
    transistor = edge_file(tmp_path, "t.csv", TRANSISTOR_PS)
    shorter = edge_file(tmp_path, "short.txt", TRANSISTOR_PS[:9], header=False)
    assert ok(compare(measure, transistor, shorter))["edges"] == 9
    longer = edge_file(tmp_path, "long.txt", TRANSISTOR_PS + [0.0], header=False)
    assert ok(compare(measure, transistor, longer))["edges"] == 10

    for name, errors in [("shorter.txt", TRANSISTOR_PS[:8]), ("longer.txt", TRANSISTOR_PS + [0.0, 0.0])]:
        result = compare(measure, transistor, edge_file(tmp_path, name, errors, header=False))
        assert result.returncode == 1
        assert result.stdout == ""
        assert "one to one" in result.stderr


@pytest.mark.parametrize("text", [
    "",
    "# no rows\n",
    "cycle,t_ref_ns,phase_ps\n0,8,1.0\n1,20.5,2.0\n",
    "cycle,t_ref_ns,error_ps\n0,8,1.0\n1,20.5\n",
    "cycle,t_ref_ns,error_ps\n0,8,1.0\n1,20.5,2.0x\n",
    "1.0\n2.0\nlate\n",
    "1.0\n2.0 3.0\n",
    "1.0\nnan\n",
    "cycle,t_ref_ns,error_ps\n0,8,1.0\n1,8,2.0\n",
    None,
], ids=["empty", "comment only", "no error column", "short row", "bad number", "word", "two fields",
        "not finite", "time stands still", "missing file"])
def test_compare_garbled_fails(measure, tmp_path, text):
    good = edge_file(tmp_path, "good.csv", TRANSISTOR_PS[:2])
    garbled = tmp_path / "garbled.txt"
    if text is not None:
        garbled.write_text(text)
    for transistor, model in [(good, garbled), (garbled, good)]:
        result = compare(measure, transistor, model)
        assert result.returncode == 1, result.stdout
        assert result.stdout == ""
        assert result.stderr


def test_compare_flat_transistor_run_fails(measure, tmp_path):
    flat = edge_file(tmp_path, "flat.csv", [0.0] * 10)
    model = edge_file(tmp_path, "m.txt", TRANSISTOR_PS, header=False)
    result = compare(measure, flat, model)
    assert result.returncode == 1
    assert "excursion" in result.stderr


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
    ["phase", "x.txt", "--ref", "v(a)", "--div", "v(b)", "--vth", "0.9", "--start", "-1"],
    ["compare", "x.csv"],
    ["compare", "x.csv", "--model", "y.txt", "--scale", "2"],
    ["freq", "x.txt", "--signal", "v(a)", "--vth", "high"],
    ["freq", "x.txt", "--signal", "v(a)", "--vth", "0.9", "--period", "1"],
    ["bands"],
    ["noise", "x.txt"],
])
def test_bad_command_line(measure, arguments):
    result = measure(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""


# Step responses, stepped less held

def sampled_loop(modulus, pump=100e-6, step_ps=0.0, step_ppm=0.0, static_ps=0.0, start_ps=20.0, edges=40):
    """Edges of a sampled linear loop at the typical values, as (reference edge, divided minus reference edge).

    Each reference edge puts the pump current times the phase error on C2 as one impulse, and the filter and the
    oscillator phase then run in closed form to the next edge. After 50 ns every reference edge comes step_ps
    earlier and the reference runs step_ppm faster. A static phase makes the loop settle at that error.
    """
    resistance, c1, c2, gain, reference_hz = 23.5e3, 48e-12, 1.3e-12, 135e6, 80e6
    period = 1 / reference_hz
    tau = resistance * c1 * c2 / (c1 + c2)
    decay = math.exp(-period / tau)
    v1 = v2 = 0.0
    error = start_ps * 1e-12
    reference = 5e-9
    rows = []
    stepped = False
    for _ in range(edges):
        rows.append((reference, error))

        # Charge C2 and let it share with C1 through R until the next edge
        v2 += pump * (error - static_ps * 1e-12) / c2
        final = (c1 * v1 + c2 * v2) / (c1 + c2)
        area = final * period + (v2 - final) * tau * (1 - decay)
        v2 = final + (v2 - final) * decay
        v1 = final + (v1 - final) * decay

        # Advance the divided edge and the reference edge
        gap, shift = period, 0.0
        if reference + period > 50e-9:
            gap = period / (1 + step_ppm * 1e-6)
            if not stepped:
                shift, stepped = step_ps * 1e-12, True
        error += period - gain * area / modulus / reference_hz - gap + shift
        reference += gap - shift
    return rows


def loop_files(tmp_path, name, rows, model=False):
    """A cycles file of a loop, or a model's edges with the error the other way round."""
    path = tmp_path / f"{name}.csv"
    sign = -1 if model else 1
    path.write_text("cycle,t_ref_ns,error_ps\n" + "".join(
        f"{index},{time * 1e9:.6f},{sign * error * 1e12:.6f}\n" for index, (time, error) in enumerate(rows)))
    return path


def compare_responses(measure, tmp_path, transistor, model):
    held, stepped = (loop_files(tmp_path, f"t_{name}", rows) for name, rows in zip(("held", "step"), transistor))
    model_held, model_stepped = (loop_files(tmp_path, f"m_{name}", rows, model=True)
                                 for name, rows in zip(("held", "step"), model))
    return measure("compare", stepped, "--held", held, "--model", model_stepped, "--model-held", model_held,
                   "--model-sign", -1)


@pytest.mark.parametrize("modulus, step", [(24, {"step_ps": 200.0}), (25, {"step_ppm": 1000.0})],
                         ids=["phase step", "frequency step"])
def test_compare_responses_of_a_sampled_loop(measure, tmp_path, modulus, step):
    # The transistor side settles 25 ps off, which the held run cancels
    transistor = (sampled_loop(modulus, static_ps=-25.0), sampled_loop(modulus, static_ps=-25.0, **step))
    exact = (sampled_loop(modulus), sampled_loop(modulus, **step))
    values = ok(compare_responses(measure, tmp_path, transistor, exact))
    print(f"N = {modulus}: exact loop {values['diff_pct']:.2f} % of {values['excursion_ps']:.1f} ps")
    assert values["diff_pct"] < 5.0
    assert values["excursion_ps"] == pytest.approx(200.0 if modulus == 24 else 77.7, abs=0.5)
    assert values["edges"] == 40

    # A pump 1.6 times too strong fails the row, and so does one 1.6 times too weak
    for scale in (1.6, 1 / 1.6):
        wrong = (sampled_loop(modulus, pump=scale * 100e-6), sampled_loop(modulus, pump=scale * 100e-6, **step))
        values = ok(compare_responses(measure, tmp_path, transistor, wrong))
        print(f"N = {modulus}: pump times {scale:.3f} {values['diff_pct']:.2f} %")
        assert values["diff_pct"] > 20.0

    # The absolute comparison of the stepped runs scores the settled offset instead
    values = ok(measure("compare", loop_files(tmp_path, "t_step", transistor[1]),
                        "--model", loop_files(tmp_path, "m_step", exact[1], model=True), "--model-sign", -1))
    assert values["diff_ps"] == pytest.approx(25.0, abs=3.0)


def test_compare_responses_known_answer(measure, tmp_path):
    # Held runs 5 ps apart cancel, and the model's response is 1.5 times the transistors' at every edge
    held = [(8e-9 + 12.5e-9 * index, 5e-12) for index in range(10)]
    response = [0.0, 0.0, 0.0, 0.0, 200.0, 150.0, 90.0, 40.0, 10.0, -5.0]
    stepped = [(time, error + value * 1e-12) for (time, error), value in zip(held, response)]
    model_held = [(time, 0.0) for time, _ in held]
    model_stepped = [(time, 1.5 * value * 1e-12) for (time, _), value in zip(held, response)]
    values = ok(compare_responses(measure, tmp_path, (held, stepped), (model_held, model_stepped)))
    assert values["diff_pct"] == pytest.approx(50.0, abs=1e-6)
    assert values["diff_ps"] == pytest.approx(100.0, abs=1e-6)
    assert values["worst_edge"] == 4

    # The transistor response sets the share, so swapping the sides gives a third
    values = ok(compare_responses(measure, tmp_path, (model_held, model_stepped), (held, stepped)))
    assert values["diff_pct"] == pytest.approx(100.0 / 3, abs=1e-6)
    assert values["excursion_ps"] == pytest.approx(300.0, abs=1e-6)

    # A worst edge late in the run and one early are both found
    late = list(model_stepped)
    late[9] = (late[9][0], late[9][1] + 400e-12)
    assert ok(compare_responses(measure, tmp_path, (held, stepped), (model_held, late)))["worst_edge"] == 9


def test_compare_responses_refuse_unpaired_runs(measure, tmp_path):
    held = [(8e-9 + 12.5e-9 * index, 0.0) for index in range(10)]
    stepped = [(time, 100e-12 if index > 3 else 0.0) for index, (time, _) in enumerate(held)]

    # Two edges short, or an edge missing in the middle, cannot be paired
    result = compare_responses(measure, tmp_path, (held, stepped[:8]), (held, stepped))
    assert result.returncode == 1 and "paired one to one" in result.stderr
    gapped = stepped[:5] + [(time + 12.5e-9, error) for time, error in stepped[6:]]
    result = compare_responses(measure, tmp_path, (held, stepped), (held[:9], gapped))
    assert result.returncode == 1 and "missing or extra" in result.stderr

    # A held run without its model twin is a usage error, and a flat transistor response has nothing to compare
    path = loop_files(tmp_path, "held", held)
    assert measure("compare", path, "--held", path, "--model", path).returncode == 2
    result = compare_responses(measure, tmp_path, (held, held), (held, stepped))
    assert result.returncode == 1 and "excursion" in result.stderr


@pytest.mark.parametrize("garbled", ["held", "model_held"])
def test_compare_responses_refuse_a_garbled_run(measure, tmp_path, garbled):
    rows = [(8e-9 + 12.5e-9 * index, 1e-12 * index) for index in range(10)]
    files = {name: loop_files(tmp_path, name, rows) for name in ("held", "step", "model_held", "model_step")}
    files[garbled].write_text("cycle,t_ref_ns,error_ps\n0,8,1.0\n1,20.5,x\n")
    result = measure("compare", files["step"], "--held", files["held"], "--model", files["model_step"],
                     "--model-held", files["model_held"])
    assert result.returncode == 1 and result.stdout == "" and "not a number" in result.stderr
    files[garbled].unlink()
    result = measure("compare", files["step"], "--held", files["held"], "--model", files["model_step"],
                     "--model-held", files["model_held"])
    assert result.returncode == 1 and result.stdout == ""
