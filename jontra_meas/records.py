import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODE_MAX = 63
HEADER = re.compile(r"# jontra codes fs_hz=(\S+) fin_hz=(\S+) n=(\S+)")


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    codes: np.ndarray
    fs_hz: float
    fin_hz: float

    @property
    def n(self) -> int:
        return len(self.codes)


@dataclass(frozen=True)
class Waveforms:
    time: np.ndarray
    values: np.ndarray
    names: tuple[str, ...] | None


def _read_text(path) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None


def _lines(text: str) -> list[str]:
    return text.rstrip().splitlines()


def _positive_float(text: str, name: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {name}={text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise RecordError(f"{where}: {name}={text!r} must be positive and finite")
    return value


def _integer(text: str, name: str, where: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise RecordError(f"{where}: {name} {text!r} is not an integer") from None


# Code records

def write_record(path, codes, fs_hz: float, fin_hz: float) -> None:
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) == 0:
        raise RecordError("a record is a non-empty 1-D sequence of codes")
    if not np.all(codes == np.round(codes)) or codes.min() < 0 or codes.max() > CODE_MAX:
        raise RecordError(f"codes must be integers 0..{CODE_MAX}")
    lines = [f"# jontra codes fs_hz={float(fs_hz)!r} fin_hz={float(fin_hz)!r} n={len(codes)}"]
    lines += [f"{index} {int(code)}" for index, code in enumerate(codes)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path) -> Record:
    lines = _lines(_read_text(path))
    if not lines:
        raise RecordError(f"{path}: empty file")

    header = HEADER.fullmatch(lines[0].strip())
    if header is None:
        raise RecordError(f"{path}:1: missing or garbled header {lines[0][:60]!r}")
    fs_hz = _positive_float(header[1], "fs_hz", f"{path}:1")
    fin_hz = _positive_float(header[2], "fin_hz", f"{path}:1")
    n = _integer(header[3], "n", f"{path}:1")
    if n < 1:
        raise RecordError(f"{path}:1: n={n} must be at least 1")

    body = lines[1:]
    if len(body) != n:
        raise RecordError(f"{path}: header says n={n} but the file holds {len(body)} sample lines (truncated or overlong record)")

    codes = np.empty(n, dtype=np.int64)
    for expected, line in enumerate(body):
        where = f"{path}:{expected + 2}"
        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"{where}: expected 'index code', got {line[:60]!r}")
        index = _integer(fields[0], "index", where)
        code = _integer(fields[1], "code", where)
        if index != expected:
            raise RecordError(f"{where}: index {index} out of order, expected {expected}")
        if not 0 <= code <= CODE_MAX:
            raise RecordError(f"{where}: code {code} outside 0..{CODE_MAX}")
        codes[expected] = code
    return Record(codes, fs_hz, fin_hz)


# ngspice wrdata

def read_wrdata(path) -> Waveforms:
    """Read ngspice wrdata output, one 'time value' column pair per vector.

    A first line of names, written when wr_vecnames is set, is accepted.
    """
    lines = [line for line in _lines(_read_text(path)) if line.strip()]
    names = None
    if lines and not _is_numeric(lines[0].split()[0]):
        fields = lines[0].split()
        names = tuple(fields[1::2])
        lines = lines[1:]
    if not lines:
        raise RecordError(f"{path}: no data rows")

    width = len(lines[0].split())
    if width == 0 or width % 2:
        raise RecordError(f"{path}: {width} columns, expected time/value pairs")
    if names is not None and 2 * len(names) != width:
        raise RecordError(f"{path}: header names {len(names)} vectors but rows have {width} columns")

    first = 2 if names is not None else 1
    table = np.empty((len(lines), width))
    for row, line in enumerate(lines):
        fields = line.split()
        where = f"{path}:{row + first}"
        if len(fields) != width:
            raise RecordError(f"{where}: {len(fields)} columns, expected {width}")
        try:
            table[row] = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{where}: garbled row {line[:60]!r}") from None
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: non-finite value")

    time = table[:, 0]
    if not np.all(table[:, 0::2] == time[:, None]):
        raise RecordError(f"{path}: time columns differ between vectors")
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time is not monotonic")
    return Waveforms(time, table[:, 1::2], names)


def _is_numeric(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


# Bit waveforms to codes

def codes_from_bits(time, bits, instants, vdd: float) -> np.ndarray:
    """Sample bit waveforms at the given instants and weigh column i by 2**i.

    A bit between 30 % and 70 % of vdd at an instant is unknown and raises.
    """
    time = np.asarray(time, dtype=float)
    bits = np.asarray(bits, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if bits.ndim == 1:
        bits = bits[:, None]
    if bits.ndim != 2 or bits.shape[0] != len(time) or len(time) < 2:
        raise RecordError("bits must have one row per time point and one column per bit")
    if instants.ndim != 1 or len(instants) == 0:
        raise RecordError("instants must be a non-empty 1-D sequence")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise RecordError(f"instants span {instants.min():.4g}..{instants.max():.4g} s, outside the waveform {time[0]:.4g}..{time[-1]:.4g} s")
    if vdd <= 0:
        raise RecordError("vdd must be positive")

    codes = np.zeros(len(instants), dtype=np.int64)
    for weight in range(bits.shape[1]):
        level = np.interp(instants, time, bits[:, weight]) / vdd
        unknown = np.flatnonzero((level > 0.3) & (level < 0.7))
        if len(unknown):
            first = unknown[0]
            raise RecordError(
                f"bit {weight} is unknown at {len(unknown)} instants, first at "
                f"t={instants[first]:.6g} s ({level[first] * vdd:.3f} V)")
        codes += (level > 0.5).astype(np.int64) << weight
    return codes
