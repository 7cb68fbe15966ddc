# loop model known answers

import cmath
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE = CASES / "model_params.txt"
MODEL = ROOT / "build" / "bin" / "model"
UNITS = ROOT / "build" / "model" / "model_tests"

GROUPS = ["params", "partial", "vmid_only", "keying", "curve", "filter", "margin", "settle", "pairing", "reading", "linear", "start",
          "phase_response", "step_response", "scenario", "logic", "range_limit", "noise", "phase_step", "static_phase",
          "monitor", "drift", "precharge"]


def say(text):
    print(f"test_model: {text}", file=sys.stderr, flush=True)


@pytest.fixture(scope="session")
def model():
    say("building the model and its unit tests")
    subprocess.run(["make", "--no-print-directory", "-j2", "model"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)

    def run(*arguments):
        say("model " + " ".join(map(str, arguments)))
        return subprocess.run([str(MODEL), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)

    return run


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = float(value)
    return values


def case_lines():
    """The model's case, with zero offsets for its curves unless it holds its own."""
    lines = CASE.read_text().splitlines()
    if not any(line.startswith("vtune_offset_v ") for line in lines):
        lines += [f"vtune_offset_v {band} 0 0 0 0 0" for band in range(16)]
    return lines


@pytest.fixture(scope="session")
def params_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("case") / "model_params.txt"
    path.write_text("\n".join(case_lines()) + "\n")
    return path


def read_params(path):
    records = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            records.setdefault(words[0], []).append(words[1:])
    return records


def rewrite(tmp_path, change):
    lines = case_lines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


# Unit tests of the C++ measurements and model

@pytest.mark.parametrize("group", GROUPS)
def test_unit_group(model, group):
    result = subprocess.run([str(UNITS), group], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"PASS {group}" in result.stdout


def test_every_group_listed(model):
    result = subprocess.run([str(UNITS), "--list"], capture_output=True, text=True, check=True)
    assert sorted(result.stdout.split()) == sorted(GROUPS)


def test_model_test_target(model):
    result = subprocess.run(["make", "--no-print-directory", "model-test"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS step_response" in result.stdout


# Whole run from enable

def crossover(icp, kvco, modulus, r, c1, c2, delay):
    series = c1 * c2 / (c1 + c2)

    def gain(hz):
        s = 2j * math.pi * hz
        return icp * kvco / modulus * (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * series)) / s

    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    w = 2 * math.pi * low
    margin = 180 + math.degrees(cmath.phase(gain(low))) - math.degrees(w * delay)
    return low, margin


def test_run_figures(model, params_file, tmp_path):
    result = model("run", params_file, "--trace", tmp_path / "trace")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    for name in ["bw_mhz", "pm_deg", "lock_us", "selftest_err_pct", "bw_mhz_n24", "bw_mhz_n25", "pm_deg_n24",
                 "pm_deg_n25", "band_n24", "band_n25", "trim_n24", "trim_n25", "pm_deg_span", "bw_mhz_span_low",
                 "bw_mhz_span_high"]:
        assert name in values, f"{name} missing from {result.stdout}"

    # Pick the worse channel
    furthest = max(values["bw_mhz_n24"], values["bw_mhz_n25"], key=lambda value: abs(value - 2.0))
    assert values["bw_mhz"] == furthest
    assert values["pm_deg"] == min(values["pm_deg_n24"], values["pm_deg_n25"])
    assert values["lock_us"] == max(values["lock_us_n24"], values["lock_us_n25"])
    assert values["pm_deg_span"] <= values["pm_deg"]
    assert values["bw_mhz_span_low"] <= min(values["bw_mhz_n24"], values["bw_mhz_n25"])
    assert values["bw_mhz_span_high"] >= max(values["bw_mhz_n24"], values["bw_mhz_n25"])

    # The chosen bands hold each channel within half a step at vmid
    records = read_params(params_file)
    bands = {int(fields[0]): [float(value) for value in fields[1:]] for fields in records["band"]}
    for name, modulus in (("n24", 24), ("n25", 25)):
        vmid_hz = bands[int(values[f"band_{name}"])][2]
        assert abs(vmid_hz - modulus * 80e6) < 0.7 * 20.8e6, f"{name} band {values[f'band_{name}']}"

    # Recompute each crossover from the operating point that the run reports
    for name, modulus in (("n24", 24), ("n25", 25)):
        match = re.search(name + r": band (\d+), trim (\d+), lock vtune ([\d.]+) V, Icp ([\d.]+) uA, "
                          r"Kvco ([\d.]+) MHz/V, C2 ([\d.]+) pF", result.stderr)
        assert match, f"no operating point for {name} in {result.stderr}"
        band, trim = int(match[1]), int(match[2])
        vtune, icp, kvco, c2 = (float(match[k]) for k in range(3, 7))
        assert (band, trim) == (values[f"band_{name}"], values[f"trim_{name}"])
        assert icp * 1e-6 == pytest.approx(60e-6 + 2.5e-6 * trim, rel=0.031)
        assert 0.8 < vtune < 1.0
        hz, margin = crossover(icp * 1e-6, kvco * 1e6, modulus, 23500, 20e-12, c2 * 1e-12, 6.25e-9)
        assert values[f"bw_mhz_{name}"] == pytest.approx(hz * 1e-6, abs=0.002)
        assert values[f"pm_deg_{name}"] == pytest.approx(margin, abs=0.02)

        # The gain lies between the secants either side of vmid and the flatter outer ones
        points = [float(value) for value in records["vtune_points"][0]]
        curve = bands[band]
        secants = [(curve[k + 1] - curve[k]) / (points[k + 1] - points[k]) for k in range(4)]
        assert min(secants) <= kvco * 1e6 <= 1.15 * max(secants)

    # Lock inside the plan's budget, and the self-test reading to a count or two
    assert 20 < values["lock_us"] < 40
    assert 0 <= values["selftest_err_pct"] < 0.03

    # The trace runs from enable to lock and ends within 1 ppm
    for name in ("n24", "n25"):
        with open(tmp_path / "trace" / f"frequency_{name}.csv") as file:
            rows = list(csv.DictReader(file))
        assert len(rows) > 1000
        assert float(rows[0]["time_us"]) < 1.5
        assert abs(float(rows[-1]["error_ppm"])) < 1.0
        assert float(rows[-1]["time_us"]) > values[f"lock_us_{name}"]


def test_run_fails_outside_every_band(model, tmp_path):
    def slide(lines):
        changed = []
        for line in lines:
            words = line.split()
            if words and words[0] == "band":
                line = " ".join(words[:2] + [f"{float(value) + 400e6:.6e}" for value in words[2:]])
            changed.append(line)
        return changed

    result = model("run", rewrite(tmp_path, slide))
    assert result.returncode != 0
    assert "calibration failed" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("filter_c1_f")], "missing record filter_c1_f"),
    (lambda lines: lines + ["pfd_overlap_s 3e-10"], "pfd_overlap_s is repeated"),
    (lambda lines: lines + ["nokit_delay_s 1e-9"], "unknown record"),
    (lambda lines: [line.replace("hold_r_ohm 400", "hold_r_ohm 4OO") for line in lines], "is not a number"),
    (lambda lines: [line for line in lines if not line.startswith("pump_load_f")], "missing record pump_load_f"),
    (lambda lines: [line.replace("pump_load_f 0 0 0", "pump_load_f 0 -1e-13 0") for line in lines],
     "pump_load_f must not be negative"),
    (lambda lines: [line for line in lines if not line.startswith("vtune_offset_v")],
     "missing record vtune_offset_v 0"),
    (lambda lines: lines + ["vtune_offset_v 7 0 0 0 0 0"], "vtune_offset_v 7 is repeated"),
    (lambda lines: [line.replace("vtune_offset_v 3 0 0 0 0 0", "vtune_offset_v 3 0 0.2 0 0 0") for line in lines],
     "vtune_offset_v 3 leaves the band's node voltages out of order"),
])
def test_run_rejects_params(model, tmp_path, change, message):
    result = model("run", rewrite(tmp_path, change))
    assert result.returncode != 0
    assert message in result.stderr


