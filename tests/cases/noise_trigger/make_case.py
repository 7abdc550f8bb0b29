"""Writes the noise bench's raw files for tests/test_noise_trigger.py.

The output density is a double pole at 4 MHz carrying 5 mV rms, so Rice's crossing rate is
4 MHz, and the shaper pulse is 160 mV for 16 fC, peaking 100 ns after its start at 1 us.
Rerun after changing the case: python3 tests/cases/noise_trigger/make_case.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CORNER = 4e6
SIGMA = 5e-3

CELLS = """* written by make_case.py
.subckt rgc_core in outp vbp_in vdd vss
x0 g1 in vdd vdd sg13_hv_pmos w=10u l=1u
x1 outp g1 in in sg13_hv_pmos w=10u l=0.5u
.ends
"""


def write(path, plotname, scale, vectors):
    names = [scale[0]] + list(vectors)
    columns = [scale[1]] + list(vectors.values())
    lines = ["Title: synthetic case written by make_case.py", "Date: none", f"Plotname: {plotname}",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {scale[1].size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{scale[0] if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(scale[1].size):
        lines.append(f" {point}\t{columns[0][point]:.9e}")
        lines.extend(f"\t{column[point]:.9e}" for column in columns[1:])
    path.write_text("\n".join(lines) + "\n")


def main():
    freq = np.logspace(3, 9, 121)
    total = SIGMA / np.sqrt(CORNER * np.pi / 4) / (1 + (freq / CORNER) ** 2)
    write(HERE / "noise_spectra.raw", "Noise Spectral Density Curves", ("frequency", freq),
          {"onoise_spectrum": total, "onoise_n.xfront.xrgc.x0.nsg13_hv_pmos": 0.7 * total,
           "onoise_n.xfront.xmirror.xmo.nsg13_hv_nmos": 0.3 * total, "onoise_rshot": 0.1 * total})
    (HERE / "cells.spice").write_text(CELLS)

    # CR-RC2 pulse
    time = np.linspace(0, 1.6e-6, 321)
    x = np.clip((time - 1e-6) / 100e-9, 0, None)
    write(HERE / "noise_pulse.raw", "Transient Analysis", ("time", time),
          {"v(shaper_out)": 1.2 + 0.16 * x**2 * np.exp(2 * (1 - x))})


if __name__ == "__main__":
    main()
