"""Peak detector tracking a noisy baseline, the noise sized from .noise of the front end."""

import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from easel.ngspice import environment, run_deck
from easel.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent

STEP = 2e-9            # s, the PWL's sample time, Nyquist at 250 MHz
RELEASE = 0.5e-6       # s, end of the detector's reset
READ_TIMES = (2e-6, 50e-6)  # s of tracking after the release
POINTS = int(round((RELEASE + READ_TIMES[-1]) / STEP)) + 1  # the whole run
SEED = 1
VREF = 1.2


def noise_deck(header, netlist):
    """The noise bench's own deck with its analyses cut to the .noise at shaper_out."""
    text = (ROOT / "benches" / "noise.sp").read_text()
    text = re.sub(r"^(\.param .*)$", f".include {header}\n.include {netlist}\n\\1", text, count=1, flags=re.M)
    text = text.replace(".include benches/", f".include {ROOT}/benches/").replace(".include spice/", f".include {ROOT}/spice/")
    control = ".control\nset num_threads=1\nnoise v(shaper_out) ipulse dec 20 1k 1g 1\nsetplot noise1\n" \
              "write drift_noise_spectrum.raw onoise_spectrum\n.endc\n.end\n"
    start = text.index(".control")
    return text[:start] + control


def baseline_noise(freq, density, points=POINTS, step=STEP, seed=SEED):
    """A Gaussian time series whose one-sided spectrum is density (V/sqrt(Hz)) on freq.

    Each bin of the series' FFT gets the power of the spectrum over its width, with a
    Gaussian real and imaginary part from a fixed seed. Bins outside freq get none. One
    record of a few hundred bins spreads by several percent in power, so the series is
    scaled to the spectrum's own rms.
    """
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    bins = np.fft.rfftfreq(points, step)
    width = 1.0 / (points * step)
    power = np.interp(bins, freq, density ** 2, left=0.0, right=0.0) * width
    power[0] = 0.0
    rng = np.random.default_rng(seed)
    spectrum = np.sqrt(power) * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
    series = np.fft.irfft(spectrum, points) * points / 2
    return series * rms(freq, density) / np.std(series)


def rms(freq, density):
    return float(np.sqrt(trapezoid(np.asarray(density) ** 2, freq)))


def drift_deck(header, netlist, noise):
    times = np.arange(noise.size) * STEP
    pairs = [f"{time:.6g} {VREF + value:.9g}" for time, value in zip(times, noise)]
    lines = "\n".join("+ " + " ".join(pairs[start:start + 200]) for start in range(0, len(pairs), 200))
    stop = RELEASE + READ_TIMES[-1]
    return f"""* pd_drift_noise: held rise while tracking the baseline with the front end's noise on it
.include {header}
.include {netlist}

* SUPPLIES AND REFERENCES
vsupply vdd 0 {{vdd}}
vref_source vref_s 0 {VREF}
rref vref_s vref 100
iib ib 0 10u

* NOISY BASELINE
vbaseline src 0 pwl(
{lines}
+ )
rshaper src in 100

* CONTROLS
vrst rst_s 0 pwl(0 {{vdd}} {RELEASE} {{vdd}} {RELEASE + 1e-9} 0)
rrst rst_s rst 200
vrst_b rst_b_s 0 pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {{vdd}})
rrst_b rst_b_s rst_b 200
vhold_b hold_b_s 0 {{vdd}}
rhold_b hold_b_s hold_b 200

xpd in held vref rst rst_b hold_b ib vdd 0 peak_detector
cload_held held 0 5p

.control
set num_threads=1
tran 2n {stop:.6g} 0 2n
write drift_noise.raw v(held) v(in)
.endc
.end
"""


def drift(time, held, release=RELEASE, reads=READ_TIMES):
    """Held rise above its level at the release, at each read time after it, in mV."""
    start = float(np.interp(release - 10e-9, time, held))
    return [(float(np.interp(release + read, time, held)) - start) * 1e3 for read in reads]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = environment()
    run_deck(folder, "drift_noise_spectrum", noise_deck(header, netlist))
    spectrum = read_raw(folder / "drift_noise_spectrum.raw")[-1]
    sigma = rms(spectrum["frequency"], spectrum["onoise_spectrum"])
    noise = baseline_noise(spectrum["frequency"], spectrum["onoise_spectrum"])

    run_deck(folder, "drift_noise", drift_deck(header, netlist, noise))
    plot = read_raw(folder / "drift_noise.raw")[-1]
    early, late = drift(plot["time"], plot["v(held)"])
    applied = float(np.std(np.interp(np.arange(POINTS) * STEP, plot["time"], plot["v(in)"])))
    figures = {"sigma_mv": sigma * 1e3, "baseline_rms_mv": applied * 1e3, "noise_ratio": applied / sigma,
               "noisy_drift_2us_mv": early, "noisy_drift_50us_mv": late}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        raise SystemExit("usage: python3 -m easel.drift_noise")
    main()
