# Noise bench known answers

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "noise"))

import noise  # noqa: E402

Failure = noise.Failure
CASES = ROOT / "tests" / "cases"


def say(text):
    print(f"test_noise: {text}", file=sys.stderr, flush=True)


# Impulse sensitivity

def test_kick_charge():
    times = noise.kick_times(6e-9, 0.5e-9, 20, 6)
    assert times[0] == pytest.approx(6e-9 + 0.5 * 0.5e-9)
    assert times[1] - times[0] == pytest.approx((6 + 0.118034 - 0.5) * 0.5e-9, rel=1e-6)

    # The phases spread over the cycle, even when the oscillator runs 1 % slower than assumed
    for slower in (1.0, 1.01):
        phases = sorted((time / (0.5e-9 * slower)) % 1.0 for time in times)
        gaps = [b - a for a, b in zip(phases, phases[1:])] + [1 + phases[0] - phases[-1]]
        assert max(gaps) < 0.15
    words = noise.kick_pwl(times[:1], 30e-15, 5e-12, 5e-12).split()
    points = list(zip(map(float, words[0::2]), map(float, words[1::2])))
    charge = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    assert charge == pytest.approx(30e-15, rel=1e-6)


def synthetic_crossings(sensitivity, count=24, spacing=6, period=0.5e-9, charge=30e-15, ratio=0.55, transient=0.0):
    """Crossings of an oscillator that drifts slowly and takes a phase step at each kick.

    The step settles geometrically, by the ratio each cycle, as the amplitude recovers, and every kick adds a
    passing shift of the transient's size, whatever its step, that dies away at the same ratio.
    """
    kicks = noise.kick_times(3e-9, period, count, spacing)
    total = int(kicks[-1] / period) + spacing + 2

    def drift(k):
        return 2e-15 * (k / 50) ** 2 - 1e-15 * (k / 50) ** 3

    # Take each kick's phase from the crossing before it, which earlier kicks have moved
    steps = []
    for kick in kicks:
        k = int(kick / period)
        before = k * period + drift(k) + sum(steps)
        phase = 2 * math.pi * ((kick - before) / period % 1.0)
        steps.append(-sensitivity(phase) * charge * period / (2 * math.pi))

    reference = [k * period + drift(k) for k in range(total)]
    rises = []
    for k in range(total):
        shift = sum(step * (1 - 0.5 * ratio ** ((k * period - kick) / period))
                    + transient * ratio ** ((k * period - kick) / period)
                    for kick, step in zip(kicks, steps) if k * period > kick)
        rises.append(reference[k] + shift)
    return rises, reference, kicks


def test_impulse_sensitivity_recovers_a_known_function():
    def sensitivity(phase):
        return 1e11 * math.cos(phase) + 2e10

    rises, reference, kicks = synthetic_crossings(sensitivity)
    samples, period, share = noise.impulse_sensitivity(rises, reference, kicks, 30e-15)
    assert period == pytest.approx(0.5e-9, rel=1e-4)
    assert 0.001 < share < 0.05
    assert len(samples) == 24
    for phase, value in samples:
        assert value == pytest.approx(sensitivity(phase), abs=2e8)

    # A kick that makes the later crossings early advances the phase
    peak = max(samples, key=lambda sample: sample[1])
    assert math.cos(peak[0]) > 0.9

    coefficients = noise.fourier_fit(samples, 3)
    assert coefficients[0] == pytest.approx(2e10, rel=1e-3)
    assert coefficients[1] == pytest.approx(1e11, rel=1e-3)
    assert noise.fourier_rms(coefficients) == pytest.approx(math.sqrt(2e10 ** 2 + 1e11 ** 2 / 2), rel=1e-3)


