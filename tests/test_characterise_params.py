# Characterisation file known answers

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "characterise"))

import params  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def full_values():
    points = [0.35, 0.8, 0.9, 1.0, 1.45]
    return {
        "corner": "tt", "vdd": 1.8, "reference_hz": 80e6, "vtune_points": points,
        "band": {band: [2.13e9 - 21e6 * band + 70e6 * (v - 0.9) for v in points] for band in range(16)},
        "vtune_offset_v": {band: [0.0004, 0.009 - 2e-4 * band, 0.013, 0.0015, -0.0003] for band in range(16)},
        "vtune_load_f": [0.9e-12, 0.7e-12, 0.66e-12, 0.63e-12, 0.5e-12], "vtune_ripple_v": 0.17,
        "pump_up_a": {code: [60e-6 + 2.5e-6 * code] * 5 for code in range(32)},
        "pump_dn_a": {code: [61e-6 + 2.5e-6 * code] * 5 for code in range(32)},
        "pfd_overlap_s": 3.0e-10, "divider_delay_s": 3.7e-10, "filter_r_ohm": 23500, "filter_c1_f": 20e-12,
        "filter_c2_f": 0.2e-12, "hold_r_ohm": 400, "precharge_r_ohm": 1100, "bridge_r_ohm": 850,
        "vset_v": [0.8, 0.9, 1.0], "static_phase_s": -1.9e-11,
        "pump_load_f": [0.17e-12, 0.15e-12, 0.16e-12, 0.16e-12, 0.18e-12],
    }


def lines_of(text):
    return text.splitlines()


def shipped_example():
    """The shipped example, with zero offsets for its curves unless it holds its own."""
    text = (CASES / "characterise_params.txt").read_text()
    if "\nvtune_offset_v " not in text:
        text += "".join(f"vtune_offset_v {band} 0 0 0 0 0\n" for band in range(16))
    return text


def test_round_trip_keeps_every_value():
    values = full_values()
    read = params.parse(params.format_params(values))
    assert read["corner"] == "tt"
    assert read["band"][15][2] == pytest.approx(2.13e9 - 315e6, rel=1e-6)
    assert read["pump_up_a"][16][0] == pytest.approx(100e-6, rel=1e-6)
    assert read["pump_dn_a"][0][4] == pytest.approx(61e-6, rel=1e-6)
    assert read["vset_v"] == pytest.approx([0.8, 0.9, 1.0])
    assert read["filter_c2_f"] == pytest.approx(0.2e-12)
    assert read["pump_load_f"] == pytest.approx([0.17e-12, 0.15e-12, 0.16e-12, 0.16e-12, 0.18e-12])
    assert read["vtune_offset_v"][15][1] == pytest.approx(0.006)
    assert read["vtune_offset_v"][0][4] == pytest.approx(-0.0003)
    assert "lockwin_s" not in read


def test_shipped_example_reads():
    read = params.parse(shipped_example())
    assert read["vtune_points"] == pytest.approx([0.35, 0.8, 0.9, 1.0, 1.45])
    assert read["band"][8][2] == pytest.approx(1.925405e9)
    assert read["lockwin_s"] == pytest.approx(1e-9)
    assert read["hold_r_ohm"] == pytest.approx(902.0467)


def test_comments_and_blank_lines_are_ignored():
    text = params.format_params(full_values())
    text = "# header\n\n" + text.replace("vdd 1.8\n", "vdd 1.8   # supply\n")
    assert params.parse(text)["vdd"] == 1.8


@pytest.mark.parametrize("record", ["vtune_ripple_v", "hold_r_ohm", "precharge_r_ohm", "bridge_r_ohm", "corner",
                                    "vset_v", "filter_c2_f", "vtune_offset_v", "pump_load_f"])
def test_missing_record_fails(record):
    text = "\n".join(line for line in lines_of(params.format_params(full_values()))
                     if not line.startswith(record + " "))
    with pytest.raises(params.ParamsError, match=record):
        params.parse(text)


