import numpy as np
import pytest

from jontra_meas.recovery import containing, high_intervals, period_of, settled_from

TIME = np.arange(8.0)


def test_a_pulse_has_both_edges_interpolated():
    wave = np.array([0.0, 0.0, 1.2, 1.2, 0.4, 0.0, 0.0, 0.0])
    assert high_intervals(TIME, wave, 0.6) == [(1.5, 3.75)]


def test_a_wave_high_at_either_end_has_an_open_end():
    wave = np.array([1.2, 1.2, 0.0, 0.0, 0.0, 1.2, 1.2, 1.2])
    assert high_intervals(TIME, wave, 0.6) == [(None, 1.5), (4.5, None)]


def test_a_wave_that_never_crosses():
    assert high_intervals(TIME, np.zeros(8), 0.6) == []
    assert high_intervals(TIME, np.full(8, 1.2), 0.6) == [(None, None)]


def test_a_sample_at_the_level_counts_as_high():
    wave = np.array([0.0, 0.6, 0.6, 0.0, 0.0, 0.0, 0.0, 0.0])
    assert high_intervals(TIME, wave, 0.6) == [(1.0, 2.0)]


def test_mismatched_waves_raise():
    with pytest.raises(ValueError):
        high_intervals(TIME, np.zeros(7), 0.6)


def test_containing_reaches_through_open_ends():
    intervals = [(None, 1.5), (4.5, None)]
    assert containing(intervals, 0.0) == (None, 1.5)
    assert containing(intervals, 1.5) is None
    assert containing(intervals, 9.0) == (4.5, None)
    assert containing(intervals, 3.0) is None


def test_period_of_edges_and_instants_before_the_first():
    assert period_of(1e-9, 1e-9, 5e-9) == 0
    assert period_of(5.99e-9, 1e-9, 5e-9) == 0
    assert period_of(6.01e-9, 1e-9, 5e-9) == 1
    assert period_of(0.5e-9, 1e-9, 5e-9) == -1


def test_settled_from_needs_every_read_after_it():
    stream = [(47, True), (47, False), (12, True), (46, True), (48, True)]
    assert settled_from(stream, 47) == 3
    assert settled_from(stream, 47, tolerance=0) is None
    assert settled_from(stream + [(50, True)], 47) is None
    assert settled_from([(47, True)], 47) == 0
    assert settled_from([], 47) is None
