#!/usr/bin/env python3
# Made-up drift end for the model's tests

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# Bands that the test file's calibration picks for N = 24 and N = 25
BANDS = (6, 10)

# Hot-end moves, chosen by hand near the plan's and not taken from any corner
SHIFT_HZ = -20e6
PUMP_SCALE = 0.92
LOAD_SCALE = 1.05
R_SCALE = 1.06
C1_SCALE = 1.01


def numbers(values):
    return " ".join(f"{value:.6e}" for value in values)


def main():
    lines = [
        "# Made up by make_drift_far.py from model_params.txt for the model's drift tests: the bands 20 MHz",
        "# lower, the pump 8 % weaker, the load 5 % and R 6 % higher. It is not a corner of the design.",
    ]
    print("make_drift_far: reading model_params.txt", file=sys.stderr)
    for raw in (HERE / "model_params.txt").read_text().splitlines():
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        key, fields = words[0], words[1:]

        # Keep the calibrated bands, with their offsets
        if key in ("band", "vtune_offset_v"):
            if int(fields[0]) not in BANDS:
                continue
            if key == "band":
                fields = [fields[0], numbers(float(value) + SHIFT_HZ for value in fields[1:])]
        elif key in ("pump_up_a", "pump_dn_a"):
            fields = [fields[0], numbers(float(value) * PUMP_SCALE for value in fields[1:])]
        elif key == "vtune_load_f":
            fields = [numbers(float(value) * LOAD_SCALE for value in fields)]
        elif key == "filter_r_ohm":
            fields = [f"{float(fields[0]) * R_SCALE:.6e}"]
        elif key == "filter_c1_f":
            fields = [f"{float(fields[0]) * C1_SCALE:.6e}"]

        # Leave out what the model keeps at home
        elif key in ("pfd_overlap_s", "divider_delay_s", "lockwin_s", "static_phase_s"):
            continue
        lines.append(" ".join([key, *fields]))
    path = HERE / "model_drift_far.txt"
    path.write_text("\n".join(lines) + "\n")
    print(f"make_drift_far: wrote {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
