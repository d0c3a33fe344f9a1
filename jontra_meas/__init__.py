from .histogram import Linearity, dnl_inl
from .records import Record, RecordError, Waveforms, codes_from_bits, read_record, read_wrdata, write_record
from .spectrum import ToneFigures, check_polarity, coherent_bin, harmonic_bin, sndr, tone_figures
from .worst import largest, smallest, worst

__all__ = [
    "Linearity", "Record", "RecordError", "ToneFigures", "Waveforms",
    "check_polarity", "codes_from_bits", "coherent_bin", "dnl_inl", "harmonic_bin",
    "largest", "read_record", "read_wrdata", "sndr", "smallest", "tone_figures",
    "worst", "write_record",
]
