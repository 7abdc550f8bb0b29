import os

# One maths thread a process, as for ngspice: signoff runs the corners side by side. BLAS reads
# these before numpy is first loaded, which the imports below do.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

from easel.enc import enc, enc_contributions  # noqa: E402
from easel.loop import phase_margin, tian_loop_gain  # noqa: E402
from easel.pulse import Peak, find_peak  # noqa: E402
from easel.rawfile import Plot, RawFileError, read_raw  # noqa: E402
from easel.worst import worst  # noqa: E402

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
