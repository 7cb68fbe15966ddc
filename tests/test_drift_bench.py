# model bench drift cases

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))

import drift  # noqa: E402

HEADER = """* ss
.include /pdk/corners/ss.spice
.option seed=1
.temp 85
.param vdd=1.71
"""


def case(losses=0, slips=0, vtune=100.0, margin=60.0, low=1.0, high=2.0):
    return {"drift_losses": losses, "drift_slips": slips, "drift_vtune_mv": vtune, "drift_pm_min_deg": margin,
            "drift_bw_min_mhz": low, "drift_bw_max_mhz": high, "drift_unreachable": 0}


def test_far_header_changes_one_line():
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


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_combine_sums_losses_and_takes_the_worst(order):
    values = {"cold": case(losses=1, slips=3, vtune=-420.0, margin=48.0, low=0.6, high=1.9),
              "hot": case(losses=2, slips=1, vtune=380.0, margin=57.0, low=0.9, high=2.4)}
    summary = drift.combine({name: values[name] for name in order})
    assert summary["drift_losses"] == 3
    assert summary["drift_slips"] == 3
    assert summary["drift_vtune_mv"] == -420.0
    assert summary["drift_pm_min_deg"] == 48.0
    assert summary["drift_bw_min_mhz"] == 0.6 and summary["drift_bw_max_mhz"] == 2.4
    assert summary["drift_hot_losses"] == 2 and summary["drift_cold_vtune_mv"] == -420.0


def test_combine_refuses_no_case():
    with pytest.raises(drift.DriftError, match="no drift case"):
        drift.combine({})


def test_plan_slots_stays_within_the_budget():
    assert drift.plan_slots(1, 3) == (1, 3)
    assert drift.plan_slots(4, 3) == (1, 3)
    assert drift.plan_slots(3, 3) == (3, 1)
    assert drift.plan_slots(4, 2) == (1, 2)
    assert drift.plan_slots(2, 5) == (2, 2)
    with pytest.raises(drift.DriftError):
        drift.plan_slots(4, 0)
