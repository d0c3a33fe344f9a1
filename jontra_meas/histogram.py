from dataclasses import dataclass

import numpy as np

from .records import RecordError
from .worst import worst


@dataclass(frozen=True)
class Linearity:
    counts: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    dnl_worst: float
    dnl_worst_code: int
    inl_worst: float
    inl_worst_code: int


def dnl_inl(codes, bits: int = 6) -> Linearity:
    """Sine-histogram DNL and INL in LSB, end-point fit, end codes excluded.

    The record must cover whole input cycles evenly and overdrive both end codes.
    INL of code k is the error of its upper transition, so it is the running sum
    of DNL. Both arrays hold NaN at the two end codes.
    """
    codes = np.asarray(codes)
    full_scale = 2**bits
    if codes.ndim != 1 or len(codes) == 0:
        raise RecordError("codes must be a non-empty 1-D record")
    if not np.all(np.isfinite(codes)) or not np.all(codes == np.round(codes)):
        raise RecordError("codes must be integers")
    if codes.min() < 0 or codes.max() > full_scale - 1:
        raise RecordError(f"codes span {codes.min()}..{codes.max()}, outside 0..{full_scale - 1}")

    counts = np.bincount(codes.astype(np.int64), minlength=full_scale)
    if counts[0] == 0 or counts[-1] == 0:
        raise RecordError("the sine does not reach both end codes, so the transitions cannot be placed")

    # Transition levels for a unit sine
    cumulative = np.cumsum(counts)[:-1] / len(codes)
    transitions = -np.cos(np.pi * cumulative)

    lsb = (transitions[-1] - transitions[0]) / (full_scale - 2)
    dnl = np.full(full_scale, np.nan)
    inl = np.full(full_scale, np.nan)
    dnl[1:-1] = np.diff(transitions) / lsb - 1
    inl[1:-1] = np.cumsum(dnl[1:-1])

    dnl_worst, dnl_code = worst(dnl[1:-1].tolist())
    inl_worst, inl_code = worst(inl[1:-1].tolist())
    return Linearity(counts, dnl, inl, dnl_worst, dnl_code + 1, inl_worst, inl_code + 1)
