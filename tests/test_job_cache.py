# Job store of the characterisation

import sys
import threading
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "characterise"))

import characterise as bench  # noqa: E402
import shared  # noqa: E402

CELLS = (CASES / "job_cells.spice").read_text()
DECK = """Job key deck
.include "{header}"
.include "{netlist}"
vdd vdd 0 1.8
xtop in out vdd 0 top
.control
* value {value}
tran 1p 1n
wrdata out.txt v(out)
echo "done out"
quit
.endc
.end
"""


def corner(tmp_path, bench_name="model", cells=CELLS, kit=None, header_extra=""):
    """A bench folder with its own header and netlist, as signoff writes them."""
    folder = tmp_path / bench_name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* tt\n.include {kit or CASES / 'job_kit.spice'}\n.temp 27\n{header_extra}")
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                   "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}
    return header, netlist, environment


def store_for(tmp_path, bench_name="model", environment=None, **options):
    header, netlist, own = corner(tmp_path, bench_name, **options)
    store = shared.JobStore(tmp_path / "store", header, netlist, environment or own, bench.SPICEINIT,
                            simulator="stand-in")
    return store, header, netlist


def deck_key(tmp_path, deck=DECK, value=1, **options):
    store, header, netlist = store_for(tmp_path, **options)
    return store.key(deck.format(header=header, netlist=netlist, value=value), tmp_path / "job")


# Reach

def test_reach_follows_instances_two_levels_down():
    blocks = shared.subcircuits(CELLS)
    assert shared.reach([("top", "the deck")], blocks, {"kitres"}) == {"top", "mid", "leaf"}
    assert shared.reach([("leaf", "the deck")], blocks) == {"leaf"}


def test_instance_target_skips_parameters():
    assert shared.instance_target("xkit m b vss kitres l=2") == "kitres"
    assert shared.instance_target("X1 a b sub params: w = 1") == "sub"
    assert shared.instance_target("x2 a b Sub w={a * 2}") == "sub"
    with pytest.raises(shared.SharedError, match="names no subcircuit"):
        shared.instance_target("x3 onlyname")


def test_unreached_change_keeps_the_key(tmp_path):
    first = deck_key(tmp_path / "a")
    assert deck_key(tmp_path / "b", cells=CELLS.replace("r2 a b 2k", "r2 a b 3k")) == first


@pytest.mark.parametrize("old, new", [("r1 a b 1k", "r1 a b 2k"), ("c1 b vss 1f", "c1 b vss 2f"),
                                      ("xkit m b vss kitres l=2", "xkit m b vss kitres l=3")])
def test_reached_change_changes_the_key(tmp_path, old, new):
    assert deck_key(tmp_path / "b", cells=CELLS.replace(old, new)) != deck_key(tmp_path / "a")


def test_comments_leave_the_key(tmp_path):
    commented = CELLS.replace("* middle level", "* the middle level, reworded")
    assert deck_key(tmp_path / "b", cells=commented) == deck_key(tmp_path / "a")


def test_missing_subcircuit_fails(tmp_path):
    with pytest.raises(shared.SharedError, match="the subcircuit mid instantiates leaf2"):
        deck_key(tmp_path, cells=CELLS.replace("vss leaf", "vss leaf2"))
    with pytest.raises(shared.SharedError, match="the deck instantiates nosuch"):
        deck_key(tmp_path, deck=DECK.replace("vdd 0 top", "vdd 0 nosuch"))


def test_kit_device_without_definition_fails(tmp_path):
    kit = tmp_path / "empty_kit.spice"
    kit.write_text("* no devices\n")
    with pytest.raises(shared.SharedError, match="instantiates kitres"):
        deck_key(tmp_path, kit=kit)


# What else the key holds

def test_deck_text_changes_the_key(tmp_path):
    assert deck_key(tmp_path / "b", value=2) != deck_key(tmp_path / "a", value=1)
    assert deck_key(tmp_path / "c", deck=DECK.replace("tran 1p 1n", "tran 1p 2n")) != deck_key(tmp_path / "a")


def test_places_leave_the_key_and_the_corner_changes_it(tmp_path):
    first = deck_key(tmp_path, bench_name="model")
    assert deck_key(tmp_path, bench_name="spur") == first
    assert deck_key(tmp_path / "b", header_extra=".param vdd=1.71\n") != first

    header, netlist, environment = corner(tmp_path / "c")
    colder = dict(environment, SIGNOFF_TEMP="-40")
    store = shared.JobStore(tmp_path / "store", header, netlist, colder, bench.SPICEINIT, simulator="stand-in")
    assert store.key(DECK.format(header=header, netlist=netlist, value=1), tmp_path / "job") != first


