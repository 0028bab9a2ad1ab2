import csv
from pathlib import Path

import pytest

from trim.steps import TableError, steps

CASES = Path(__file__).parent / "cases"


def load(name):
    rows = (line for line in (CASES / name).read_text().splitlines() if not line.startswith("#"))
    pairs = []
    for row in csv.DictReader(rows):
        try:
            pairs.append((int(row["code"]), float(row["out_minus_ref_v"])))
        except ValueError:
            pairs.append((int(row["code"]), row["out_minus_ref_v"]))
    return pairs


@pytest.mark.parametrize("name", ["dac_steps_wide_msb.csv", "dac_steps_wide_msb_reversed.csv"])
def test_wide_step_is_found(name):
    # 61 steps of one unit and one of 1.62 units: the LSB is 1.01 units
    result = steps(load(name))
    assert result.lsb_v == pytest.approx(1.01 * 0.44e-3, rel=1e-9)
    assert result.dnl_max_lsb == pytest.approx(1.62 / 1.01 - 1, rel=1e-9)
    assert result.dnl_lsb[15] == pytest.approx(1.62 / 1.01 - 1, rel=1e-9)
    assert result.dnl_min_lsb == pytest.approx(1 / 1.01 - 1, rel=1e-9)
    assert result.step_error_lsb == pytest.approx(0.6039604, rel=1e-6)
    assert len(result.dnl_lsb) == 62


def test_both_orders_agree():
    forward = steps(load("dac_steps_wide_msb.csv"))
    backward = steps(dict(load("dac_steps_wide_msb_reversed.csv")))
    assert forward == backward


def test_mirrored_table_moves_the_wide_step_below_zero():
    table = dict(load("dac_steps_wide_msb.csv"))
    result = steps({code: -table[-code] for code in table})
    assert result.dnl_lsb[-16] == pytest.approx(1.62 / 1.01 - 1, rel=1e-9)
    assert result.dnl_lsb[15] == pytest.approx(1 / 1.01 - 1, rel=1e-9)


def test_falling_table_fails():
    table = dict(load("dac_steps_wide_msb.csv"))
    with pytest.raises(TableError, match="does not rise"):
        steps({code: -value for code, value in table.items()})


@pytest.mark.parametrize("name, message", [("dac_steps_missing.csv", r"code \+7"),
                                           ("dac_steps_garbled.csv", r"code -20")])
def test_bad_table_fails(name, message):
    with pytest.raises(TableError, match=message):
        steps(load(name))


def test_repeated_code_fails():
    pairs = load("dac_steps_wide_msb.csv")
    with pytest.raises(TableError, match="twice"):
        steps(pairs + [pairs[3]])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, True])
def test_unusable_reading_fails(value):
    table = dict(load("dac_steps_wide_msb.csv"))
    table[0] = value
    with pytest.raises(TableError, match=r"code \+0"):
        steps(table)
