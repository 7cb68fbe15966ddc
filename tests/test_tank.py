# Tank bench read-out

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "tank" / "post.py"


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def write_sweep(path, names=("frequency", "susceptance", "gpair", "gloss")):
    rows = []
    for index in range(5):
        frequency = 1.8e9 + index * 0.1e9
        susceptance = (index - 2.5) * 1e-3
        rows.append([frequency, susceptance, -6e-3 - index * 1e-4, 2e-3])
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.6e}" for value in row) + "\n"
                                                   for row in rows))


def test_gain_at_the_susceptance_zero(tmp_path):
    write_sweep(tmp_path / "loop_gain.txt")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    # zero between rows 2 and 3, half way, so gpair = -6.25e-3 and gloss = 2e-3
    assert result.stdout.strip() == "loop_gain_band15 = 3.125"


def test_missing_sweep_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "loop_gain_band15" not in result.stdout


def test_sweep_without_the_loss_column_fails(tmp_path):
    write_sweep(tmp_path / "loop_gain.txt", names=("frequency", "susceptance", "gpair", "gtank"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "gloss" in result.stderr