def test_spice_variables(tmp_path):
    header, netlist, environment = corner(tmp_path)
    text = DECK.format(header=header, netlist=netlist, value=1)

    def key(**more):
        store = shared.JobStore(tmp_path / "store", header, netlist, dict(environment, **more), bench.SPICEINIT,
                                simulator="stand-in")
        return store.key(text, tmp_path / "job")

    assert key(SPICE_USERINIT_DIR="/one/spice") == key(SPICE_USERINIT_DIR="/two/spice") == key()
    assert key(SPICE_LIB_DIR="/one/lib") != key()


def test_kit_file_content_changes_the_key(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text((CASES / "job_kit.spice").read_text())
    first = deck_key(tmp_path / "a", kit=kit)
    kit.write_text((CASES / "job_kit.spice").read_text().replace("l*1k", "l*2k"))
    assert deck_key(tmp_path / "b", kit=kit) != first


def test_simulator_and_options_change_the_key(tmp_path):
    header, netlist, environment = corner(tmp_path)
    text = DECK.format(header=header, netlist=netlist, value=1)
    keys = {shared.JobStore(tmp_path / "store", header, netlist, environment, init, simulator=simulator).key(
        text, tmp_path / "job") for init, simulator in ((bench.SPICEINIT, "a"), (bench.SPICEINIT, "b"),
                                                        ("set num_threads=2\n", "a"))}
    assert len(keys) == 3


def included_deck(parents):
    return DECK.replace("xtop in out vdd 0 top", f'.include "{parents}"\nxwrap in out vdd 0 wrap')


def test_included_file_is_followed_into_the_netlist(tmp_path):
    parents = tmp_path / "one" / "wrap.spice"
    parents.parent.mkdir()
    parents.write_text("* Parent\n.subckt wrap a b vdd vss\nxmid a b vdd vss mid\n.ends wrap\n")
    first = deck_key(tmp_path / "a", deck=included_deck(parents))

    # Moved elsewhere with the same content
    moved = tmp_path / "two" / "wrap.spice"
    moved.parent.mkdir()
    moved.write_text(parents.read_text())
    assert deck_key(tmp_path / "b", deck=included_deck(moved)) == first

    assert deck_key(tmp_path / "c", deck=included_deck(parents), cells=CELLS.replace("1k", "5k")) != first
    parents.write_text(parents.read_text().replace("xmid a b", "xmid b a"))
    assert deck_key(tmp_path / "d", deck=included_deck(parents)) != first


def test_file_that_the_deck_reads_is_keyed(tmp_path):
    job = tmp_path / "job"
    job.mkdir()
    deck = DECK.replace("vdd vdd 0 1.8", 'asource [vdd] wave\n.model wave filesource (file="wave.txt" amploffset=[0])')
    (job / "wave.txt").write_text("0 0\n1n 1.8\n")
    store, header, netlist = store_for(tmp_path)
    text = deck.format(header=header, netlist=netlist, value=1)
    first = store.key(text, job)
    (job / "wave.txt").write_text("0 0\n1n 1.71\n")
    assert store.key(text, job) != first
    (job / "wave.txt").unlink()
    with pytest.raises(shared.SharedError, match="wave.txt, which can't be read"):
        store.key(text, job)


def test_missing_include_fails(tmp_path):
    with pytest.raises(shared.SharedError, match="nowhere.spice can't be read"):
        deck_key(tmp_path, deck=included_deck(tmp_path / "nowhere.spice"))


def test_subcircuit_that_reads_a_file_fails(tmp_path):
    cells = CELLS.replace("r1 a b 1k ; bottom level", "r1 a b 1k\n.include extra.spice")
    with pytest.raises(shared.SharedError, match="leaf reads a file"):
        deck_key(tmp_path, cells=cells)


# Running through the store, with a stand-in for ngspice that counts its runs

STAND_IN = """import re, sys, time
from pathlib import Path
with open({count!r}, "a") as count:
    count.write("run\\n")
value = re.search(r"value (\\S+)", Path("deck.cir").read_text()).group(1)
time.sleep({pause})
Path("out.txt").write_text(f"value {{value}}\\n")
print("done out")
sys.exit({status})
"""


def stand_in(tmp_path, status=0, pause=0.0):
    script = tmp_path / f"stand_in_{status}_{pause}.py"
    script.write_text(STAND_IN.format(count=str(tmp_path / "count"), pause=pause, status=status))
    return script


def runs(tmp_path):
    count = tmp_path / "count"
    return len(count.read_text().splitlines()) if count.exists() else 0


def read_value(folder, text, done):
    words = (folder / "out.txt").read_text().split()
    if words[:1] != ["value"]:
        raise bench.Failure(f"{folder / 'out.txt'} is garbled")
    return float(words[1])


def job(tmp_path, store, header, netlist, folder, script, value=1, after=(), read=read_value):
    if callable(value):
        def deck(done):
            return DECK.format(header=header, netlist=netlist, value=value(done))
    else:
        deck = DECK.format(header=header, netlist=netlist, value=value)
    made = bench.Job(folder, tmp_path / "runs" / folder, deck, read, after=after)
    made.command = [sys.executable, str(script)]
    return made


def stored(store):
    return sorted(path.name for path in store.folder.iterdir() if not path.name.endswith(".lock"))


def test_cached_result_equals_the_fresh_one(tmp_path, capsys):
    store, header, netlist = store_for(tmp_path)
    script = stand_in(tmp_path)
    fresh = bench.run_jobs([job(tmp_path, store, header, netlist, "first", script, value=2.5)], store=store)
    again = bench.run_jobs([job(tmp_path, store, header, netlist, "second", script, value=2.5)], store=store)
    assert runs(tmp_path) == 1
    assert fresh["first"] == again["second"] == 2.5
    for name in ("out.txt", "ngspice.log", "deck.cir", ".spiceinit"):
        assert (tmp_path / "runs" / "first" / name).read_text() == (tmp_path / "runs" / "second" / name).read_text()
    assert "reused 1 of 1 jobs: second" in capsys.readouterr().err
    assert len(stored(store)) == 1


def test_failed_job_stores_nothing(tmp_path):
    store, header, netlist = store_for(tmp_path)
    script = stand_in(tmp_path, status=3)
    for name in ("first", "second"):
        with pytest.raises(bench.Failure, match="ended with status 3"):
            bench.run_jobs([job(tmp_path, store, header, netlist, name, script)], store=store)
    assert runs(tmp_path) == 2
    assert stored(store) == []


def test_job_whose_reading_fails_stores_nothing(tmp_path):
    store, header, netlist = store_for(tmp_path)

    def garbled(folder, text, done):
        raise bench.Failure("garbled record")

    with pytest.raises(bench.Failure, match="garbled record"):
        bench.run_jobs([job(tmp_path, store, header, netlist, "first", stand_in(tmp_path), read=garbled)],
                       store=store)
    assert stored(store) == []


def test_later_deck_follows_the_earlier_result(tmp_path):
    store, header, netlist = store_for(tmp_path)
    script = stand_in(tmp_path)

    def pair(first_value, tag):
        first = job(tmp_path, store, header, netlist, f"first_{tag}", script, value=first_value)
        later = job(tmp_path, store, header, netlist, f"later_{tag}", script,
                    value=lambda done: 2 * done[f"first_{tag}"], after=[f"first_{tag}"])
        return bench.run_jobs([first, later], store=store)

    assert pair(1, "a")["later_a"] == 2
    assert runs(tmp_path) == 2
    assert pair(3, "b")["later_b"] == 6
    assert runs(tmp_path) == 4
    assert pair(1, "c")["later_c"] == 2
    assert runs(tmp_path) == 4


def test_concurrent_requests_run_the_job_once(tmp_path, capsys):
    store, header, netlist = store_for(tmp_path)
    script = stand_in(tmp_path, pause=1.0)
    results, errors = {}, []

    def request(name):
        try:
            results.update(bench.run_jobs([job(tmp_path, store, header, netlist, name, script, value=7)],
                                          store=store))
        except Exception as error:  # noqa: BLE001
            errors.append(error)

    threads = [threading.Thread(target=request, args=(name,)) for name in ("first", "second")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=60)
    assert not errors
    assert results == {"first": 7, "second": 7}
    assert runs(tmp_path) == 1
    log = capsys.readouterr().err
    assert "waits for another characterisation" in log and "reused from" in log


def test_store_is_complete_or_absent(tmp_path):
    store, header, netlist = store_for(tmp_path)
    source = tmp_path / "finished"
    source.mkdir()
    (source / "out.txt").write_text("value 1\n")
    claim = store.claim("k1")
    assert store.claim("k1") is None
    store.keep("k1", source)
    claim.close()
    assert store.lookup("k1") == store.folder / "k1"
    assert (store.folder / "k1" / shared.DONE).exists()
    assert list(store.folder.glob(".k1.*")) == []
    assert store.lookup("k2") is None
    assert not store.fetch("k2", tmp_path / "target")


def test_bench_at_the_same_corner_reuses_the_job(tmp_path):
    script = stand_in(tmp_path)
    results = {}
    for name in ("model", "spur"):
        store, header, netlist = store_for(tmp_path, bench_name=name)
        results.update(bench.run_jobs([job(tmp_path, store, header, netlist, name, script)], store=store))
    assert runs(tmp_path) == 1
    assert results == {"model": 1, "spur": 1}
    assert str(tmp_path / "spur" / "header.spice") in (tmp_path / "runs" / "spur" / "deck.cir").read_text()
