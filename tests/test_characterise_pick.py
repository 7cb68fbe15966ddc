# Picked characterisation plan with known answers

import importlib.machinery
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import characterise  # noqa: E402
import params  # noqa: E402


def script():
    loader = importlib.machinery.SourceFileLoader("characterise_run", str(ROOT / "benches" / "characterise" / "run"))
    specification = importlib.util.spec_from_loader(loader.name, loader)
    module = importlib.util.module_from_spec(specification)
    loader.exec_module(module)
    return module


class FakeSetup:
    """The set-up that the decks read, without a netlist and without bias nodes to preset."""

    def __init__(self, folder):
        self.folder, self.vdd, self.vmid, self.bias = Path(folder), 1.8, 0.9, []
        self.points = [0.35, 0.8, 0.9, 1.0, 1.45]
        self.corner = "tt"

    def fields(self, name):
        return {"name": name, "header": "header.spice", "netlist": "netlist.spice", "vdd": "1.8", "vmid": "0.9000",
                "parents": "", "bias": "", "bias_save": ""}

    def bias_probes(self):
        return ""


def mid_results(jobs, top=2.14e9, step=25e6):
    """Each vmid deck's figures, with vmid at top less step a code."""
    done = {"dclk_load": 20e-15}
    for job in jobs:
        if job.name.startswith("mid"):
            bands = [int(word) for word in job.deck(done).split() if word.startswith("run_")
                     for word in [word.split("_")[1]]]
            done[job.name] = {(band, 0.9, None): {"frequency": top - step * band} for band in sorted(set(bands))}
    return done


def test_picked_plan_runs_the_kept_bands_after_the_vmid_decks(tmp_path):
    print("characterise: vmid decks first, then each kept band at vmid +- 0.1 V and its loads, then the ends")
    run = script()
    setup = FakeSetup(tmp_path)
    jobs = run.picked_jobs(setup, list(range(16)), [0.35, 0.9, 1.45], [24, 25], 6)
    names = [job.name for job in jobs]
    middle = [name for name in names if name.startswith("mid")]
    assert names == middle + ["trim24", "load24", "trim25", "load25"] + [f"end{index}" for index in range(5)]
    assert sum(job.markers for job in jobs if job.name.startswith("mid")) == 16
    assert sum(job.markers for job in jobs if job.name.startswith("end")) == 32
    for name in ("trim24", "load24", "trim25", "load25"):
        job = jobs[names.index(name)]
        assert set(middle) <= set(job.after)
    done = mid_results(jobs)
    trim = jobs[names.index("trim24")].deck(done)
    assert "run_9_0.8000" in trim and "run_9_1.0000" in trim and "run_9_0.9000" not in trim
    assert done["picks"] == {24: 9, 25: 5}
    load = jobs[names.index("load25")].deck(done)
    assert all(f"load_5_{point:.4f}" in load for point in setup.points)
    assert jobs[names.index("trim24")].markers == 2 and jobs[names.index("load25")].markers == 5


def test_picked_plan_at_vmid_alone_runs_every_other_point_of_the_kept_bands(tmp_path):
    run = script()
    jobs = run.picked_jobs(FakeSetup(tmp_path), list(range(16)), [0.9], [24], 6)
    assert [job.name for job in jobs if not job.name.startswith("mid")] == ["trim24", "load24"]
    assert jobs[-2].markers == 4


def test_curve_job_refuses_a_plan_of_another_length(tmp_path):
    job = characterise.curve_job(FakeSetup(tmp_path), "trim24", lambda done: [(9, 0.8, None)], count=2)
    with pytest.raises(characterise.Failure, match="planned for 2 runs"):
        job.deck({"dclk_load": 20e-15})


def finished(jobs, setup, top=2.14e9, step=25e6, gain=130e6):
    """Every deck of a picked plan done, on straight bands with the node 2 mV above the held level."""
    done = mid_results(jobs, top, step)
    for job in jobs:
        if job.name.startswith(("mid", "end", "trim")):
            text = job.deck(done)
            runs = {(int(band), float(point)) for band, point in
                    (word[len("run_"):-len(".txt")].split("_") for word in text.split() if word.startswith("run_")
                     and word.endswith(".txt"))}
            done[job.name] = {(band, point, None): {
                "frequency": top - step * band + gain * (point - 0.9), "drift": 0.0, "ripple": 0.19,
                "vtune_mean": point + 0.002, "swing": 2.0} for band, point in sorted(runs)}
        elif job.name.startswith("load"):
            band = done["picks"][int(job.name[len("load"):])]
            done[job.name] = {(band, point): 1.9e-12 - 0.9e-12 * (point - 0.35) / 1.1 + band * 1e-15
                              for point in setup.points}
    return done


