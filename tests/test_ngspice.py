from pathlib import Path

import pytest

from anise import MeasurementError
from anise.ngspice import tighten, tolerances

ROOT = Path(__file__).resolve().parent.parent

DECK = """* deck
.include header.spice
.option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-13
.control
tran 10p 1n
.endc
.end
"""


def test_tolerances_are_read():
    settings = tolerances(DECK)
    assert settings["method"] == "gear"
    assert settings["reltol"] == pytest.approx(1e-5)
    assert settings["vntol"] == pytest.approx(1e-9)
    assert settings["abstol"] == pytest.approx(1e-13)


def test_tenfold_tighter():
    text = tighten(DECK, 10)
    settings = tolerances(text)
    assert settings["reltol"] == pytest.approx(1e-6)
    assert settings["vntol"] == pytest.approx(1e-10)
    assert settings["abstol"] == pytest.approx(1e-14)
    assert settings["method"] == "gear"
    assert text.replace("1e-06", "1e-5").replace("1e-10", "1e-9").replace("1e-14", "1e-13") == DECK


def test_factor_of_one_keeps_the_values():
    assert tolerances(tighten(DECK, 1)) == tolerances(DECK)


@pytest.mark.parametrize("line", [
    "",
    ".option reltol=1e-5 vntol=1e-9 abstol=1e-13",
    ".option method=gear vntol=1e-9 abstol=1e-13",
    ".option method=gear reltol=1e-5 abstol=1e-13",
    ".option method=gear reltol=1e-5 vntol=1e-9",
    ".option method=gear reltol=x vntol=1e-9 abstol=1e-13",
    ".option method=gear reltol=0 vntol=1e-9 abstol=1e-13",
])
def test_deck_without_every_setting_is_refused(line):
    with pytest.raises(MeasurementError):
        tolerances(DECK.replace(".option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-13", line))


def test_two_option_lines_are_refused():
    with pytest.raises(MeasurementError):
        tolerances(DECK + ".option reltol=1e-3\n")


@pytest.mark.parametrize("factor", [0.1, 0, -10, float("nan"), float("inf")])
def test_loosening_is_refused(factor):
    with pytest.raises(MeasurementError):
        tighten(DECK, factor)


def test_name_set_twice_is_refused():
    with pytest.raises(MeasurementError):
        tolerances(DECK.replace("abstol=1e-13", "abstol=1e-13 reltol=1e-3"))


def test_model_decks_set_their_tolerances():
    decks = sorted((ROOT / "benches" / "model").glob("*.sp"))
    assert [deck.name for deck in decks] == ["chain.sp", "gain.sp", "lna.sp", "mixer.sp", "twotone.sp"]
    for deck in decks:
        tolerances(deck.read_text())
