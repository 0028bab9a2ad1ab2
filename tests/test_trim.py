import csv
import math
from pathlib import Path

import pytest

from trim import TrimError, trim

CASES = Path(__file__).parent / "cases"


def load(name):
    rows = (line for line in (CASES / name).read_text().splitlines() if not line.startswith("#"))
    table = {}
    for row in csv.DictReader(rows):
        try:
            table[int(row["code"])] = float(row["out_minus_ref_v"])
        except ValueError:
            table[int(row["code"])] = row["out_minus_ref_v"]
    return table


def from_table(table):
    return lambda code: table.get(code)


@pytest.mark.parametrize("name", ["trim_upper_nearer.csv", "trim_upper_nearer_reversed.csv"])
def test_code_past_zero_is_kept_when_nearer(name):
    result = trim(from_table(load(name)))
    assert result.passed
    assert result.code == -3
    assert abs(result.residual_v) < 50e-6


@pytest.mark.parametrize("name", ["trim_lower_nearer.csv", "trim_lower_nearer_reversed.csv"])
def test_code_short_of_zero_is_kept_when_nearer(name):
    result = trim(from_table(load(name)))
    assert result.passed
    assert result.code == 2
    assert result.residual_v == pytest.approx(-1.00e-3 + 2 * 0.44e-3)


def test_both_orders_agree():
    forward = trim(from_table(load("trim_upper_nearer.csv")))
    backward = trim(from_table(load("trim_upper_nearer_reversed.csv")))
    assert (forward.code, forward.residual_v) == (backward.code, backward.residual_v)


def test_search_reads_at_most_eight_codes():
    result = trim(from_table(load("trim_upper_nearer.csv")))
    assert len(result.readings) <= 8


def test_offset_beyond_range_fails_trim():
    result = trim(from_table(load("trim_beyond_range.csv")))
    assert not result.passed
    assert result.code == -31
    assert "range" in result.reason
    assert result.residual_v == pytest.approx(15.0e-3 - 31 * 0.44e-3)


def test_large_residual_fails_trim():
    # a 1.2 mV step leaves 400 uV whichever side is taken
    table = {code: 0.4e-3 + 1.2e-3 * code for code in range(-31, 32)}
    result = trim(from_table(table))
    assert not result.passed
    assert "exceeds" in result.reason


def test_missing_reading_stops_with_error():
    with pytest.raises(TrimError, match="no reading at code -16"):
        trim(from_table(load("trim_missing.csv")))


def test_garbled_reading_stops_with_error():
    with pytest.raises(TrimError, match="not a number"):
        trim(from_table(load("trim_garbled.csv")))


@pytest.mark.parametrize("bad", [math.nan, math.inf, True])
def test_non_finite_or_boolean_reading_stops_with_error(bad):
    with pytest.raises(TrimError):
        trim(lambda code: bad)


def test_zero_offset_keeps_code_zero():
    assert trim(lambda code: 0.44e-3 * code).code == 0
