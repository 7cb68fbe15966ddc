#!/usr/bin/env python3
# Oscillator bench

import os
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import characterise as fixture  # noqa: E402
import params as params_file  # noqa: E402

GAIN_BAND = 8
PUSH_BAND = 8
PUSH_STEP_V = 0.05
TONE_HZ = 10e6
TONE_V = 0.01
TONE_PERIODS = 2

# Every band at vmid and the window's ends for the range and overlap, the gain band also a step either side of
# vmid, and the loads at the window's ends
POINTS = f"lo,mid,hi;{GAIN_BAND}=lo,down,mid,up,hi;load=lo,hi"


def say(text):
    print(f"vco bench: {text}", file=sys.stderr, flush=True)


def tone_job(setup):
    """The pushing band at vmid with a small supply tone that starts with the frequency window."""
    window = fixture.OSC["window"]
    stop = window + TONE_PERIODS / TONE_HZ + 1e-9
    step = fixture.oscillator_step()
    block = "\n".join([
        *(f"alter vbit{bit} dc={setup.vdd if (PUSH_BAND >> bit) & 1 else 0:g}" for bit in range(4)),
        f"alter vsetlevel dc={setup.vmid:.5f}",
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


def gain_at(runs, vmid, step):
    """Slope between the runs held a step below and above vmid, against the vtune node, in Hz/V."""
    held = {round(level, 4): (node, frequency) for level, node, frequency in runs}
    below, above = held.get(round(vmid - step, 4)), held.get(round(vmid + step, 4))
    if below is None or above is None:
        raise fixture.Failure(f"the gain band has no run held at {vmid - step:.4f} and {vmid + step:.4f} V")
    return (above[1] - below[1]) / (above[0] - below[0])


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "vco" / "tt")
    measure = ROOT / "build" / "bin" / "measure"
    try:
        if not measure.exists():
            raise fixture.Failure(f"{measure} is missing (run make tools)")
        setup = fixture.Setup(folder, ["osc"])
        vmid = setup.vmid
        say(f"corner {setup.corner}, vdd {setup.vdd} V, pushing on band {PUSH_BAND} at {vmid:.3f} V, "
            f"folder {setup.folder}")

        # Characterise the oscillator on two slots while the pushing decks take the third
        characterisation = fixture.Characterisation(setup.folder / "characterise",
                                                    ["--parts", "osc", "--points", POINTS, "--slots", 2])
        try:
            pushed = [(PUSH_BAND, vmid, setup.vdd - PUSH_STEP_V), (PUSH_BAND, vmid, setup.vdd + PUSH_STEP_V)]
            osc = fixture.osc_jobs(setup, pushed)
            done = fixture.run_jobs([fixture.dclk_load_job(setup), tone_job(setup), *osc], slots=1)
            path = characterisation.wait("curves.txt")
        finally:
            characterisation.stop()
        figures = {run: value for job in osc for run, value in done[job.name].items()}
        pushing = (figures[pushed[1]]["frequency"] - figures[pushed[0]]["frequency"]) / (2 * PUSH_STEP_V)
        swing = (figures[pushed[0]]["swing"] + figures[pushed[1]]["swing"]) / 2
        tone_pushing, sideband = done["tone"]
        say(f"supply tone sidebands {sideband:.1f} dBc for {TONE_V * 1e3:g} mV")

        # Band curves against the vtune node, loads and ripple
        values = params_file.read_curves(path)
        curves = values["curves"]
        if sorted(curves) != list(range(16)):
            raise fixture.Failure(f"{path} holds bands {sorted(curves)}, not 0 to 15")
        table = setup.folder / "tuning_table.txt"
        table.write_text("# code vtune_volts freq_ghz\n" + "".join(
            f"{band} {node:.4f} {frequency / 1e9:.6f}\n" for band in range(16) for _, node, frequency in curves[band]))
        result = subprocess.run([str(measure), "bands", str(table)], capture_output=True, text=True)
        if result.returncode != 0:
            raise fixture.Failure(f"measure bands: {result.stderr.strip()}")
        sys.stderr.write(result.stderr)
        bands = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        for name in ("f_low_ghz", "f_high_ghz", "overlap_pct"):
            if name not in bands:
                raise fixture.Failure(f"measure bands printed no {name}")
        gain = gain_at(curves[GAIN_BAND], vmid, fixture.TRIM_STEP_V)
        loads = [farad for _, farad in values["loads"]]
        if len(loads) < 2:
            raise fixture.Failure(f"{path} holds {len(loads)} load runs, and the loads at both window ends are needed")
    except (fixture.Failure, params_file.ParamsError) as error:
        say(f"error: {error}")
        sys.exit(1)

    for name in ("f_low_ghz", "f_high_ghz", "overlap_pct"):
        print(f"{name} = {bands[name]}")
    print(f"gain_mhz_per_v = {gain / 1e6:.2f}")
    print(f"vtune_load_lo_pf = {loads[0] * 1e12:.4f}")
    print(f"vtune_load_hi_pf = {loads[-1] * 1e12:.4f}")
    print(f"vtune_ripple_mv = {values['ripple'] * 1e3:.1f}")
    print(f"pushing_dc_mhz_per_v = {pushing / 1e6:.2f}")
    print(f"pushing_tone_mhz_per_v = {tone_pushing / 1e6:.2f}")
    print(f"tone_sideband_dbc = {sideband:.2f}")
    print(f"tank_swing_vpp = {swing:.3f}")
    say(f"done in {(time.monotonic() - started) / 60:.1f} min")


if __name__ == "__main__":
    main()
