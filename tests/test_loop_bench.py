# Loop bench readings

import importlib.machinery
import importlib.util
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