def test_missing_band_fails():
    text = "\n".join(line for line in lines_of(params.format_params(full_values())) if not line.startswith("band 7 "))
    with pytest.raises(params.ParamsError, match="missing \\[7\\]"):
        params.parse(text)


def test_missing_pump_code_fails():
    text = "\n".join(line for line in lines_of(params.format_params(full_values()))
                     if not line.startswith("pump_dn_a 31 "))
    with pytest.raises(params.ParamsError, match="pump_dn_a"):
        params.parse(text)


@pytest.mark.parametrize("record", ["hold_r_ohm", "band 3", "pump_up_a 0", "corner", "vtune_offset_v 9"])
def test_repeated_record_fails(record):
    text = params.format_params(full_values())
    line = next(line for line in lines_of(text) if line.startswith(record + " "))
    with pytest.raises(params.ParamsError, match="repeated"):
        params.parse(text + line + "\n")


@pytest.mark.parametrize("bad, good", [
    ("hold_r_ohm 4.000000e+02", "hold_r_ohm 4.0.0e+02"),
    ("hold_r_ohm 4.000000e+02", "hold_r_ohm nan"),
    ("hold_r_ohm 4.000000e+02", "hold_r_ohm 400 1"),
    ("vdd 1.8", "vdd"),
    ("vdd 1.8", "vdd_volts 1.8"),
    ("band 0 ", "band 16 "),
    ("band 0 ", "band x "),
    ("pump_up_a 5 ", "pump_up_a 32 "),
    ("vtune_offset_v 2 ", "vtune_offset_v 16 "),
    ("vtune_offset_v 2 4.000000e-04", "vtune_offset_v 2 4.0e-04x"),
    ("vtune_offset_v 2 4.000000e-04", "vtune_offset_v 2"),
    ("vtune_points 0.3500 0.8000", "vtune_points 0.8000 0.3500"),
    ("vset_v 8.000000e-01 9.000000e-01", "vset_v 9.000000e-01 8.000000e-01"),
    ("pump_load_f 1.700000e-13", "pump_load_f -1.700000e-13"),
    ("pump_load_f 1.700000e-13 1.500000e-13 1.600000e-13 1.600000e-13 1.800000e-13",
     "pump_load_f 1.700000e-13 1.500000e-13 1.600000e-13 1.600000e-13"),
])
def test_garbled_record_fails(bad, good):
    text = params.format_params(full_values())
    assert bad in text
    with pytest.raises(params.ParamsError):
        params.parse(text.replace(bad, good, 1))


def test_garbled_band_line_fails():
    text = params.format_params(full_values())
    line = next(line for line in lines_of(text) if line.startswith("band 4 "))
    with pytest.raises(params.ParamsError, match="band"):
        params.parse(text.replace(line, " ".join(line.split()[:-1])))


def test_parts_and_bands_subset():
    values = full_values()
    text = params.format_params(values, parts=["osc"], bands=[10, 6])
    read = params.parse(text, parts=["osc"], bands=[6, 10])
    assert sorted(read["band"]) == [6, 10]
    assert sorted(read["vtune_offset_v"]) == [6, 10]
    assert "pump_up_a" not in read
    with pytest.raises(params.ParamsError, match="missing"):
        params.parse(text)
    with pytest.raises(params.ParamsError, match="band"):
        params.parse(text, parts=["osc"])