def test_picked_values_keep_the_kept_bands_in_full(tmp_path):
    print("characterise: the kept bands in full, the largest load of the two, and every run in curves.txt")
    run = script()
    setup = FakeSetup(tmp_path)
    jobs = run.picked_jobs(setup, list(range(16)), [0.35, 0.9, 1.45], [24, 25], 6)
    values = {}
    run.picked_values(setup, jobs, finished(jobs, setup), list(range(16)), [24, 25], values)
    assert sorted(values["band"]) == [5, 9]
    assert values["band"][9] == pytest.approx([1.915e9 + 130e6 * (point - 0.9) for point in setup.points])
    assert values["vtune_offset_v"][5] == pytest.approx([0.002] * 5)
    # Band 9's load is 4 fF above band 5's at every point
    assert values["vtune_load_f"][0] == pytest.approx(1.9e-12 + 9e-15)
    assert values["vmid_runs"][12] == pytest.approx((0.9, 0.902, 1.84e9))
    curves = params.read_curves(tmp_path / "curves.txt")["curves"]
    assert sorted(len(runs) for runs in curves.values()) == [3] * 14 + [5, 5]


def test_picked_values_fail_when_a_kept_band_misses_a_point(tmp_path):
    run = script()
    setup = FakeSetup(tmp_path)
    jobs = run.picked_jobs(setup, list(range(16)), [0.35, 0.9, 1.45], [24, 25], 6)
    done = finished(jobs, setup)
    done["trim24"].pop((9, 0.8, None))
    with pytest.raises(characterise.Failure, match="band 9 ran at"):
        run.picked_values(setup, jobs, done, list(range(16)), [24, 25], {})


def test_picked_script_writes_the_params_and_the_calibration(tmp_path, monkeypatch):
    print("characterise: a picked run writes params.txt with the kept bands and calibration.txt with the rest at vmid")
    run = script()
    setup = FakeSetup(tmp_path)
    whole = params.read(ROOT / "tests" / "cases" / "characterise_params.txt")

    def run_jobs(jobs, slots):
        done = finished([job for job in jobs if not job.name.startswith(("dclk", "pump", "pfd", "divider",
                                                                          "filter"))], setup)
        pump = {name: whole[name] for name in ("pump_up_a", "pump_dn_a", "hold_r_ohm", "precharge_r_ohm",
                                               "bridge_r_ohm", "vset_v")}
        done.update(pump={**pump, "pump_load_f": [0.10e-12, 0.15e-12, 0.20e-12, 0.25e-12, 0.40e-12]},
                    pfd=whole["pfd_overlap_s"], divider=whole["divider_delay_s"],
                    filter={name: whole[name] for name in ("filter_r_ohm", "filter_c1_f", "filter_c2_f")})
        return done

    monkeypatch.setattr(run.bench, "Setup", lambda folder, parts: setup)
    monkeypatch.setattr(run.bench, "run_jobs", run_jobs)
    monkeypatch.setattr(sys, "argv", ["run", "--out", str(tmp_path), "--pick", "24,25", "--points", "lo,mid,hi"])
    run.main()
    records = params.read(tmp_path / "params.txt", bands=[5, 9])
    assert records["band"][9][2] == pytest.approx(1.915e9)
    calibration = (tmp_path / "calibration.txt").read_text()
    assert calibration.count("band_vmid ") == 14 and "band_vmid 9 " not in calibration
    assert "band_vmid 12 1.840000e+09 2.000000e-03" in calibration
    varactor = [farad for _, farad in params.read_curves(tmp_path / "curves.txt")["loads"]]
    assert records["vtune_load_f"] == pytest.approx(varactor, abs=1e-17)
    assert records["pump_load_f"] == pytest.approx([0.10e-12, 0.15e-12, 0.20e-12, 0.25e-12, 0.40e-12], abs=1e-17)


@pytest.mark.parametrize("words", [["--pick", "24", "--points", "lo,hi"], ["--pick", "24", "--bands", "3,4"],
                                   ["--pick", "24", "--no-loads", "--points", "mid"],
                                   ["--pick", "24", "--points", "lo,mid,hi;load=lo,hi"], ["--pick", "26"]])
def test_picked_script_refuses_what_the_search_cannot_use(tmp_path, monkeypatch, words):
    run = script()
    monkeypatch.setattr(run.bench, "Setup", lambda folder, parts: FakeSetup(tmp_path))
    monkeypatch.setattr(run.bench, "run_jobs", lambda jobs, slots: pytest.fail("no deck may run"))
    monkeypatch.setattr(sys, "argv", ["run", "--out", str(tmp_path), *words])
    with pytest.raises(SystemExit) as stop:
        run.main()
    assert stop.value.code != 0


