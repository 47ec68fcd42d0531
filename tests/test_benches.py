# ==============================================================================
# test_benches.py  Bench decks leave the specified parameters to sign-off
# ==============================================================================

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted((ROOT / "benches").glob("*.sp"))
FIXED = ("vdd", "ramp", "cload", "temp")


def test_every_bench_is_listed():
    names = {deck.stem for deck in DECKS}
    config = (ROOT / "signoff" / "bg_por.toml").read_text()
    assert names == set(re.findall(r'^deck = "benches/(\w+)\.sp"', config, re.M))


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.stem)
def test_deck_sets_no_specified_parameter(deck):
    text = deck.read_text()
    assert text.startswith("* "), "a deck starts with its title line"
    assert not re.search(r"^\s*\.(temp|options?\s+temp)\b", text, re.M | re.I)
    for name in FIXED:
        assert not re.search(rf"^\s*\.param\b.*\b{name}\s*=", text, re.M | re.I), name
    assert "{vdd}" in text


@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.stem)
def test_deck_holds_no_cell_or_model(deck):
    text = deck.read_text().lower()
    assert ".subckt" not in text
    assert not re.search(r"^\s*\.(lib|model)\b", text, re.M)
