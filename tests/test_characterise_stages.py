# Two-stage characterisation known answers

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import params  # noqa: E402
import stages  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params.txt"
MODEL = ROOT / "build" / "bin" / "model"


def say(text):
    print(f"test_characterise_stages: {text}", file=sys.stderr, flush=True)


def table(vdd=1.8):
    return {band: [(vdd / 2, vdd / 2 + 0.012 - 2e-4 * band, 2.07e9 - 20e6 * band)] for band in range(16)}


def test_vmid_runs_take_each_band_run():
    runs = stages.vmid_runs(table(), 1.8)
    assert runs[3] == pytest.approx((0.9, 0.9114, 2.01e9))
    assert sorted(runs) == list(range(16))


@pytest.mark.parametrize("change, message", [
    (lambda curves: curves.pop(5), "no run of bands \\[5\\]"),
    (lambda curves: curves[2].append((1.0, 1.01, 2.1e9)), "band 2 must have one run"),
    (lambda curves: curves.__setitem__(4, [(0.8, 0.81, 1.9e9)]), "band 4 must have one run, at vmid 0.9 V"),
])
def test_vmid_runs_refuse_a_band_missing_or_away_from_vmid(change, message):
    curves = table()
    change(curves)
    with pytest.raises(stages.StageError, match=message):
        stages.vmid_runs(curves, 1.8)


def test_vmid_runs_of_some_bands_refuse_a_band_not_asked_for():
    curves = {band: runs for band, runs in table().items() if band in (4, 8, 12)}
    assert sorted(stages.vmid_runs(curves, 1.8, [4, 8, 12])) == [4, 8, 12]
    with pytest.raises(stages.StageError, match="no run of bands \\[6\\]"):
        stages.vmid_runs(curves, 1.8, [4, 6, 8, 12])
    with pytest.raises(stages.StageError, match="bands \\[12\\], which were not asked for"):
        stages.vmid_runs(curves, 1.8, [4, 8])


