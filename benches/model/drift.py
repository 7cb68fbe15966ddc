# Drift cases of the model bench

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "characterise"))

import params as params_file  # noqa: E402

# Far ends of each corner: the other end of the temperature range, and at tt the supply's ends too
FAR_ENDS = {
    "tt": {"cold": {"temp": -40}, "hot": {"temp": 85}, "low": {"vdd": 1.71}, "high": {"vdd": 1.89}},
    "ss_hot": {"cold": {"temp": -40}},
    "ff_cold": {"hot": {"temp": 85}},
}

# The far runs take what moves the loop along the drift. A slow change of the divider delay moves only the
# oscillator's phase, which the loop follows, and the PFD overlap acts on the static phase alone, so the far runs
# leave out divider, PFD and noise, and the model keeps their home values.
FAR_PARTS = ("osc", "pump", "filter")

CASE_FIGURES = ("losses", "slips", "vtune_mv", "pm_min_deg", "bw_min_mhz", "bw_max_mhz", "unreachable")


class DriftError(ValueError):
    pass


def plan_slots(count, budget):
    """Far runs side by side and slots of each, so that no more than budget decks run at once."""
    if count < 1 or budget < 1:
        raise DriftError(f"cannot share {budget} slots among {count} far runs")
    # Run more ends than slots one at a time with every slot, since a characterisation keeps its slots busy and a
    # last end started alone on one slot would double the wall time
    if count > budget:
        return 1, budget
    return count, budget // count


def far_header(text, temp=None, vdd=None):
    """The home header with its one .temp line or its one vdd parameter changed, and nothing else."""
    if (temp is None) == (vdd is None):
        raise DriftError("a far end changes exactly one of temperature and supply")
    if temp is not None:
        pattern, line = r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}"
    else:
        pattern, line = r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}"
    found = re.findall(pattern, text, re.M | re.I)
    if len(found) != 1:
        raise DriftError(f"the home header holds {len(found)} lines matching {pattern!r}, not one")
    return re.sub(pattern, line, text, flags=re.M | re.I)


def parse_figures(lines):
    """Figures of a model drift run, failing on a garbled line or a missing figure."""
    figures = {}
    for line in lines:
        name, separator, value = line.partition(" = ")
        if not separator:
            raise DriftError(f"unreadable line {line!r}")
        try:
            figures[name.strip()] = params_file._number(value, name)
        except params_file.ParamsError as error:
            raise DriftError(str(error)) from None
    missing = [f"drift_{name}" for name in CASE_FIGURES if f"drift_{name}" not in figures]
    if missing:
        raise DriftError(f"the model printed no {', '.join(missing)}")
    return figures


def combine(cases):
    """The bench's figures over every case: losses summed, the worst of the rest, and each case's own."""
    if not cases:
        raise DriftError("no drift case ran")
    summary = {
        "drift_losses": sum(figures["drift_losses"] for figures in cases.values()),
        "drift_slips": max(figures["drift_slips"] for figures in cases.values()),
        "drift_vtune_mv": max((figures["drift_vtune_mv"] for figures in cases.values()), key=abs),
        "drift_pm_min_deg": min(figures["drift_pm_min_deg"] for figures in cases.values()),
        "drift_bw_min_mhz": min(figures["drift_bw_min_mhz"] for figures in cases.values()),
        "drift_bw_max_mhz": max(figures["drift_bw_max_mhz"] for figures in cases.values()),
        "drift_unreachable": sum(figures["drift_unreachable"] for figures in cases.values()),
    }
    for case, figures in cases.items():
        for name in CASE_FIGURES:
            summary[f"drift_{case}_{name}"] = figures[f"drift_{name}"]
        for modulus in (24, 25):
            for name in ("losses", "vtune_mv"):
                key = f"drift_{name}_n{modulus}"
                if key in figures:
                    summary[f"drift_{case}_{name}_n{modulus}"] = figures[key]
    return summary
