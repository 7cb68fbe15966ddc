#!/usr/bin/env python3
# Picture of the routed logic

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

FLOW = Path(__file__).resolve().parent


def main():
    parser = argparse.ArgumentParser(description="Draw the routed logic for the docs")
    parser.add_argument("results", help="the flow's results folder, with 6_final.odb")
    parser.add_argument("png")
    arguments = parser.parse_args()

    # Draw it in OpenROAD's own viewer, off screen
    with tempfile.TemporaryDirectory() as folder:
        drawn = Path(folder) / "routed.png"
        environment = dict(os.environ, FLOW_RESULTS=str(Path(arguments.results).resolve()), FLOW_PICTURE=str(drawn),
                           QT_QPA_PLATFORM="offscreen")
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "picture.tcl")],
                              env=environment)
        if done.returncode != 0 or not drawn.is_file():
            sys.exit("picture: openroad drew no picture")

        # Keep 64 colours, so the picture stays small
        from PIL import Image

        Image.open(drawn).convert("RGB").quantize(64).save(arguments.png, optimize=True)
    print(f"picture: wrote {arguments.png}")


if __name__ == "__main__":
    main()
