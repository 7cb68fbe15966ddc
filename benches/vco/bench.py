#!/usr/bin/env python3
# Oscillator bench

import math
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import characterise as fixture  # noqa: E402

PUSH_BAND = 8
PUSH_STEP_V = 0.05
GAIN_STEP_V = 0.05
TONE_HZ = 10e6
TONE_V = 0.01
TONE_PERIODS = 2


def say(text):
    print(f"vco bench: {text}", file=sys.stderr, flush=True)


def tone_job(setup):
    """The pushing band at vmid with a small supply tone that starts with the frequency window.

    The bias hold is low, so the tail gate filter is in as in the closed loop, while the pump still holds vtune.
    """
    window = fixture.OSC["window"]
    stop = window + TONE_PERIODS / TONE_HZ + 1e-9
    step = fixture.oscillator_step()
    block = "\n".join([
        *(f"alter vbit{bit} dc={setup.vdd if (PUSH_BAND >> bit) & 1 else 0:g}" for bit in range(4)),
        f"alter vsetlevel dc={setup.vmid:.5f}",
        "alter vbiashold dc=0",
        f"tran {step:.4e} {stop:.4e} {window:.4e} {step:.4e}",
        "wrdata tone.txt v(tank_p) v(tank_n)",
        'echo "done tone"',
    ])

    def deck(done):
        supply = f"dc {setup.vdd:g} sin({setup.vdd:g} {TONE_V:g} {TONE_HZ:g} {window:.4e})"
        return fixture.fill("osc.cir", {**fixture.osc_fields(setup, "tone", done, supply=supply), "runs": block})

    def read(folder, text, done):
        wave = fixture.read_wrdata(folder / "tone.txt")
        tank = [p - n for p, n in zip(wave["v(tank_p)"], wave["v(tank_n)"])]
        rises = fixture.crossings(wave["time"], tank, 0.0, True, start=window)
        periods = int((rises[-1] - rises[0]) * TONE_HZ)
        if periods < TONE_PERIODS:
            raise fixture.Failure(f"the tone record holds {periods} whole tone periods, {TONE_PERIODS} needed")
        end = rises[0] + periods / TONE_HZ
        used = [t for t in rises if t <= end]
        return fixture.tone_pushing(used, TONE_HZ, TONE_V)

    return fixture.Job("tone", setup.folder / "tone", deck, read, after=["dclk_load"])


def tuning_gain(below, above):
    """Slope between two held runs against the vtune that each run's window averaged, in Hz/V."""
    span = above["vtune_mean"] - below["vtune_mean"]
    if not span > 0.01:
        raise fixture.Failure(f"the gain runs sit {span * 1e3:.1f} mV apart on vtune")
    return (above["frequency"] - below["frequency"]) / span


def pushing_ratio(tone_pushing, gain):
    """Tone pushing as a share of the tuning gain, both in Hz/V."""
    if not (math.isfinite(tone_pushing) and tone_pushing >= 0):
        raise fixture.Failure(f"the tone pushing reads {tone_pushing!r} Hz/V")
    if not (math.isfinite(gain) and gain > 0):
        raise fixture.Failure(f"the tuning gain reads {gain!r} Hz/V, not a positive slope")
    return tone_pushing / gain


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "vco" / "tt")
    try:
        setup = fixture.Setup(folder, ["osc"])
        vmid = setup.vmid
        say(f"corner {setup.corner}, vdd {setup.vdd} V, pushing on band {PUSH_BAND} at {vmid:.3f} V, "
            f"folder {setup.folder}")

        # Supply a step either side of VDD, vtune a step either side of vmid for the tuning gain, and a small tone
        # on the supply
        pushed = [(PUSH_BAND, vmid, setup.vdd - PUSH_STEP_V), (PUSH_BAND, vmid, setup.vdd + PUSH_STEP_V)]
        tuned = [(PUSH_BAND, vmid - GAIN_STEP_V, setup.vdd), (PUSH_BAND, vmid + GAIN_STEP_V, setup.vdd)]
        osc = fixture.osc_jobs(setup, pushed + tuned)
        done = fixture.run_jobs([fixture.dclk_load_job(setup), tone_job(setup), *osc])
        figures = {run: value for job in osc for run, value in done[job.name].items()}
        pushing = (figures[pushed[1]]["frequency"] - figures[pushed[0]]["frequency"]) / (2 * PUSH_STEP_V)
        swing = (figures[pushed[0]]["swing"] + figures[pushed[1]]["swing"]) / 2
        gain = tuning_gain(figures[tuned[0]], figures[tuned[1]])
        tone_pushing, sideband = done["tone"]
        ratio = pushing_ratio(tone_pushing, gain)
        say(f"supply tone sidebands {sideband:.1f} dBc for {TONE_V * 1e3:g} mV")
    except fixture.Failure as error:
        say(f"error: {error}")
        sys.exit(1)

    print(f"pushing_dc_mhz_per_v = {pushing / 1e6:.2f}")
    print(f"pushing_tone_mhz_per_v = {tone_pushing / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"pushing_tone_over_kvco = {ratio:.4f}")
    print(f"tone_sideband_dbc = {sideband:.2f}")
    print(f"tank_swing_vpp = {swing:.3f}")
    say(f"done in {(time.monotonic() - started) / 60:.1f} min")


if __name__ == "__main__":
    main()