def test_impulse_sensitivity_fails_on_bad_records():
    rises, reference, kicks = synthetic_crossings(lambda phase: 1e11 * math.cos(phase))
    with pytest.raises(Failure, match="fewer than three crossings"):
        noise.impulse_sensitivity(rises, reference, kicks[:-1] + [kicks[-2] + 1e-9], 30e-15)
    with pytest.raises(Failure, match="no crossing on both sides"):
        noise.impulse_sensitivity(rises, reference, [rises[-1] + 1e-9], 30e-15)
    with pytest.raises(Failure, match="zero crossings"):
        noise.impulse_sensitivity(rises[:3], reference[:3], kicks[:1], 30e-15)
    with pytest.raises(Failure, match="same crossing"):
        noise.impulse_sensitivity(rises[1:], reference, kicks, 30e-15)

    # A slower recovery leaves more to extrapolate
    slow, slow_reference, _ = synthetic_crossings(lambda phase: 1e11 * math.cos(phase), ratio=0.8)
    _, _, quick = noise.impulse_sensitivity(rises, reference, kicks, 30e-15)
    _, _, late = noise.impulse_sensitivity(slow, slow_reference, kicks, 30e-15)
    assert late > 4 * quick


def test_extrapolation_judged_against_the_rms_step():
    # Put one kick's phase almost on a zero of the sensitivity, where its own step is tiny
    rises, reference, kicks = synthetic_crossings(lambda phase: 1e11 * math.cos(phase))
    samples, _, _ = noise.impulse_sensitivity(rises, reference, kicks, 30e-15)
    nearest = min(samples, key=lambda sample: abs(math.cos(sample[0])))
    offset = math.pi / 2 - nearest[0] if math.cos(nearest[0]) >= 0 else -math.pi / 2 - nearest[0] + 2 * math.pi

    def shifted(phase):
        return 1e11 * math.cos(phase + offset - 0.01)

    rises, reference, kicks = synthetic_crossings(shifted, transient=30e-15)
    samples, _, share = noise.impulse_sensitivity(rises, reference, kicks, 30e-15)
    assert min(abs(value) for _, value in samples) < 0.03 * 1e11
    assert 0.001 < share < 0.05
    for phase, value in samples:
        assert value == pytest.approx(shifted(phase), abs=2e8)

    # A slower recovery still reads far more
    slow, slow_reference, _ = synthetic_crossings(shifted, ratio=0.8, transient=30e-15)
    _, _, late = noise.impulse_sensitivity(slow, slow_reference, kicks, 30e-15)
    assert late > 4 * share


def test_kicks_without_steps_fail():
    rises, reference, kicks = synthetic_crossings(lambda phase: 0.0)
    with pytest.raises(Failure, match="by nothing"):
        noise.impulse_sensitivity(rises, reference, kicks, 30e-15)


def test_settled_limit():
    assert noise.settled([1 - 0.5 ** k for k in range(6)]) == pytest.approx(1.0, abs=1e-12)
    assert noise.settled([2.0, 2.0, 2.0]) == 2.0
    assert noise.settled([0.0, 1.0, 3.0]) == 3.0


def test_fourier_of_a_cosine():
    samples = [(2 * math.pi * k / 20, 3 * math.cos(2 * math.pi * k / 20 - 0.4)) for k in range(20)]
    coefficients = noise.fourier_fit(samples, 2)
    assert noise.fourier_rms(coefficients) == pytest.approx(3 / math.sqrt(2), rel=1e-9)
    assert noise.fourier_value(coefficients, 0.4) == pytest.approx(3, rel=1e-9)
    with pytest.raises(Failure):
        noise.fourier_fit(samples[:5], 2)


# Oscillator noise

def points_with(density, constant=0.0, signs=(1.0, 1.0), count=16):
    """Bias points of two devices with equal noise, the second with the given sign over each half cycle."""
    points = []
    for index in range(count):
        phase = 2 * math.pi * (index + 0.5) / count
        sign = signs[0] if phase < math.pi else signs[1]
        points.append({"phase": phase, "devices": {"a": (density, constant, 1.0), "b": (density, constant, sign)}})
    return points


