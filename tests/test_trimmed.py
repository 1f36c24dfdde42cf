# ---------------------------------------------------------------------------
# test_trimmed.py     decks made ready for the trimmed codes
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from trimmed import DECKS, deck_at_codes  # noqa: E402

DECK = """* a deck
.include ../spice/pisplit.spice
.include /abs/fixture.spice
.param trim_code = 12
.param q_code = 8
xword  t4 t3 t2 t1 t0 0 pisplit_word code={trim_code}
.end
"""


def test_codes_and_includes(tmp_path):
    folder = tmp_path / "benches"
    text = deck_at_codes(DECK, folder, "/run/header.spice", "/run/cells.spice",
                         {"trim_code": 23, "q_code": 3})
    lines = text.splitlines()
    assert lines[:3] == ["* a deck", ".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {(tmp_path / 'spice' / 'pisplit.spice').resolve()}" in lines
    assert ".include /abs/fixture.spice" in lines
    assert ".param trim_code = 23" in lines and ".param q_code = 3" in lines
    assert ".param trim_code = 12" not in lines and ".param q_code = 8" not in lines


@pytest.mark.parametrize("kind", sorted(DECKS))
def test_project_decks_take_both_codes(kind, tmp_path):
    deck = DECKS[kind]
    text = deck_at_codes(deck.read_text(), deck.parent, "h", "n",
                         {"trim_code": 5, "q_code": 14})
    assert ".param trim_code = 5" in text and ".param q_code = 14" in text
    assert "code={trim_code}" in text and "code={q_code}" in text


@pytest.mark.parametrize("deck, codes, message", [
    (DECK.replace(".param q_code = 8\n", ""), {"trim_code": 1, "q_code": 2}, "q_code 0 times"),
    (DECK + ".param trim_code = 3\n", {"trim_code": 1, "q_code": 2}, "trim_code 2 times"),
    (DECK, {"trim_code": 1.5, "q_code": 2}, "must be a code"),
    (DECK, {"trim_code": -1, "q_code": 2}, "must be a code"),
    (DECK.split("\n", 1)[1], {"trim_code": 1, "q_code": 2}, "title"),
])
def test_rejects(deck, codes, message):
    with pytest.raises(ValueError, match=message):
        deck_at_codes(deck, ".", "h", "n", codes)


def test_missing_code():
    with pytest.raises(ValueError, match="q_code must be a code"):
        deck_at_codes(DECK, ".", "h", "n", {"trim_code": 1})
