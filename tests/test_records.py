import numpy as np
import pytest

from jontra_meas import RecordError, codes_from_bits, read_record, read_wrdata, write_record

HEADER = "# jontra codes fs_hz=200000000.0 fin_hz=96875000.0 n=4\n"


def write(tmp_path, text, name="record.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Code records

def test_round_trip(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, [0, 63, 17, 42], 200e6, 96.875e6)
    record = read_record(path)
    assert record.codes.tolist() == [0, 63, 17, 42]
    assert record.fs_hz == 200e6 and record.fin_hz == 96.875e6 and record.n == 4
    assert path.read_text().startswith(HEADER)


def test_record_error_is_value_error():
    assert issubclass(RecordError, ValueError)


def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        read_record(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("0 12\n1 13\n2 14\n3 15\n", "missing or garbled header"),
    ("# jontra codes fs_hz=2e8 n=4\n0 1\n1 2\n2 3\n3 4\n", "missing or garbled header"),
    ("# jontra codes fs_hz=fast fin_hz=9.6875e7 n=4\n0 1\n1 2\n2 3\n3 4\n", "not a number"),
    ("# jontra codes fs_hz=2e8 fin_hz=9.6875e7 n=four\n0 1\n1 2\n2 3\n3 4\n", "n 'four' is not an integer"),
    (HEADER + "0 12\n1 13\n2 14\n", "truncated"),
    (HEADER + "0 12\n1 13\n2 14\n3 15\n4 16\n", "overlong"),
    (HEADER + "0 12\n1 13 7\n2 14\n3 15\n", ":3: expected 'index code'"),
    (HEADER + "0 12\n1 x3\n2 14\n3 15\n", "code 'x3' is not an integer"),
    (HEADER + "0 12\n1 13.0\n2 14\n3 15\n", "code '13.0' is not an integer"),
    (HEADER + "0 12\n1 64\n2 14\n3 15\n", "code 64 outside 0..63"),
    (HEADER + "0 12\n1 -1\n2 14\n3 15\n", "code -1 outside 0..63"),
    (HEADER + "0 12\n2 13\n1 14\n3 15\n", "index 2 out of order, expected 1"),
    (HEADER + "0 12\n1 13\n1 14\n3 15\n", "index 1 out of order, expected 2"),
    (HEADER + "0 12\n1 13\n3 14\n4 15\n", "index 3 out of order, expected 2"),
    (HEADER + "0 12\n\n2 14\n3 15\n", ":3: expected 'index code'"),
])
def test_garbled_record(tmp_path, text, message):
    with pytest.raises(RecordError, match=message):
        read_record(write(tmp_path, text))


def test_binary_file(tmp_path):
    path = tmp_path / "record.txt"
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(RecordError, match="cannot read"):
        read_record(path)


def test_write_rejects_bad_codes(tmp_path):
    with pytest.raises(RecordError, match="integers 0..63"):
        write_record(tmp_path / "record.txt", [0, 64], 200e6, 96.875e6)


# ngspice wrdata

WRDATA = (
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  1.20000000e+00 \n"
    " 1.00000000e-09  6.00000000e-01  1.00000000e-09  1.10000000e+00 \n"
    " 2.00000000e-09  1.20000000e+00  2.00000000e-09  5.00000000e-02 \n"
)


def test_wrdata_pairs(tmp_path):
    waveforms = read_wrdata(write(tmp_path, WRDATA))
    assert waveforms.time.tolist() == [0, 1e-9, 2e-9]
    assert waveforms.values[:, 0].tolist() == [0, 0.6, 1.2]
    assert waveforms.values[:, 1].tolist() == [1.2, 1.1, 0.05]
    assert waveforms.names is None


def test_wrdata_vector_names(tmp_path):
    header = " time            v(d0)           time            v(d1)           \n"
    waveforms = read_wrdata(write(tmp_path, header + WRDATA))
    assert waveforms.names == ("v(d0)", "v(d1)")
    assert waveforms.values.shape == (3, 2)


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    ("\n\n", "no data rows"),
    (" time v(d0)\n", "no data rows"),
    (" 0 0 0\n 1 1 1\n", "3 columns, expected time/value pairs"),
    (WRDATA + " 3e-9 1.2\n", ":4: 2 columns, expected 4"),
    (WRDATA.replace("6.00000000e-01", "6.0000e-01x"), ":2: garbled row"),
    (WRDATA.replace("2.00000000e-09  5.0", "2.50000000e-09  5.0"), "time columns differ"),
    (" 0 0\n 2 1\n 1 0\n", "not monotonic"),
    (" 0 0\n 1 nan\n", "non-finite"),
])
def test_garbled_wrdata(tmp_path, text, message):
    with pytest.raises(RecordError, match=message):
        read_wrdata(write(tmp_path, text))


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


# Bit waveforms

PERIOD, EDGE, VDD = 5e-9, 50e-12, 1.2


def bit_waveforms(codes, width=6):
    time, rows = [], []
    for slot, code in enumerate(codes):
        level = [VDD * (code >> weight & 1) for weight in range(width)]
        time += [slot * PERIOD + EDGE, (slot + 1) * PERIOD]
        rows += [level, level]
    return np.array(time), np.array(rows)


def test_bits_weigh_lsb_first():
    codes = [0, 3, 40, 63, 1, 32]
    time, bits = bit_waveforms(codes)
    instants = (np.arange(len(codes)) + 0.5) * PERIOD
    assert codes_from_bits(time, bits, instants, VDD).tolist() == codes


def test_logic_levels_at_the_unknown_band_edges():
    time = np.array([0.0, 1e-9])
    bits = np.array([[0.35, 0.85], [0.35, 0.85]])
    assert codes_from_bits(time, bits, [0.5e-9], VDD).tolist() == [2]


def test_bit_on_an_edge_is_unknown():
    time, bits = bit_waveforms([0, 63])
    on_edge = PERIOD + EDGE / 2
    with pytest.raises(RecordError, match="bit 0 is unknown at 1 instants"):
        codes_from_bits(time, bits, [0.5 * PERIOD, on_edge], VDD)


def test_instant_outside_waveform_fails():
    time, bits = bit_waveforms([0, 63])
    with pytest.raises(RecordError, match="outside the waveform"):
        codes_from_bits(time, bits, [3 * PERIOD], VDD)
