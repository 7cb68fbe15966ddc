# Shared characterisation

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
STORE = ROOT / "build" / "characterise" / "shared"
JOBS = ROOT / "build" / "characterise" / "jobs"
PLACES = {"SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"}

# ngspice 45 reads the .spiceinit of its working folder and then no other, and every job writes its own, so the
# one in signoff's SPICE_USERINIT_DIR (which names the project's folder) never reaches a job
UNREAD = {"SPICE_USERINIT_DIR"}
DONE = "complete"

# Raise this when the rules of the job key change, so that no result keyed by the old rules is reused
JOB_FORMAT = "job key 1"
INCLUDES = {".include", ".inc", ".lib"}
READERS = {"source", "load", "codemodel", "pre_codemodel", "osdi", "pre_osdi"}
FILE_ARGUMENT = re.compile(r"""(?i)\bfile\s*=\s*("[^"]*"|'[^']*'|[^\s()]+)""")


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


def params(log_folder, store=STORE, command=None, jobs=JOBS):
    """params.txt of this corner, characterised once and shared by the benches that run there.

    The first bench to ask characterises under a file lock; the others wait and reuse the result. A failed
    characterisation leaves no result, so the next bench to ask runs it again and fails in its own log. The
    characterisation keeps each ngspice job in the job store, so a changed block runs again only the decks that
    reach it.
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
            argv = command or [sys.executable, str(HERE / "run"), "--out", str(folder), "--store", str(jobs)]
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


# Single ngspice jobs

def statements(text):
    """SPICE lines with continuations joined and comments dropped."""
    found = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("*"):
            continue
        line = re.split(r";|\s\$(?:\s|$)", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not found:
                raise SharedError(f"a continuation line has nothing to continue: {line[:60]}")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def words_of(line):
    """Words of a SPICE line, with quoted strings and braced expressions kept whole and name = value joined."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r'"[^"]*"|\'[^\']*\'|\{[^}]*\}|\S+', line)


def instance_target(line):
    """The subcircuit that an X instance line names: its last word before the parameters."""
    names = []
    for word in words_of(line)[1:]:
        if "=" in word or word.lower() == "params:":
            break
        names.append(word)
    if len(names) < 2:
        raise SharedError(f"the instance line names no subcircuit: {line[:60]}")
    return names[-1].lower()


