"""Writes the synthetic raw files under figures/ for tests/test_figures.py.

Every waveform is built from a formula with a known answer, which the test states. Rerun after
changing a case: python3 tests/cases/make_figure_cases.py
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent / "figures"
TAU = 100e-9
ELECTRON_FC = 1.602176634e-4


def pulse(time, start, amplitude):
    """CR-RC2 shape, peaking at start + TAU with the given amplitude."""
    x = np.clip((time - start) / TAU, 0, None)
    return amplitude * x**2 * np.exp(2 * (1 - x))


def grid(*pieces):
    """Union of linspace pieces (begin, end, points), sorted and unique."""
    return np.unique(np.concatenate([np.linspace(*piece) for piece in pieces]))


def write(path, plotname, scale, vectors):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = [scale[0]] + list(vectors)
    columns = [scale[1]] + list(vectors.values())
    kinds = {"time": "time", "frequency": "frequency"}
    lines = [f"Title: synthetic case written by make_figure_cases.py", "Date: none",
             f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {scale[1].size}", "Variables:"]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point in range(scale[1].size):
        values = [f"{column[point]:.9e}" for column in columns]
        lines.append(f" {point}\t{values[0]}")
        lines.extend(f"\t{value}" for value in values[1:])
    path.write_text("\n".join(lines) + "\n")


def shaper_case(path, pulses, end, base=1.2, extra=None, length=None):
    """Pulses on a baseline. With a length, each pulse ends that long after its start."""
    time = grid((0, end, int(end / 5e-9) + 1))
    shaper = base + sum(pulse(time, start, amplitude) * (time < start + (length or np.inf))
                        for start, amplitude in pulses)
    vectors = {"v(shaper_out)": shaper, **(extra(time) if extra else {})}
    write(path, "Transient Analysis", ("time", time), vectors)


def gain():
    # 160 mV for 16 fC, peaking 100 ns after the 1 us start, and a larger spike
    # between the baseline window and the start that the peak search must skip.
    def spike(time):
        return {"v(held)": np.full(time.size, 1.2)}
    time = grid((0, 1.6e-6, 1601))
    shaper = 1.2 + pulse(time, 1e-6, 0.16) + np.where(np.abs(time - 0.995e-6) < 2e-9, 0.4, 0.0)
    write(HERE / "gain" / "gain.raw", "Transient Analysis", ("time", time),
          {"v(shaper_out)": shaper, **spike(time)})


CELLS = """* written by make_figure_cases.py
.subckt rgc_core in outp vbp_in vdd vss
x0 g1 in vdd vdd sg13_hv_pmos w=10u l=1u
x1 outp g1 in in sg13_hv_pmos w=10u l=0.5u
x2 vdd vss vss rppd w=2u l=72u
x3 vdd in
+ g1 vdd sg13_hv_pmos w=10u l=1u
.ends
"""


def noise():
    # Flat densities from 1 kHz to 1 GHz, set for ENC of 3000 e- in all and
    # 2000, 1000 and 300 e- for the booster, the mirror and the shot noise.
    per_electron = 0.16 / 16 * ELECTRON_FC
    freq = np.logspace(3, 9, 121)
    band = np.sqrt(freq[-1] - freq[0])

    def flat(enc):
        return np.full(freq.size, enc * per_electron / band)
    # Two booster fingers of 1414 e- each (2000 e- together) beside M1, as an extracted
    # netlist numbers them.
    vectors = {"onoise_spectrum": flat(3000),
               "onoise_n.xfront.xrgc.x0.nsg13_hv_pmos": flat(2000 / np.sqrt(2)),
               "onoise_n.xfront.xrgc.x0.nsg13_hv_pmos_flicker": flat(5000),
               "onoise_n.xfront.xrgc.x3.nsg13_hv_pmos": flat(2000 / np.sqrt(2)),
               "onoise_n.xfront.xrgc.x1.nsg13_hv_pmos": flat(700),
               "onoise_n.xfront.xmirror.xmo.nsg13_hv_nmos": flat(1000),
               "onoise_rshot": flat(300),
               "onoise_n.xfront.xshaper.xr2.nr": flat(100)}
    write(HERE / "noise" / "noise_spectra.raw", "Noise Spectral Density Curves", ("frequency", freq), vectors)
    (HERE / "noise" / "cells.spice").write_text(CELLS)
    shaper_case(HERE / "noise" / "noise_pulse.raw", [(1e-6, 0.16)], 1.6e-6)

    # The same spectra without the shot-noise source
    del vectors["onoise_rshot"]
    write(HERE / "noise_silent" / "noise_spectra.raw", "Noise Spectral Density Curves", ("frequency", freq),
          vectors)
    (HERE / "noise_silent" / "cells.spice").write_text(CELLS)
    shaper_case(HERE / "noise_silent" / "noise_pulse.raw", [(1e-6, 0.16)], 1.6e-6)


def leak():
    # Baseline 3 mV higher and a pulse 10 % larger at 500 nA
    shaper_case(HERE / "leak" / "leak_0na.raw", [(1e-6, 0.16)], 1.6e-6)
    shaper_case(HERE / "leak" / "leak_500na.raw", [(1e-6, 0.176)], 1.6e-6, base=1.203)


def inject():
    # Internal injection 1.2 and 0.8 times the bench pulse, both 20 %. The bench pulse ends
    # 450 ns after its start, as the shaper's does, so the injection's baseline is flat.
    shaper_case(HERE / "inject_over" / "inject.raw", [(0.3e-6, 0.16), (1.3e-6, 0.192)], 1.6e-6, length=0.45e-6)
    shaper_case(HERE / "inject_under" / "inject.raw", [(0.3e-6, 0.16), (1.3e-6, 0.128)], 1.6e-6, length=0.45e-6)


def supply():
    # 160 mV for 16 fC at 1 us, then 300 mV down after the 1 mV supply step at 3 us,
    # which is -30 fC per mV.
    shaper_case(HERE / "supply" / "supply_step.raw", [(1e-6, 0.16), (3e-6, -0.3)], 4.6e-6)


def step(time, at, low, high, edge=20e-9):
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def channel():
    # Shaper baseline 1.205 V. held creeps to 1.23 V before the 7.5 us event and reads
    # 1.36 V after it (155 mV, 9.6875 mV/fC), then 124 mV over the baseline at ready
    # (20 % low). Logic edges take 20 ns, so their half levels are 10 ns after they start.
    # pd_reset crosses 12 ns after the external reset at 4.3 us, ready falls 2 us after
    # start, and the supplies draw 0.5 mA at 3.3 V and 10 uA at 1.2 V.
    time = grid((0, 80e-6, 401), (4.29e-6, 4.34e-6, 26), (61.98e-6, 62.04e-6, 31),
                (64.98e-6, 65.04e-6, 31), (76.58e-6, 76.64e-6, 31), (78.58e-6, 78.64e-6, 31))
    shaper = 1.205 + pulse(time, 7.5e-6, 0.16) + pulse(time, 62e-6, 0.128)
    held = np.where(time < 4.8e-6, 1.2, 1.2 + 0.03 * (time - 4.8e-6) / 2.7e-6)
    held = np.where(time > 7.55e-6, 1.36, held)
    held = np.where(time > 20e-6, 1.2, held)
    held = np.where(time > 62.05e-6, 1.205 + 0.124, held)
    reset = np.maximum(step(time, 4.302e-6, 0, 1.2) - step(time, 4.802e-6, 0, 1.2), 0)
    reset = np.maximum(reset, 1.2 - step(time, 1e-6, 0, 1.2))
    fire = step(time, 62e-6, 0, 1.2) - step(time, 66e-6, 0, 1.2)
    ready = step(time, 65e-6, 0, 1.2) - step(time, 78.6e-6, 0, 1.2)
    start = step(time, 15e-6, 0, 1.2) - step(time, 76.6e-6, 0, 1.2)
    vectors = {"v(held)": held, "v(shaper_out)": shaper, "v(ready)": ready, "v(start)": start,
               "v(xchan.inj_fire)": fire, "v(xchan.pd_reset)": reset,
               "v(vdd)": np.full(time.size, 3.3), "v(vdd_logic)": np.full(time.size, 1.2),
               "i(vsupply)": np.full(time.size, -0.5e-3), "i(vsupply_logic)": np.full(time.size, -10e-6)}
    write(HERE / "channel" / "channel.raw", "Transient Analysis", ("time", time), vectors)


def startup(name, final=1.2, amplitude=0.16):
    # Baseline 0.5 V high at the end of the 10 us ramp, decaying with 100 us / ln(100),
    # so it enters the 5 mV band 100 us after the ramp, and a 16 fC pulse at 900 us.
    time = grid((0, 1e-3, 1001), (899.9e-6, 900.5e-6, 301))
    tau = 100e-6 / np.log(100)
    settling = np.where(time < 10e-6, (final + 0.5) * time / 10e-6,
                        final + 0.5 * np.exp(-(time - 10e-6) / tau))
    shaper = settling + pulse(time, 900e-6, amplitude)
    write(HERE / name / "startup.raw", "Transient Analysis", ("time", time), {"v(shaper_out)": shaper})


if __name__ == "__main__":
    gain()
    noise()
    leak()
    inject()
    supply()
    channel()
    startup("startup")
    startup("startup_rail", final=3.0)
