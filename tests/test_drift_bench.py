# Drift bench

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "drift"))

import drift  # noqa: E402

HEADER = """* ss
.include /pdk/corners/ss.spice
.option seed=1
.temp 85
.param vdd=1.71
"""
PRINTOUT = (ROOT / "tests" / "cases" / "vtmon_printout.txt").read_text()


def case(losses=0, slips=0, vtune=100.0, margin=60.0, low=1.0, high=2.0, below=0, trip_hi=1.37, trip_lo=0.43,
         outside=0.0):
    return {"drift_losses": losses, "drift_slips": slips, "drift_vtune_mv": vtune, "drift_pm_min_deg": margin,
            "drift_bw_min_mhz": low, "drift_bw_max_mhz": high, "drift_unreachable": 0,
            "drift_pm_below_floor": below, "drift_outside_mv": outside, "drift_trip_hi_start_v": trip_hi, "drift_trip_lo_start_v": trip_lo,
            "drift_trip_hi_end_v": trip_hi - 0.02, "drift_trip_lo_end_v": trip_lo - 0.01}


def test_far_header_changes_one_line():
    print("drift test: far headers")
    cold = drift.far_header(HEADER, temp=-40)
    assert ".temp -40\n" in cold and ".temp 85" not in cold
    assert cold.replace(".temp -40", ".temp 85") == HEADER
    low = drift.far_header(HEADER.replace("vdd=1.71", "vdd=1.8"), vdd=1.71)
    assert ".param vdd=1.71\n" in low and ".temp 85\n" in low


def test_far_header_refuses_an_unclear_header():
    with pytest.raises(drift.DriftError, match="0 lines"):
        drift.far_header(HEADER.replace(".temp 85\n", ""), temp=-40)
    with pytest.raises(drift.DriftError, match="2 lines"):
        drift.far_header(HEADER + ".temp 27\n", temp=-40)
    with pytest.raises(drift.DriftError, match="exactly one"):
        drift.far_header(HEADER, temp=-40, vdd=1.89)


def test_parse_vtmon_reads_the_deck_printout():
    print("drift test: monitor printout")
    figures = drift.parse_vtmon(PRINTOUT)
    assert figures["hi_trip_v"] == pytest.approx(1.36813)
    assert figures["lo_trip_v"] == pytest.approx(0.428138)
    assert figures["hi_hysteresis_mv"] == pytest.approx(42.684)
    assert figures["lo_hysteresis_mv"] == pytest.approx(45.792)


def test_monitor_record_gives_volts_in_the_model_order():
    record = drift.monitor_record({"hi_trip_v": 1.368, "hi_hysteresis_mv": 42.0, "lo_trip_v": 0.428,
                                   "lo_hysteresis_mv": 46.0})
    assert record == "vtune_monitor_v 1.368000 0.042000 0.428000 0.046000\n"


def test_parse_vtmon_refuses_a_garbled_or_missing_figure():
    with pytest.raises(drift.DriftError, match="not a number"):
        drift.parse_vtmon(PRINTOUT.replace("lo_trip_v = 4.2813800000e-01", "lo_trip_v = 4.28e-01x"))
    with pytest.raises(drift.DriftError, match="not finite"):
        drift.parse_vtmon(PRINTOUT.replace("hi_trip_v = 1.3681300000e+00", "hi_trip_v = nan"))
    with pytest.raises(drift.DriftError, match="printed no hi_hysteresis_mv"):
        drift.parse_vtmon("\n".join(line for line in PRINTOUT.splitlines() if "hi_hysteresis" not in line))
    with pytest.raises(drift.DriftError, match="printed no"):
        drift.parse_vtmon("")
    with pytest.raises(drift.DriftError, match="twice"):
        drift.parse_vtmon(PRINTOUT + "lo_trip_v = 0.4\n")
    with pytest.raises(drift.DriftError, match="not positive"):
        drift.parse_vtmon(PRINTOUT.replace("lo_hysteresis_mv = 4.5792000000e+01", "lo_hysteresis_mv = -45.8"))
    with pytest.raises(drift.DriftError, match="low release"):
        drift.parse_vtmon(PRINTOUT.replace("lo_trip_v = 4.2813800000e-01", "lo_trip_v = 1.3"))


