from easel.enc import enc, enc_contributions
from easel.loop import phase_margin, tian_loop_gain
from easel.pulse import Peak, find_peak
from easel.rawfile import Plot, RawFileError, read_raw
from easel.worst import worst

__all__ = [
    "Peak",
    "Plot",
    "RawFileError",
    "enc",
    "enc_contributions",
    "find_peak",
    "phase_margin",
    "read_raw",
    "tian_loop_gain",
    "worst",
]
