# Shared characterisation

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
STORE = ROOT / "build" / "characterise" / "shared"
PLACES = {"SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"}
DONE = "complete"


class SharedError(Exception):
    pass


def say(text):
    print(f"characterise: {text}", file=sys.stderr, flush=True)


def subcircuits(text):
    """Each .subckt block by name, without comment lines or blank lines."""
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        if words[0].lower() == ".subckt":
            if name is not None or len(words) < 2:
                raise SharedError(f"a .subckt line is not closed or has no name: {stripped[:60]}")
            name, lines = words[1].lower(), []
        if name is None:
            raise SharedError(f"a netlist line stands outside every .subckt: {stripped[:60]}")
        lines.append(stripped)
        if words[0].lower() == ".ends":
            if name in blocks:
                raise SharedError(f"the subcircuit {name} is defined twice")
            blocks[name] = "\n".join(lines)
            name = None
    if name is not None:
        raise SharedError(f"the subcircuit {name} has no .ends")
    if not blocks:
        raise SharedError("the netlist defines no subcircuit")
    return blocks


def sources():
    """The characterisation's own scripts and decks, which the results depend on."""
    found = sorted(path for path in HERE.iterdir() if path.is_file() and path.name != "shared.py"
                   and (path.suffix in (".py", ".cir") or path.name == "run"))
    found += [ROOT / "ip" / "divider.spice"]
    return found


def key(header, netlist, environment, extra=()):
    """Digest of the corner, the leaf circuits, the characterisation code and the options."""
    digest = hashlib.sha256()
    digest.update(Path(header).read_text().encode())
    for name, block in sorted(subcircuits(Path(netlist).read_text()).items()):
        digest.update(f"\n{name}\n{block}".encode())
    for path in sources():
        digest.update(f"\n{path.name}\n".encode() + path.read_bytes())
    for name in sorted(environment):
        if name.startswith("SIGNOFF_") and name not in PLACES:
            digest.update(f"\n{name}={environment[name]}".encode())
    for word in extra:
        digest.update(f"\n{word}".encode())
    return digest.hexdigest()[:20]


def params(log_folder, store=STORE, command=None):
    """params.txt of this corner, characterised once and shared by the benches that run there.

    The first bench to ask characterises under a file lock; the others wait and reuse the result. A failed
    characterisation leaves no result, so the next bench to ask runs it again and fails in its own log.
    """
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SharedError("a shared characterisation needs SIGNOFF_HEADER and SIGNOFF_NETLIST")
    for path in (header, netlist):
        if not Path(path).exists():
            raise SharedError(f"{path} is missing")
    name = key(header, netlist, os.environ)
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    folder = store / name
    log = Path(log_folder) / "characterise.log"
    started = time.monotonic()
    with open(store / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        waited = time.monotonic() - started
        if (folder / DONE).exists():
            say(f"reusing {folder} (waited {waited / 60:.1f} min)")
            log.write_text(f"reused {folder}\n")
        else:
            if folder.exists():
                shutil.rmtree(folder)
            say(f"characterising in {folder}, log {log}")
            argv = command or [sys.executable, str(HERE / "run"), "--out", str(folder)]
            with open(log, "w") as stream:
                result = subprocess.run(argv, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                tail = log.read_text(errors="replace").strip().splitlines()[-1:] or ["no output"]
                raise SharedError(f"the characterisation exited with {result.returncode}: {tail[0]}")
            if not (folder / "params.txt").exists():
                raise SharedError(f"the characterisation wrote no {folder / 'params.txt'}")
            (folder / DONE).write_text("")
            say(f"characterised in {(time.monotonic() - started) / 60:.1f} min")
    found = folder / "params.txt"
    if not re.search(r"(?m)^band 15 ", found.read_text()):
        raise SharedError(f"{found} holds no curve of band 15")
    return found
