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

GAIN_BAND = 8
PUSH_BAND = 8
LOOP_GAIN_BAND = 15
PUSH_STEP_V = 0.05
TONE_HZ = 10e6
TONE_V = 0.01
TONE_PERIODS = 2
CELLS = ["coil", "vco_core", "capbank", "lo_buffer", "bias", "pump", "loop_filter", "prescaler", "counters",
         "fcounter"]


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


def loop_gain_job(setup):
    bits = {f"b{bit}": f"{setup.vdd if (LOOP_GAIN_BAND >> bit) & 1 else 0:g}" for bit in range(4)}

    def deck(done):
        return fixture.fill("loop_gain.cir", {**setup.fields("loop_gain"), **bits, "band": LOOP_GAIN_BAND,
                                              "dclk_load": f"{done['dclk_load']:.4e}"}, HERE)

    def read(folder, text, done):
        wave = fixture.read_wrdata(folder / "loop_gain.txt")
        return fixture.loop_gain(wave["frequency"], wave["susceptance"], wave["gcore"], wave["gtank"])

    return fixture.Job("loop_gain", setup.folder / "loop_gain", deck, read, after=["dclk_load"])


def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "vco" / "tt")
    measure = ROOT / "build" / "bin" / "measure"
    try:
        if not measure.exists():
            raise fixture.Failure(f"{measure} is missing (run make tools)")
        setup = fixture.Setup(folder, ["osc"])
        vlo, vmid, vhi = setup.points[0], setup.points[2], setup.points[4]
        say(f"corner {setup.corner}, vdd {setup.vdd} V, every band at {vlo:.3f}, {vmid:.3f} and {vhi:.3f} V, "
            f"folder {setup.folder}")

        # Every band at the window's ends and vmid, gain and pushing points
        runs = [(band, point, None) for band in range(16) for point in (vlo, vmid, vhi)]
        runs += [(GAIN_BAND, setup.points[1], None), (GAIN_BAND, setup.points[3], None)]
        pushed = [(PUSH_BAND, vmid, setup.vdd - PUSH_STEP_V), (PUSH_BAND, vmid, setup.vdd + PUSH_STEP_V)]
        osc = fixture.osc_jobs(setup, runs + pushed)
        load = fixture.load_jobs(setup, [(band, point) for band in fixture.load_bands(range(16))
                                         for point in (vlo, vhi)])
        done = fixture.run_jobs([fixture.dclk_load_job(setup), tone_job(setup), *load, *osc, loop_gain_job(setup)])
        figures = {run: value for job in osc for run, value in done[job.name].items()}
        loads = {run: value for job in load for run, value in done[job.name].items()}

        # Tuning table and band figures
        table = setup.folder / "tuning_table.txt"
        rows = sorted((band, point, figures[(band, point, None)]["frequency"])
                      for band in range(16) for point in (vlo, vmid, vhi))
        table.write_text("# code vtune_volts freq_ghz\n" +
                         "".join(f"{band} {point:.4f} {frequency / 1e9:.6f}\n" for band, point, frequency in rows))
        result = subprocess.run([str(measure), "bands", str(table)], capture_output=True, text=True)
        if result.returncode != 0:
            raise fixture.Failure(f"measure bands: {result.stderr.strip()}")
        sys.stderr.write(result.stderr)
        bands = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        for name in ("f_low_ghz", "f_high_ghz", "overlap_pct"):
            if name not in bands:
                raise fixture.Failure(f"measure bands printed no {name}")

        gain = (figures[(GAIN_BAND, setup.points[3], None)]["frequency"] -
                figures[(GAIN_BAND, setup.points[1], None)]["frequency"]) / (setup.points[3] - setup.points[1])
        pushing = (figures[(PUSH_BAND, vmid, setup.vdd + PUSH_STEP_V)]["frequency"] -
                   figures[(PUSH_BAND, vmid, setup.vdd - PUSH_STEP_V)]["frequency"]) / (2 * PUSH_STEP_V)
        load_lo = max(value for (band, point), value in loads.items() if point == vlo)
        load_hi = max(value for (band, point), value in loads.items() if point == vhi)
        ripple = max(value["ripple"] for value in figures.values())
        tone_pushing, sideband = done["tone"]
        worst = max(figures.values(), key=lambda value: abs(value["drift"]) / value["frequency"])
        drift = worst["drift"]
        if abs(drift) / worst["frequency"] > fixture.OSC["drift_limit"]:
            raise fixture.Failure(f"the frequency still moves by {drift / 1e6:.2f} MHz across the window")
        say(f"largest drift across the window {drift / 1e6:+.3f} MHz; supply tone sidebands {sideband:.1f} dBc "
            f"for {TONE_V * 1e3:g} mV")
    except fixture.Failure as error:
        say(f"error: {error}")
        sys.exit(1)

    for name in ("f_low_ghz", "f_high_ghz", "overlap_pct"):
        print(f"{name} = {bands[name]}")
    print(f"gain_mhz_per_v = {gain / 1e6:.2f}")
    print(f"vtune_load_lo_pf = {load_lo * 1e12:.4f}")
    print(f"vtune_load_hi_pf = {load_hi * 1e12:.4f}")
    print(f"vtune_ripple_mv = {ripple * 1e3:.1f}")
    print(f"pushing_dc_mhz_per_v = {pushing / 1e6:.2f}")
    print(f"pushing_tone_mhz_per_v = {tone_pushing / 1e6:.2f}")
    print(f"tone_sideband_dbc = {sideband:.2f}")
    print(f"tank_swing_vpp = {figures[(GAIN_BAND, vmid, None)]['swing']:.3f}")
    print(f"loop_gain_band15 = {done['loop_gain']:.3f}")
    say(f"done in {(time.monotonic() - started) / 60:.1f} min")


if __name__ == "__main__":
    main()
