# Clock multiplexer and varactor switch bench

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Load the bench under its own name, because other benches are also modules named bench
SPEC = importlib.util.spec_from_file_location("dclkmux_bench", ROOT / "benches" / "dclkmux" / "bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

Failure = bench.Failure
STEP = 1e-12
VDD = 1.8
LEVEL = VDD / 2


def times(stop=10e-9, step=STEP):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def square(record, frequency, delay=0.0, duty=0.5, edge=30e-12):
    """A 0 to VDD trapezoid that rises through LEVEL at delay and stays high for duty of each period."""
    period = 1 / frequency
    ramp = edge / period
    values = []
    for t in record:
        phase = ((t - delay) % period) / period
        if phase < ramp / 2 or phase > 1 - ramp / 2:
            distance = phase if phase < 0.5 else phase - 1
            share = 0.5 + distance / ramp
        elif phase < duty - ramp / 2:
            share = 1.0
        elif phase < duty + ramp / 2:
            share = 0.5 - (phase - duty) / ramp
        else:
            share = 0.0
        values.append(VDD * share)
    return values


def test_duty_of_known_waves():
    print("dclkmux test: duties of 50, 40 and 62 % at 2.2 GHz")
    record = times()
    for share in (0.5, 0.4, 0.62):
        assert bench.duty(record, square(record, 2.2e9, duty=share), LEVEL, 1e-9) == pytest.approx(share, abs=0.002)


def test_duty_of_an_inverted_wave_is_its_complement():
    print("dclkmux test: an inverted 35 % wave reads 65 %")
    record = times()
    inverted = [VDD - value for value in square(record, 2.2e9, duty=0.35)]
    assert bench.duty(record, inverted, LEVEL, 1e-9) == pytest.approx(0.65, abs=0.002)


def test_delay_of_rising_and_falling_edges():
    print("dclkmux test: 140 ps on both edges, then a 30 ps shorter high time")
    record = times()
    source = square(record, 2.2e9)
    delayed = square(record, 2.2e9, delay=140e-12)
    assert bench.delay(record, source, delayed, LEVEL, 1e-9, True) == pytest.approx(140e-12, abs=1e-12)
    assert bench.delay(record, source, delayed, LEVEL, 1e-9, False) == pytest.approx(140e-12, abs=1e-12)

    # A high time 30 ps shorter moves only the fall, so a swapped edge would show
    period = 1 / 2.2e9
    shorter = square(record, 2.2e9, delay=140e-12, duty=0.5 - 30e-12 / period)
    assert bench.delay(record, source, shorter, LEVEL, 1e-9, True) == pytest.approx(140e-12, abs=1e-12)
    assert bench.delay(record, source, shorter, LEVEL, 1e-9, False) == pytest.approx(110e-12, abs=1e-12)


def test_delay_of_an_inverted_output_is_not_its_own():
    print("dclkmux test: an inverted output reads half a period more on the rising edge")
    record = times()
    source = square(record, 2.2e9)
    inverted = [VDD - value for value in square(record, 2.2e9, delay=100e-12)]
    period = 1 / 2.2e9
    assert bench.delay(record, source, inverted, LEVEL, 1e-9, True) == pytest.approx(100e-12 + period / 2, abs=1e-12)


def test_period_spread_of_a_clean_clock_is_small():
    print("dclkmux test: a clean 2.2 GHz clock holds its period")
    record = times()
    assert bench.period_spread(record, square(record, 2.2e9), LEVEL, 1e-9, 1 / 2.2e9) < 0.002


def test_period_spread_shows_a_leaking_idle_clock():
    print("dclkmux test: the OR of 2.2 and 1.7 GHz clocks breaks the period")
    record = times()
    active, idle = square(record, 2.2e9), square(record, 1.7e9, delay=37e-12, duty=0.3)
    mixed = [max(first, second) for first, second in zip(active, idle)]
    assert bench.period_spread(record, mixed, LEVEL, 1e-9, 1 / 2.2e9) > 0.2


def test_period_spread_shows_a_halved_clock():
    print("dclkmux test: a 1.1 GHz output against a 2.2 GHz input reads 100 %")
    record = times(stop=20e-9)
    assert bench.period_spread(record, square(record, 1.1e9), LEVEL, 1e-9, 1 / 2.2e9) == pytest.approx(1.0, abs=0.01)


def test_on_resistance_of_known_currents():
    print("dclkmux test: 1 mV driving 2 uA and 1 uA reads 500 and 1000 Ohm")
    assert bench.on_resistance(1e-3, [-2e-6, -1e-6]) == pytest.approx([500.0, 1000.0])


def test_on_resistance_rejects_current_the_wrong_way():
    print("dclkmux test: a current flowing from vtune into the gate side fails")
    with pytest.raises(Failure):
        bench.on_resistance(1e-3, [-2e-6, 1e-6])
    with pytest.raises(Failure):
        bench.on_resistance(1e-3, [0.0])
    with pytest.raises(Failure):
        bench.on_resistance(1e-3, [float("nan")])
    with pytest.raises(Failure):
        bench.on_resistance(1e-3, [])


def test_capacitance_of_a_known_current():
    print("dclkmux test: 6 fF at 10 MHz")
    current = 2 * math.pi * 10e6 * 6e-15
    assert bench.capacitance(current, 10e6) == pytest.approx(6e-15, rel=1e-9)
    with pytest.raises(Failure):
        bench.capacitance(-current, 10e6)
    with pytest.raises(Failure):
        bench.capacitance(current, 0)


def test_worst_takes_the_largest_in_either_order():
    print("dclkmux test: the worst of 700 and 900 Ohm in both orders")
    assert bench.worst([700.0, 900.0]) == 900.0
    assert bench.worst([900.0, 700.0]) == 900.0
    with pytest.raises(Failure):
        bench.worst([])


def test_pole_of_known_values():
    print("dclkmux test: 1 kOhm on 1.3 pF sits at 122 MHz")
    assert bench.pole_hz(1e3, 1.3e-12) == pytest.approx(122.4e6, rel=1e-3)
    with pytest.raises(Failure):
        bench.pole_hz(0, 1.3e-12)


def test_levels_span_the_tuning_window():
    print("dclkmux test: eleven levels from 0.35 V to VDD - 0.35 V")
    points = bench.levels(1.71)
    assert len(points) == 11
    assert points[0] == pytest.approx(0.35)
    assert points[-1] == pytest.approx(1.36)
    assert points[5] == pytest.approx(0.855)


def test_short_or_garbled_records_fail():
    print("dclkmux test: short, mismatched, non-finite and unsorted records fail")
    record = times()
    wave = square(record, 2.2e9)
    with pytest.raises(Failure):
        bench.duty(record[:2], wave[:2], LEVEL, 0)
    with pytest.raises(Failure):
        bench.duty(record, wave[:-5], LEVEL, 1e-9)
    with pytest.raises(Failure):
        bench.duty(record, wave[:100] + [float("nan")] + wave[101:], LEVEL, 1e-9)
    with pytest.raises(Failure):
        bench.delay(list(reversed(record)), wave, wave, LEVEL, 1e-9)


def test_a_flat_output_fails():
    print("dclkmux test: an output that never switches fails every measure")
    record = times()
    flat = [0.0] * len(record)
    with pytest.raises(Failure):
        bench.duty(record, flat, LEVEL, 1e-9)
    with pytest.raises(Failure):
        bench.delay(record, square(record, 2.2e9), flat, LEVEL, 1e-9)
    with pytest.raises(Failure):
        bench.period_spread(record, flat, LEVEL, 1e-9, 1 / 2.2e9)


def test_the_multiplexer_reader_rejects_missing_and_garbled_files(tmp_path):
    print("dclkmux test: the multiplexer run's reader fails on a missing file, column or field")
    job = bench.mux_job(tmp_path, "header.spice", "netlist.spice", VDD, 0)
    with pytest.raises(Failure):
        job.read(tmp_path, "", {})
    (tmp_path / "mux.txt").write_text("time v(dclk2) v(dclk4) i(vmuxsupply)\n0 0 0 0\n1e-12 0 0 0\n")
    with pytest.raises(Failure, match="column"):
        job.read(tmp_path, "", {})
    (tmp_path / "mux.txt").write_text("time v(dclk2) v(dclk4) v(dclk) v(div) i(vmuxsupply)\n0 0 0 0\n")
    with pytest.raises(Failure):
        job.read(tmp_path, "", {})


def test_the_multiplexer_reader_measures_a_known_run(tmp_path):
    print("dclkmux test: a written 2.2 GHz run reads back 50 % duty and 140 ps")
    record = times(stop=12e-9, step=2e-12)
    source, output = square(record, 2.2e9), square(record, 2.2e9, delay=140e-12)
    idle = square(record, 1.7e9)
    rows = ["time v(dclk2) v(dclk4) v(dclk) v(div) i(vmuxsupply)"]
    rows += [f"{t:.6e} {a:.6e} {b:.6e} {c:.6e} 0 -2e-4" for t, a, b, c in zip(record, source, idle, output)]
    (tmp_path / "mux.txt").write_text("\n".join(rows) + "\n")
    result = bench.mux_job(tmp_path, "header.spice", "netlist.spice", VDD, 0).read(tmp_path, "", {})
    assert result["duty_out"] == pytest.approx(0.5, abs=0.003)
    assert result["delay_rise"] == pytest.approx(140e-12, abs=2e-12)
    assert result["delay_fall"] == pytest.approx(140e-12, abs=2e-12)
    assert result["current"] == pytest.approx(2e-4)
    assert result["spread"] < 0.01


def test_the_switch_reader_rejects_missing_files(tmp_path):
    print("dclkmux test: the switch run's reader fails without its sweep or an AC point")
    job = bench.switch_job(tmp_path, "header.spice", "netlist.spice", VDD)
    with pytest.raises(Failure):
        job.read(tmp_path, "", {})
    points = bench.levels(VDD)
    rows = ["v-sweep i(voffset) i(vmeter) v(gateoff)"]
    rows += [f"{level:.5f} -1.5e-6 1e-12 {VDD / 2:.5f}" for level in points]
    (tmp_path / "dc.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(Failure):
        job.read(tmp_path, "", {})

    # With every AC point present it reads 667 Ohm and 6 fF
    for index in range(len(points)):
        (tmp_path / f"ac{index}.txt").write_text(f"frequency offimag\n1e7 {2 * math.pi * 1e7 * 6e-15:.6e}\n")
    result = job.read(tmp_path, "", {})
    assert bench.worst(result["ron"]) == pytest.approx(666.7, rel=1e-3)
    assert bench.worst(result["coff"]) == pytest.approx(6e-15, rel=1e-3)