def test_vmid_stage_asks_for_the_bands_without_loads(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(stages, "run_script", lambda arguments, what, say: calls.append(list(map(str, arguments))))
    monkeypatch.setattr(stages.params_file, "read_curves",
                        lambda path: {"curves": {band: table()[band] for band in (8, 4, 12)}})
    runs = stages.vmid_stage(tmp_path, [12, 8, 4, 8], 1.8, say)
    assert sorted(runs) == [4, 8, 12]
    assert "--no-loads" in calls[0]
    assert calls[0][calls[0].index("--bands") + 1] == "4,8,12"
    assert calls[0][calls[0].index("--points") + 1] == "mid"
    assert calls[0][calls[0].index("--bias-passes") + 1] == "4"


def test_searched_bands_run_only_the_trials_of_both_searches(monkeypatch, tmp_path):
    # Bands 2.07 GHz less 20 MHz a code: N = 24 ends on band 7 and N = 25 on band 3
    stages_run = []

    def stage(folder, bands, vdd, say, slots=None):
        stages_run.append((Path(folder).name, list(bands)))
        return {band: table()[band][0] for band in bands}

    monkeypatch.setattr(stages, "vmid_stage", stage)
    runs = stages.searched_bands(tmp_path, 1.8, [24, 25], say)
    assert stages_run == [("stage1", [4, 8, 12]), ("stage2", [1, 2, 3, 5, 6, 7])]
    assert sorted(runs) == [1, 2, 3, 4, 5, 6, 7, 8, 12]
    frequencies = {band: run[2] for band, run in runs.items()}
    assert stages.presets.pick_band(frequencies, 24)[0] == 7
    assert stages.presets.pick_band(frequencies, 25)[0] == 3


def test_searched_bands_one_bit_a_stage(monkeypatch, tmp_path):
    asked = []

    def stage(folder, bands, vdd, say, slots=None):
        asked.append(list(bands))
        return {band: table()[band][0] for band in bands}

    monkeypatch.setattr(stages, "vmid_stage", stage)
    runs = stages.searched_bands(tmp_path, 1.8, [24], say, levels=1)
    assert asked == [[8], [4], [6], [7]]
    assert stages.presets.pick_band({band: run[2] for band, run in runs.items()}, 24)[0] == 7


def test_searched_bands_fail_with_a_stage(monkeypatch, tmp_path):
    def stage(folder, bands, vdd, say, slots=None):
        raise stages.StageError(f"{folder}/curves.txt: no run of bands [8]")

    monkeypatch.setattr(stages, "vmid_stage", stage)
    with pytest.raises(stages.StageError, match="no run of bands \\[8\\]"):
        stages.searched_bands(tmp_path, 1.8, [24], say)


@pytest.mark.parametrize("parts, expected", [(None, None), (params.DEFAULT_PARTS + ("static",),
                                                          ",".join(params.DEFAULT_PARTS) + ",static")])
def test_picked_bands_passes_the_parts(monkeypatch, tmp_path, parts, expected):
    calls = []
    monkeypatch.setattr(stages, "run_script", lambda arguments, what, say: calls.append(list(map(str, arguments))))
    monkeypatch.setattr(stages.params_file, "read", lambda path, bands: {"band": {band: [] for band in bands}})
    path, records = stages.picked_bands(tmp_path, [7, 3, 7], say, parts=parts)
    assert path == tmp_path / "params.txt"
    assert sorted(records["band"]) == [3, 7]
    arguments = calls[0]
    assert arguments[arguments.index("--bands") + 1] == "3,7"
    if expected is None:
        assert "--parts" not in arguments
    else:
        assert arguments[arguments.index("--parts") + 1] == expected


def test_picked_bands_passes_the_loads_passes_and_levels(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(stages, "run_script", lambda arguments, what, say: calls.append(list(map(str, arguments))))
    monkeypatch.setattr(stages.params_file, "read", lambda path, bands: {"band": {band: [] for band in bands}})
    stages.picked_bands(tmp_path, [7, 3], say)
    assert not {"--load-bands", "--bias-passes", "--bias-levels", "--timing-step"} & set(calls[0])
    stages.picked_bands(tmp_path, [7, 3], say, load_bands=[7], bias_passes=4, bias_levels=tmp_path / "levels.txt",
                        timing_step="10p")
    arguments = calls[1]
    assert arguments[arguments.index("--timing-step") + 1] == "10p"
    assert arguments[arguments.index("--load-bands") + 1] == "7"
    assert arguments[arguments.index("--bias-passes") + 1] == "4"
    assert arguments[arguments.index("--bias-levels") + 1] == str(tmp_path / "levels.txt")


def test_picked_bands_fails_with_its_script(monkeypatch, tmp_path):
    def failed(arguments, what, say):
        raise stages.StageError(f"{what} ended with status 1")

    monkeypatch.setattr(stages, "run_script", failed)
    with pytest.raises(stages.StageError, match="status 1"):
        stages.picked_bands(tmp_path, [7], say, parts=("static",))


def test_vmid_records_leave_out_the_picked_band():
    runs = stages.vmid_runs(table(), 1.8)
    lines = stages.vmid_records(runs, {7}).splitlines()
    assert len(lines) == 15
    assert "band_vmid 7 " not in "\n".join(lines)
    assert lines[0] == "band_vmid 0 2.070000e+09 1.200000e-02"
    assert lines[-1] == "band_vmid 15 1.770000e+09 9.000000e-03"


def case_runs():
    """Each band of the model's case at vmid, lifted by 1 mV above the held point."""
    records = {}
    for line in CASE.read_text().splitlines():
        words = line.split("#")[0].split()
        if words and words[0] == "band":
            records[int(words[1])] = [(0.9, 0.901, float(words[4]))]
    return stages.vmid_runs(records, 1.8)


def only_band(band, path):
    kept = [line for line in CASE.read_text().splitlines()
            if not (line.split()[:1] in (["band"], ["vtune_offset_v"]) and line.split()[1] != str(band))]
    path.write_text("\n".join(kept) + "\n")
    return path


@pytest.fixture(scope="module")
def model():
    say("building the model")
    subprocess.run(["make", "--no-print-directory", "-j2", "model"], cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return MODEL


def calibrate(model, path):
    result = subprocess.run([str(model), "run", str(path), "--channel", "24"], capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return result, values


def test_calibration_file_gives_the_whole_file_codes(model, tmp_path):
    whole, expected = calibrate(model, CASE)
    assert whole.returncode == 0, whole.stderr
    assert (expected["band_n24"], expected["trim_n24"]) == (10, 14)
    path = stages.calibration_file(only_band(10, tmp_path / "picked.txt"), case_runs(), [10], tmp_path / "cal.txt")
    assert path.read_text().count("band_vmid ") == 15
    result, values = calibrate(model, path)
    assert result.returncode == 0, result.stderr
    assert (values["band_n24"], values["trim_n24"]) == (10, 14)
    assert values["vtune_n24"] == pytest.approx(expected["vtune_n24"], abs=1e-4)


def test_calibration_file_with_the_wrong_band_fails(model, tmp_path):
    path = stages.calibration_file(only_band(9, tmp_path / "picked.txt"), case_runs(), [9], tmp_path / "cal.txt")
    result, values = calibrate(model, path)
    assert result.returncode != 0
    assert "band 10 holds only its vmid point" in result.stderr
    assert "band_n24" not in values


def test_model_refuses_a_wrong_channel(model):
    result = subprocess.run([str(model), "run", str(CASE), "--channel", "23"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "--channel takes 24 or 25" in result.stderr


def test_band_search_passes_the_bias_bands(monkeypatch, tmp_path):
    print("stages: the band search runs its bias passes on the bands asked for, and on every band otherwise")
    calls = []
    monkeypatch.setattr(stages, "run_script", lambda arguments, what, say: calls.append(list(map(str, arguments))))
    monkeypatch.setattr(stages.params_file, "read_curves", lambda path: {"curves": table()})
    stages.band_search(tmp_path, 1.8, say, bias_bands=(0, 5, 10, 15))
    stages.band_search(tmp_path, 1.8, say)
    assert calls[0][calls[0].index("--bias-bands") + 1] == "0,5,10,15"
    assert "--bias-bands" not in calls[1]


def test_picked_bands_passes_the_load_bands(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(stages, "run_script", lambda arguments, what, say: calls.append(list(map(str, arguments))))
    monkeypatch.setattr(stages.params_file, "read", lambda path, bands: {"band": {band: [] for band in bands}})
    stages.picked_bands(tmp_path, [7, 3], say, load_bands=[3])
    stages.picked_bands(tmp_path, [7, 3], say)
    assert calls[0][calls[0].index("--load-bands") + 1] == "3"
    assert "--load-bands" not in calls[1]
