#!/usr/bin/env python3
# Tail current settling from enable

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import characterise  # noqa: E402

GROUP_CYCLES = 16
FINAL_S = 0.2e-6
TOLERANCE = 1e-3
COLUMNS = ("v(en)", "v(vdd)", "v(tank_p)", "v(tank_n)", "v(xcore.quiet)", "i(vsense)")


def tail_current(wave):
    """The core's supply current less its quiet divider's upper leg, in A.

    The leg's resistance comes from the first sample, the operating point with the bias off, where the leg alone
    draws supply current.
    """
    supply, quiet, current = wave["v(vdd)"], wave["v(xcore.quiet)"], wave["i(vsense)"]
    if not current[0] > 0:
        raise characterise.Failure(f"the core draws {current[0]:.3e} A with the bias off, so no quiet leg to read")
    leg_ohm = (supply[0] - quiet[0]) / current[0]
    if not leg_ohm > 0:
        raise characterise.Failure(f"the quiet leg reads {leg_ohm:.3e} Ohm")
    return [i - (v - q) / leg_ohm for i, v, q in zip(current, supply, quiet)]


def settling(times, tail, rises, enable, final_s=FINAL_S, group=GROUP_CYCLES, tolerance=TOLERANCE):
    """Time from enable after which every group of whole tank cycles averages within tolerance of the final
    current, and that final current, taken over the whole cycles of the last final_s of the record."""
    rises = [t for t in rises if t > enable]
    if len(rises) < 2 * group + 1:
        raise characterise.Failure(f"the tank made {max(len(rises) - 1, 0)} whole cycles after enable, "
                                   f"{2 * group} needed")
    end = times[-1]
    last = [t for t in rises if t >= end - final_s]
    if len(last) < 2 or last[-1] - last[0] < final_s / 2:
        raise characterise.Failure(f"the last {final_s * 1e6:g} us of the record hold too few whole cycles")
    final = characterise.window_average(times, tail, last[0], last[-1])
    if not final > 0:
        raise characterise.Failure(f"the final tail current is {final:.3e} A")

    # Average each group of whole cycles and find the last one out of tolerance
    edges = rises[::group]
    settled_from = edges[0]
    for start, stop in zip(edges, edges[1:]):
        average = characterise.window_average(times, tail, start, stop)
        if abs(average / final - 1) > tolerance:
            settled_from = stop
    if settled_from >= edges[-1]:
        raise characterise.Failure("the tail current is still outside its tolerance at the end of the record")
    return settled_from - enable, final


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = characterise.read_wrdata(folder / "startup.txt")
        for name in COLUMNS:
            if name not in wave:
                raise characterise.Failure(f"startup.txt has no column {name}")
        times = wave["time"]

        # Find enable at half the supply, and the tank's rising zero crossings
        enables = characterise.crossings(times, wave["v(en)"], wave["v(vdd)"][0] / 2, True)
        if not enables:
            raise characterise.Failure("enable never rises")
        tank = [p - n for p, n in zip(wave["v(tank_p)"], wave["v(tank_n)"])]
        rises = characterise.crossings(times, tank, 0.0, True)

        # Judge the settling against the final current
        settle, final = settling(times, tail_current(wave), rises, enables[0])
    except characterise.Failure as error:
        print(f"startup bench: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"tail_settle_us = {settle * 1e6:.4f}")
    print(f"tail_current_ma = {final * 1e3:.4f}")


if __name__ == "__main__":
    main()