def test_vtmon_deck_takes_the_corner_in_place_of_its_include():
    deck = "Monitor deck\n.include ../../ip/vtmon.spice\nvdd vdd 0 {vdd}\n.end\n"
    text = drift.vtmon_deck(deck, "/run/header.spice", "/run/netlist.spice")
    assert text.splitlines() == ["Monitor deck", '.include "/run/header.spice"', '.include "/run/netlist.spice"',
                                 "vdd vdd 0 {vdd}", ".end"]
    with pytest.raises(drift.DriftError, match="no cell"):
        drift.vtmon_deck("Monitor deck\nvdd vdd 0 {vdd}\n", "h", "n")
    with pytest.raises(drift.DriftError, match="title"):
        drift.vtmon_deck(".include x\n", "h", "n")


def test_needed_bands_joins_home_with_each_end():
    needed = drift.needed_bands({"home": [7, 3], "cold": [8, 3], "hot": [7, 2]})
    assert needed == {"cold": [3, 7, 8], "hot": [2, 3, 7], "home": [2, 3, 7, 8]}
    with pytest.raises(drift.DriftError):
        drift.needed_bands({"cold": [8, 3]})
    with pytest.raises(drift.DriftError):
        drift.needed_bands({"home": [7, 3]})


def test_parse_figures_reads_and_refuses():
    lines = [f"{name} = {value}" for name, value in case(losses=2, vtune=-310.5).items()]
    figures = drift.parse_figures(lines)
    assert figures["drift_losses"] == 2 and figures["drift_vtune_mv"] == -310.5
    with pytest.raises(drift.DriftError, match="not a number"):
        drift.parse_figures(lines + ["drift_slips_n24 = many"])
    with pytest.raises(drift.DriftError, match="unreadable"):
        drift.parse_figures(lines + ["drift_slips_n24 3"])
    with pytest.raises(drift.DriftError, match="not finite"):
        drift.parse_figures(lines + ["drift_slips_n24 = nan"])
    with pytest.raises(drift.DriftError, match="drift_pm_min_deg"):
        drift.parse_figures([line for line in lines if not line.startswith("drift_pm_min_deg")])
    with pytest.raises(drift.DriftError, match="drift_trip_lo_end_v"):
        drift.parse_figures([line for line in lines if not line.startswith("drift_trip_lo_end_v")])


@pytest.mark.parametrize("order", [("to_cold", "from_cold"), ("from_cold", "to_cold")])
def test_combine_takes_the_worst_of_both_directions(order):
    print(f"drift test: combining {' then '.join(order)}")
    values = {"to_cold": case(losses=1, slips=3, vtune=-420.0, margin=53.5, low=0.6, high=1.9, below=1),
              "from_cold": case(losses=2, slips=1, vtune=380.0, margin=57.0, low=0.9, high=2.4, trip_hi=1.30,
                                outside=117.0)}
    values["to_cold"]["drift_pm_floor_vtune_v_n24"] = 0.4512
    summary = drift.combine({name: values[name] for name in order})
    assert summary["drift_losses"] == 3
    assert summary["drift_slips"] == 3
    assert summary["drift_vtune_mv"] == -420.0
    assert summary["drift_pm_min_deg"] == 53.5
    assert summary["drift_bw_min_mhz"] == 0.6 and summary["drift_bw_max_mhz"] == 2.4
    assert summary["drift_pm_below_floor"] == 1
    assert summary["drift_outside_mv"] == 117.0
    assert summary["drift_from_cold_losses"] == 2 and summary["drift_to_cold_vtune_mv"] == -420.0
    assert summary["drift_to_cold_pm_floor_vtune_v_n24"] == 0.4512
    assert summary["drift_from_cold_trip_hi_start_v"] == 1.30 and summary["drift_to_cold_trip_hi_start_v"] == 1.37


def test_combine_refuses_no_case():
    with pytest.raises(drift.DriftError, match="no drift case"):
        drift.combine({})