@pytest.mark.parametrize("picked", [[9, 8], [7]])
def test_picked_bands_with_every_other_part(tmp_path, picked):
    values = full_values()
    path = tmp_path / "params.txt"
    params.write(path, values, bands=picked)
    text = path.read_text()
    assert [line.split()[1] for line in lines_of(text) if line.startswith("band ")] == [str(b) for b in sorted(picked)]
    read = params.read(path, bands=picked)
    assert sorted(read["band"]) == sorted(picked)
    assert read["band"][picked[0]][0] == pytest.approx(2.13e9 - 21e6 * picked[0] - 38.5e6, rel=1e-6)
    assert read["vtune_offset_v"][picked[-1]][1] == pytest.approx(0.009 - 2e-4 * picked[-1])
    assert read["pump_dn_a"][31][2] == pytest.approx(61e-6 + 77.5e-6, rel=1e-6)
    assert read["divider_delay_s"] == pytest.approx(3.7e-10)
    assert read["filter_r_ohm"] == pytest.approx(23500)
    assert read["vset_v"] == pytest.approx([0.8, 0.9, 1.0])
    with pytest.raises(params.ParamsError, match="band: codes missing"):
        params.read(path)
    with pytest.raises(params.ParamsError, match="codes not expected \\[8\\]|codes missing \\[6\\]"):
        params.read(path, bands=[6, 9] if 8 in picked else [6])


def test_picked_band_without_its_curve_is_not_written(tmp_path):
    values = full_values()
    del values["band"][9]
    with pytest.raises(KeyError):
        params.write(tmp_path / "params.txt", values, bands=[8, 9])
    assert not (tmp_path / "params.txt").exists()


def test_garbled_line_of_a_picked_band_fails():
    text = params.format_params(full_values(), bands=[8, 9])
    line = next(line for line in lines_of(text) if line.startswith("band 9 "))
    with pytest.raises(params.ParamsError, match="line 6 \\(band\\): '2.1x' is not a number"):
        params.parse(text.replace(line, " ".join(line.split()[:3] + ["2.1x"] + line.split()[4:])), bands=[8, 9])


def test_record_of_an_unasked_part_fails():
    text = params.format_params(full_values())
    with pytest.raises(params.ParamsError, match="not asked"):
        params.parse(text, parts=["osc", "pump", "pfd", "divider"])


def test_lockwin_is_optional():
    values = dict(full_values(), lockwin_s=1.0e-9)
    assert params.parse(params.format_params(values))["lockwin_s"] == pytest.approx(1e-9)


def test_writer_refuses_an_incomplete_set(tmp_path):
    values = full_values()
    del values["pump_dn_a"][3]
    with pytest.raises(KeyError):
        params.write(tmp_path / "params.txt", values)
    assert not (tmp_path / "params.txt").exists()


def test_missing_offsets_of_one_band_fail():
    text = "\n".join(line for line in lines_of(params.format_params(full_values()))
                     if not line.startswith("vtune_offset_v 12 "))
    with pytest.raises(params.ParamsError, match="vtune_offset_v: codes missing \\[12\\]"):
        params.parse(text)


def test_offsets_that_put_the_node_voltages_out_of_order_fail():
    # 0.8 V lifted by 0.12 V passes 0.9 V lifted by 0.013 V
    values = full_values()
    values["vtune_offset_v"][6] = [0.0, 0.12, 0.013, 0.0, 0.0]
    with pytest.raises(params.ParamsError, match="vtune_offset_v 6 .*out of order"):
        params.format_params(values)
    values["vtune_offset_v"][6] = [0.0, 0.099, 0.0, 0.0, 0.0]
    assert params.parse(params.format_params(values))["vtune_offset_v"][6][1] == pytest.approx(0.099)


def curve_values():
    return {"corner": "ss_hot", "vdd": 1.71, "ripple": 0.151,
            "curves": {0: [(0.35, 0.3502, 2.05e9), (0.855, 0.867, 2.11e9), (1.36, 1.3597, 2.15e9)],
                       8: [(0.35, 0.3502, 1.84e9), (0.755, 0.763, 1.89e9), (0.855, 0.867, 1.9e9),
                           (0.955, 0.956, 1.91e9), (1.36, 1.3597, 1.96e9)]},
            "loads": [(0.35, 1.87e-12), (1.36, 0.83e-12)]}