def test_run_rejects_absent_file(model, tmp_path):
    result = model("run", tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# Fixed-code step runs

def step_arguments(params, out, **changes):
    options = {"--modulus": 25, "--band": 6, "--trim": 16, "--vtune": 0.87, "--start-phase-ps": -20,
               "--start-ppm": 0, "--step-ppm": 1000, "--step-at-ns": 50, "--stop-ns": 500, "--out": out}
    options.update(changes)
    arguments = ["step", params]
    for name, value in options.items():
        if value is not None:
            arguments += [name, value]
    return arguments


def test_step_writes_each_reference_edge(model, params_file, tmp_path):
    out = tmp_path / "step.csv"
    result = model(*step_arguments(params_file, out))
    assert result.returncode == 0, result.stderr
    with open(out) as file:
        rows = list(csv.DictReader(file))
    assert [int(row["cycle"]) for row in rows] == list(range(40))
    errors = [float(row["error_ps"]) for row in rows]
    assert errors[0] == pytest.approx(-20.0, abs=0.05)

    # A faster reference leads, so the error goes negative, and the loop pulls it back
    assert min(errors) < -45
    assert abs(errors[-1]) < 0.5 * abs(min(errors))
    assert figures(result.stdout)["edges"] == 40


def test_step_without_step_stays_put(model, params_file, tmp_path):
    out = tmp_path / "flat.csv"
    result = model(*step_arguments(params_file, out, **{"--step-ppm": 0, "--start-phase-ps": 0}))
    assert result.returncode == 0, result.stderr
    with open(out) as file:
        errors = [float(row["error_ps"]) for row in csv.DictReader(file)]
    assert max(abs(error) for error in errors) < 5


@pytest.mark.parametrize("changes, message", [
    ({"--modulus": 23}, "modulus must be 24 or 25"),
    ({"--out": None}, "missing --out"),
    ({"--vtune": "0.9V"}, "takes a number"),
    ({"--band": 16}, "band must lie in 0 to 15"),
])
def test_step_rejects_options(model, params_file, tmp_path, changes, message):
    result = model(*step_arguments(params_file, tmp_path / "step.csv", **changes))
    assert result.returncode != 0
    assert message in result.stderr


def test_step_moves_the_reference_by_a_phase_step(model, params_file, tmp_path):
    # Held and stepped runs match up to 50 ns, then every reference edge comes 200 ps earlier
    runs = {}
    for name, step in (("held", 0), ("stepped", 200)):
        out = tmp_path / f"{name}.csv"
        result = model(*step_arguments(params_file, out, **{"--modulus": 24, "--band": 10, "--step-ppm": 0,
                                                             "--step-ps": step, "--vtune": 0.93}))
        assert result.returncode == 0, result.stderr
        with open(out) as file:
            runs[name] = [(float(row["t_ref_ns"]), float(row["error_ps"])) for row in csv.DictReader(file)]
    held, stepped = runs["held"], runs["stepped"]
    assert len(held) == len(stepped) == 40
    for (held_time, held_error), (time, error) in zip(held, stepped):
        if held_time < 50:
            assert (time, error) == (held_time, held_error)
        else:
            assert held_time - time == pytest.approx(0.2, abs=1e-6)
    first = next(index for index, (time, _) in enumerate(held) if time > 50)
    assert stepped[first][1] - held[first][1] == pytest.approx(-200.0, abs=0.01)
    assert abs(stepped[-1][1] - held[-1][1]) < 20


def test_load_gives_the_filter_and_vtune_load(model, params_file):
    # The case's load gives 0.72 pF at 0.9 V and 0.80 pF at 0.8 V, held flat beyond the points
    text = params_file.read_text()
    c2 = float(re.search(r"^filter_c2_f (\S+)", text, re.M).group(1)) * 1e12
    for vtune, varactors in ((0.9, 0.72), (0.8, 0.80), (1.7, 0.53)):
        result = model("load", params_file, "--vtune", vtune)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["vtune_load_pf"] == pytest.approx(varactors, abs=1e-6)
        assert values["filter_c2_pf"] == pytest.approx(c2, abs=1e-6)
        assert values["c2_pf"] == pytest.approx(c2 + varactors, abs=1e-6)
    assert model("load", params_file, "--vtune", 1.9).returncode == 2
    assert model("load", params_file).returncode == 2
    assert model("load", params_file, "--vtune", "x").returncode == 2


def test_load_adds_the_pump_output_to_c2(model, tmp_path):
    # The pump's own 0.15 to 0.19 pF adds to the varactors' 0.72 pF at 0.9 V and 0.80 pF at 0.8 V
    say("model load: the pump's output capacitance adds to C2 at the node voltage")
    pumped = rewrite(tmp_path, lambda lines: [
        "pump_load_f 0.19e-12 0.15e-12 0.16e-12 0.17e-12 0.18e-12" if line.startswith("pump_load_f") else line
        for line in lines])
    c2 = float(re.search(r"^filter_c2_f (\S+)", pumped.read_text(), re.M).group(1)) * 1e12
    for vtune, varactors, pump in ((0.9, 0.72, 0.16), (0.8, 0.80, 0.15), (0.35, 0.89, 0.19)):
        result = model("load", pumped, "--vtune", vtune)
        assert result.returncode == 0, result.stderr
        values = figures(result.stdout)
        assert values["vtune_load_pf"] == pytest.approx(varactors, abs=1e-6)
        assert values["pump_load_pf"] == pytest.approx(pump, abs=1e-6)
        assert values["c2_pf"] == pytest.approx(c2 + varactors + pump, abs=1e-6)


# Curves keyed to the vtune node

def lift_band(lines, band, offset):
    return [f"vtune_offset_v {band} " + " ".join([f"{offset:g}"] * 5) if line.startswith(f"vtune_offset_v {band} ")
            else line for line in lines]


def test_step_starts_on_the_curve_at_the_node_voltage(model, params_file, tmp_path):
    # Band 6 gives 2.0052 GHz at vmid, 2600 ppm above N = 25, with or without a 20 mV lift read 20 mV higher
    lifted = rewrite(tmp_path, lambda lines: lift_band(lines, 6, 0.02))
    runs = {}
    for name, path, vtune in (("plain", params_file, 0.9), ("lifted", lifted, 0.92)):
        out = tmp_path / f"{name}.csv"
        result = model(*step_arguments(path, out, **{"--start-ppm": None, "--vtune": vtune, "--step-ppm": 0,
                                                     "--stop-ns": 200}))
        assert result.returncode == 0, result.stderr
        assert figures(result.stdout)["start_ppm"] == pytest.approx(2600.0, abs=0.01)
        with open(out) as file:
            runs[name] = [float(row["error_ps"]) for row in csv.DictReader(file)]

    # The load stays keyed to the held points, so the two runs differ by a few femtofarads of C2
    assert runs["lifted"] == pytest.approx(runs["plain"], abs=1.0)
    assert max(runs["plain"]) > 20

    # At 0.9 V the lifted curve gives the held curve's frequency at 0.88 V, 3 MHz lower
    result = model(*step_arguments(lifted, tmp_path / "low.csv", **{"--start-ppm": None, "--vtune": 0.9}))
    assert figures(result.stdout)["start_ppm"] < 2600.0 - 1000.0


def test_step_starts_c1_at_its_own_level(model, params_file, tmp_path):
    # C1 10 mV above the node pulls the node up, so the oscillator runs faster and the divided edge comes early
    errors = {}
    for name, c1 in (("same", None), ("above", 0.88)):
        out = tmp_path / f"{name}.csv"
        result = model(*step_arguments(params_file, out, **{"--vtune-c1": c1, "--step-ppm": 0,
                                                             "--start-phase-ps": 0, "--stop-ns": 100}))
        assert result.returncode == 0, result.stderr
        with open(out) as file:
            errors[name] = [float(row["error_ps"]) for row in csv.DictReader(file)]
    assert max(abs(error) for error in errors["same"]) < 1
    assert errors["above"][3] > 5


# Drift command

FAR = CASES / "model_drift_far.txt"


def test_drift_takes_the_worse_channel(model, params_file):
    result = model("drift", params_file, FAR, "--ms", "0.3")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["drift_losses"] == values["drift_losses_n24"] + values["drift_losses_n25"] == 0
    assert values["drift_pm_min_deg"] == min(values["drift_pm_min_deg_n24"], values["drift_pm_min_deg_n25"])
    assert values["drift_bw_min_mhz"] == min(values["drift_bw_min_mhz_n24"], values["drift_bw_min_mhz_n25"])
    assert values["drift_bw_max_mhz"] == max(values["drift_bw_max_mhz_n24"], values["drift_bw_max_mhz_n25"])
    assert values["drift_vtune_mv"] == max(values["drift_vtune_mv_n24"], values["drift_vtune_mv_n25"], key=abs)

    # The bands fall by 20 MHz at about 130 MHz/V, so vtune rises by about 150 mV
    assert 100 < values["drift_vtune_mv"] < 250


def test_drift_refuses_a_missing_or_garbled_far_end(model, params_file, tmp_path):
    result = model("drift", params_file, tmp_path / "none.txt", "--modulus", "24")
    assert result.returncode == 1 and "cannot read file" in result.stderr
    garbled = tmp_path / "far.txt"
    garbled.write_text(FAR.read_text().replace("filter_r_ohm 2.491000e+04", "filter_r_ohm 2.491000e+04 2"))
    result = model("drift", params_file, garbled, "--modulus", "24")
    assert result.returncode == 1 and "filter_r_ohm takes 1 fields" in result.stderr
    result = model("drift", params_file, FAR, "--modulus", "26")
    assert result.returncode == 2


def shifted_far(lines, shift_hz):
    """Every band moved by shift_hz, with no divider or PFD, as a far end that calibration can start from."""
    far = []
    for line in lines:
        words = line.split("#", 1)[0].split()
        if not words or words[0] in ("pfd_overlap_s", "divider_delay_s", "lockwin_s", "static_phase_s"):
            continue
        if words[0] == "band":
            words = [words[0], words[1], *(f"{float(value) + shift_hz:.6e}" for value in words[2:])]
        far.append(" ".join(words))
    return far


def test_drift_runs_back_from_the_far_end_with_each_end_trips(model, tmp_path):
    lines = case_lines()
    home = tmp_path / "home.txt"
    home.write_text("\n".join(lines + ["vtune_monitor_v 1.368 0.043 0.428 0.046"]) + "\n")
    far = tmp_path / "far.txt"
    far.write_text("\n".join(shifted_far(lines, -20e6) + ["vtune_monitor_v 1.305 0.049 0.399 0.060"]) + "\n")

    # Calibrate at home and drift down in frequency, then calibrate there and drift back
    forward = model("drift", home, far, "--modulus", "24", "--ms", "0.3")
    assert forward.returncode == 0, forward.stderr
    back = model("drift", home, far, "--from", "far", "--modulus", "24", "--ms", "0.3")
    assert back.returncode == 0, back.stderr
    out, home_again = figures(forward.stdout), figures(back.stdout)
    assert out["drift_losses"] == home_again["drift_losses"] == 0

    # The bands fall on the way out, so vtune rises, and rise on the way back, so it falls
    assert 100 < out["drift_vtune_mv"] < 250
    assert -250 < home_again["drift_vtune_mv"] < -100
    assert out["drift_trip_hi_start_v"] == home_again["drift_trip_hi_end_v"] == 1.368
    assert out["drift_trip_lo_end_v"] == home_again["drift_trip_lo_start_v"] == 0.399
    assert home_again["drift_hysteresis_lo_start_mv"] == 60.0 and home_again["drift_hysteresis_hi_end_mv"] == 43.0


def test_drift_from_the_far_end_fails_on_a_band_that_it_lacks(model, params_file):
    result = model("drift", params_file, FAR, "--from", "far", "--modulus", "24")
    assert result.returncode == 1
    assert "the logic visits band 0, which the characterisation file lacks (it holds band 6, 10)" in result.stderr
    result = model("drift", params_file, FAR, "--from", "middle", "--modulus", "24")
    assert result.returncode == 2 and "--from takes home or far" in result.stderr
