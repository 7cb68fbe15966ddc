"""Lock window bench against stand-ins with known windows"""

import pathlib
import re
import subprocess
import sys

import pytest

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "lockwin" / "lockwin.cir"

# Detector stand-in, its outputs unused by the window stand-ins
DETECTOR = """\
.subckt pfd ref div up upb dn dnb vdd vss
rup up vss 1meg
rupb upb vss 1meg
rdn dn vss 1meg
rdnb dnb vss 1meg
.ends pfd
"""

# Window stand-in: a flag rises when its clock, delayed by its window, is already high at the other
# clock's edge, so the reference half flags leads above wref and the divided-clock half above wdiv
WINDOW = """\
.subckt lockwin ref div up dn lead_ref lead_div vdd vss wref=1n wdiv=1n rref=1 rlow=1e12 rhigh=1e12
aclocks [ref div] [dref ddiv] adc
.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
aref dref drefw delayref
.model delayref d_buffer(rise_delay={wref} fall_delay=1e-12)
adiv ddiv ddivw delaydiv
.model delaydiv d_buffer(rise_delay={wdiv} fall_delay=1e-12)
aflagref drefw ddiv zero zero qref nqref flop
aflagdiv ddivw dref zero zero qdiv nqdiv flop
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12 ic=0)
azero zero tielow
.model tielow d_pulldown
aout [qref qdiv] [outref outdiv] dac
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=1e-11 t_fall=1e-11)
rref outref lead_ref {rref}
rdiv outdiv lead_div 1
rlow lead_ref vss {rlow}
rhigh lead_ref vdd {rhigh}
.ends lockwin
"""

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$", re.M)


def run_bench(tmp_path, cells, instance_params=""):
    """Run the bench deck on the given cells and return its figures and its exit code."""
    deck = DECK.read_text().splitlines()
    body = [line for line in deck[1:] if not line.startswith(".include")]
    if instance_params:
        body = [line + " " + instance_params if line.startswith("xwin ") else line for line in body]
    text = "* lockwin bench on stand-ins\n.param vdd=1.8\n" + cells + "\n".join(body) + "\n"
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"lockwin test: running {instance_params or 'no stand-in window'}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          check=False)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return figures, done.returncode


def window(tmp_path, wref, wdiv, rref="1", rlow="1e12", rhigh="1e12"):
    params = f"wref={wref}n wdiv={wdiv}n rref={rref} rlow={rlow} rhigh={rhigh}"
    figures, code = run_bench(tmp_path, DETECTOR + WINDOW, params)
    assert code == 0
    return figures


def test_unequal_windows(tmp_path):
    figures = window(tmp_path, 0.8, 1.3)
    assert [figures[f"flag_ref_{lead}"] for lead in ("0p5", "1", "2")] == [0, 1, 1]
    assert [figures[f"flag_div_{lead}"] for lead in ("0p5", "1", "2")] == [0, 0, 1]
    assert figures["flag_smallest_ns"] == 2
    assert figures["quiet_largest_ns"] == 0.5
    assert figures["false_flags"] == 0
    assert figures["window_ref_ns"] == pytest.approx(0.8, abs=0.03)
    assert figures["window_div_ns"] == pytest.approx(1.3, abs=0.03)


def test_unequal_windows_swapped(tmp_path):
    figures = window(tmp_path, 1.3, 0.8)
    assert [figures[f"flag_ref_{lead}"] for lead in ("0p5", "1", "2")] == [0, 0, 1]
    assert [figures[f"flag_div_{lead}"] for lead in ("0p5", "1", "2")] == [0, 1, 1]
    assert figures["flag_smallest_ns"] == 2
    assert figures["quiet_largest_ns"] == 0.5
    assert figures["window_ref_ns"] == pytest.approx(1.3, abs=0.03)
    assert figures["window_div_ns"] == pytest.approx(0.8, abs=0.03)


def test_narrow_window(tmp_path):
    figures = window(tmp_path, 0.65, 0.65)
    assert figures["flag_smallest_ns"] == 1
    assert figures["quiet_largest_ns"] == 0.5
    assert figures["window_ref_ns"] == pytest.approx(0.65, abs=0.03)
    assert figures["window_div_ns"] == pytest.approx(0.65, abs=0.03)


def test_reference_never_flagged(tmp_path):
    figures = window(tmp_path, 1.0, 1.0, rref="1e12", rlow="1e3")
    assert figures["flag_ref_2"] == 0
    assert figures["flag_smallest_ns"] == 6.25
    assert "window_ref_ns" not in figures
    assert figures["window_div_ns"] == pytest.approx(1.0, abs=0.03)


def test_reference_always_flagged(tmp_path):
    figures = window(tmp_path, 1.0, 1.0, rref="1e12", rhigh="1e3")
    assert figures["flag_ref_0p5"] == 1
    assert figures["quiet_largest_ns"] == 0
    assert figures["false_flags"] > 0
    assert "window_ref_ns" not in figures


def test_missing_window_cell_fails(tmp_path):
    figures, code = run_bench(tmp_path, DETECTOR)
    assert code != 0 or "flag_smallest_ns" not in figures
    assert "window_ref_ns" not in figures
