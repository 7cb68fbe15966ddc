# Quadrature divider bench

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Load the bench under its own name, because the 4 GHz core's bench is also a module named bench
SPEC = importlib.util.spec_from_file_location("div2iq_bench", ROOT / "benches" / "div2iq" / "bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

Failure = bench.Failure
STEP = 1e-12


def times(stop=20e-9, step=STEP):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def square(record, frequency, delay=0.0, duty=0.5, low=-0.4, high=0.4, edge=20e-12):
    """A trapezoidal wave rising through its middle at delay, high for duty of each period."""
    period = 1 / frequency
    values = []
    for t in record:
        phase = ((t - delay) % period) / period
        # Rise centred on phase 0, fall centred on phase duty
        ramp = edge / period
        if phase < ramp / 2 or phase > 1 - ramp / 2:
            distance = phase if phase < 0.5 else phase - 1
            share = 0.5 + distance / ramp
        elif phase < duty - ramp / 2:
            share = 1.0
        elif phase < duty + ramp / 2:
            share = 0.5 - (phase - duty) / ramp
        else:
            share = 0.0
        values.append(low + (high - low) * share)
    return values


def sine(record, frequency, delay=0.0, amplitude=0.4):
    return [amplitude * math.sin(2 * math.pi * frequency * (t - delay)) for t in record]


def test_phase_lag_of_known_delays():
    print("div2iq test: Q lagging I by 90, 80 and 100 degrees at 1.95 GHz")
    record = times()
    frequency = 1.95e9
    reference = square(record, frequency)
    for degrees in (90.0, 80.0, 100.0):
        lagging = square(record, frequency, delay=degrees / 360 / frequency)
        assert bench.phase_lag(record, reference, lagging, 5e-9) == pytest.approx(degrees, abs=0.05)


def test_phase_lag_of_sines_near_the_wrap():
    print("div2iq test: lags of 2 and 358 degrees do not average to 180")
    record = times()
    frequency = 2e9
    reference = sine(record, frequency)
    for degrees in (2.0, 358.0):
        lagging = sine(record, frequency, delay=degrees / 360 / frequency)
        assert bench.phase_lag(record, reference, lagging, 5e-9) == pytest.approx(degrees, abs=0.05)


def test_swapped_outputs_read_270_degrees():
    print("div2iq test: I and Q swapped read 270 degrees and a quadrature error of 180")
    record = times()
    frequency = 1.95e9
    i_side = square(record, frequency)
    q_side = square(record, frequency, delay=0.25 / frequency)
    lag = bench.phase_lag(record, q_side, i_side, 5e-9)
    assert lag == pytest.approx(270.0, abs=0.05)
    assert abs(bench.quadrature_error(lag)) == pytest.approx(180.0, abs=0.05)


def test_inverted_q_reads_270_degrees():
    print("div2iq test: Q with its sides swapped lags by 270 degrees")
    record = times()
    frequency = 1.95e9
    i_side = square(record, frequency)
    q_side = [-value for value in square(record, frequency, delay=0.25 / frequency)]
    assert bench.phase_lag(record, i_side, q_side, 5e-9) == pytest.approx(270.0, abs=0.05)


def test_quadrature_error_sign():
    print("div2iq test: quadrature error of 92 and 88 degrees")
    assert bench.quadrature_error(92.0) == pytest.approx(2.0)
    assert bench.quadrature_error(88.0) == pytest.approx(-2.0)
    assert bench.quadrature_error(89.0) == pytest.approx(-1.0)
    with pytest.raises(Failure):
        bench.quadrature_error(float("nan"))


def test_phase_lag_refuses_a_q_at_twice_the_frequency():
    print("div2iq test: a Q at twice the frequency fails the phase measure")
    record = times()
    reference = square(record, 1.95e9)
    with pytest.raises(Failure, match="rises 2 times"):
        bench.phase_lag(record, reference, square(record, 3.9e9), 5e-9)


def test_duty_of_known_waves():
    print("div2iq test: duty of 50, 40 and 60 % waves and of an inverted 40 % wave")
    record = times()
    for expected in (0.5, 0.4, 0.6):
        assert bench.duty(record, square(record, 1.95e9, duty=expected), 5e-9) == pytest.approx(expected, abs=1e-3)
    inverted = [-value for value in square(record, 1.95e9, duty=0.4)]
    assert bench.duty(record, inverted, 5e-9) == pytest.approx(0.6, abs=1e-3)


def test_duty_at_a_cmos_level():
    print("div2iq test: duty of a 0 to 1.8 V wave read at 0.9 V, and the same wave read at 0 V fails")
    record = times()
    wave = square(record, 1.95e9, duty=0.47, low=0.0, high=1.8)
    assert bench.duty(record, wave, 5e-9, level=0.9) == pytest.approx(0.47, abs=1e-3)
    with pytest.raises(Failure, match="whole cycles"):
        bench.duty(record, wave, 5e-9, level=0.0)


def test_divides_at_half_the_input_only():
    print("div2iq test: an output at f/2 divides, at f/4, f and 0.52 f it does not")
    record = times()
    input_hz = 3.9e9
    assert bench.divides(record, square(record, input_hz / 2), input_hz, 8e-9)
    assert not bench.divides(record, square(record, input_hz / 4), input_hz, 8e-9)
    assert not bench.divides(record, square(record, input_hz), input_hz, 8e-9)
    assert not bench.divides(record, square(record, 0.52 * input_hz), input_hz, 8e-9)
    assert not bench.divides(record, [0.0] * len(record), input_hz, 8e-9)


def test_divides_ignores_ripple_about_zero():
    print("div2iq test: ripple about zero inside a half cycle is not an edge")
    record = times()
    input_hz = 3.9e9
    wave = [value + 0.05 * math.sin(2 * math.pi * 8 * input_hz * t) * (abs(value) < 0.05)
            for t, value in zip(record, sine(record, input_hz / 2))]
    assert bench.divides(record, wave, input_hz, 8e-9)
    assert len(bench.fixture.crossings(record, wave, 0.0, True, start=8e-9)) > \
        len(bench.hysteresis_rises(record, wave, 0.1, start=8e-9))


def test_hysteresis_rises_of_a_known_wave():
    print("div2iq test: rises of a 2 GHz sine from 1 ns")
    record = times(stop=5e-9)
    rises = bench.hysteresis_rises(record, sine(record, 2e9), 0.1, start=1e-9)
    assert rises == pytest.approx([1e-9 + 0.5e-9 * index for index in range(8)], abs=0.5e-12)
    with pytest.raises(Failure, match="not positive"):
        bench.hysteresis_rises(record, sine(record, 2e9), 0.0)


def test_sensitivity_picks_the_threshold():
    print("div2iq test: the least amplitude above every failure")
    amplitudes = [0.01, 0.02, 0.04, 0.08]
    assert bench.sensitivity(amplitudes, [False, False, True, True]) == (0.04, 0.02)
    assert bench.sensitivity(amplitudes, [False, True, False, True]) == (0.08, 0.04)
    assert bench.sensitivity(amplitudes, [True, False, True, True]) == (0.04, 0.02)
    assert bench.sensitivity(amplitudes, [True, True, True, True]) == (0.01, 0.0)


def test_sensitivity_needs_a_dividing_top():
    print("div2iq test: no threshold when the largest amplitude fails")
    with pytest.raises(Failure, match="did not divide"):
        bench.sensitivity([0.01, 0.02, 0.04], [True, True, False])


def test_sensitivity_refuses_garbled_results():
    print("div2iq test: unpaired, unordered or non-boolean results fail")
    with pytest.raises(Failure, match="pair up"):
        bench.sensitivity([0.01, 0.02], [True])
    with pytest.raises(Failure, match="pair up"):
        bench.sensitivity([], [])
    with pytest.raises(Failure, match="rising"):
        bench.sensitivity([0.02, 0.01], [False, True])
    with pytest.raises(Failure, match="plain"):
        bench.sensitivity([0.01, 0.02], [0, 1])


def test_fine_grid_splits_the_step():
    print("div2iq test: the second pass's grid between 40 and 80 mV")
    assert bench.fine_grid(0.04, 0.08, 4) == pytest.approx([0.05, 0.06, 0.07, 0.08])
    assert bench.fine_grid(0.0, 0.01, 2) == pytest.approx([0.005, 0.01])
    with pytest.raises(Failure):
        bench.fine_grid(0.08, 0.04, 4)


def test_farthest_in_either_order():
    print("div2iq test: the worst duty and quadrature error in both orders")
    assert bench.farthest([0.48, 0.53], 0.5) == pytest.approx(0.53)
    assert bench.farthest([0.53, 0.48], 0.5) == pytest.approx(0.53)
    assert bench.farthest([-1.2, 0.8], 0.0) == pytest.approx(-1.2)
    assert bench.farthest([0.8, -1.2], 0.0) == pytest.approx(-1.2)
    with pytest.raises(Failure):
        bench.farthest([], 0.0)
    with pytest.raises(Failure):
        bench.farthest([0.5, float("nan")], 0.5)


def test_frequency_of_a_known_tone_and_too_few_cycles():
    print("div2iq test: frequency of a 3.874 GHz tone, and a window too short for it")
    record = times()
    assert bench.frequency(record, sine(record, 3.874e9), 5e-9) == pytest.approx(3.874e9, rel=1e-5)
    with pytest.raises(Failure, match="whole cycles"):
        bench.frequency(record, sine(record, 3.874e9), 19e-9)


def test_garbled_records_fail():
    print("div2iq test: unequal, unfinished or unordered records fail")
    record = times(stop=5e-9)
    wave = sine(record, 2e9)
    with pytest.raises(Failure, match="does not match"):
        bench.phase_lag(record, wave, wave[:-1], 1e-9)
    with pytest.raises(Failure, match="not finite"):
        bench.duty(record, wave[:-1] + [float("nan")], 1e-9)
    with pytest.raises(Failure, match="do not rise"):
        bench.divides(list(reversed(record)), wave, 4e9, 1e-9)
    with pytest.raises(Failure, match="hold"):
        bench.difference([0.0, 1.0], [0.0])


def test_missing_and_garbled_files_fail(tmp_path):
    print("div2iq test: a missing file, a garbled line and a missing column fail")
    with pytest.raises(Failure, match="can't be read"):
        bench.fixture.read_wrdata(tmp_path / "sense.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ip0) v(in0)\n0 1.8 1.2\n1e-12 1.8 x\n")
    with pytest.raises(Failure, match="not a number"):
        bench.fixture.read_wrdata(garbled)
    with pytest.raises(Failure, match="no column v\\(qp0\\)"):
        bench.columns({"time": [0.0], "v(ip0)": [1.8]}, garbled, ["v(ip0)", "v(qp0)"])


def test_printed_figures():
    print("div2iq test: a printed current read once, and missing, doubled or garbled ones fail")
    assert bench.printed("div_ma = 1.931e+00\n", "div_ma") == pytest.approx(1.931)
    with pytest.raises(Failure, match="0 times"):
        bench.printed("buffers_ma = 2\n", "div_ma")
    with pytest.raises(Failure, match="2 times"):
        bench.printed("div_ma = 1\ndiv_ma = 2\n", "div_ma")
    with pytest.raises(Failure, match="as"):
        bench.printed("div_ma = nan-ish\n", "div_ma")


def test_edge_rate_of_known_waves():
    print("div2iq test: edge rate of a 2 GHz and a 1 GHz CMOS wave, and of a flat one")
    record = times()
    fast = square(record, 2e9, low=0.0, high=1.8)
    slow = square(record, 1e9, low=0.0, high=1.8)
    assert bench.edge_rate(record, fast, 0.9, 8e-9) == pytest.approx(2e9, rel=0.1)
    assert bench.edge_rate(record, slow, 0.9, 8e-9) == pytest.approx(1e9, rel=0.1)
    assert bench.edge_rate(record, [1.8] * len(record), 0.9, 8e-9) == 0
    with pytest.raises(Failure, match="outside"):
        bench.edge_rate(record, fast, 0.9, 25e-9)
    with pytest.raises(Failure, match="does not match"):
        bench.edge_rate(record, fast[:-2], 0.9, 8e-9)


def test_departure_in_either_order():
    print("div2iq test: the departure that the quadrature rows judge, in both orders")
    assert bench.departure([0.474, 0.515], 0.5) == pytest.approx(0.026)
    assert bench.departure([0.515, 0.474], 0.5) == pytest.approx(0.026)
    assert bench.departure([-1.6, 0.7], 0.0) == pytest.approx(1.6)
    assert bench.departure([0.7, -1.6], 0.0) == pytest.approx(1.6)
    assert bench.departure([1.6, -0.7], 0.0) == pytest.approx(1.6)
    with pytest.raises(Failure):
        bench.departure([], 0.5)
    with pytest.raises(Failure):
        bench.departure([0.5, float("inf")], 0.5)
