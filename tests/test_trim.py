import os

import pytest

from pleta import trim
from pleta.bench import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def deck_text():
    with open(os.path.join(ROOT, "benches", trim.DECK)) as handle:
        return handle.read()


def test_the_short_run_sets_two_carry_pairs_in_the_shipped_deck():
    text = trim.with_pairs(deck_text(), 2)
    assert "let npairs = 2\n" in text
    assert trim.PAIRS_LINE not in text
    assert trim.with_pairs(deck_text(), trim.PAIRS) == deck_text()


@pytest.mark.parametrize("pairs", [0, 12, -1])
def test_a_pair_count_outside_the_deck_fails(pairs):
    with pytest.raises(MeasurementError):
        trim.with_pairs(deck_text(), pairs)


def test_a_deck_without_its_pair_line_fails():
    with pytest.raises(MeasurementError):
        trim.with_pairs(deck_text().replace(trim.PAIRS_LINE, ""), 2)
    with pytest.raises(MeasurementError):
        trim.with_pairs(deck_text() + trim.PAIRS_LINE, 2)


def test_the_pair_option_defaults_to_every_carry():
    assert trim.arguments([]).pairs == trim.PAIRS
    assert trim.arguments(["--pairs", "2"]).pairs == 2
