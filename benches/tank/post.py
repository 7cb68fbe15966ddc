#!/usr/bin/env python3
# Loop gain at resonance

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import characterise  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = characterise.read_wrdata(folder / "loop_gain.txt")
        for name in ("frequency", "susceptance", "gpair", "gloss"):
            if name not in wave:
                raise characterise.Failure(f"loop_gain.txt has no column {name}")
        gain = characterise.loop_gain(wave["frequency"], wave["susceptance"], wave["gpair"], wave["gloss"])
    except characterise.Failure as error:
        print(f"tank bench: error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"loop_gain_band15 = {gain:.3f}")


if __name__ == "__main__":
    main()
