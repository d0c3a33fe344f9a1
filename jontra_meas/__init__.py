from .edges import first_rising, rising
from .histogram import Linearity, dnl_inl
from .records import Record, RecordError, Waveforms, codes_from_bits, read_record, read_wrdata, write_record
from .spectrum import ToneFigures, check_polarity, coherent_bin, harmonic_bin, sndr, tone_figures
from .trim import TrimRangeError, nearest_code
from .worst import largest, smallest, worst

__all__ = [
    "Linearity", "Record", "RecordError", "ToneFigures", "TrimRangeError", "Waveforms",
    "check_polarity", "codes_from_bits", "coherent_bin", "dnl_inl", "first_rising", "harmonic_bin",
    "largest", "nearest_code", "read_record", "read_wrdata", "rising", "sndr", "smallest", "tone_figures",
    "worst", "write_record",
]
