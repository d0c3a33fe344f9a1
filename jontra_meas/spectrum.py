import math
from dataclasses import dataclass

import numpy as np
from scipy import fft

from .records import RecordError

COHERENCE_TOLERANCE = 1e-9


@dataclass(frozen=True)
class ToneFigures:
    n: int
    tone_bin: int
    sndr_db: float
    sfdr_db: float
    hd2_dbc: float
    hd3_dbc: float
    enob: float
    signal_dbfs: float
    phase_rad: float
    power: np.ndarray


def coherent_bin(n: int, fs_hz: float, fin_hz: float) -> int:
    """Return the tone bin m = fin*n/fs, raising unless it is an integer coprime to n below n/2."""
    cycles = fin_hz * n / fs_hz
    m = round(cycles)
    if m < 1 or abs(cycles - m) > COHERENCE_TOLERANCE * cycles:
        raise RecordError(f"not coherent: fin*n/fs = {cycles:.12g} is not an integer")
    if math.gcd(m, n) != 1:
        raise RecordError(f"not coherent: m={m} and n={n} share the factor {math.gcd(m, n)}")
    if 2 * m >= n:
        raise RecordError(f"tone bin m={m} is not below n/2={n / 2:g}")
    return m


def harmonic_bin(order: int, m: int, n: int) -> int:
    """Bin of a harmonic after folding about fs/2."""
    folded = (order * m) % n
    return min(folded, n - folded)


def tone_figures(codes, fs_hz: float, fin_hz: float, bits: int = 6, n: int | None = None) -> ToneFigures:
    """Coherent, unwindowed FFT figures of a single-tone record.

    The phase is that of the fundamental as a cosine at sample 0, so a sine
    starting at zero reads -pi/2 and a mirrored record +pi/2.
    """
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise RecordError("codes must be a 1-D record")
    if n is not None and len(codes) != n:
        raise RecordError(f"record holds {len(codes)} samples, expected n={n} (truncated record)")
    if not np.all(np.isfinite(codes)):
        raise RecordError("record holds non-finite codes")
    full_scale = 2**bits
    if codes.min() < 0 or codes.max() > full_scale - 1:
        raise RecordError(f"codes span {codes.min():g}..{codes.max():g}, outside 0..{full_scale - 1}")

    count = len(codes)
    m = coherent_bin(count, fs_hz, fin_hz)

    # One-sided power per bin in LSB^2
    transform = fft.rfft(codes)
    power = 2 * np.abs(transform) ** 2 / count**2
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2

    largest = 1 + int(np.argmax(power[1:]))
    if largest != m:
        raise RecordError(f"largest bin is {largest}, not the tone bin {m} (wrong fin or broken record)")

    signal = power[m]
    others = power.copy()
    others[[0, m]] = 0
    noise_distortion = others.sum()
    sndr_db = _db(signal, noise_distortion)

    harmonics = []
    for order in (2, 3):
        position = harmonic_bin(order, m, count)
        harmonics.append(math.nan if position in (0, m) else _db(power[position], signal))

    amplitude = math.sqrt(2 * signal)
    return ToneFigures(
        n=count,
        tone_bin=m,
        sndr_db=sndr_db,
        sfdr_db=_db(signal, others.max()),
        hd2_dbc=harmonics[0],
        hd3_dbc=harmonics[1],
        enob=(sndr_db - 1.76) / 6.02,
        signal_dbfs=20 * math.log10(amplitude / (full_scale / 2)),
        phase_rad=float(np.angle(transform[m])),
        power=power,
    )


def sndr(codes, fs_hz: float, fin_hz: float, bits: int = 6, n: int | None = None) -> float:
    return tone_figures(codes, fs_hz, fin_hz, bits, n).sndr_db


def check_polarity(codes, expected_sine) -> None:
    """Raise unless the codes follow the stimulus sampled at the same instants.

    Note that a record shifted by one sample near Nyquist also reads as mirrored,
    so the stimulus must be taken at the instants the codes belong to.
    """
    codes = np.asarray(codes, dtype=float)
    expected_sine = np.asarray(expected_sine, dtype=float)
    if codes.shape != expected_sine.shape or codes.ndim != 1 or len(codes) < 3:
        raise RecordError(f"codes {codes.shape} and stimulus {expected_sine.shape} must be equal 1-D records")
    if np.ptp(codes) == 0 or np.ptp(expected_sine) == 0:
        raise RecordError("a constant record has no polarity")

    correlation = np.corrcoef(codes, expected_sine)[0, 1]
    if correlation <= -0.5:
        raise RecordError(f"mirrored record: codes fall as the input rises (correlation {correlation:.3f})")
    if correlation < 0.5:
        raise RecordError(f"codes do not follow the input (correlation {correlation:.3f})")


def _db(numerator: float, denominator: float) -> float:
    if denominator == 0:
        return math.inf
    if numerator == 0:
        return -math.inf
    return 10 * math.log10(numerator / denominator)
