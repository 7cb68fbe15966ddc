# Deck pool and given results of the characterisation runner

import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "characterise"))

import characterise  # noqa: E402


def test_pool_gives_out_each_deck_once(tmp_path):
    print("pool test: decks taken and given back")
    pool = characterise.DeckPool.create(tmp_path / "decks", 2)
    other = characterise.DeckPool(tmp_path / "decks")
    first, second = pool.take(), other.take()
    assert first is not None and second is not None
    assert pool.take() is None and other.take() is None
    characterise.DeckPool.give(first)
    third = other.take()
    assert third is not None and pool.take() is None
    characterise.DeckPool.give(second)
    characterise.DeckPool.give(third)


def test_pool_without_decks_fails(tmp_path):
    with pytest.raises(characterise.Failure, match="no deck files"):
        characterise.DeckPool(tmp_path / "missing")
    (tmp_path / "empty").mkdir()
    with pytest.raises(characterise.Failure, match="no deck files"):
        characterise.DeckPool(tmp_path / "empty")


class Quick(characterise.Job):
    """A job that runs a shell true in place of ngspice and returns a number."""

    def __init__(self, name, folder, after=(), value=1.0):
        super().__init__(name, folder, "", lambda folder, text, done: value + done.get("dclk_load", 0.0),
                         after=after)
        self.command = ["true"]

    def check(self, done, status=0):
        if status != 0:
            raise characterise.Failure(f"{self.name} ended with status {status}")
        self.result = self.read(self.folder, "", done)
        return self.result


def test_given_results_stand_for_their_jobs(tmp_path):
    print("pool test: a given clock load")
    jobs = [Quick("osc0", tmp_path / "osc0", after=["dclk_load"], value=2.0)]
    done = characterise.run_jobs(jobs, slots=1, full=lambda: False, given={"dclk_load": 3.0})
    assert done["osc0"] == pytest.approx(5.0)


def test_jobs_wait_for_a_deck_of_the_pool(tmp_path):
    pool = characterise.DeckPool.create(tmp_path / "decks", 1)
    held = characterise.DeckPool(tmp_path / "decks").take()
    release = threading.Timer(0.6, characterise.DeckPool.give, args=(held,))
    release.start()
    started = time.monotonic()
    done = characterise.run_jobs([Quick("osc0", tmp_path / "osc0"), Quick("osc1", tmp_path / "osc1", value=2.0)],
                                 slots=2, full=lambda: False, pool=pool)
    release.join()
    assert time.monotonic() - started >= 0.6
    assert done["osc0"] == pytest.approx(1.0) and done["osc1"] == pytest.approx(2.0)
    token = pool.take()
    assert token is not None
    characterise.DeckPool.give(token)


def test_shorten_curves_moves_the_window_and_the_saving(monkeypatch):
    monkeypatch.setattr(characterise, "OSC", dict(characterise.OSC))
    characterise.shorten_curves(12e-9, 22.5e-9)
    assert characterise.OSC["window"] == pytest.approx(12e-9)
    assert characterise.OSC["stop"] == pytest.approx(22.5e-9)
    assert characterise.OSC["save_from"] == pytest.approx(11.5e-9)
    with pytest.raises(characterise.Failure, match="not a window"):
        characterise.shorten_curves(22.5e-9, 12e-9)


def test_shorten_loads_keeps_the_default_at_32_ns(monkeypatch):
    default = dict(characterise.OSC)
    monkeypatch.setattr(characterise, "OSC", dict(characterise.OSC))
    characterise.shorten_loads(32e-9)
    for window, expected in zip(characterise.OSC["load_windows"], default["load_windows"]):
        assert window == pytest.approx(expected)
    for key in ("load_ramps", "load_stop", "load_save_from"):
        assert characterise.OSC[key] == pytest.approx(default[key])
    characterise.shorten_loads(24e-9)
    assert characterise.OSC["load_windows"][2] == pytest.approx((68e-9, 70e-9))
    assert characterise.OSC["load_stop"] == pytest.approx(70e-9)
    with pytest.raises(characterise.Failure, match="no time"):
        characterise.shorten_loads(5e-9)


def test_shortened_runs_end_exactly_where_their_records_do(monkeypatch):
    monkeypatch.setattr(characterise, "OSC", dict(characterise.OSC))
    characterise.shorten_curves(float("12") * 1e-9, float("22.5") * 1e-9)
    assert characterise.OSC["stop"] == float(f"{characterise.OSC['stop']:.4e}")
    characterise.shorten_loads(float("24") * 1e-9)
    assert characterise.OSC["load_stop"] == float(f"{characterise.OSC['load_stop']:.4e}")
    assert characterise.OSC["load_windows"][2][1] == characterise.OSC["load_stop"]
