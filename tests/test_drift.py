import math

import pytest

from benches.drift_bench import largest_drift
from benches.tester import ramp


def test_drift_is_taken_from_the_trim_temperature():
    offsets = {27: 100e-6, -40: 400e-6, 105: -150e-6}
    assert largest_drift(offsets) == pytest.approx(300e-6)


@pytest.mark.parametrize("cold, hot", [(-0.7e-3, 0.2e-3), (0.2e-3, -0.7e-3)])
def test_larger_side_wins_in_either_order(cold, hot):
    assert largest_drift({27: 0.0, -40: cold, 105: hot}) == pytest.approx(0.7e-3)


@pytest.mark.parametrize("offsets", [{-40: 1e-4, 105: 2e-4}, {27: 1e-4}, {27: 0.0, -40: math.nan}, {27: 0.0, 105: "1e-4"}])
def test_missing_or_garbled_offsets_fail(offsets):
    with pytest.raises(ValueError):
        largest_drift(offsets)


def test_pin_ramp_runs_from_old_to_new_level():
    assert ramp(0.0, 1.2, 10e-9, 5e-9) == 0.0
    assert ramp(0.0, 1.2, 10e-9, 10.5e-9) == pytest.approx(0.6)
    assert ramp(1.2, 0.0, 10e-9, 10.25e-9) == pytest.approx(0.9)
    assert ramp(0.0, 1.2, 10e-9, 12e-9) == 1.2
