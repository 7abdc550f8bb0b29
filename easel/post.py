"""Figures of the channel benches, from the raw files that their decks write."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from easel.enc import enc
from easel.pulse import find_peak
from easel.rawfile import read_raw

CHARGE_FC = 16.0
PULSE_START = 1e-6
BASELINE = (0.5e-6, 0.99e-6)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    return Path(folder)


def waveform(path, name):
    plot = read_raw(path)[-1]
    return plot["time"], plot[name]


def gain(folder):
    time, shaper = waveform(folder / "gain.raw", "v(shaper_out)")
    peak = find_peak(time, shaper, BASELINE, PULSE_START, "positive")
    return {"gain_mv_fc": peak.amplitude * 1e3 / CHARGE_FC, "peak_ns": peak.delay * 1e9}


ELECTRON_FC = 1.602176634e-4

# Noise sources reported on their own, by the start of their names in the raw file. Each must
# be present, so a source that ngspice leaves silent fails the bench. An extracted cell's devices
# are renumbered, so the booster is found by its connections in the simulated netlist.
NOISE_GROUPS = {"mirror": "onoise_n.xfront.xmirror.", "shot": "onoise_rshot"}
BOOSTER = {"subckt": "rgc_core", "instance": "xfront.xrgc", "gate": "in", "model": "sg13_hv_pmos"}


def device_totals(names):
    """The per-device sums among ngspice's noise vectors, leaving out their parts (NAME_flicker)."""
    return [name for name in names if "#" not in name and not any(name.startswith(other + "_") for other in names if other != name)]


def gate_devices(netlist, subckt, gate, model, ends=None):
    """Instance names in a subcircuit of the MOS devices of a model whose gate is on a net.

    ends, where given, are the drain and source nets in either order, because an extracted
    finger may have them swapped.
    """
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    inside, found = False, []
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0].lower() == "x":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            if len(nodes) >= 5 and nodes[4] == model and nodes[1] == gate \
                    and (ends is None or sorted((nodes[0], nodes[2])) == sorted(ends)):
                found.append(words[0].lower())
    if not found:
        raise SystemExit(f"no {model} with its gate on {gate} in subcircuit {subckt} of {netlist}")
    return found


def noise(folder):
    spectra = read_raw(folder / "noise_spectra.raw")[-1]
    time, shaper = waveform(folder / "noise_pulse.raw", "v(shaper_out)")
    peak = find_peak(time, shaper, BASELINE, PULSE_START, "positive")
    per_electron = peak.amplitude / CHARGE_FC * ELECTRON_FC
    freq = spectra["frequency"]
    figures = {"enc_e": enc(freq, spectra["onoise_spectrum"], per_electron)}

    booster = gate_devices(folder / "cells.spice", BOOSTER["subckt"], BOOSTER["gate"], BOOSTER["model"])
    groups = {"booster": [f"onoise_n.{BOOSTER['instance']}.{device}." for device in booster], **{
        group: [prefix] for group, prefix in NOISE_GROUPS.items()}}
    for group, prefixes in groups.items():
        names = device_totals([name for name in spectra.names if name.startswith(tuple(prefixes))])
        if not names:
            raise SystemExit(f"no noise source under {', '.join(prefixes)} in the noise spectra")
        power = sum(spectra[name] ** 2 for name in names)
        figures[f"enc_{group}_e"] = enc(freq, power ** 0.5, per_electron)
    return figures


def shaper_peak(path, start=PULSE_START, stop=None):
    time, shaper = waveform(path, "v(shaper_out)")
    return find_peak(time, shaper, (start - 0.5e-6, start - 0.01e-6), start, "positive", stop)


def leak(folder):
    before = shaper_peak(folder / "leak_0na.raw")
    after = shaper_peak(folder / "leak_500na.raw")
    return {"baseline_shift_mv": abs(after.baseline - before.baseline) * 1e3,
            "gain_change_pct": abs(after.amplitude / before.amplitude - 1) * 100}


# The injection bench starts its pulse earlier than the others, and fires 1 us after it.
INJECT_PULSE_START = 0.3e-6
INJECTION_START = 1.3e-6


def inject(folder):
    # The bench pulse's search ends before the internal injection, which may be the larger.
    bench = shaper_peak(folder / "inject.raw", INJECT_PULSE_START, stop=INJECTION_START - 0.01e-6)
    internal = shaper_peak(folder / "inject.raw", INJECTION_START)
    return {"error_pct": abs(internal.amplitude / bench.amplitude - 1) * 100}


