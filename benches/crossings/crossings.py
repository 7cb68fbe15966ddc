#!/usr/bin/env python3
# Block benches at the crossings

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CONFIG = "benches/crossings/crossings.toml"
BANK_CONFIG = "benches/crossings/capbank.toml"
CORNERS = HERE / "corners.toml"
OUT = ROOT / "build" / "crossings"
DIVIDER_RUN = ROOT / "benches" / "divider" / "run"
MOST_JOBS = 3

# Figures each divider deck must print, as (name, least, greatest)
# At the decks' own clock rates the divider window holds 8 periods of each ratio and the prescaler's 40 edges
# hold 25 periods of 4 and 12 of 5, so the lower bounds leave room only for a shifted first edge.
DECK_RULES = {
    "divider.sp": [("periods_bad", 0, 0), ("periods_n24", 6, None), ("periods_n25", 6, None)],
    "prescaler.sp": [("periods_bad", 0, 0), ("periods_div4", 20, None), ("periods_div5", 10, None)],
    "fcounter.sp": [("count_error", 0, 0), ("hold_error", 0, 0), ("count_clear", 0, 0)],
}

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class Failure(Exception):
    pass


def say(text):
    print(f"crossings: {text}", flush=True)


@dataclass
class Task:
    block: str
    bench: str
    corner: str
    argv: list
    log: Path
    deck: str = ""
    heavy: bool = False
    status: str = "not run"
    lines: list = field(default_factory=list)
    minutes: float = 0.0


def read_corners(path=CORNERS):
    """Corner name to its temperature, in the order of the file."""
    try:
        corners = tomllib.loads(Path(path).read_text())["corner"]
        return {corner["name"]: corner["temp"] for corner in corners}
    except (OSError, KeyError, TypeError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"{path} holds no readable [[corner]] list: {error}") from None


