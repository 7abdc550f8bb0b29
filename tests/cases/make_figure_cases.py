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


def inject_case(name, base, internal, held_internal, held_small):
    # Three readings on vref at 1.201 V, each from an event at 1.2 us: the 16 fC bench pulse
    # peaks 160 mV over the baseline and leaves held 150 mV over vref, the 4 fC pulse leaves
    # held_small and the injection peaks at internal and leaves held_internal. held rises
    # 50 ns after the event and is read at 4.7 us.
    vref = 1.201
    for reading, peak, held in (("bench", 0.16, 0.15), ("small", 0.04, held_small),
                                ("internal", internal, held_internal)):
        def levels(time, held=held):
            return {"v(held)": np.where(time > 1.25e-6, vref + held, vref), "v(vref)": np.full(time.size, vref)}
        shaper_case(HERE / name / f"inject_{reading}.raw", [(1.2e-6, peak)], 4.8e-6, base=base, extra=levels)


def inject():
    # The injection 1.2 and 0.8 times the bench pulse at the shaper peak and at held, so 20 %
    # either way, on baselines 3 mV over and under vref, and 4 fC read as 10 and 11 mV/fC.
    inject_case("inject_over", 1.204, 0.192, 0.18, 0.04)
    inject_case("inject_under", 1.198, 0.128, 0.12, 0.044)


def supply():
    # 160 mV for 16 fC at 1 us, then 300 mV down after the 1 mV supply step at 3 us,
    # which is -30 fC per mV.
    shaper_case(HERE / "supply" / "supply_step.raw", [(1e-6, 0.16), (3e-6, -0.3)], 4.6e-6)


def step(time, at, low, high, edge=20e-9):
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def channel(name="channel", seen_rise=62.1e-6, seen_fall=None):
    # Shaper baseline 1.205 V on vref at 1.2 V. held creeps to 1.23 V before the 7.5 us event
    # and reads 1.36 V after it (160 mV over vref, 10 mV/fC), then 128 mV over vref at ready
    # (20 % low). Logic edges take 20 ns, so their half levels are 10 ns after they start.
    # pd_reset crosses 12 ns after the external reset at 4.3 us, ready falls 2 us after
    # start, and the supplies draw 0.5 mA at 3.3 V and 10 uA at 1.2 V. hit_seen rises at
    # seen_rise (after the injection at 62 us in the good case) and falls at seen_fall.
    time = grid((0, 80e-6, 401), (4.29e-6, 4.34e-6, 26), (61.98e-6, 62.04e-6, 31),
                (64.98e-6, 65.04e-6, 31), (76.58e-6, 76.64e-6, 31), (78.58e-6, 78.64e-6, 31))
    shaper = 1.205 + pulse(time, 7.5e-6, 0.16) + pulse(time, 62e-6, 0.128)
    held = np.where(time < 4.8e-6, 1.2, 1.2 + 0.03 * (time - 4.8e-6) / 2.7e-6)
    held = np.where(time > 7.55e-6, 1.36, held)
    held = np.where(time > 20e-6, 1.2, held)
    held = np.where(time > 62.05e-6, 1.2 + 0.128, held)
    reset = np.maximum(step(time, 4.302e-6, 0, 1.2) - step(time, 4.802e-6, 0, 1.2), 0)
    reset = np.maximum(reset, 1.2 - step(time, 1e-6, 0, 1.2))
    fire = step(time, 62e-6, 0, 1.2) - step(time, 66e-6, 0, 1.2)
    ready = step(time, 65e-6, 0, 1.2) - step(time, 78.6e-6, 0, 1.2)
    start = step(time, 15e-6, 0, 1.2) - step(time, 76.6e-6, 0, 1.2)
    seen = step(time, seen_rise, 0, 1.2) if seen_rise is not None else np.zeros(time.size)
    if seen_fall is not None:
        seen = np.maximum(seen - step(time, seen_fall, 0, 1.2), 0)
    vectors = {"v(held)": held, "v(shaper_out)": shaper, "v(vref)": np.full(time.size, 1.2),
               "v(ready)": ready, "v(start)": start,
               "v(xchan.inj_fire)": fire, "v(xchan.pd_reset)": reset, "v(hit_seen)": seen,
               "v(vdd)": np.full(time.size, 3.3), "v(vdd_logic)": np.full(time.size, 1.2),
               "i(vsupply)": np.full(time.size, -0.5e-3), "i(vsupply_logic)": np.full(time.size, -10e-6)}
    write(HERE / name / "channel.raw", "Transient Analysis", ("time", time), vectors)


