# Crossings runner: divider deck read-out and corner list

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "crossings"))

import crossings  # noqa: E402

DIVIDER_OUTPUT = """\
run: divider at ss_cold in build/divider/divider_ss_cold_1
divider: checking div periods against clk
idd                 =  -9.734927e-05 from=  2.000000e-08 to=  1.200000e-07
periods_n24 = 8
periods_n25 = 8
periods_bad = 0
idd_ua = 97.3493
"""


def test_divider_with_every_period_right_is_met():
    met, shown = crossings.judge_deck("divider.sp", DIVIDER_OUTPUT)
    assert met
    assert shown == "periods_bad=0, periods_n24=8, periods_n25=8"


def test_divider_with_a_bad_period_is_missed():
    met, _ = crossings.judge_deck("divider.sp", DIVIDER_OUTPUT.replace("periods_bad = 0", "periods_bad = 1"))
    assert not met


def test_divider_that_stops_half_way_is_missed():
    # Four periods is half of the window, below the bound of six
    met, _ = crossings.judge_deck("divider.sp", DIVIDER_OUTPUT.replace("periods_n25 = 8", "periods_n25 = 4"))
    assert not met


def test_fcounter_errors_either_way_are_missed():
    good = "count_window = 200\ncount_error = 0\nhold_error = 0\ncount_clear = 0\n"
    assert crossings.judge_deck("fcounter.sp", good)[0]
    for wrong in ("count_error = 1", "count_error = -1"):
        assert not crossings.judge_deck("fcounter.sp", good.replace("count_error = 0", wrong))[0]
    assert not crossings.judge_deck("fcounter.sp", good.replace("hold_error = 0", "hold_error = -2"))[0]


def test_missing_figure_fails():
    with pytest.raises(crossings.Failure, match="periods_bad"):
        crossings.judge_deck("divider.sp", DIVIDER_OUTPUT.replace("periods_bad = 0\n", ""))


@pytest.mark.parametrize("garbled", ["nan)", "nan", "inf"])
def test_garbled_figure_fails(garbled):
    with pytest.raises(crossings.Failure, match="no number"):
        crossings.judge_deck("prescaler.sp", f"periods_div4 = 25\nperiods_div5 = 12\nperiods_bad = {garbled}\n")


def test_measure_lines_are_not_figures():
    assert "idd" not in crossings.deck_figures(DIVIDER_OUTPUT)


def test_unknown_deck_fails():
    with pytest.raises(crossings.Failure):
        crossings.judge_deck("startup.sp", DIVIDER_OUTPUT)


def test_corners_read_in_order_with_their_temperatures():
    assert crossings.read_corners() == {"ss_cold": -40, "ff_hot_low": 85, "ff_rc_high": -40, "ss_rc_low": 85}


def test_corner_file_without_corners_fails(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('name = "nocorners"\n')
    with pytest.raises(crossings.Failure):
        crossings.read_corners(path)
