"""Shared block decks: one ngspice run for the same deck and the same included files."""

import pytest

from eiscap import bench
from eiscap.bench import BenchError

DECK = """shared deck test
.include {include}
V1 a 0 1
R1 a 0 {ohm}
.control
op
echo "figure current = $&i(V1)"
.endc
.end
"""


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "DECK_STORE", tmp_path / "store")
    return tmp_path / "store"


def write_include(path, text="* nothing\n"):
    path.write_text(text)
    return path


def test_the_key_follows_the_included_file_not_its_path(tmp_path):
    first = write_include(tmp_path / "a.spice")
    second = write_include(tmp_path / "b.spice")
    assert bench.deck_key(DECK.format(include=first, ohm=1000)) == bench.deck_key(DECK.format(include=second, ohm=1000))
    write_include(second, "R9 x 0 2k\n")
    assert bench.deck_key(DECK.format(include=first, ohm=1000)) != bench.deck_key(DECK.format(include=second, ohm=1000))
    assert bench.deck_key(DECK.format(include=first, ohm=1000)) != bench.deck_key(DECK.format(include=first, ohm=2000))


def test_comments_of_an_included_file_do_not_change_the_key(tmp_path):
    first = write_include(tmp_path / "a.spice", "* The cells of bench dc_set\nR9 x 0 1k\n")
    second = write_include(tmp_path / "b.spice", "* The cells of bench model\nR9 x 0 1k\n")
    assert bench.deck_key(DECK.format(include=first, ohm=1000)) == bench.deck_key(DECK.format(include=second, ohm=1000))


def test_a_missing_include_stops_the_key(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        bench.deck_key(DECK.format(include=tmp_path / "missing.spice", ohm=1000))


def test_a_shared_deck_runs_once(tmp_path, store, monkeypatch):
    include = write_include(tmp_path / "a.spice")
    first = bench.run_deck(tmp_path / "one", "deck", DECK.format(include=include, ohm=1000), shared=True)
    assert first["current"] == pytest.approx(-1e-3)
    monkeypatch.setattr(bench, "_run_deck", lambda *args: pytest.fail("ran ngspice again"))
    second = bench.run_deck(tmp_path / "two", "deck", DECK.format(include=include, ohm=1000), shared=True)
    assert second == first
    assert "one" in (tmp_path / "two" / "deck.log").read_text()


def test_a_changed_deck_runs_again(tmp_path, store):
    include = write_include(tmp_path / "a.spice")
    bench.run_deck(tmp_path / "one", "deck", DECK.format(include=include, ohm=1000), shared=True)
    again = bench.run_deck(tmp_path / "two", "deck", DECK.format(include=include, ohm=2000), shared=True)
    assert again["current"] == pytest.approx(-0.5e-3)
    assert "figures taken" not in (tmp_path / "two" / "deck.log").read_text()


def test_a_failed_deck_stores_nothing(tmp_path, store):
    include = write_include(tmp_path / "a.spice")
    broken = DECK.format(include=include, ohm=1000).replace('echo "figure current = $&i(V1)"', "")
    with pytest.raises(BenchError):
        bench.run_deck(tmp_path / "one", "deck", broken, shared=True)
    assert not list(store.glob("*.json"))


def test_a_mismatch_sample_is_read_from_the_header(tmp_path):
    header = tmp_path / "header.spice"
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n")
    assert not bench.Corner(environment).mismatch
    header.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.param mismatch_factor=1\n")
    assert bench.Corner(environment).mismatch


def test_a_changed_model_file_under_the_header_changes_the_key(tmp_path):
    models = tmp_path / "models.spice"
    models.write_text("* models\n")
    header = write_include(tmp_path / "header.spice", f"* tt\n.include {models}\n")
    before = bench.deck_key(DECK.format(include=header, ohm=1000))
    models.write_text("* models, another release of the kit\n.param x=1\n")
    assert bench.deck_key(DECK.format(include=header, ohm=1000)) != before

