import pytest

from jontra_meas.trim import TrimRangeError, nearest_code

RISING = {code: 10.0 + code for code in range(8)}
FALLING = {code: 20.0 - code for code in range(8)}


@pytest.mark.parametrize("table, target, code", [
    (RISING, 12.2, 2), (RISING, 17.4, 7), (RISING, 9.6, 0), (FALLING, 13.4, 7), (FALLING, 20.3, 0)])
def test_nearest_code_within_the_range(table, target, code):
    assert nearest_code(table, target) == code


@pytest.mark.parametrize("table, target", [(RISING, 17.6), (RISING, 9.4), (FALLING, 12.4), (FALLING, 20.6)])
def test_target_beyond_an_end_code_fails(table, target):
    with pytest.raises(TrimRangeError):
        nearest_code(table, target)


def test_a_single_code_is_no_range():
    with pytest.raises(TrimRangeError):
        nearest_code({3: 1.0}, 1.0)
