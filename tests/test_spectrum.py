import math

import numpy as np
import pytest

from jontra_meas import RecordError, check_polarity, coherent_bin, harmonic_bin, sndr, tone_figures

FS = 200e6


def tone(n, m, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * m * np.arange(n) / n + phase)


def quantised_sine(n, m, dbfs=-0.5):
    amplitude = 32 * 10 ** (dbfs / 20)
    level = 31.5 + amplitude * np.sin(2 * np.pi * m * np.arange(n) / n)
    return np.clip(np.floor(level + 0.5), 0, 63).astype(int)


def swap_msb_lsb(codes):
    return (codes & 0b011110) | ((codes >> 5) & 1) | ((codes & 1) << 5)


# Known answer

def test_spurs_give_exact_figures():
    n, m = 256, 79
    signal, hd2, hd3, spur, nyquist = 20.0, 0.2, 0.1, 0.3, 0.2
    codes = (31.5 + tone(n, m, signal, 0.7) + tone(n, 98, hd2) + tone(n, 19, hd3, 1.0)
             + tone(n, 50, spur, 2.0) + nyquist * (-1.0) ** np.arange(n))

    figures = tone_figures(codes, FS, FS * m / n)

    noise_distortion = (hd2**2 + hd3**2 + spur**2) / 2 + nyquist**2
    expected_sndr = 10 * math.log10(signal**2 / 2 / noise_distortion)
    assert figures.tone_bin == m
    assert figures.sndr_db == pytest.approx(expected_sndr, abs=0.01)
    assert figures.sfdr_db == pytest.approx(20 * math.log10(signal / spur), abs=0.01)
    assert figures.hd2_dbc == pytest.approx(20 * math.log10(hd2 / signal), abs=0.01)
    assert figures.hd3_dbc == pytest.approx(20 * math.log10(hd3 / signal), abs=0.01)
    assert figures.enob == pytest.approx((expected_sndr - 1.76) / 6.02, abs=0.002)
    assert figures.signal_dbfs == pytest.approx(20 * math.log10(signal / 32), abs=0.01)
    assert figures.phase_rad == pytest.approx(0.7, abs=1e-6)


def test_harmonics_fold_about_nyquist():
    assert harmonic_bin(2, 79, 256) == 98
    assert harmonic_bin(3, 79, 256) == 19
    assert harmonic_bin(2, 31, 64) == 2
    assert harmonic_bin(3, 31, 64) == 29


def test_ideal_quantiser_near_textbook_figure():
    assert sndr(quantised_sine(4096, 1021), FS, FS * 1021 / 4096) == pytest.approx(6.02 * 6 + 1.76 - 0.5, abs=0.5)


# Swapped and mirrored codes

def test_swapped_samples_lower_sndr():
    n, m = 64, 31
    codes = quantised_sine(n, m)
    clean = sndr(codes, FS, FS * m / n)

    for first, second in [(int(np.argmax(codes)), int(np.argmin(codes))), (10, 11)]:
        swapped = codes.copy()
        swapped[[first, second]] = swapped[[second, first]]
        assert sndr(swapped, FS, FS * m / n) < clean - 3


def test_swapped_bits_lower_sndr():
    n, m = 1024, 383
    codes = quantised_sine(n, m)
    assert sndr(swap_msb_lsb(codes), FS, FS * m / n) < sndr(codes, FS, FS * m / n) - 3


def test_swapped_bits_move_the_largest_bin():
    n, m = 64, 31
    with pytest.raises(RecordError, match="largest bin"):
        sndr(swap_msb_lsb(quantised_sine(n, m)), FS, FS * m / n)


def test_mirrored_record_keeps_sndr_and_flips_phase():
    n, m = 64, 31
    codes = quantised_sine(n, m)
    stimulus = np.sin(2 * np.pi * m * np.arange(n) / n)
    straight = tone_figures(codes, FS, FS * m / n)
    mirrored = tone_figures(63 - codes, FS, FS * m / n)

    assert mirrored.sndr_db == pytest.approx(straight.sndr_db, abs=1e-9)
    assert straight.phase_rad == pytest.approx(-math.pi / 2, abs=1e-6)
    assert mirrored.phase_rad == pytest.approx(math.pi / 2, abs=1e-6)

    check_polarity(codes, stimulus)
    with pytest.raises(RecordError, match="mirrored"):
        check_polarity(63 - codes, stimulus)


def test_polarity_rejects_unrelated_record():
    n, m = 64, 31
    stimulus = np.sin(2 * np.pi * m * np.arange(n) / n)
    with pytest.raises(RecordError, match="do not follow"):
        check_polarity(quantised_sine(n, 29), stimulus)


# Non-coherent, truncated and wrong records

def test_fin_off_bin_fails():
    with pytest.raises(RecordError, match="not coherent"):
        sndr(quantised_sine(64, 31), FS, FS * 31 / 64 * (1 + 1e-6))


def test_common_factor_fails():
    n, m = 64, 30
    with pytest.raises(RecordError, match="share the factor 2"):
        sndr(quantised_sine(n, m), FS, FS * m / n)


def test_tone_above_nyquist_fails():
    with pytest.raises(RecordError, match="below n/2"):
        coherent_bin(64, FS, FS * 33 / 64)


def test_truncated_record_fails():
    codes = quantised_sine(64, 31)[:60]
    with pytest.raises(RecordError, match="not coherent"):
        sndr(codes, FS, FS * 31 / 64)
    with pytest.raises(RecordError, match="truncated"):
        sndr(codes, FS, FS * 31 / 64, n=64)


def test_wrong_fin_fails():
    with pytest.raises(RecordError, match="largest bin is 31, not the tone bin 29"):
        sndr(quantised_sine(64, 31), FS, FS * 29 / 64)


def test_codes_beyond_bits_fail():
    with pytest.raises(RecordError, match="outside 0..31"):
        sndr(quantised_sine(64, 31), FS, FS * 31 / 64, bits=5)
