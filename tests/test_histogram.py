import numpy as np
import pytest

from jontra_meas import RecordError, dnl_inl

N, M = 2**16, 12345


def convert(transitions, amplitude=33.0):
    level = 31.5 + amplitude * np.sin(2 * np.pi * M * np.arange(N) / N)
    return np.searchsorted(transitions, level, side="right")


def ideal_transitions():
    return np.arange(1, 64) - 0.5


def expected(transitions):
    lsb = (transitions[-1] - transitions[0]) / 62
    dnl = np.diff(transitions) / lsb - 1
    inl = (transitions[1:] - transitions[0]) / lsb - np.arange(1, 63)
    return dnl, inl


@pytest.mark.parametrize("amplitude", [33.0, 36.0])
def test_ideal_converter_is_linear(amplitude):
    result = dnl_inl(convert(ideal_transitions(), amplitude))
    assert np.isnan(result.dnl[[0, 63]]).all() and np.isnan(result.inl[[0, 63]]).all()
    assert np.abs(result.dnl[1:-1]).max() < 0.01
    assert np.abs(result.inl[1:-1]).max() < 0.01


def test_planted_step_gives_its_sign_and_size():
    transitions = ideal_transitions()
    transitions[20] += 0.5
    result = dnl_inl(convert(transitions))

    assert result.dnl[20] == pytest.approx(0.5, abs=0.01)
    assert result.dnl[21] == pytest.approx(-0.5, abs=0.01)
    assert result.inl[20] == pytest.approx(0.5, abs=0.01)
    assert result.inl_worst == pytest.approx(0.5, abs=0.01)
    assert result.inl_worst_code == 20


def test_random_transitions_match_analytic_arrays():
    transitions = ideal_transitions() + np.random.default_rng(1).normal(0, 0.15, 63)
    dnl, inl = expected(transitions)
    result = dnl_inl(convert(transitions))
    np.testing.assert_allclose(result.dnl[1:-1], dnl, atol=0.01)
    np.testing.assert_allclose(result.inl[1:-1], inl, atol=0.01)


def test_missing_code_reads_minus_one():
    transitions = ideal_transitions()
    transitions[30] = transitions[29]
    result = dnl_inl(convert(transitions))
    assert result.counts[30] == 0
    assert result.dnl[30] == pytest.approx(-1, abs=1e-12)
    assert result.dnl_worst == pytest.approx(-1, abs=1e-12)
    assert result.dnl_worst_code == 30


def test_worst_code_in_both_orders():
    for wide, narrow in [(10, 40), (40, 10)]:
        transitions = ideal_transitions()
        transitions[wide:] += 0.3
        transitions[narrow:] -= 0.45
        result = dnl_inl(convert(transitions))
        assert result.dnl_worst == pytest.approx(-0.45, abs=0.01)
        assert result.dnl_worst_code == narrow


def test_sine_inside_range_fails():
    with pytest.raises(RecordError, match="end codes"):
        dnl_inl(convert(ideal_transitions(), amplitude=30.0))


def test_bad_codes_fail():
    with pytest.raises(RecordError, match="outside"):
        dnl_inl(np.array([0, 63, 64]))
    with pytest.raises(RecordError, match="integers"):
        dnl_inl(np.array([0, 63, 12.5]))
    with pytest.raises(RecordError, match="non-empty"):
        dnl_inl(np.array([], dtype=int))
