import math

import pytest

from jontra_meas import largest, smallest, worst


def test_worst_magnitude_in_both_orders():
    values = [0.2, -0.5, 0.4]
    assert worst(values) == (-0.5, 1)
    assert worst(values[::-1]) == (-0.5, 1)
    assert worst([0.3, -0.6, 0.1, 0.5]) == (-0.6, 1)
    assert worst([0.5, 0.1, -0.6, 0.3]) == (-0.6, 2)


def test_key_is_applied():
    assert worst([3, -5], key=lambda value: value) == (3, 0)
    assert worst([-5, 3], key=lambda value: value) == (3, 1)


def test_tie_on_magnitude_does_not_depend_on_order():
    assert worst([0.4, -0.4]) == (0.4, 0)
    assert worst([-0.4, 0.4]) == (0.4, 1)


def test_largest_and_smallest_in_both_orders():
    done_times = [1.9e-9, 4.1e-9, 3.2e-9]
    assert largest(done_times) == (4.1e-9, 1)
    assert largest(done_times[::-1]) == (4.1e-9, 1)
    assert smallest(done_times) == (1.9e-9, 0)
    assert smallest(done_times[::-1]) == (1.9e-9, 2)


def test_mapping_gives_its_key():
    sndr_db = {"tt": 34.1, "ss": 31.9, "ff": 33.0}
    assert smallest(sndr_db) == (31.9, "ss")
    assert smallest(dict(reversed(sndr_db.items()))) == (31.9, "ss")


def test_nan_and_empty_fail():
    with pytest.raises(ValueError, match="NaN"):
        worst([0.1, math.nan, 0.2])
    with pytest.raises(ValueError, match="no values"):
        largest([])
