# Loop bench readings

import importlib.machinery
import importlib.util
import math
import sys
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


# Load on vtune from the phase step

def load_records(load_f, charge_fc=18.0, ripple=(0.09, 0.1), stop_ns=70.0, grid_ps=20.0):
    """Held and stepped loop records around a pulse of known charge at 55 ns into R, C1 and the given load.

    The tank runs at 1.92 GHz and vtune carries ripple at twice that, a little larger in the stepped run, so the
    difference holds ripple that only whole tank cycles remove.
    """
    resistance, c1, start, width = 23.5e3, 48e-12, 55e-9, 200e-12
    frequency = 1.92e9
    dt = 1e-12
    node = zero = charge = 0.0
    samples = {}
    count = int(round(stop_ns * 1e3))
    every = int(round(grid_ps))
    for step in range(count + 1):
        time = step * dt
        if step % every == 0:
            samples[step // every] = (time, node, zero, charge)
        current = charge_fc * 1e-15 / width if start <= time < start + width else 0.0
        leak = (node - zero) / resistance
        node += (current - leak) * dt / load_f
        zero += leak * dt / c1
        charge += current * dt
    held = {name: [] for name in ["time", "v(vtune)", bench.C1_NODE, "v(tank_p)", "v(tank_n)", "charge"]}
    stepped = {name: [] for name in held}
    for _, (time, node, zero, charge) in sorted(samples.items()):
        tank = 0.5 * math.sin(2 * math.pi * frequency * time)
        for record, amplitude, extra in ((held, ripple[0], 0.0), (stepped, ripple[1], 1.0)):
            record["time"].append(time)
            record["v(vtune)"].append(0.9 + amplitude * math.sin(4 * math.pi * frequency * time) + extra * node)
            record[bench.C1_NODE].append(0.9 + extra * zero)
            record["v(tank_p)"].append(tank)
            record["v(tank_n)"].append(-tank)
            record["charge"].append(1e-12 + extra * charge)
    return held, stepped


@pytest.mark.parametrize("load_f", [1.38e-12, 0.69e-12])
def test_vtune_load_of_a_known_capacitance(load_f):
    held, stepped = load_records(load_f)
    load = bench.vtune_load(held, stepped, 55e-9, 55.2e-9, 67.5e-9, 23.5e3)
    assert load["load"] == pytest.approx(load_f, rel=0.01)
    assert load["charge"] == pytest.approx(18e-15, rel=1e-3)
    assert 0.75 * 18e-15 / load_f < load["step"] < 18e-15 / load_f
    assert 0.0 < load["through_r"] < 0.25 * load["charge"]
    assert load["vtune"] == pytest.approx(0.9, abs=1e-3)


def test_vtune_load_needs_the_charge_through_r():
    # Without R the decay after the pulse would read as a larger load
    held, stepped = load_records(1.38e-12)
    load = bench.vtune_load(held, stepped, 55e-9, 55.2e-9, 67.5e-9, 1e12)
    assert load["load"] > 1.38e-12 * 1.02


def test_vtune_load_refuses_bad_records():
    held, stepped = load_records(1.38e-12)

    # A step too small to read, windows off the record or past the next edge, and runs on two grids all fail
    with pytest.raises(SystemExit):
        bench.vtune_load(held, held, 55e-9, 55.2e-9, 67.5e-9, 23.5e3)
    with pytest.raises(SystemExit):
        bench.vtune_load(held, stepped, 1e-9, 1.2e-9, 13.5e-9, 23.5e3)
    with pytest.raises(SystemExit):
        bench.vtune_load(held, stepped, 55e-9, 55.2e-9, 58e-9, 23.5e3)
    shifted = dict(stepped, time=[time + 1e-12 for time in stepped["time"]])
    with pytest.raises(SystemExit):
        bench.vtune_load(held, shifted, 55e-9, 55.2e-9, 67.5e-9, 23.5e3)


def test_cycle_mean_takes_whole_cycles():
    times = [index * 10e-12 for index in range(2001)]
    tank = [math.sin(2 * math.pi * 1e9 * time) for time in times]
    values = [1.0 + 0.3 * math.sin(2 * math.pi * 2e9 * time) for time in times]
    assert bench.cycle_mean(times, values, tank, 1.2e-9, 14.7e-9) == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(SystemExit):
        bench.cycle_mean(times, values, tank, 2.2e-9, 2.9e-9)


# Open-loop start presets

sys.path.insert(0, str(RUN.parents[1] / "characterise"))
import presets  # noqa: E402

LEVELS = {7: (1.7493, {0.35: {"quiet": 1.7490, "xp0": 1.9100}, 0.9: {"quiet": 1.7489, "xp0": 1.8960},
                       1.45: {"quiet": 1.7487, "xp0": 1.8890}})}


def test_start_levels_take_the_presets_at_the_pick():
    targets, history = bench.start_levels({"band": 7, "vtune": 0.625}, ["quiet", "xp0"], LEVELS, presets, "n24")
    assert targets == pytest.approx({"vtune": 0.625, f"{bench.CORE}.quiet": 1.7493, f"{bench.CORE}.xp0": 1.7493})
    assert history["vtune"] == [(0.0, None)]

    # Halfway from 0.35 V to 0.9 V, 153 mV above the settled level
    preset, offset = history[f"{bench.CORE}.xp0"][0]
    assert preset == pytest.approx(0.1537, abs=1e-9) and offset is None
    assert history[f"{bench.CORE}.quiet"][0][0] == pytest.approx(-0.00035, abs=1e-9)


def test_start_levels_without_bias_nodes_preset_vtune_alone():
    targets, history = bench.start_levels({"band": 3, "vtune": 0.88}, [], {}, presets, "n25")
    assert targets == {"vtune": 0.88}
    assert history == {"vtune": [(0.0, None)]}


@pytest.mark.parametrize("band, bias", [(3, ["quiet"]), (7, ["quiet", "xn0"])])
def test_start_levels_refuse_a_band_or_node_the_characterisation_lacks(band, bias):
    with pytest.raises(SystemExit):
        bench.start_levels({"band": band, "vtune": 0.88}, bias, LEVELS, presets, "n24")


def test_refine_takes_the_first_offset_off_then_follows_the_secant():
    runs = [(0.140, None)]
    bench.refine(runs, 0.002, presets)
    assert runs == [(0.140, 0.002), (pytest.approx(0.138), None)]

    # The second run halved the offset for a 2 mV step, so the gain is 0.5 and the next step is 2 mV more
    bench.refine(runs, 0.001, presets)
    assert runs[-2] == (pytest.approx(0.138), 0.001)
    assert runs[-1][0] == pytest.approx(0.136)


# The loop decks' fcounter

SYNTH = ("* synthesizer\n.subckt synth dclk fc_en vdd vss\n"
         "xfcounter dclk fc_en 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd vss fcounter\n.ends synth\n")
SIGNOFF_CELLS = Path(__file__).resolve().parent.parent / "ip" / "fcounter.spice"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "characterise"))
from netlist import NetlistError  # noqa: E402


