#!/usr/bin/env python3
# Bench figures

import argparse
import csv
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

FIGURE_SIZE = (6.4, 4.0)
DOTS_PER_INCH = 100


def fail(message):
    print(f"plots: {message}", file=sys.stderr)
    sys.exit(1)


def read_tuning_table(path):
    bands = {}
    with open(path) as table:
        for number, line in enumerate(table, start=1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            if len(fields) != 3:
                fail(f"{path}:{number}: expected 'code vtune_volts freq_ghz'")
            try:
                code = int(fields[0])
                vtune = float(fields[1])
                frequency = float(fields[2])
            except ValueError:
                fail(f"{path}:{number}: not a number in '{line.strip()}'")
            bands.setdefault(code, []).append((vtune, frequency))
    if not bands:
        fail(f"{path}: no table rows")
    return bands


def read_cycles(path):
    cycles = []
    errors = []
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != ["cycle", "t_ref_ns", "error_ps"]:
            fail(f"{path}: header must be cycle,t_ref_ns,error_ps")
        for row in reader:
            try:
                cycles.append(int(row["cycle"]))
                errors.append(float(row["error_ps"]))
            except (TypeError, ValueError):
                fail(f"{path}:{reader.line_num}: unreadable row")
    if not cycles:
        fail(f"{path}: no cycles")
    return cycles, errors


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DOTS_PER_INCH)
    plt.close(figure)

    # Store a 64-colour palette image, because the anti-aliased curves make a full-colour
    # PNG several times larger.
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"plots: wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def plot_tuning(table, output, title):
    print(f"plots: reading tuning table {table}")
    bands = read_tuning_table(table)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    colours = plt.get_cmap("viridis", len(bands))

    # Draw one curve per band code
    for index, code in enumerate(sorted(bands)):
        points = sorted(bands[code])
        axes.plot([point[0] for point in points], [point[1] for point in points],
                  marker=".", markersize=4, linewidth=1, color=colours(index), label=str(code))

    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.legend(title="code", fontsize=7, title_fontsize=7, ncol=2, loc="center left",
                bbox_to_anchor=(1.01, 0.5), frameon=False)
    print(f"plots: {len(bands)} bands")
    save(figure, output)


def plot_lock(cycles_file, output, title):
    print(f"plots: reading cycles {cycles_file}")
    cycles, errors = read_cycles(cycles_file)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)

    axes.axhline(0.0, color="grey", linewidth=0.6)
    axes.plot(cycles, errors, marker=".", markersize=4, linewidth=1)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(title)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    print(f"plots: {len(cycles)} cycles, last error {errors[-1]:.2f} ps")
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description="Make bench figures.")
    commands = parser.add_subparsers(dest="command", required=True)

    tuning = commands.add_parser("tuning", help="tuning curves of every band")
    tuning.add_argument("table")
    tuning.add_argument("output")
    tuning.add_argument("--title", default="Oscillator tuning curves")

    lock = commands.add_parser("lock", help="phase error against reference cycle")
    lock.add_argument("cycles")
    lock.add_argument("output")
    lock.add_argument("--title", default="Lock transient")

    arguments = parser.parse_args()
    try:
        if arguments.command == "tuning":
            plot_tuning(arguments.table, arguments.output, arguments.title)
        else:
            plot_lock(arguments.cycles, arguments.output, arguments.title)
    except OSError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
