"""Static phase search against stand-in pumps of known zero"""

import pathlib
import re
import subprocess
import sys

import pytest

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "pump" / "static_phase.cir"
FIGURE = re.compile(r"^(static_phase_[a-z_]+) = (\S+)$", re.M)
SIGNED = re.compile(r"level (\S+), out .* signed offset (\S+) ps")
PERIOD = 12.5e-9

QUIET_CELLS = """
.subckt pfd ref div up upb dn dnb vdd vss
rup up vss 1k
rupb upb vss 1k
rdn dn vss 1k
rdnb dnb vss 1k
.ends pfd
.subckt bias en hold vsel0 vsel1 iref vbp vbn vset vdd vss
riref iref vss 1k
rvbp vbp vss 1k
rvbn vbn vss 1k
rvset vset vss 1k
.ends bias
.subckt loop_filter vtune c1 hold vset vdd vss
rzero vtune c1 23.5k
cint c1 vss 48p
cshunt vtune vss 0.1p
.ends loop_filter
"""


def stand_in_pump(phase_low, phase_high, up_gain=100e-6, down_gain=100e-6):
    """A pump whose mean output, once the hold is released, is the gain times the divider offset past a zero
    that moves with the level."""
    zero = f"({phase_low:g} + level * ({phase_high - phase_low:g}))"
    rate = f"(offset > {zero} ? {up_gain:g} : {down_gain:g}) * (offset - {zero}) / {PERIOD:g}"
    return (".subckt pump up upb dn dnb out iref t0 t1 t2 t3 t4 hold vset vdd vss\n"
            f"bout vss out i = {{{rate}}} * (v(hold, vss) < 0.9 ? 1 : 0)\n"
            "rhold out vset 1meg\n"
            ".ends pump\n")


# The deck moves the held level and the divider edge on their sources. The stand-in pump reads both as parameters,
# so here each move sets the parameter as well and resets.
LEVEL_ALTER = "  alter vlevel dc = $&held_level"
EDGE_ALTER = "  alter @vdivsrc[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 6.19e-9 12.5e-9 ]"


def with_parameters(lines):
    """The deck's lines with each source move also setting the parameter that the stand-in pump reads."""
    assert lines.count(LEVEL_ALTER) == 1 and lines.count(EDGE_ALTER) == 2, "the deck's source moves have changed"
    result = []
    for line in lines:
        result.append(line)
        if line == LEVEL_ALTER:
            result.append("  alterparam level = $point")
        elif line == EDGE_ALTER:
            result += ["  let stand_in_offset = delay - 22.5e-9", "  alterparam offset = $&stand_in_offset", "  reset"]
    return result


def run_bench(tmp_path, cells):
    """Run the deck on the given cells and return its figures, signed offsets, exit code and output."""
    lines = with_parameters(DECK.read_text().splitlines())
    body = [line for line in lines[1:] if not line.startswith(".include")]
    (tmp_path / "run.sp").write_text(lines[0] + "\n" + cells + "\n".join(body) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print("static phase test: running ngspice", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    signed = {float(level): float(value) for level, value in SIGNED.findall(done.stdout)}
    return figures, signed, done.returncode, text


@pytest.mark.parametrize("phase_low, phase_high", [(-30e-12, 20e-12), (20e-12, -30e-12)])
def test_worst_level_in_either_order(tmp_path, phase_low, phase_high):
    figures, signed, code, text = run_bench(tmp_path, QUIET_CELLS + stand_in_pump(phase_low, phase_high))
    assert code == 0 and "Error" not in text
    assert signed[0] == pytest.approx(phase_low * 1e12, abs=0.05)
    assert signed[0.5] == pytest.approx((phase_low + phase_high) / 2 * 1e12, abs=0.05)
    assert signed[1] == pytest.approx(phase_high * 1e12, abs=0.05)
    assert figures["static_phase_low_ps"] == pytest.approx(abs(phase_low) * 1e12, abs=0.05)
    assert figures["static_phase_high_ps"] == pytest.approx(abs(phase_high) * 1e12, abs=0.05)
    assert figures["static_phase_ps"] == pytest.approx(30, abs=0.05)


@pytest.mark.parametrize("gain", [50e-6, 200e-6])
def test_zero_does_not_depend_on_gain(tmp_path, gain):
    figures, signed, code, text = run_bench(tmp_path, QUIET_CELLS + stand_in_pump(35e-12, 5e-12, gain, gain))
    assert code == 0 and "Error" not in text
    assert signed == pytest.approx({0: 35, 0.5: 20, 1: 5}, abs=0.05)
    assert figures["static_phase_ps"] == pytest.approx(35, abs=0.05)


# A 10% step in gain right at the zero is the worst place for the secant, and costs up to about 1 ps
@pytest.mark.parametrize("phase_low, phase_high, up_gain, down_gain",
                         [(35e-12, 5e-12, 110e-6, 90e-6), (-35e-12, 5e-12, 90e-6, 110e-6)])
def test_gain_step_at_the_zero(tmp_path, phase_low, phase_high, up_gain, down_gain):
    cells = QUIET_CELLS + stand_in_pump(phase_low, phase_high, up_gain, down_gain)
    figures, signed, code, text = run_bench(tmp_path, cells)
    assert code == 0 and "Error" not in text
    expected = {0: phase_low * 1e12, 0.5: (phase_low + phase_high) / 2 * 1e12, 1: phase_high * 1e12}
    assert signed == pytest.approx(expected, abs=1.2)
    assert figures["static_phase_ps"] == pytest.approx(35, abs=1.2)


def test_first_run_on_the_zero(tmp_path):
    figures, signed, code, text = run_bench(tmp_path, QUIET_CELLS + stand_in_pump(-10e-12, -10e-12))
    assert code == 0 and "Error" not in text
    assert signed == pytest.approx({0: -10, 0.5: -10, 1: -10}, abs=0.05)
    assert figures["static_phase_ps"] == pytest.approx(10, abs=0.05)


def test_missing_pump_fails(tmp_path):
    figures, _, code, text = run_bench(tmp_path, QUIET_CELLS)
    assert code != 0 or "static_phase_ps" not in figures
    assert "pump" in text
