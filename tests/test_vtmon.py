"""Tuning voltage monitor bench against stand-ins with known thresholds"""

import pathlib
import re
import subprocess
import sys

import pytest

DECK = pathlib.Path(__file__).resolve().parents[1] / "benches" / "vtmon" / "vtmon.cir"

# Monitor stand-in: each flag is a latch on the filtered vtune whose threshold moves by its hysteresis with its
# own state, so vt_hi rises at high + high_hysteresis / 2 and falls at high - high_hysteresis / 2, and vt_lo rises
# at low - low_hysteresis / 2 and falls at low + low_hysteresis / 2. While en is low both flags sit at off_level.
MONITOR = """\
.subckt vtmon vtune en vdd vss vt_hi vt_lo high=1.35 high_hysteresis=0.04 low=0.45 low_hysteresis=0.02
+ tau=4n on_current=10u off_current=1n off_level=0 load=5f
cload vtune vss {load}
bfollow follow vss v=v(vtune)
rfilter follow filtered 1k
cfilter filtered vss {tau/1k}
bhigh hix vss v={vdd}*(v(en) > {vdd/2} ? 0.5*(1+tanh((v(filtered)-{high}-{high_hysteresis}/2+{high_hysteresis}*v(hiq)/{vdd})/0.1m)) : {off_level})
rhigh hix hiq 100
chigh hiq vss 10f
blow lox vss v={vdd}*(v(en) > {vdd/2} ? 0.5*(1+tanh(({low}-{low_hysteresis}/2+{low_hysteresis}*v(loq)/{vdd}-v(filtered))/0.1m)) : {off_level})
rlow lox loq 100
clow loq vss 10f
rhiout hiq vt_hi 1
rloout loq vt_lo 1
bsupply vdd vss i=v(en) > {vdd/2} ? {on_current} : {off_current}
.ends vtmon
"""

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$", re.M)


def run_bench(tmp_path, cells, instance_params=""):
    """Run the bench deck on the given cells and return its figures and its exit code."""
    deck = DECK.read_text().splitlines()
    body = [line for line in deck[1:] if not line.startswith(".include")]
    if instance_params:
        body = [line + " " + instance_params if line.startswith("xmon ") else line for line in body]
    text = "* vtmon bench on stand-ins\n.param vdd=1.8\n" + cells + "\n".join(body) + "\n"
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"vtmon test: running {instance_params or 'no stand-in monitor'}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                          check=False)
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return figures, done.returncode


def monitor(tmp_path, **params):
    figures, code = run_bench(tmp_path, MONITOR, " ".join(f"{name}={value}" for name, value in params.items()))
    assert code == 0
    return figures


def test_unequal_hysteresis(tmp_path):
    figures = monitor(tmp_path, high=1.35, high_hysteresis=0.04, low=0.45, low_hysteresis=0.02)
    assert figures["hi_trip_v"] == pytest.approx(1.37, abs=0.003)
    assert figures["hi_release_v"] == pytest.approx(1.33, abs=0.003)
    assert figures["lo_trip_v"] == pytest.approx(0.44, abs=0.003)
    assert figures["lo_release_v"] == pytest.approx(0.46, abs=0.003)
    assert figures["hi_trip_headroom_v"] == pytest.approx(0.43, abs=0.003)
    assert figures["hi_hysteresis_mv"] == pytest.approx(40, abs=4)
    assert figures["lo_hysteresis_mv"] == pytest.approx(20, abs=4)
    assert figures["false_toggles"] == 0
    assert figures["on_current_ua"] == pytest.approx(10, rel=0.02)
    assert figures["off_current_na"] == pytest.approx(1, rel=0.02)
    assert figures["off_flags_v"] < 0.01
    assert figures["vtune_load_ff"] == pytest.approx(5, rel=0.02)


def test_unequal_hysteresis_swapped(tmp_path):
    figures = monitor(tmp_path, high=1.32, high_hysteresis=0.02, low=0.48, low_hysteresis=0.04)
    assert figures["hi_trip_v"] == pytest.approx(1.33, abs=0.003)
    assert figures["hi_release_v"] == pytest.approx(1.31, abs=0.003)
    assert figures["lo_trip_v"] == pytest.approx(0.46, abs=0.003)
    assert figures["lo_release_v"] == pytest.approx(0.50, abs=0.003)
    assert figures["hi_trip_headroom_v"] == pytest.approx(0.47, abs=0.003)
    assert figures["hi_hysteresis_mv"] == pytest.approx(20, abs=4)
    assert figures["lo_hysteresis_mv"] == pytest.approx(40, abs=4)
    assert figures["false_toggles"] == 0


def test_larger_load(tmp_path):
    figures = monitor(tmp_path, load="12f", on_current="25u")
    assert figures["vtune_load_ff"] == pytest.approx(12, rel=0.02)
    assert figures["on_current_ua"] == pytest.approx(25, rel=0.02)


def test_ripple_without_filter_toggles(tmp_path):
    figures = monitor(tmp_path, tau="1p", high_hysteresis=0.02, low_hysteresis=0.02)
    assert figures["false_toggles"] > 10


def test_flags_high_while_off(tmp_path):
    figures = monitor(tmp_path, off_level=1)
    assert figures["off_flags_v"] == pytest.approx(1.8, abs=0.01)
    assert figures["false_toggles"] > 0


def test_flag_never_rises_fails(tmp_path):
    figures, code = run_bench(tmp_path, MONITOR, "high=2.5")
    assert code != 0
    assert "hi_trip_v" not in figures
    assert "false_toggles" not in figures


def test_missing_monitor_cell_fails(tmp_path):
    figures, code = run_bench(tmp_path, "")
    assert code != 0 or "hi_trip_v" not in figures
    assert "false_toggles" not in figures
