# Characterisation in two stages

import subprocess
import sys
import time
from pathlib import Path

import params as params_file
import presets

HERE = Path(__file__).resolve().parent

# The bias presets settle within about 0.03 mV of their levels after four passes, where the frequency moves by a few
# ppm, far inside half a band step, so the band search's runs take four passes and not six
SEARCH_PASSES = 4


class StageError(Exception):
    pass


def run_script(arguments, what, say):
    """Run the characterisation script, passing its progress through and its output lines to say."""
    command = [sys.executable, str(HERE / "run"), *map(str, arguments)]
    say(" ".join(command))
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, text=True, cwd=HERE.parents[1])
    except OSError as error:
        raise StageError(f"{what}: {error}") from None
    for line in result.stdout.strip().splitlines():
        say(f"{what}: {line}")
    if result.returncode != 0:
        raise StageError(f"{what} ended with status {result.returncode}")


def vmid_runs(curves, vdd, bands=range(params_file.BANDS)):
    """Each band's run at vmid as (held vtune, node vtune, frequency), from a table with one run a band."""
    missing = [band for band in bands if band not in curves]
    if missing:
        raise StageError(f"no run of bands {missing}")
    extra = sorted(set(curves) - set(bands))
    if extra:
        raise StageError(f"runs of bands {extra}, which were not asked for")
    for band, runs in sorted(curves.items()):
        if len(runs) != 1 or abs(runs[0][0] - vdd / 2) > 1e-4:
            raise StageError(f"band {band} must have one run, at vmid {vdd / 2:g} V")
    return {band: runs[0] for band, runs in curves.items()}


def band_search(folder, vdd, say, slots=None, bias_bands=None):
    """Run every band at vmid alone, for the band search, with the bias passes on bias_bands when given. Returns
    each band's run there."""
    started = time.monotonic()
    runs = vmid_stage(folder, range(params_file.BANDS), vdd, say, slots, bias_bands=bias_bands)
    say(f"band characterisation took {(time.monotonic() - started) / 60:.1f} min")
    return runs


def vmid_stage(folder, bands, vdd, say, slots=None, bias_bands=None, options=()):
    """Run the given bands at vmid alone, without load runs, with the bias passes on bias_bands when given and any
    further options of the script. Returns each band's run there."""
    bands = sorted(set(bands))
    run_script(["--out", folder, "--parts", "osc", "--points", "mid", "--no-loads", "--bias-passes", SEARCH_PASSES] +
               ([] if len(bands) == params_file.BANDS else ["--bands", ",".join(map(str, bands))]) +
               ([] if slots is None else ["--slots", slots]) +
               ([] if bias_bands is None else ["--bias-bands", ",".join(map(str, bias_bands))]) + list(options),
               "band characterisation", say)
    path = Path(folder) / "curves.txt"
    try:
        runs = vmid_runs(params_file.read_curves(path)["curves"], vdd, bands)
    except (OSError, params_file.ParamsError, StageError) as error:
        raise StageError(f"{path}: {error}") from None
    return runs


def searched_bands(folder, vdd, moduli, say, slots=None, levels=2):
    """Run at vmid only the bands that the band search of each modulus tries, in stages that each cover the next
    levels bits of every search. Returns each band's run there."""
    started = time.monotonic()
    runs = {}
    # Four bits take at most four stages, and a fifth pass finds nothing left to run
    for stage in range(5):
        vmid_hz = {band: frequency for band, (_, _, frequency) in runs.items()}
        try:
            wanted = sorted({band for modulus in moduli
                             for band in presets.search_trials(vmid_hz, modulus, levels)} - set(runs))
        except presets.PresetError as error:
            raise StageError(f"band search: {error}") from None
        if not wanted:
            break
        say(f"band search stage {stage + 1}: bands {', '.join(map(str, wanted))}")
        runs.update(vmid_stage(Path(folder) / f"stage{stage + 1}", wanted, vdd, say, slots))
    else:
        raise StageError(f"the band search still wants bands after five stages of bands {sorted(runs)}")
    say(f"band characterisation of {len(runs)} bands took {(time.monotonic() - started) / 60:.1f} min")
    return runs


def picked_bands(folder, bands, say, slots=None, parts=None, load_bands=None, bias_passes=None, bias_levels=None,
                 timing_step=None):
    """Run the picked bands at every point with the pump, pfd, divider and filter, and any other parts asked for.
    load_bands narrows the load runs, bias_passes sets the preset passes, bias_levels names a file for the bias
    presets, and timing_step sets the step of the PFD and divider decks. Returns the params file's path and
    records."""
    started = time.monotonic()
    picked = sorted(set(bands))
    run_script(["--out", folder, "--bands", ",".join(map(str, picked))] +
               ([] if parts is None else ["--parts", ",".join(parts)]) +
               ([] if slots is None else ["--slots", slots]) +
               ([] if load_bands is None else ["--load-bands", ",".join(map(str, sorted(set(load_bands))))]) +
               ([] if bias_passes is None else ["--bias-passes", bias_passes]) +
               ([] if bias_levels is None else ["--bias-levels", bias_levels]) +
               ([] if timing_step is None else ["--timing-step", timing_step]), "characterisation", say)
    path = Path(folder) / "params.txt"
    try:
        records = params_file.read(path, bands=picked)
    except (OSError, params_file.ParamsError) as error:
        raise StageError(f"{path}: {error}") from None
    say(f"characterisation of bands {', '.join(map(str, picked))} took {(time.monotonic() - started) / 60:.1f} min")
    return path, records


def vmid_records(runs, picked):
    """band_vmid records of the bands left out of the picked ones, as frequency and node offset at vmid."""
    return "".join(f"band_vmid {band} {frequency:.6e} {node - held:.6e}\n"
                   for band, (held, node, frequency) in sorted(runs.items()) if band not in picked)


def calibration_file(params_path, runs, picked, path):
    """Write the picked bands' params file with the other bands at vmid, for the model's calibration."""
    text = Path(params_path).read_text()
    if not text.endswith("\n"):
        text += "\n"
    Path(path).write_text(text + vmid_records(runs, set(picked)))
    return Path(path)