def test_curves_round_trip(tmp_path):
    path = tmp_path / "curves.txt"
    params.write_curves(path, curve_values())
    values = params.read_curves(path)
    assert values["corner"] == "ss_hot" and values["vdd"] == pytest.approx(1.71)
    assert values["ripple"] == pytest.approx(0.151)
    assert values["curves"][8][2] == pytest.approx((0.855, 0.867, 1.9e9))
    assert len(values["curves"][0]) == 3 and len(values["curves"][8]) == 5
    assert values["loads"] == [pytest.approx((0.35, 1.87e-12)), pytest.approx((1.36, 0.83e-12))]


def test_curves_without_loads_read_back_with_none(tmp_path):
    values = curve_values()
    values["loads"] = []
    path = tmp_path / "curves.txt"
    params.write_curves(path, values)
    read = params.read_curves(path)
    assert read["loads"] == []
    assert read["curves"][8][2] == pytest.approx((0.855, 0.867, 1.9e9))


@pytest.mark.parametrize("change, complaint", [
    (lambda text: text.replace("ripple", "rippel"), "unknown record"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ripple")), "ripple is missing"),
    (lambda text: text + "corner tt\n", "repeated"),
    (lambda text: text.replace("curve 8 0.8550", "curve 8 0.7000"), "must rise"),
    (lambda text: text.replace("curve 0 0.3500 0.350200 2.050000e+09", "curve 0 0.3500 0.350200 -2e9"), "positive"),
    (lambda text: text.replace("curve 0 0.3500", "curve 16 0.3500"), "code"),
    (lambda text: text.replace("load 0.3500 1.870000e-12", "load 0.3500 nan"), "not finite"),
    (lambda text: text.replace("load 0.3500 1.870000e-12", "load 0.3500"), "expected 2 fields"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("curve")), "no curve run"),
])
def test_garbled_curves_fail(change, complaint):
    text = params.format_curves(curve_values())
    with pytest.raises(params.ParamsError, match=complaint):
        params.parse_curves(change(text))


# Bias presets of the oscillator runs

def bias_levels():
    return {7: (1.749267, {0.35: {"quiet": 1.74950, "xp0": 1.90112}, 0.9: {"quiet": 1.74890, "xp0": 1.89626}}),
            3: (1.749266, {0.9: {"quiet": 1.74900, "xp0": 1.88836}})}


def test_bias_levels_round_trip(tmp_path):
    path = tmp_path / "bias_levels.txt"
    params.write_bias_levels(path, bias_levels())
    read = params.read_bias_levels(path)
    assert sorted(read) == [3, 7]
    assert read[7][0] == pytest.approx(1.749267)
    assert read[7][1][0.35] == pytest.approx({"quiet": 1.74950, "xp0": 1.90112})
    assert read[3][1][0.9]["xp0"] == pytest.approx(1.88836)
    assert params.parse_bias_levels("") == {}


@pytest.mark.parametrize("change, complaint", [
    (lambda text: text.replace("bias 3", "bais 3"), "unknown record"),
    (lambda text: text.replace("bias 3", "bias 16"), "code"),
    (lambda text: text + text.splitlines()[0] + "\n", "repeated"),
    (lambda text: text.replace("1.749267 quiet 1.749500", "1.749300 quiet 1.749500"), "two settled levels"),
    (lambda text: text.replace("quiet 1.749500 xp0", "xn0 1.749500 xp0"), "other nodes"),
    (lambda text: text.replace("quiet 1.749000 xp0", "xp0 1.749000 xp0"), "node xp0 repeated"),
    (lambda text: text.replace(" xp0 1.888360", " xp0"), "node-level pairs"),
    (lambda text: text.replace("xp0 1.888360", "xp0 x"), "not a number"),
])
def test_garbled_bias_levels_fail(change, complaint):
    text = params.format_bias_levels(bias_levels())
    with pytest.raises(params.ParamsError, match=complaint):
        params.parse_bias_levels(change(text))