def deck_figures(text):
    """Every 'name = value' line of a deck's output, the value kept as printed."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match[1]] = match[2]
    return found


def judge_deck(deck, text):
    """Met and the figures that decide it, or a Failure for a figure that is missing or no number."""
    if deck not in DECK_RULES:
        raise Failure(f"no rules for the deck {deck}")
    found = deck_figures(text)
    shown, met = [], True
    for name, least, greatest in DECK_RULES[deck]:
        if name not in found:
            raise Failure(f"{deck} printed no {name}")
        try:
            value = float(found[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise Failure(f"{deck} printed {name} = {found[name]}, which is no number")
        if (least is not None and value < least) or (greatest is not None and value > greatest):
            met = False
        shown.append(f"{name}={found[name]}")
    return met, ", ".join(shown)


def signoff_tasks(corners, blocks):
    """signoff sim runs, one bench at one crossing each."""
    benches = [("oscillator", "tank", CONFIG), ("pump", "pump", CONFIG), ("lockwin", "lockwin", CONFIG),
               ("bias", "bias", CONFIG), ("vtmon", "vtmon", CONFIG), ("bank", "bank", BANK_CONFIG),
               ("oscillator", "model", CONFIG)]
    tasks = []
    for block, bench, config in benches:
        if block not in blocks:
            continue
        for corner, temp in corners.items():
            out = OUT / bench / corner
            argv = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out.relative_to(ROOT))]

            # Hold every synthesizer bench at the crossing's own temperature
            # Rows such as tank_cold_gain fix their bench at -40 C, which would otherwise replace the crossing's.
            if config == CONFIG:
                argv += ["--at", f"temp={temp}"]

            # Leave the mismatch samples out; the nominal row of crossings.toml judges the pump
            if bench == "pump":
                argv += ["--samples", "0"]
            argv += ["-j", "3" if bench == "model" else "1"]
            tasks.append(Task(block, bench, corner, argv, OUT / f"{bench}_{corner}.log", heavy=bench == "model"))
    return tasks


def divider_tasks(corners, blocks):
    """benches/divider decks, which signoff has no bench for."""
    tasks = []
    for block, deck in (("divider", "divider.sp"), ("divider", "prescaler.sp"), ("fcounter", "fcounter.sp")):
        if block not in blocks:
            continue
        for corner in corners:
            name = deck.removesuffix(".sp")
            tasks.append(Task(block, name, corner, ["bash", str(DIVIDER_RUN), deck, corner],
                              OUT / f"{name}_{corner}.log", deck=deck))
    return tasks


def run(task):
    """Run one task to its log and set its status and summary lines."""
    started = time.monotonic()
    say(f"{task.block} {task.bench} {task.corner}: started")
    try:
        with open(task.log, "w") as stream:
            stream.write(" ".join(task.argv) + "\n")
            stream.flush()
            result = subprocess.run(task.argv, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                    text=True)
            stream.write(result.stdout)
        output = result.stdout.splitlines()
        if task.deck:
            if result.returncode != 0:
                task.status, task.lines = "failed", [f"exit {result.returncode}", *output[-3:]]
            else:
                met, shown = judge_deck(task.deck, result.stdout)
                task.status, task.lines = ("met" if met else "missed"), [shown]
        else:
            rows = [line for line in output if line.startswith("row ")]
            if result.returncode == 0:
                task.status = "passed" if rows else "ran, no row"
                task.lines = rows or [line for line in output if line.startswith(f"{task.bench} ")][:1]
            else:
                task.status = "failed"
                task.lines = [f"exit {result.returncode}", *(rows or output[-3:])]
    except (OSError, Failure) as error:
        task.status, task.lines = "failed", [str(error)]
    task.minutes = (time.monotonic() - started) / 60
    say(f"{task.block} {task.bench} {task.corner}: {task.status} in {task.minutes:.1f} min")
    return task


def summary(tasks):
    lines = []
    for task in tasks:
        lines.append(f"{task.block} {task.bench} {task.corner}: {task.status} ({task.minutes:.1f} min)")
        lines += [f"    {line}" for line in task.lines]
    return lines


def main():
    blocks = ["oscillator", "pump", "lockwin", "divider", "fcounter", "bias", "vtmon", "bank"]
    parser = argparse.ArgumentParser(description="run each block's shortest bench at the crossing corners")
    parser.add_argument("--blocks", default=",".join(blocks), help="blocks, with commas between them")
    parser.add_argument("--corners", default="", help="crossings, with commas between them (default: all)")
    parser.add_argument("-j", "--jobs", type=int, default=MOST_JOBS, help=f"parallel runs, at most {MOST_JOBS}")
    arguments = parser.parse_args()
    try:
        corners = read_corners()
        chosen_blocks = [word for word in arguments.blocks.split(",") if word]
        chosen_corners = [word for word in arguments.corners.split(",") if word] or list(corners)
        unknown = [word for word in chosen_blocks if word not in blocks]
        unknown += [word for word in chosen_corners if word not in corners]
        if unknown or not chosen_blocks:
            raise Failure(f"unknown block or crossing {', '.join(unknown) or '(none chosen)'}")
        if not 1 <= arguments.jobs <= MOST_JOBS:
            raise Failure(f"--jobs {arguments.jobs}: choose 1 to {MOST_JOBS}")
    except Failure as error:
        say(f"error: {error}")
        sys.exit(2)
    corners = {name: temp for name, temp in corners.items() if name in chosen_corners}
    OUT.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    tasks = signoff_tasks(corners, chosen_blocks) + divider_tasks(corners, chosen_blocks)

    # Short benches side by side, then each oscillator bench alone
    # The oscillator bench's characterisation runs three ngspice decks at once, which is the whole job budget.
    light = [task for task in tasks if not task.heavy]
    heavy = [task for task in tasks if task.heavy]
    say(f"{len(light)} short runs, {arguments.jobs} at a time, then {len(heavy)} oscillator runs one at a time")
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(run, light))
    for task in heavy:
        run(task)

    lines = summary(light + heavy)
    (OUT / "summary.txt").write_text("\n".join(lines) + "\n")
    say(f"summary, {(time.monotonic() - started) / 60:.1f} min in all, logs in {OUT.relative_to(ROOT)}")
    for line in lines:
        print(line)
    bad = [task for task in tasks if task.status not in ("met", "passed", "ran, no row")]
    if bad:
        say(f"{len(bad)} of {len(tasks)} runs failed or missed a row")
        sys.exit(1)


if __name__ == "__main__":
    main()