def test_white_noise_follows_the_rms_sensitivity():
    # h = A cos: <h^2> = A^2 / 2 for each device, so two devices give A^2 S over 4 pi^2
    amplitude = 1e11
    isf = [0.0, amplitude, 0.0, 0.0, 0.0]
    white, flicker = noise.oscillator_phase_noise(isf, points_with(1e-22), 0.0, 0.0)
    assert white == pytest.approx(amplitude ** 2 * 1e-22 / (4 * math.pi ** 2), rel=1e-9)
    assert flicker == 0.0

    # The tank's own stationary noise adds h_rms^2 S
    white_tank, _ = noise.oscillator_phase_noise(isf, points_with(0.0), 4e-22, 0.0)
    assert white_tank == pytest.approx(amplitude ** 2 / 2 * 4e-22 / (4 * math.pi ** 2), rel=1e-9)


def test_flicker_follows_the_signed_average():
    # A constant sensitivity carries flicker up; a sign that flips each half cycle cancels it for that device
    isf = [5e10, 0.0, 0.0, 0.0, 0.0]
    _, same = noise.oscillator_phase_noise(isf, points_with(0.0, 1e-18), 0.0, 0.0)
    _, flipped = noise.oscillator_phase_noise(isf, points_with(0.0, 1e-18, signs=(1.0, -1.0)), 0.0, 0.0)
    assert same == pytest.approx(2 * 5e10 ** 2 * 1e-18 / (4 * math.pi ** 2), rel=1e-9)
    assert flipped == pytest.approx(same / 2, rel=1e-9)

    # An odd sensitivity carries nothing up from a steady device
    _, odd = noise.oscillator_phase_noise([0.0, 1e11, 0.0, 0.0, 0.0], points_with(0.0, 1e-18), 0.0, 0.0)
    assert odd == pytest.approx(0.0, abs=1e-9 * same)


def test_split_flicker():
    frequencies = [10 ** (3 + k / 5) for k in range(36)]
    density = [2e-23 + 4e-18 / f for f in frequencies]
    white, constant = noise.split_flicker(frequencies, density, 2e9)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert constant == pytest.approx(4e-18, rel=1e-3)
    with pytest.raises(Failure, match="outside the sweep"):
        noise.split_flicker(frequencies, density, 2e10)


def test_edge_jitter():
    assert noise.edge_jitter(8e-24, 4.5e-4, 166e-12) == pytest.approx(math.sqrt(8e-24 * 166e-12 / (2 * 4.5e-4 ** 2)))
    assert noise.edge_jitter(8e-24, 4.5e-4, 166e-12) == pytest.approx(5.725e-14, rel=1e-3)
    with pytest.raises(Failure):
        noise.edge_jitter(8e-24, 0.0, 166e-12)


def test_leeson_and_figure_of_merit():
    # 2 kT / P (f0 / 2 Q df)^2 at 300 K, 1 mW, Q 10, 2 GHz and 1 MHz
    expected = 10 * math.log10(2 * 1.380649e-23 * 300 / 1e-3 * (1 + (2e9 / (2 * 10 * 1e6)) ** 2))
    assert noise.leeson(2e9, 1e6, 10, 1e-3, 300) == pytest.approx(expected)
    assert noise.leeson(2e9, 1e6, 10, 1e-3, 300) == pytest.approx(-130.817, abs=0.01)
    assert noise.leeson(2e9, 1e6, 10, 1e-3, 300, factor=2) == pytest.approx(-130.817 + 3.0103, abs=0.01)
    assert noise.figure_of_merit(-120, 2e9, 1e6, 7.2e-3) == pytest.approx(-120 - 66.0206 + 8.5733, abs=1e-3)


# Netlist pieces

NETLIST = """* cells
.subckt coil p n
lseries p mid 2.14n
rseries mid n 2.41
.ends coil
.subckt vco_core outp outn vtune vbp vdd vss
xtail top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=320
xpp outp outn top vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 nf=36
xpn outn outp top vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 nf=36
xnp outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60
xnn outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60
xlegp0 xp0 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7
xvarp0 xp0 vtune xp0 vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=8
xvarn0 xn0 vtune xn0 vdd sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=8
.ends vco_core
"""


