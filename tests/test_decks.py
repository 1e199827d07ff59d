# ==========================================================================
# test_decks.py         deck text for runs outside sign-off
# ==========================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import decks  # noqa: E402

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models_global.spice
.option seed=1 
.temp 27
"""


def test_includes_are_inlined(tmp_path):
    (tmp_path / "child.spice").write_text("r1 a b 1k\n")
    (tmp_path / "deck.sp").write_text("title\n.include child.spice\n.end\n")
    assert decks.inlined(tmp_path / "deck.sp") == "title\nr1 a b 1k\n.end"


def test_nested_includes_resolve_from_their_own_folder(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "cell.spice").write_text("c1 a 0 1p\n")
    (tmp_path / "benches" / "part.spice").write_text(".include ../spice/cell.spice\n")
    (tmp_path / "benches" / "deck.sp").write_text("title\n.include part.spice\n")
    assert decks.inlined(tmp_path / "benches" / "deck.sp") == "title\nc1 a 0 1p"


def test_self_include_and_missing_deck_fail(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include deck.sp\n")
    with pytest.raises(decks.DeckError):
        decks.inlined(tmp_path / "deck.sp")
    with pytest.raises(decks.DeckError):
        decks.inlined(tmp_path / "absent.sp")


def test_models_follow_the_title():
    assert decks.with_models("title\nbody\n", [".include a", ".include b"]) == "title\n.include a\n.include b\nbody\n"


def test_params_are_set_once_each():
    text = "title\n.param width = 11.25n\n.param hsm_level = 1\n"
    assert decks.with_params(text, width="2n", hsm_level=0) == "title\n.param width = 2n\n.param hsm_level = 0\n"


@pytest.mark.parametrize("text", ["title\n", "title\n.param width = 1n\n.param width = 2n\n"])
def test_param_missing_or_twice_fails(text):
    with pytest.raises(decks.DeckError):
        decks.with_params(text, width="2n")


def test_sample_header_switches_mismatch_on_with_its_seed():
    sample = decks.sample_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1\n" in sample
    assert ".option seed=7\n" in sample
    assert "MC_MM_SWITCH=0" not in sample
    assert ".param MC_PR_SWITCH=0\n" in sample


@pytest.mark.parametrize("line", [".param MC_MM_SWITCH=0\n", ".option seed=1 \n"])
def test_sample_header_without_its_lines_fails(line):
    with pytest.raises(decks.DeckError):
        decks.sample_header(HEADER.replace(line, ""), 3)
