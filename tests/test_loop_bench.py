# Loop bench readings

import importlib.machinery
import importlib.util
import math
from pathlib import Path

import pytest

RUN = Path(__file__).resolve().parent.parent / "benches" / "loop" / "run"


def load_bench():
    loader = importlib.machinery.SourceFileLoader("loop_bench", str(RUN))
    spec = importlib.util.spec_from_loader("loop_bench", loader)
    module = importlib.util.module_from_spec(spec)
    loader.exec_module(module)
    return module


bench = load_bench()


def cycles_file(tmp_path, errors, header="cycle,t_ref_ns,error_ps"):
    rows = [header] + [f"{index},{6.5 + 12.5 * index:.6f},{error:.4f}" for index, error in enumerate(errors)]
    path = tmp_path / "cycles.csv"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_read_cycles(tmp_path):
    cycles = bench.read_cycles(cycles_file(tmp_path, [200.0, 185.5, -3.25]))
    assert cycles == [(6.5, 200.0), (19.0, 185.5), (31.5, -3.25)]


def test_settled_phase_takes_the_last_ten(tmp_path):
    # Twenty cycles, the last ten alternating about -19 ps
    errors = [100.0] * 10 + [-18.0, -20.0] * 5
    assert bench.settled_phase(bench.read_cycles(cycles_file(tmp_path, errors))) == pytest.approx(-19.0, abs=1e-9)
    errors = [-18.0, -20.0] * 5 + [100.0] * 10
    assert bench.settled_phase(bench.read_cycles(cycles_file(tmp_path, errors))) == pytest.approx(100.0, abs=1e-9)


def test_settled_phase_needs_ten_cycles(tmp_path):
    with pytest.raises(SystemExit):
        bench.settled_phase(bench.read_cycles(cycles_file(tmp_path, [1.0] * 9)))


def test_read_cycles_refuses_garbled_files(tmp_path):
    with pytest.raises(SystemExit):
        bench.read_cycles(cycles_file(tmp_path, [1.0, 2.0], header="cycle,t_ns,error_ps"))
    path = cycles_file(tmp_path, [1.0, 2.0])
    path.write_text(path.read_text() + "2,31.5,x\n")
    with pytest.raises(SystemExit):
        bench.read_cycles(path)
    path.write_text("cycle,t_ref_ns,error_ps\n0,6.5\n")
    with pytest.raises(SystemExit):
        bench.read_cycles(path)
    with pytest.raises(SystemExit):
        bench.read_cycles(cycles_file(tmp_path, []))


def test_mean_over_a_ramp():
    times = [float(t) for t in range(11)]
    values = [2.0 * t for t in times]
    assert bench.mean_over(times, values, 2.5, 7.5) == pytest.approx(10.0, abs=1e-12)
    assert bench.mean_over(times, values, 0.0, 10.0) == pytest.approx(10.0, abs=1e-12)
    assert bench.mean_over(times, values, 9.0, 10.0) == pytest.approx(19.0, abs=1e-12)


def test_mean_over_refuses_a_window_off_the_wave():
    times = [0.0, 1.0, 2.0]
    values = [1.0, 1.0, 1.0]
    for start, stop in ((1.5, 0.5), (-0.5, 1.0), (1.0, 2.5), (1.0, 1.0)):
        with pytest.raises(SystemExit):
            bench.mean_over(times, values, start, stop)


def loop_wave(tmp_path, vtune, stop_ns=500.0, step_ps=5.0, name="v(vtune)"):
    """A loop record with vtune given as a function of time in seconds."""
    rows = [f" time v(ref) v(div) {name}"]
    count = int(round(stop_ns * 1e3 / step_ps))
    for index in range(count + 1):
        time = index * step_ps * 1e-12
        rows.append(f" {time:.6e} 0 0 {vtune(time):.9f}")
    path = tmp_path / "loop.txt"
    path.write_text("\n".join(rows) + "\n")
    return path


def test_closed_loop_point_takes_the_last_ten_cycles(tmp_path):
    # 40 cycles from 6.5 ns, vtune 0.5 V before the last eleven edges and 0.88 V with 3.84 GHz ripple after them.
    # The divided edge falls 1.25 ps further back each cycle, so the oscillator runs 100 ppm slow at N = 24.
    errors = [20.0 + 1.25 * index for index in range(40)]
    cycles = bench.read_cycles(cycles_file(tmp_path, errors))
    window = cycles[-11][0] * 1e-9
    path = loop_wave(tmp_path, lambda t: 0.5 if t < window else 0.88 + 0.09 * math.sin(2 * math.pi * 3.84e9 * t))
    vtune, frequency = bench.closed_loop_point(path, cycles, 24)
    assert vtune == pytest.approx(0.88, abs=2e-4)
    assert frequency == pytest.approx(24 / 12.50125e-9, abs=1.0)
    assert frequency / (24 * 80e6) - 1 == pytest.approx(-100e-6, abs=0.1e-6)

    # A divided edge drawing forward each cycle gives a fast oscillator, at N = 25 here
    errors = [20.0 - 1.25 * index for index in range(40)]
    vtune, frequency = bench.closed_loop_point(path, bench.read_cycles(cycles_file(tmp_path, errors)), 25)
    assert frequency == pytest.approx(25 / 12.49875e-9, abs=1.0)


def test_closed_loop_point_refuses_short_runs_and_missing_vtune(tmp_path):
    path = loop_wave(tmp_path, lambda t: 0.9, stop_ns=200.0)
    with pytest.raises(SystemExit):
        bench.closed_loop_point(path, bench.read_cycles(cycles_file(tmp_path, [1.0] * 10)), 24)
    with pytest.raises(SystemExit):
        bench.closed_loop_point(path, bench.read_cycles(cycles_file(tmp_path, [1.0] * 40)), 24)
    path = loop_wave(tmp_path, lambda t: 0.9, name="v(vtune_x)")
    with pytest.raises(SystemExit):
        bench.closed_loop_point(path, bench.read_cycles(cycles_file(tmp_path, [1.0] * 30)), 24)