def test_stopped_counter_writes_the_front_end_and_points_synth_at_it(tmp_path):
    synth = tmp_path / "synth.spice"
    synth.write_text(SYNTH)
    target, counts = bench.stopped_counter(SIGNOFF_CELLS, synth, tmp_path)
    text = target.read_text()
    assert target == tmp_path / "synth_loop.spice"
    assert ".subckt fcounter_front clk en clr q0" in text and ".ends fcounter_front" in text
    assert "q13 vdd vss fcounter_front\n" in text and "vss fcounter\n" not in text
    # The clock inverters, both retiming flip-flops and the gate with its driver, of the whole counter's transistors
    assert counts[1] == 30 and counts[0] > 10 * counts[1]


@pytest.mark.parametrize("synth_text", [SYNTH.replace("xfcounter", "xcounter"), SYNTH + SYNTH])
def test_stopped_counter_needs_one_fcounter_line(tmp_path, synth_text):
    synth = tmp_path / "synth.spice"
    synth.write_text(synth_text)
    with pytest.raises(NetlistError, match="one xfcounter line"):
        bench.stopped_counter(SIGNOFF_CELLS, synth, tmp_path)


def test_stopped_counter_refuses_a_deck_that_may_enable_the_counter(tmp_path, monkeypatch):
    (tmp_path / "loop.cir").write_text("rfcen fc_en vdd 1k\n")
    synth = tmp_path / "synth.spice"
    synth.write_text(SYNTH)
    monkeypatch.setattr(bench, "HERE", tmp_path)
    with pytest.raises(NetlistError, match="does not tie fc_en low"):
        bench.stopped_counter(SIGNOFF_CELLS, synth, tmp_path)