def test_script_writes_the_bias_levels_of_its_preset_runs(tmp_path):
    run = script()
    setup = FakeSetup(tmp_path)
    setup.bias = ["quiet", "xp0"]
    done = {"bias_levels": {7: (1.7493, {"quiet": 1.7489, "xp0": 1.8960})},
            "bias_levels_at": {7: {0.9: {"quiet": 1.7489, "xp0": 1.8960}, 1.45: {"quiet": 1.7487, "xp0": 1.8890}}}}
    path = tmp_path / "bias_levels.txt"
    run.write_bias_levels(path, setup, done)
    levels = params.read_bias_levels(path)
    assert levels[7][0] == pytest.approx(1.7493)
    assert levels[7][1][1.45]["xp0"] == pytest.approx(1.8890)

    # A core without bias nodes leaves an empty file, and one with them but no preset run fails
    setup.bias = []
    run.write_bias_levels(path, setup, {})
    assert params.read_bias_levels(path) == {}
    setup.bias = ["quiet"]
    with pytest.raises(characterise.Failure, match="no curve run was preset"):
        run.write_bias_levels(path, setup, {})


def test_timing_step_sets_the_pfd_and_divider_steps(tmp_path):
    setup = FakeSetup(tmp_path)
    for job in (characterise.pfd_job, characterise.divider_job):
        assert "tran 2p " in job(setup).deck
        deck = job(setup, "10p").deck
        assert "tran 10p " in deck and deck.rstrip().endswith(".end")
        assert " 0 10p\n" in deck


@pytest.mark.parametrize("step", ["10", "10ps", "p", "1e-11"])
def test_script_refuses_a_garbled_timing_step(tmp_path, monkeypatch, step):
    run = script()
    monkeypatch.setattr(run.bench, "Setup", lambda folder, parts: FakeSetup(tmp_path))
    monkeypatch.setattr(run.bench, "run_jobs", lambda jobs, slots: pytest.fail("no deck may run"))
    monkeypatch.setattr(sys, "argv", ["run", "--out", str(tmp_path), "--timing-step", step])
    with pytest.raises(SystemExit) as stop:
        run.main()
    assert stop.value.code != 0


def test_bias_bands_must_hold_both_ends():
    print("characterise: the bias passes' bands hold the lowest and highest band that takes presets")
    run = script()
    assert run.bias_bands("15,0,10,5", list(range(16))) == [0, 5, 10, 15]
    assert run.bias_bands("3,7", [3, 7]) == [3, 7]
    for text, needed in (("5,15", list(range(16))), ("0,10", list(range(16))), ("3,5,7", [3, 7]), ("0,x,15", [0, 15]),
                         ("", [0, 15])):
        with pytest.raises(characterise.Failure):
            run.bias_bands(text, needed)


class PresetSetup:
    vmid = 0.9

    def __init__(self, between):
        self.between_bands = between


def last_pass(bands, levels=(0.35, 0.9)):
    """A last bias pass in one deck, with presets that rise by 10 mV a band and 1 mV a volt of vtune."""
    return {(band, level): {"target": 1.6 + 0.001 * band,
                            "offsets": {"quiet": (0.01 * band + 0.001 * level, 0.0), "xp0": (0.1 + 0.01 * band, 0.0)}}
            for band in bands for level in levels}


def test_kept_presets_fill_the_bands_between_the_run_ones():
    done = {"bias5_0": last_pass([0, 5, 15])}
    levels = characterise.kept_bias_levels(PresetSetup([1, 2, 3, 4, 6, 14]), done, ["bias5_0"])
    assert sorted(levels) == [0, 1, 2, 3, 4, 5, 6, 14, 15]
    target, values = levels[3]
    assert target == pytest.approx(1.603)
    assert values == pytest.approx({"quiet": 1.603 + 0.03 + 0.0009, "xp0": 1.603 + 0.13})
    assert done["bias_levels_at"][14][0.35]["xp0"] == pytest.approx(1.614 + 0.24)
    assert characterise.run_bias_levels(PresetSetup([]), done, ["bias5_0"], 2, 0.9)["xp0"] == pytest.approx(1.602 + 0.12)


def test_kept_presets_without_bands_between_stay_as_run():
    done = {"bias5_0": last_pass([0, 15])}
    levels = characterise.kept_bias_levels(PresetSetup([]), done, ["bias5_0"])
    assert sorted(levels) == [0, 15]
    with pytest.raises(characterise.Failure):
        characterise.run_bias_levels(PresetSetup([]), done, ["bias5_0"], 7, 0.9)


def test_kept_presets_fail_for_a_band_outside_the_run_ones():
    with pytest.raises(characterise.Failure, match="between two"):
        characterise.kept_bias_levels(PresetSetup([9]), {"bias5_0": last_pass([0, 5])}, ["bias5_0"])
