# 4 GHz core bench

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "vco4"))

import bench  # noqa: E402

Failure = bench.fixture.Failure
POINTS = [0.2, 0.4, 0.8, 0.9, 1.0, 1.4, 1.6]


def line(slope=280e6, at_vmid=3.9e9, vmid=0.9, shift=0.0):
    """Frequencies of a straight tuning curve, moved along vtune by shift."""
    return [at_vmid + slope * (vtune - shift - vmid) for vtune in POINTS]


def tank(frequency, stop=40e-9, step=5e-12, phase=0.3):
    times = [index * step for index in range(int(stop / step) + 1)]
    positive = [0.5 + 0.3 * math.sin(2 * math.pi * frequency * t + phase) for t in times]
    negative = [0.5 - 0.3 * math.sin(2 * math.pi * frequency * t + phase) for t in times]
    return times, positive, negative


def test_frequency_of_a_known_tone():
    print("vco4 test: frequency of 3.9 and 4.1 GHz tones")
    for expected in (3.9e9, 4.1e9):
        times, positive, negative = tank(expected)
        assert bench.frequency(times, positive, negative, 30e-9) == pytest.approx(expected, rel=1e-4)


def test_frequency_needs_enough_cycles():
    times, positive, negative = tank(3.9e9)
    with pytest.raises(Failure, match="whole cycles"):
        bench.frequency(times, positive, negative, 39e-9)
    flat = [0.5] * len(times)
    with pytest.raises(Failure, match="no oscillation"):
        bench.frequency(times, flat, flat, 30e-9)


def test_interpolation_both_ways():
    print("vco4 test: frequency at a vtune and vtune for a frequency")
    curve = line()
    assert bench.at_vtune(POINTS, curve, 0.85) == pytest.approx(3.9e9 - 14e6)
    assert bench.vtune_for(POINTS, curve, 3.9e9 + 28e6) == pytest.approx(1.0)
    assert bench.vtune_for(POINTS, curve, bench.at_vtune(POINTS, curve, 0.63)) == pytest.approx(0.63)


def test_interpolation_refuses_bad_curves():
    curve = line()
    with pytest.raises(Failure, match="outside the curve"):
        bench.at_vtune(POINTS, curve, 1.7)
    with pytest.raises(Failure, match="outside the curve"):
        bench.vtune_for(POINTS, curve, 5e9)
    with pytest.raises(Failure, match="one value each"):
        bench.at_vtune(POINTS, curve[:-1], 0.9)
    with pytest.raises(Failure, match="do not rise"):
        bench.at_vtune(list(reversed(POINTS)), curve, 0.9)
    bent = curve[:3] + [curve[2] - 1e6] + curve[4:]
    with pytest.raises(Failure, match="does not rise"):
        bench.vtune_for(POINTS, bent, curve[5])


def test_gain_near_vmid():
    print("vco4 test: tuning gain at vmid")
    assert bench.gain_near(POINTS, line(), 0.9) == pytest.approx(280e6)
    assert bench.gain_near(POINTS, line(slope=140e6), 0.9) == pytest.approx(140e6)
    # A kink at vmid gives the mean of the two slopes
    kinked = [3.9e9 + (300e6 if v > 0.9 else 200e6) * (v - 0.9) for v in POINTS]
    assert bench.gain_near(POINTS, kinked, 0.9) == pytest.approx(250e6)


def test_vtune_move_sign_in_both_orders():
    print("vco4 test: vtune move between two curves")
    home, far = line(), line(shift=0.3)
    assert bench.vtune_move(POINTS, home, far, 0.9) == pytest.approx(0.3)
    assert bench.vtune_move(POINTS, far, home, 0.9) == pytest.approx(-0.3)
    assert bench.vtune_move(POINTS, home, line(shift=-0.12), 0.9) == pytest.approx(-0.12)


def test_target_window():
    print("vco4 test: calibration targets that keep the far end in the window")
    home = line()
    # 100 MHz lower at the far end: targets above 1.45 - 100/280 V leave the far vtune past 1.45 V
    low, high, shared = bench.target_window(POINTS, home, [f - 100e6 for f in home], 0.35, 1.45)
    assert low == pytest.approx(0.35)
    assert high == pytest.approx(1.45 - 100 / 280)
    assert shared == pytest.approx(1.1 * 280e6 - 100e6)
    # The same move upwards cuts the window at its low end instead
    low, high, shared = bench.target_window(POINTS, home, [f + 100e6 for f in home], 0.35, 1.45)
    assert low == pytest.approx(0.35 + 100 / 280)
    assert high == pytest.approx(1.45)
    low, high, shared = bench.target_window(POINTS, home, [f - 400e6 for f in home], 0.35, 1.45)
    assert low is None and high is None
    assert shared == pytest.approx(1.1 * 280e6 - 400e6)


def test_header_at_changes_the_temperature_alone():
    header = "* ss_hot\n.lib /pdk/models.lib ss\n.temp 85\n.param vdd=1.71\n"
    cold = bench.header_at(header, -40)
    assert ".temp -40\n" in cold and ".temp 85" not in cold
    assert cold.replace(".temp -40", ".temp 85") == header
    with pytest.raises(Failure, match="0 .temp lines"):
        bench.header_at("* none\n.param vdd=1.8\n", -40)
    with pytest.raises(Failure, match="2 .temp lines"):
        bench.header_at(header + ".temp 27\n", -40)


