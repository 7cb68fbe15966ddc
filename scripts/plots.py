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


def read_frequency(path):
    times = []
    frequencies = []
    errors = []
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != ["time_us", "frequency_hz", "error_ppm"]:
            fail(f"{path}: header must be time_us,frequency_hz,error_ppm")
        for row in reader:
            try:
                times.append(float(row["time_us"]))
                frequencies.append(float(row["frequency_hz"]))
                errors.append(float(row["error_ppm"]))
            except (TypeError, ValueError):
                fail(f"{path}:{reader.line_num}: unreadable row")
    if not times:
        fail(f"{path}: no samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        fail(f"{path}: times do not rise")
    return times, frequencies, errors


DRIFT_COLUMNS = ["time_us", "share", "vtune_v", "frequency_hz"]


def read_drift(path):
    columns = {name: [] for name in DRIFT_COLUMNS}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != DRIFT_COLUMNS:
            fail(f"{path}: header must be {','.join(DRIFT_COLUMNS)}")
        for row in reader:
            try:
                for name in DRIFT_COLUMNS:
                    columns[name].append(float(row[name]))
            except (TypeError, ValueError):
                fail(f"{path}:{reader.line_num}: unreadable row")
    if len(columns["time_us"]) < 2:
        fail(f"{path}: fewer than two samples")
    return columns


PHASE_NOISE_COLUMNS = ["offset_hz", "oscillator_dbc", "varactor_dbc", "pump_dbc", "filter_dbc", "pfd_dbc",
                       "divider_dbc", "total_dbc"]


def read_phase_noise(path):
    rows = []
    with open(path, newline="") as file:
        lines = [line for line in file if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != PHASE_NOISE_COLUMNS:
        fail(f"{path}: header must be {','.join(PHASE_NOISE_COLUMNS)}")
    for row in reader:
        try:
            rows.append({name: float(row[name]) for name in PHASE_NOISE_COLUMNS})
        except (TypeError, ValueError):
            fail(f"{path}: unreadable row {row}")
    if len(rows) < 2:
        fail(f"{path}: fewer than two offsets")
    return rows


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


def plot_tuning(table, output, title, against=None):
    print(f"plots: reading tuning table {table}")
    bands = read_tuning_table(table)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    colours = plt.get_cmap("viridis", len(bands))

    # Draw the schematic bank's curves in grey behind the extracted ones
    if against:
        print(f"plots: reading tuning table {against}")
        for code, points in sorted(read_tuning_table(against).items()):
            points = sorted(points)
            axes.plot([point[0] for point in points], [point[1] for point in points], linewidth=0.8,
                      linestyle="--", color="grey", label="schematic" if code == 0 else None)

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


def plot_acquisition(trace, output, title):
    channels = [(24, "frequency_n24.csv"), (25, "frequency_n25.csv")]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(FIGURE_SIZE[0], 5.6),
                                          gridspec_kw={"height_ratios": [3, 2]})

    # Draw each channel's frequency and its distance from the channel
    for modulus, name in channels:
        path = Path(trace) / name
        print(f"plots: reading frequency trace {path}")
        times, frequencies, errors = read_frequency(path)
        line, = upper.plot(times, [f * 1e-9 for f in frequencies], linewidth=1, label=f"N = {modulus}")
        upper.axhline(modulus * 0.08, color=line.get_color(), linewidth=0.6, linestyle="--")
        lower.plot(times, [max(abs(e), 1e-3) for e in errors], linewidth=1, color=line.get_color())
        print(f"plots: N = {modulus}, {len(times)} samples to {times[-1]:.2f} us, last error {errors[-1]:.3f} ppm")

    lower.axhline(1.0, color="grey", linewidth=0.6, linestyle="--")
    lower.set_yscale("log")
    lower.set_ylim(1e-3, 2e5)
    lower.set_xlabel("time from enable (us)")
    lower.set_ylabel("|error| (ppm)")
    upper.set_ylabel("frequency (GHz)")
    upper.set_title(title)
    upper.legend(fontsize=8, frameon=False)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    save(figure, output)


def plot_drift(trace, modulus, output, title):
    print(f"plots: reading drift trace {trace}")
    columns = read_drift(trace)
    target = modulus * 80e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(FIGURE_SIZE[0], 5.0))

    # Draw vtune above and the frequency's distance from the channel below
    times = [time * 1e-3 for time in columns["time_us"]]
    upper.plot(times, columns["vtune_v"], linewidth=1)
    upper.set_ylabel("vtune (V)")
    upper.set_title(title, fontsize=9)
    errors = [(frequency / target - 1.0) * 1e6 for frequency in columns["frequency_hz"]]
    lower.plot(times, errors, linewidth=0.8)
    lower.set_ylabel("frequency error (ppm)")
    lower.set_xlabel("time from the start of the drift (ms)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.4, alpha=0.5)
    print(f"plots: {len(times)} samples, vtune {min(columns['vtune_v']):.3f} to {max(columns['vtune_v']):.3f} V, "
          f"largest error {max(errors, key=abs):.2f} ppm")
    save(figure, output)


def plot_phase_noise(table, output, title):
    print(f"plots: reading phase noise table {table}")
    title = title.replace("\\n", "\n")
    rows = read_phase_noise(table)
    offsets = [row["offset_hz"] for row in rows]
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)

    # Draw each source, then the total on top
    sources = [("oscillator_dbc", "oscillator"), ("varactor_dbc", "varactor bias"), ("pump_dbc", "pump"),
               ("filter_dbc", "filter resistor"), ("pfd_dbc", "PFD"), ("divider_dbc", "divider")]
    for column, label in sources:
        axes.semilogx(offsets, [row[column] for row in rows], linewidth=1, label=label)
    axes.semilogx(offsets, [row["total_dbc"] for row in rows], linewidth=2, color="black", label="total")

    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(-170, -80)
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7, frameon=False, loc="lower left")
    axes.text(0.99, 0.98, "estimate from simulated sensitivities and device noise,\nreference source left out",
              transform=axes.transAxes, fontsize=7, ha="right", va="top")
    at = min(rows, key=lambda row: abs(row["offset_hz"] - 1e6))
    print(f"plots: {len(rows)} offsets, total {at['total_dbc']:.1f} dBc/Hz at {at['offset_hz']:.3g} Hz")
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description="Make bench figures.")
    commands = parser.add_subparsers(dest="command", required=True)

    tuning = commands.add_parser("tuning", help="tuning curves of every band")
    tuning.add_argument("table")
    tuning.add_argument("output")
    tuning.add_argument("--title", default="Oscillator tuning curves")
    tuning.add_argument("--against", help="a second table, drawn dashed in grey")

    lock = commands.add_parser("lock", help="phase error against reference cycle")
    lock.add_argument("cycles")
    lock.add_argument("output")
    lock.add_argument("--title", default="Lock transient")

    acquisition = commands.add_parser("acquisition", help="frequency from enable to lock, both channels")
    acquisition.add_argument("trace", help="folder of frequency_n24.csv and frequency_n25.csv")
    acquisition.add_argument("output")
    acquisition.add_argument("--title", default="Frequency from enable to lock")

    noise = commands.add_parser("phase-noise", help="output phase noise by source, from the model's table")
    noise.add_argument("table")
    noise.add_argument("output")
    noise.add_argument("--title", default="Phase noise by source, estimate from simulated sensitivities and "
                                          "device noise, reference source left out")

    drift = commands.add_parser("drift", help="vtune and frequency through a drift case")
    drift.add_argument("trace", help="the model's drift trace of one channel")
    drift.add_argument("output")
    drift.add_argument("--modulus", type=int, choices=(24, 25), required=True)
    drift.add_argument("--title", default="Drift after calibration")

    arguments = parser.parse_args()
    try:
        if arguments.command == "tuning":
            plot_tuning(arguments.table, arguments.output, arguments.title, arguments.against)
        elif arguments.command == "acquisition":
            plot_acquisition(arguments.trace, arguments.output, arguments.title)
        elif arguments.command == "drift":
            plot_drift(arguments.trace, arguments.modulus, arguments.output, arguments.title)
        elif arguments.command == "phase-noise":
            plot_phase_noise(arguments.table, arguments.output, arguments.title)
        else:
            plot_lock(arguments.cycles, arguments.output, arguments.title)
    except OSError as error:
        fail(str(error))


if __name__ == "__main__":
    main()
