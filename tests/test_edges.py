import numpy as np

from jontra_meas.edges import first_rising, rising


def test_rising_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 0.4, 1.2, 1.2, 0.0])
    assert np.allclose(rising(time, wave, 0.6), [1.25])


def test_falling_edges_are_not_counted():
    time = np.arange(6.0)
    wave = np.array([1.2, 0.0, 1.2, 0.0, 1.2, 0.0])
    assert np.allclose(rising(time, wave, 0.6), [1.5, 3.5])


def test_first_rising_keeps_to_its_window():
    time = np.arange(6.0)
    wave = np.array([0.0, 1.2, 0.0, 1.2, 0.0, 1.2])
    assert first_rising(time, wave, 0.6, 1.0, 5.0) == 2.5
    assert first_rising(time, wave, 0.6, 4.6, 6.0) is None