def kickback(name, glitch=0.3e-3, twin_switches=False, switches=True):
    # Two shaper outputs with a 16 fC pulse at 1 us, 5 mV apart at rest. The first carries a
    # glitch of the given height, a 20 ns triangle at 1.05 us, where its hit rises, and the rise
    # comes back 0.4 us later. The twin's hit stays high unless twin_switches.
    time = grid((0, 1.6e-6, 1601), (1.04e-6, 1.08e-6, 81))
    shaper = 1.2 + pulse(time, 1e-6, 0.16)
    glitch_shape = glitch * np.clip(1 - np.abs(time - 1.06e-6) / 10e-9, 0, None)
    hit = step(time, 1.05e-6, 0, 1.2) - step(time, 1.25e-6, 0, 1.2) if switches else np.zeros(time.size)
    twin = np.full(time.size, 1.2)
    if twin_switches:
        twin = twin - step(time, 1.3e-6, 0, 1.2)
    write(HERE / name / "kickback.raw", "Transient Analysis", ("time", time),
          {"v(shaper_out)": shaper + glitch_shape, "v(shaper_quiet)": shaper - 5e-3, "v(hit)": hit,
           "v(hit_quiet)": twin, "v(vdd_logic)": np.full(time.size, 1.2)})


def self_trigger(name, early_release=False, hit=True):
    # Event at 9.2 us on a 1.2 V baseline. hit crosses half of 1.2 V at 9.2512 us, pd_rst
    # (3.3 V) falls through 1.65 V at 9.2582 us, pd_hold rises through 0.6 V at 12.2512 us,
    # ready at 13.2512 us, start at 13.9012 us and ready falls at 13.9022 us. Logic edges
    # take 2 ns, so each crosses its half level 1 ns after it starts. held reads 168 mV
    # over the baseline and the twin 170 mV (1.1765 % apart). With early_release the
    # detector leaves reset at 8.5 us, inside ARMED.
    time = grid((0, 14.5e-6, 1451), (9.24e-6, 9.27e-6, 301), (12.24e-6, 12.26e-6, 201),
                (13.24e-6, 13.26e-6, 201), (13.89e-6, 13.91e-6, 201))
    base = 1.2
    shaper = base + pulse(time, 9.2e-6, 0.17)
    twin_shaper = base + pulse(time, 9.2e-6, 0.17)
    edge = 2e-9
    hit_v = (step(time, 9.2502e-6, 0, 1.2, edge) - step(time, 9.5e-6, 0, 1.2, edge)) if hit else np.zeros(time.size)
    release = 8.5e-6 if early_release else 9.2502e-6
    reset = 1.2 - step(time, release, 0, 1.2, edge)
    reset = np.maximum(reset, step(time, 1.0e-6, 0, 1.2, edge) - step(time, 1.5e-6, 0, 1.2, edge))
    reset = np.where(time < 1.0e-6, 0.0, reset)
    reset_high = 3.3 - step(time, 9.2572e-6, 0, 3.3, edge)
    hold = step(time, 12.2502e-6, 0, 1.2, edge)
    ready = step(time, 13.2502e-6, 0, 1.2, edge) - step(time, 13.9012e-6, 0, 1.2, edge)
    start = step(time, 13.9002e-6, 0, 1.2, edge)
    held = np.where(time > 9.4e-6, base + 0.168, base)
    held_twin = np.where(time > 9.4e-6, base + 0.170, base)
    write(HERE / name / "self_trigger.raw", "Transient Analysis", ("time", time),
          {"v(held)": held, "v(shaper_out)": shaper, "v(held_twin)": held_twin, "v(shaper_twin)": twin_shaper,
           "v(ready)": ready, "v(start)": start, "v(xchan.hit)": hit_v, "v(xchan.pd_reset)": reset,
           "v(xchan.pd_hold)": hold, "v(xchan.xfront.pd_rst)": reset_high,
           "v(vdd)": np.full(time.size, 3.3), "v(vdd_logic)": np.full(time.size, 1.2)})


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
    channel("channel_unseen", seen_rise=None)
    channel("channel_seen_early", seen_rise=40e-6)
    channel("channel_seen_lost", seen_fall=64e-6)
    self_trigger("self_trigger")
    self_trigger("self_trigger_early_release", early_release=True)
    self_trigger("self_trigger_no_hit", hit=False)
    kickback("kickback")
    kickback("kickback_negative", glitch=-0.6e-3)
    kickback("kickback_twin_switches", twin_switches=True)
    kickback("kickback_no_switch", switches=False)
    startup("startup")
    startup("startup_rail", final=3.0)