def test_case_lines_say_where_the_margin_falls():
    figures = {f"{name}_n24": value for name, value in case(vtune=-424.0, margin=53.5).items()}
    figures["drift_pm_floor_vtune_v_n24"] = 0.4512
    lines = drift.case_lines("to_cold", figures)
    assert lines == ["to_cold n24: margin below 55 deg from vtune 0.4512 V, least 53.50 deg, vtune furthest "
                     "-424.0 mV from vmid, losses 0, bandwidth 1.000 to 2.000 MHz, 0.0 mV beyond the characterised "
                     "points"]
    del figures["drift_pm_floor_vtune_v_n24"]
    assert "never below 55" in drift.case_lines("to_cold", figures)[0]


# Bands 19.8 MHz apart at vmid, falling from 2.066 GHz at band 0, near the tt ladder
LADDER = {band: 2.0664e9 - 19.82e6 * band for band in range(16)}


def test_search_stage_runs_start_up_and_the_searched_bands_alone():
    print("drift test: band search stages")
    assert drift.search_stage({}, (24, 25)) == [0, 4, 8, 12]
    runs = {}
    for _ in range(5):
        wanted = drift.search_stage(runs, (24, 25))
        if not wanted:
            break
        runs.update({band: LADDER[band] for band in wanted})
    assert drift.search_stage(runs, (24, 25)) == []
    assert 0 in runs and len(runs) < 16
    for modulus in (24, 25):
        assert drift.presets.pick_band(runs, modulus)[0] == drift.presets.pick_band(LADDER, modulus)[0]
    assert drift.presets.pick_band(runs, 24)[0] == 7 and drift.presets.pick_band(runs, 25)[0] == 3


def test_search_stage_refuses_a_search_that_looks_no_bit_ahead():
    with pytest.raises(drift.DriftError, match="at least one bit"):
        drift.search_stage({}, (24,), levels=0)


def test_preset_bands_are_the_ends_of_the_bands():
    print("drift test: preset and load bands")
    assert drift.preset_bands([5, 2, 9, 7]) == [2, 9]
    assert drift.preset_bands([4]) == [4]
    with pytest.raises(drift.DriftError):
        drift.preset_bands([])


@pytest.mark.parametrize("picks", [[7, 3], [3, 7]])
def test_load_band_is_the_lowest_home_pick(picks):
    assert drift.load_band(picks) == 3


def test_load_band_needs_a_pick():
    with pytest.raises(drift.DriftError):
        drift.load_band([])


def test_read_clock_load_reads_and_refuses(tmp_path):
    path = tmp_path / "clock_load.txt"
    path.write_text("2.537e-14\n")
    assert drift.read_clock_load(path) == pytest.approx(25.37e-15)
    for text, complaint in (("2.5e-14 3e-14\n", "2 fields"), ("", "0 fields"), ("many\n", "not a number"),
                            ("2.5e-10\n", "not credible"), ("-2.5e-14\n", "not credible")):
        path.write_text(text)
        with pytest.raises(drift.DriftError, match=complaint):
            drift.read_clock_load(path)
    with pytest.raises(drift.DriftError, match="can't be read"):
        drift.read_clock_load(tmp_path / "missing.txt")


# The same ladder 4 MHz lower, which leaves every trial of both searches more than 20 counts from its threshold
CLEAR = {band: frequency - 4e6 for band, frequency in LADDER.items()}


def test_search_picks_follow_a_close_count_both_ways():
    print("drift test: close counts")
    ladder = dict(CLEAR)
    assert drift.search_picks(ladder, (24, 25)) == [7, 3]

    # Band 7 sits one count above the threshold at N = 24, so the search may also end on band 6
    ladder[7] = (320 * 24 - 40 + 1) * 250e3
    assert drift.search_picks(ladder, (24, 25)) == [7, 6, 3]
    ladder[7] = (320 * 24 - 40 - 1) * 250e3
    assert drift.search_picks(ladder, (24, 25)) == [6, 7, 3]

    # Eleven counts clear is far enough
    ladder[7] = (320 * 24 - 40 + 11) * 250e3
    assert drift.search_picks(ladder, (24,)) == [7]


def test_search_stage_runs_the_trials_of_a_close_count():
    runs = {band: CLEAR[band] for band in (0, 4, 8, 12)}
    assert drift.search_stage(runs, (24,), levels=1) == [6]
    runs[8] = (320 * 24 - 40 + 5) * 250e3
    assert drift.search_stage(runs, (24,), levels=1) == [6, 10]
    with pytest.raises(drift.DriftError, match="band 10"):
        drift.search_picks(runs, (24,))
