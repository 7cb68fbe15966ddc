# Shared characterisation store

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import shared  # noqa: E402

NETLIST = """* The cells of bench vco
.subckt pump a b
r1 a b 1k
.ends
* second block
.subckt bias c d
r2 c d 2k
.ends
"""


def corner(tmp_path, netlist=NETLIST, header="* tt\n.temp 27\n", bench="vco"):
    folder = tmp_path / bench
    folder.mkdir(exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}


def key_of(environment):
    return shared.key(environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"], environment)


def test_blocks_ignore_comments_and_order():
    swapped = ".subckt bias c d\nr2 c d 2k\n.ends\n* other title\n.subckt pump a b\nr1 a b 1k\n.ends\n"
    assert shared.subcircuits(NETLIST) == shared.subcircuits(swapped)
    assert sorted(shared.subcircuits(NETLIST)) == ["bias", "pump"]


@pytest.mark.parametrize("text, complaint", [
    (".subckt pump a b\nr1 a b 1k\n", "no .ends"),
    ("r1 a b 1k\n", "outside"),
    (NETLIST + ".subckt pump a b\n.ends\n", "twice"),
    ("* nothing\n", "no subcircuit"),
    (".subckt pump a b\n.subckt bias c d\n.ends\n", "not closed"),
])
def test_garbled_netlists_fail(text, complaint):
    with pytest.raises(shared.SharedError, match=complaint):
        shared.subcircuits(text)


def test_key_follows_circuit_and_corner_but_not_folders(tmp_path):
    first = corner(tmp_path)
    same = corner(tmp_path, netlist=NETLIST.replace("bench vco", "bench model"), bench="model")
    assert key_of(first) == key_of(same)
    resized = corner(tmp_path, netlist=NETLIST.replace("1k", "2k"), bench="loop")
    assert key_of(resized) != key_of(first)
    colder = dict(first, SIGNOFF_TEMP="-40")
    assert key_of(colder) != key_of(first)
    other_header = corner(tmp_path, header="* ss\n.temp 27\n", bench="spur")
    assert key_of(other_header) != key_of(first)


def fake_characteriser(tmp_path, fails=False):
    """A stand-in for the characterisation that counts its runs."""
    script = tmp_path / "fake.py"
    script.write_text(
        "import sys\nfrom pathlib import Path\n"
        f"count = Path({str(tmp_path / 'count')!r})\n"
        "count.write_text(str(int(count.read_text() if count.exists() else 0) + 1))\n"
        f"{'sys.exit(3)' if fails else ''}\n"
        "out = Path(sys.argv[sys.argv.index('--out') + 1])\nout.mkdir(parents=True)\n"
        "(out / 'params.txt').write_text('band 15 1 2 3 4 5\\n')\n")
    return script


def test_second_bench_reuses_the_first(tmp_path, monkeypatch):
    script = fake_characteriser(tmp_path)
    store = tmp_path / "store"
    for bench in ("vco", "model"):
        environment = corner(tmp_path, bench=bench)
        for name, value in environment.items():
            monkeypatch.setenv(name, value)
        name = key_of(environment)
        argv = [sys.executable, str(script), "--out", str(store / name)]
        out = shared.params(environment["SIGNOFF_DIR"], store=store, command=argv)
        assert out == store / name / "params.txt"
    assert (tmp_path / "count").read_text() == "1"


def test_failed_characterisation_is_not_kept(tmp_path, monkeypatch):
    script = fake_characteriser(tmp_path, fails=True)
    store = tmp_path / "store"
    environment = corner(tmp_path)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    argv = [sys.executable, str(script), "--out", str(store / key_of(environment))]
    for _ in range(2):
        with pytest.raises(shared.SharedError, match="exited with 3"):
            shared.params(environment["SIGNOFF_DIR"], store=store, command=argv)
    assert (tmp_path / "count").read_text() == "2"
    assert not (store / key_of(environment) / shared.DONE).exists()


def test_no_signoff_environment_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(shared.SharedError, match="needs SIGNOFF_HEADER"):
        shared.params(tmp_path, store=tmp_path / "store")
