import pytest

from benches.tester import code_levels


def test_positive_code_drives_magnitude_bits_only():
    assert code_levels(21, 1.2) == {5: 0.0, 4: 1.2, 3: 0.0, 2: 1.2, 1: 0.0, 0: 1.2}


def test_negative_code_sets_sign():
    assert code_levels(-10, 1.0) == {5: 1.0, 4: 0.0, 3: 1.0, 2: 0.0, 1: 1.0, 0: 0.0}


def test_zero_is_all_low():
    assert set(code_levels(0, 1.2).values()) == {0.0}


@pytest.mark.parametrize("code", [32, -32, 1.5])
def test_code_outside_range_fails(code):
    with pytest.raises(ValueError):
        code_levels(code, 1.2)