def blocks_of(text):
    """Each .subckt block of a file by name, and the statements outside every block."""
    blocks, outside, name, lines = {}, [], None, []
    for line in statements(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            if name is not None or len(line.split()) < 2:
                raise SharedError(f"a .subckt line is not closed or has no name: {line[:60]}")
            name, lines = line.split()[1].lower(), []
        if name is None:
            outside.append(line)
            continue
        lines.append(line)
        if head == ".ends":
            if name in blocks:
                raise SharedError(f"the subcircuit {name} is defined twice")
            blocks[name] = "\n".join(lines)
            name = None
    if name is not None:
        raise SharedError(f"the subcircuit {name} has no .ends")
    return blocks, outside


def include_target(words, base):
    """The file that an .include or .lib line reads, or None for the line that opens a .lib section."""
    if words[0].lower() == ".lib" and len(words) < 3:
        return None
    if len(words) < 2:
        raise SharedError(f"{words[0]} names no file")
    name = Path(words[1].strip("\"'"))
    return name if name.is_absolute() else Path(base) / name


def read_closure(path, found):
    """Add path and every file that it reads through .include and .lib lines to found, by resolved path."""
    path = Path(path).resolve()
    if path in found:
        return
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SharedError(f"{path} can't be read: {error.strerror}") from None
    found[path] = data
    for line in statements(data.decode(errors="replace")):
        words = words_of(line)
        if words[0].lower() in INCLUDES:
            target = include_target(words, path.parent)
            if target is not None:
                read_closure(target, found)


def reach(roots, blocks, known=()):
    """Names of the blocks that the subcircuits roots reach through the X instances inside each block.

    roots holds (subcircuit, where it is named) pairs. A name in known, such as a kit device, ends its path; a
    name found nowhere fails.
    """
    reached, pending = set(), list(roots)
    while pending:
        name, user = pending.pop()
        if name in reached or name in known:
            continue
        if name not in blocks:
            raise SharedError(f"{user} instantiates {name}, which no included file defines")
        reached.add(name)
        for line in statements(blocks[name]):
            head = line.split()[0].lower()
            if head in INCLUDES or FILE_ARGUMENT.search(line):
                raise SharedError(f"the subcircuit {name} reads a file, which the job key does not follow: "
                                  f"{line[:60]}")
            if head.startswith("x"):
                pending.append((instance_target(line), f"the subcircuit {name}"))
    return reached


def simulator_identity():
    """Digest of the ngspice binary, its spinit and the code models that spinit loads."""
    binary = shutil.which("ngspice")
    if not binary:
        raise SharedError("ngspice is not on PATH")
    binary = Path(binary).resolve()
    digest = hashlib.sha256(binary.read_bytes())
    scripts = os.environ.get("SPICE_SCRIPTS")
    spinit = Path(scripts) / "spinit" if scripts else binary.parents[1] / "share" / "ngspice" / "scripts" / "spinit"
    if not spinit.exists():
        raise SharedError(f"{spinit}, which ngspice reads at start, is missing")
    text = spinit.read_text(errors="replace")
    digest.update(text.encode())

    # The osdi lines sit under a switch that spinit unsets, so a missing file is keyed by its name alone
    for line in statements(text):
        words = line.split()
        if words[0].lower() in READERS and len(words) > 1:
            model = Path(words[1])
            digest.update(f"\n{model}\n".encode() + (model.read_bytes() if model.exists() else b"missing"))
    return digest.hexdigest()


class JobStore:
    """Outputs of single ngspice jobs, each kept under the digest of all that its output depends on.

    A job's key covers its filled deck, the corner header and every file the header reads, the subcircuits that
    the deck reaches in the netlist and in the other files it includes, every other file it reads, the
    characterisation's sources, the SIGNOFF_ variables but the places, the ngspice options and ngspice itself.
    """

    def __init__(self, folder, header, netlist, environment, spiceinit, simulator=None):
        self.folder = Path(folder)
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        self.blocks = subcircuits(self.netlist.read_text())
        self.kit = {}
        read_closure(self.header, self.kit)
        self.kit_names = {name.decode(errors="replace").lower() for data in self.kit.values()
                          for name in re.findall(rb"(?im)^[ \t]*\.subckt[ \t]+(\S+)", data)}
        base = hashlib.sha256(JOB_FORMAT.encode())

        # Key the files by content alone, since each bench has its own header in its own folder
        for data in self.kit.values():
            base.update(f"\nfile {len(data)}\n".encode() + data)
        for path in sources():
            base.update(f"\n{path.name}\n".encode() + path.read_bytes())
        for name in sorted(environment):
            if ((name.startswith("SIGNOFF_") and name not in PLACES)
                    or (name.startswith(("SPICE_", "NGSPICE")) and name not in UNREAD)):
                base.update(f"\n{name}={environment[name]}".encode())
        base.update(f"\nspiceinit\n{spiceinit}\nngspice {simulator or simulator_identity()}".encode())
        self.base = base.hexdigest()

    def key(self, text, folder):
        """Key of a filled deck that runs in folder."""
        digest = hashlib.sha256(self.base.encode())
        canonical = text
        body = text.split("\n", 1)[1] if "\n" in text else ""
        blocks, outside = blocks_of(body)
        pool = dict(self.blocks)
        for name, block in blocks.items():
            if name in pool:
                raise SharedError(f"the deck defines {name} again")
            pool[name] = block
        roots, reads, control = [], [], False
        for line in outside:
            words = words_of(line)
            head = words[0].lower()
            if head in (".control", ".endc"):
                control = head == ".control"
            elif control and head in READERS and len(words) > 1:
                reads.append(words[1])
            elif not control and head in INCLUDES:
                target = include_target(words, folder)
                if target is None:
                    continue
                resolved = target.resolve()
                if resolved == self.header:
                    canonical = canonical.replace(words[1], "<header>")
                elif resolved == self.netlist:
                    canonical = canonical.replace(words[1], "<netlist>")
                else:
                    # Follow the instances of an included file's blocks, which may reach the netlist's cells
                    found = {}
                    read_closure(resolved, found)
                    for data in found.values():
                        digest.update(f"\nincluded {len(data)}\n".encode() + data)
                        for name, block in blocks_of(data.decode(errors="replace"))[0].items():
                            if name in pool:
                                raise SharedError(f"{resolved} defines {name} again")
                            pool[name] = block
                    canonical = canonical.replace(words[1], "<included>")
            elif not control and head.startswith("x"):
                roots.append((instance_target(line), "the deck"))
            reads += FILE_ARGUMENT.findall(line)
        for written in reads:
            path = Path(written.strip("\"'"))
            path = path if path.is_absolute() else Path(folder) / path
            try:
                data = path.read_bytes()
            except OSError:
                raise SharedError(f"the deck reads {path}, which can't be read") from None
            digest.update(f"\nread {len(data)}\n".encode() + data)
            canonical = canonical.replace(written, "<read>")
        for name in sorted(reach(roots, pool, self.kit_names)):
            digest.update(f"\nsubckt {name}\n{pool[name]}".encode())
        digest.update(f"\ndeck\n{canonical}".encode())
        return digest.hexdigest()[:24]

    def lookup(self, key):
        """The stored folder of key, or None when no complete result is kept."""
        folder = self.folder / key
        return folder if (folder / DONE).exists() else None

    def fetch(self, key, target):
        """Copy the stored outputs of key into an emptied target folder, or return False when none are kept."""
        source = self.lookup(key)
        if source is None:
            return False
        if target.exists():
            shutil.rmtree(target)
        shutil.copytree(source, target, ignore=shutil.ignore_patterns(DONE))
        return True

    def claim(self, key):
        """The lock of key, taken without waiting, or None while another run holds it."""
        self.folder.mkdir(parents=True, exist_ok=True)
        handle = open(self.folder / f"{key}.lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            return None
        return handle

    def keep(self, key, source):
        """Store a finished job's folder under key, which the caller has claimed.

        The copy goes to a temporary folder, which is renamed into place once complete, so a reader sees either
        nothing or the whole result.
        """
        for stale in self.folder.glob(f".{key}.*"):
            shutil.rmtree(stale)
        temporary = self.folder / f".{key}.{os.getpid()}.{threading.get_ident()}"
        shutil.copytree(source, temporary)
        (temporary / DONE).write_text("")
        final = self.folder / key
        if final.exists():
            shutil.rmtree(final)
        os.rename(temporary, final)
