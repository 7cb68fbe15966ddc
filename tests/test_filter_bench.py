"""Filter bench against ideal filters of known values"""

import pathlib
import re
import subprocess
import sys

import pytest

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "filter" / "filter.cir"
FIGURE = re.compile(r"^(filter_[a-z0-9_]+) = (\S+)$", re.M)


def ideal_filter(resistance, c1, shunt=0.1e-12):
    return (".subckt loop_filter vtune c1 hold vset vdd vss\n"
            f"rzero vtune c1 {resistance:g}\ncint c1 vss {c1:g}\ncshunt vtune vss {shunt:g}\n"
            ".ends loop_filter\n")


def run_bench(tmp_path, cells):
    """Run the bench deck on the given filter and return its figures and exit code."""
    body = DECK.read_text().splitlines()[1:]
    (tmp_path / "run.sp").write_text("* filter bench on an ideal filter\n.param vdd=1.8\n" + cells +
                                     "\n".join(body) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("filter test: running ngspice", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return figures, done.returncode, done.stdout + done.stderr


@pytest.mark.parametrize("resistance, c1", [(23.5e3, 48e-12), (11.75e3, 48e-12), (23.5e3, 24e-12)])
def test_known_filters(tmp_path, resistance, c1):
    figures, code, _ = run_bench(tmp_path, ideal_filter(resistance, c1))
    assert code == 0
    assert figures["filter_r_kohm"] == pytest.approx(resistance / 1e3, rel=0.01)
    assert figures["filter_c1_pf"] == pytest.approx(c1 * 1e12, rel=0.02)


def test_missing_filter_fails(tmp_path):
    figures, code, text = run_bench(tmp_path, "")
    assert code != 0 and not figures
    assert "unknown subckt" in text