def crossing(time, value, level, after=0.0, rising=True):
    """First time after a given time that value crosses level, linearly interpolated."""
    above = value > level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > after))
    if not edges.size:
        return None
    k = edges[0]
    return float(time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def sample(time, value, at):
    return float(np.interp(at, time, value))


def baseline(time, value, event, window=(1.0e-6, 0.1e-6)):
    """Mean of value over the window before an event, given as times before it."""
    inside = (time >= event - window[0]) & (time <= event - window[1])
    if not np.any(inside):
        raise SystemExit(f"no samples in the baseline window before {event:.3g} s")
    return float(np.mean(value[inside]))


EVENT = 7.5e-6
EXTERNAL_RESET = 4.3e-6
POWER_WINDOW = (5.25e-6, 7.25e-6)


def channel(folder):
    plot = read_raw(folder / "channel.raw")[-1]
    time, held, shaper = plot["time"], plot["v(held)"], plot["v(shaper_out)"]
    logic = float(np.median(plot["v(vdd_logic)"]))

    # NORMAL-MODE EVENT
    # A peak detector's reading is held against the baseline, never against its own level
    # before the event, which the peak overwrites.
    normal = sample(time, held, EVENT + 1.5e-6) - baseline(time, shaper, EVENT)

    # TEST-MODE SEQUENCE
    fire = crossing(time, plot["v(xchan.inj_fire)"], logic / 2, after=EVENT)
    if fire is None:
        raise SystemExit("the sequencer never fired the injector")
    ready = crossing(time, plot["v(ready)"], logic / 2, after=fire)
    if ready is None:
        raise SystemExit("ready never rose after the injection")
    test = sample(time, held, ready + 0.5e-6) - baseline(time, shaper, fire)

    # EXTERNAL RESET
    reset = crossing(time, plot["v(xchan.pd_reset)"], logic / 2, after=EXTERNAL_RESET - 0.1e-6)
    if reset is None or reset > EVENT:
        raise SystemExit("the external reset never reached the peak detector")

    # HANDSHAKE
    start_low = crossing(time, plot["v(start)"], logic / 2, after=ready, rising=False)
    released = start_low and crossing(time, plot["v(ready)"], logic / 2, after=start_low, rising=False)
    if released is None:
        raise SystemExit("ready stayed high after start fell")

    # IDLE POWER
    window = (time >= POWER_WINDOW[0]) & (time <= POWER_WINDOW[1])
    power = -(plot["v(vdd)"] * plot["i(vsupply)"] + plot["v(vdd_logic)"] * plot["i(vsupply_logic)"])
    idle = np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0])

    return {"held_mv_fc": normal * 1e3 / CHARGE_FC, "test_error_pct": abs(test / normal - 1) * 100,
            "power_mw": idle * 1e3, "ready_release_us": (released - start_low) * 1e6,
            "reset_delay_ns": (reset - EXTERNAL_RESET) * 1e9}


SUPPLY_RAMP = 10e-6
STARTUP_PULSE = 900e-6
SETTLE_BAND = 5e-3
VREF = 1.2


def startup(folder):
    time, shaper = waveform(folder / "startup.raw", "v(shaper_out)")
    final = float(np.mean(shaper[(time > STARTUP_PULSE - 50e-6) & (time < STARTUP_PULSE - 10e-6)]))
    peak = find_peak(time, shaper, (STARTUP_PULSE - 50e-6, STARTUP_PULSE - 10e-6), STARTUP_PULSE, "positive")
    end_gain = peak.amplitude * 1e3 / CHARGE_FC

    # A channel stuck at a rail also settles, so the end state must be the working one.
    if abs(final - VREF) > SETTLE_BAND or not 8 <= end_gain <= 16:
        raise SystemExit(f"no working state at the end of the ramp: baseline {final:.4f} V, "
                         f"gain {end_gain:.3g} mV/fC")
    before = time < STARTUP_PULSE - 10e-6
    outside = np.flatnonzero(before & (np.abs(shaper - final) > SETTLE_BAND))
    last = time[outside[-1] + 1] if outside.size else time[0]
    return {"settle_us": max(last - SUPPLY_RAMP, 0.0) * 1e6, "final_offset_mv": (final - VREF) * 1e3,
            "end_gain_mv_fc": end_gain}


SUPPLY_STEP = 3e-6
SUPPLY_STEP_MV = 1.0


def supply(folder):
    time, shaper = waveform(folder / "supply_step.raw", "v(shaper_out)")
    pulse = find_peak(time, shaper, BASELINE, PULSE_START, "positive", SUPPLY_STEP - 0.5e-6)
    step = find_peak(time, shaper, (SUPPLY_STEP - 0.5e-6, SUPPLY_STEP - 0.01e-6), SUPPLY_STEP, "auto")
    per_fc = pulse.amplitude / CHARGE_FC
    return {"step_response_mv": step.amplitude * 1e3, "gain_mv_fc": per_fc * 1e3,
            "step_fc_per_mv": step.amplitude / per_fc / SUPPLY_STEP_MV}


BENCHES = {"gain": gain, "noise": noise, "leak": leak, "inject": inject, "channel": channel, "startup": startup,
           "supply": supply}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m easel.post {{{','.join(BENCHES)}}}")
    for name, value in BENCHES[argv[1]](run_folder()).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