def test_tune_reader_refuses_missing_or_garbled_output(tmp_path):
    print("vco4 test: tuning deck output that must fail")
    job = bench.tune_job(tmp_path, "home", tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    with pytest.raises(Failure, match="can't be read"):
        job.read(tmp_path, "core_ma = 3.8\n", {})
    (tmp_path / "tune.txt").write_text("time v(p0) v(n0)\n0 0.5 nan\n")
    with pytest.raises(Failure, match="not finite"):
        job.read(tmp_path, "core_ma = 3.8\n", {})
    times, positive, negative = tank(3.9e9)
    rows = "".join(f"{t} {p} {n}\n" for t, p, n in zip(times, positive, negative))
    (tmp_path / "tune.txt").write_text("time v(p0) v(n0)\n" + rows)
    with pytest.raises(Failure, match="no column v\\(p1\\)"):
        job.read(tmp_path, "core_ma = 3.8\n", {})


def test_tune_reader_reads_every_point(tmp_path):
    job = bench.tune_job(tmp_path, "home", tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    expected = [3.7e9 + 0.05e9 * index for index in range(len(bench.POINTS_V))]
    columns, waves = ["time"], []
    times = None
    for index, value in enumerate(expected):
        times, positive, negative = tank(value)
        columns += [f"v(p{index})", f"v(n{index})"]
        waves += [positive, negative]
    rows = "".join(" ".join(str(v) for v in (t, *(wave[i] for wave in waves))) + "\n" for i, t in enumerate(times))
    (tmp_path / "tune.txt").write_text(" ".join(columns) + "\n" + rows)
    result = job.read(tmp_path, "core_ma = 3.796\n", {})
    assert result["frequencies"] == pytest.approx(expected, rel=1e-4)
    assert result["core_ma"] == pytest.approx(3.796)
    with pytest.raises(Failure, match="no core_ma"):
        job.read(tmp_path, "", {})


def test_loop_gain_reader(tmp_path):
    print("vco4 test: loop gain from the AC sweep")
    job = bench.loop_gain_job(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8)
    # Susceptance crosses zero at 4 GHz, where the pair gives -12 mS against 4 mS of loss
    rows = [(3.9e9, -1e-3, -12e-3, 4e-3), (4.1e9, 1e-3, -12e-3, 4e-3)]
    text = "frequency susceptance gpair gloss\n" + "".join(" ".join(str(v) for v in row) + "\n" for row in rows)
    (tmp_path / "loop_gain.txt").write_text(text)
    assert job.read(tmp_path, "", {}) == pytest.approx(3.0)
    (tmp_path / "loop_gain.txt").write_text(text.replace("gloss", "gtank"))
    with pytest.raises(Failure, match="no column gloss"):
        job.read(tmp_path, "", {})


def bank_lines(codes=range(16), capacitance=lambda code: 60.0 + 30.0 * code, conductance=lambda code: 10.0 + code):
    return "".join(f"bank code {code} c_ff {capacitance(code)} g_us {conductance(code)}\n" for code in codes)


def test_bank_table_known_answers():
    print("vco4 test: bank capacitance and Q from the AC lines")
    table = bench.bank_table("noise above\n" + bank_lines() + "done bank_q\n")
    assert len(table) == 16
    assert table[0][0] == pytest.approx(60.0) and table[15][0] == pytest.approx(510.0)
    # Q = 2 pi f C / G: 60 fF against 10 uS at 4 GHz, 510 fF against 25 uS
    assert table[0][1] == pytest.approx(2 * math.pi * 4e9 * 60e-15 / 10e-6)
    assert table[15][1] == pytest.approx(2 * math.pi * 4e9 * 510e-15 / 25e-6)
    # Lines in any order land at their own code
    shuffled = bank_lines(codes=reversed(range(16)))
    assert bench.bank_table(shuffled) == table


def test_bank_table_refuses_missing_or_garbled_lines():
    with pytest.raises(Failure, match="missing \\[7\\]"):
        bench.bank_table(bank_lines(codes=[code for code in range(16) if code != 7]))
    with pytest.raises(Failure, match="twice"):
        bench.bank_table(bank_lines() + "bank code 3 c_ff 150 g_us 13\n")
    with pytest.raises(Failure, match="no numbers"):
        bench.bank_table(bank_lines().replace("c_ff 150.0", "c_ff nan?"))
    with pytest.raises(Failure, match="give no Q"):
        bench.bank_table(bank_lines(conductance=lambda code: 0.0 if code == 5 else 10.0))
    with pytest.raises(Failure, match="printed 0 codes"):
        bench.bank_table("")


def test_bank_figures_pick_the_worst_in_either_order():
    print("vco4 test: bank steps and least Q")
    table = [(60.0, 90.0), (95.0, 40.0), (120.0, 55.0), (150.0, 30.0)]
    figures = bench.bank_figures(table)
    assert figures["c_band0_ff"] == 60.0 and figures["c_band15_ff"] == 150.0
    assert figures["step_min_ff"] == pytest.approx(25.0) and figures["step_max_ff"] == pytest.approx(35.0)
    assert figures["q_band15"] == 30.0 and figures["q_min"] == 30.0
    flipped = [(60.0, 30.0), (85.0, 55.0), (120.0, 40.0), (150.0, 90.0)]
    figures = bench.bank_figures(flipped)
    assert figures["step_min_ff"] == pytest.approx(25.0) and figures["step_max_ff"] == pytest.approx(35.0)
    assert figures["q_band15"] == 90.0 and figures["q_min"] == 30.0