def test_netlist_pieces(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    passive = noise.passive_core(path)
    assert passive.splitlines()[0] == ".subckt vco_core_passive outp outn vtune vbp vdd vss"
    assert not any(line.split()[0] in noise.ACTIVE for line in passive.splitlines())
    assert len(passive.splitlines()) == 5
    assert noise.varactor_channels(path) == ["xp0", "xn0"]
    assert noise.coil_inductance(path) == pytest.approx(2.14e-9)
    lines = noise.device_lines(path, "vco_core", ("xnp",))
    assert noise.placed(lines["xnp"], {"outp": "p", "outn": "n", "vss": "0"}) == \
        "xnp p n 0 0 sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60"
    assert noise.placed(lines["xnp"], {"outp": "p", "outn": "n", "vss": "0"}, strict=True) == \
        "xnp p n 0 0 sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60"
    with pytest.raises(Failure, match="terminals vss"):
        noise.placed(lines["xnp"], {"outp": "p", "outn": "n"}, strict=True)
    with pytest.raises(Failure, match="no device xmissing"):
        noise.device_lines(path, "vco_core", ("xmissing",))
    path.write_text(NETLIST.replace("xnn outn", "xnq outn"))
    with pytest.raises(Failure, match="each of"):
        noise.passive_core(path)


def test_vset_for_the_node_voltage():
    values = {"vtune_points": [0.35, 0.8, 0.9, 1.0, 1.45],
              "vtune_offset_v": {3: [0.0, 0.004, 0.011, 0.006, 0.0]}}
    # The node at 0.9 + 0.011 is held at 0.9; half way to the next node the offset is half way too
    assert noise.vset_for(values, 3, 0.911) == pytest.approx(0.9)
    assert noise.vset_for(values, 3, (0.911 + 1.006) / 2) == pytest.approx((0.911 + 1.006) / 2 - 0.0085)


def test_spice_numbers():
    assert noise.spice_number("2.14n") == pytest.approx(2.14e-9)
    assert noise.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(Failure):
        noise.spice_number("nokit")


# The file that the model reads

def record(**changes):
    grid = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
    values = {"corner": "tt", "grid": grid, "osc_hz": 2e9, "osc_white": 2e-2, "osc_flicker": 0.0,
              "osc_power": 7.2e-3, "varactor": [1e-30] * 6, "pump_on": {16: [4e-22] * 6},
              "pump_off": {16: [1e-30] * 6}, "filter": [1e-30] * 6, "pfd_edge": 1e-16, "divider_edge": 1e-16,
              "channels": [(24, 10, 16), (25, 6, 16)]}
    values.update(changes)
    return values


def test_noise_file_reads_in_the_model(tmp_path):
    model = ROOT / "build" / "bin" / "model"
    say("building the model")
    subprocess.run(["make", "--no-print-directory", "-j2", "model"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    path = tmp_path / "noise.txt"
    path.write_text(noise.format_noise(record()))
    result = subprocess.run([str(model), "noise", str(CASES / "model_params.txt"), str(path), "--table",
                             str(tmp_path / "table.csv")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["jitter_ps"]) == max(float(figures["jitter_ps_n24"]), float(figures["jitter_ps_n25"]))
    assert float(figures["osc_pn_1mhz_dbc"]) == pytest.approx(-140.0, abs=0.01)
    rows = (tmp_path / "table.csv").read_text().splitlines()
    assert rows[1].startswith("offset_hz,oscillator_dbc")
    assert len(rows) == 2 + 73

    # A missing pump table at a channel's trim code, or a missing file, fails
    path.write_text(noise.format_noise(record(channels=[(24, 10, 17), (25, 6, 16)])))
    result = subprocess.run([str(model), "noise", str(CASES / "model_params.txt"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "pump_off_a2hz 17" in result.stderr
    result = subprocess.run([str(model), "noise", str(CASES / "model_params.txt"), str(tmp_path / "absent.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "cannot read file" in result.stderr
