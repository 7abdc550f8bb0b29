"""Figures of the channel benches, from the raw files that their decks write."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from easel.enc import crossing_rate, enc, noise_variance, trigger_rate, trigger_threshold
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
TRIGGER_LOW_THRESHOLD = 20e-3  # V above the baseline, the lowest vth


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
    freq, density = spectra["frequency"], spectra["onoise_spectrum"]
    figures = {"enc_e": enc(freq, density, per_electron)}

    # NOISE TRIGGERS
    # These figures are an estimate. Devices are silent in transient, so the rate of upward
    # crossings comes from the .noise spectrum by Rice's formula, with the discriminator's
    # offset budget added to the noise.
    variance, rate = noise_variance(freq, density), crossing_rate(freq, density)
    threshold = trigger_threshold(variance, rate)
    figures.update({"noise_sigma_mv": variance**0.5 * 1e3, "crossing_rate_mhz": rate * 1e-6,
                    "trigger_threshold_mv": threshold * 1e3, "trigger_threshold_e": threshold / per_electron,
                    "trigger_rate_20mv_khz": float(trigger_rate(TRIGGER_LOW_THRESHOLD, variance, rate)) * 1e-3})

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


# The injection bench's readings: event, and ready 3 us after it with 0.5 us more
INJECT_EVENT = 1.2e-6
INJECT_READ = 4.7e-6
SMALL_CHARGE_FC = 4.0


def inject_reading(path):
    """Shaper peak, held at the reading time less vref, and the baseline less vref of one run."""
    plot = read_raw(path)[-1]
    time, reference = plot["time"], plot["v(vref)"]
    window = (INJECT_EVENT - 0.5e-6, INJECT_EVENT - 0.01e-6)
    peak = find_peak(time, plot["v(shaper_out)"], window, INJECT_EVENT, "positive")
    held = sample(time, plot["v(held)"], INJECT_READ) - sample(time, reference, INJECT_READ)
    inside = (time >= window[0]) & (time <= window[1])
    return peak, held, peak.baseline - float(np.mean(reference[inside]))


def inject(folder):
    bench, held_bench, offset = inject_reading(folder / "inject_bench.raw")
    internal, held_internal, _ = inject_reading(folder / "inject_internal.raw")
    _, held_small, _ = inject_reading(folder / "inject_small.raw")
    return {"error_pct": abs(internal.amplitude / bench.amplitude - 1) * 100,
            "held_error_pct": (held_internal / held_bench - 1) * 100,
            "baseline_offset_mv": offset * 1e3,
            "held_mv_fc": held_bench * 1e3 / CHARGE_FC,
            "held_small_mv_fc": held_small * 1e3 / SMALL_CHARGE_FC}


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
    time, held = plot["time"], plot["v(held)"]
    logic = float(np.median(plot["v(vdd_logic)"]))

    # NORMAL-MODE EVENT
    # held is read against vref, the detector's reset level, as the ADC reads it, never
    # against its own level before the event, which the peak overwrites.
    reference = plot["v(vref)"]
    normal = sample(time, held, EVENT + 1.5e-6) - sample(time, reference, EVENT + 1.5e-6)

    # TEST-MODE SEQUENCE
    fire = crossing(time, plot["v(xchan.inj_fire)"], logic / 2, after=EVENT)
    if fire is None:
        raise SystemExit("the sequencer never fired the injector")
    ready = crossing(time, plot["v(ready)"], logic / 2, after=fire)
    if ready is None:
        raise SystemExit("ready never rose after the injection")
    test = sample(time, held, ready + 0.5e-6) - sample(time, reference, ready + 0.5e-6)

    # EXTERNAL RESET
    reset = crossing(time, plot["v(xchan.pd_reset)"], logic / 2, after=EXTERNAL_RESET - 0.1e-6)
    if reset is None or reset > EVENT:
        raise SystemExit("the external reset never reached the peak detector")

    # HANDSHAKE
    start_low = crossing(time, plot["v(start)"], logic / 2, after=ready, rising=False)
    released = start_low and crossing(time, plot["v(ready)"], logic / 2, after=start_low, rising=False)
    if released is None:
        raise SystemExit("ready stayed high after start fell")

    # DISCRIMINATOR CHECK
    # hit_seen must be low before the injection and high at ready, set by the injected pulse.
    seen = plot["v(hit_seen)"]
    seen_before = sample(time, seen, fire - 0.1e-6) > logic / 2
    seen_at_ready = sample(time, seen, ready + 0.5e-6) > logic / 2

    # IDLE POWER
    window = (time >= POWER_WINDOW[0]) & (time <= POWER_WINDOW[1])
    power = -(plot["v(vdd)"] * plot["i(vsupply)"] + plot["v(vdd_logic)"] * plot["i(vsupply_logic)"])
    idle = np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0])

    return {"held_mv_fc": normal * 1e3 / CHARGE_FC, "test_error_pct": abs(test / normal - 1) * 100,
            "power_mw": idle * 1e3, "ready_release_us": (released - start_low) * 1e6,
            "reset_delay_ns": (reset - EXTERNAL_RESET) * 1e9,
            "hit_seen_test": int(seen_at_ready and not seen_before)}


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


# Event time and the time in ARMED before it, over which the detector must stay in reset
SELF_TRIGGER_EVENTS = {"self_trigger": (9.2e-6, 1.4e-6), "self_trigger_late": (47.2e-6, 39.4e-6),
                       "self_trigger_overload": (39.2e-6, 0.9e-6)}
READ_AFTER_READY = 0.5e-6


def self_triggered(folder, name):
    """Self-triggered reading of one event against the normal-mode twin's reading."""
    plot = read_raw(folder / f"{name}.raw")[-1]
    time = plot["time"]
    event, wait = SELF_TRIGGER_EVENTS[name]
    logic = float(np.median(plot["v(vdd_logic)"]))
    supply = float(np.median(plot["v(vdd)"]))

    # ARMED HOLDS THE DETECTOR IN RESET
    armed = (time >= event - wait) & (time <= event)
    if not np.any(armed) or np.min(plot["v(xchan.pd_reset)"][armed]) < logic / 2:
        raise SystemExit("the peak detector was out of reset in ARMED before the event")

    # RELEASE BY THE DISCRIMINATOR
    hit = crossing(time, plot["v(xchan.hit)"], logic / 2, after=event)
    released = hit and crossing(time, plot["v(xchan.xfront.pd_rst)"], supply / 2, after=event, rising=False)
    if released is None:
        raise SystemExit("no hit released the peak detector")
    held_at = crossing(time, plot["v(xchan.pd_hold)"], logic / 2, after=hit)
    ready = held_at and crossing(time, plot["v(ready)"], logic / 2, after=held_at)
    if ready is None:
        raise SystemExit("ready never rose after the hit")
    start = crossing(time, plot["v(start)"], logic / 2, after=ready)
    ready_low = start and crossing(time, plot["v(ready)"], logic / 2, after=start, rising=False)
    if ready_low is None:
        raise SystemExit("ready stayed high after the reader raised start")

    # READINGS
    read = ready + READ_AFTER_READY
    reading = sample(time, plot["v(held)"], read) - baseline(time, plot["v(shaper_out)"], event)
    twin = sample(time, plot["v(held_twin)"], read) - baseline(time, plot["v(shaper_twin)"], event)
    return {"held_error_pct": abs(reading / twin - 1) * 100, "held_mv": reading * 1e3, "twin_mv": twin * 1e3,
            "release_path_ns": (released - hit) * 1e9, "release_after_event_ns": (released - event) * 1e9,
            "hold_latency_us": (held_at - hit) * 1e6, "ready_release_ns": (ready_low - start) * 1e9}


KICKBACK_WINDOW = 0.6e-6


def kickback(folder):
    plot = read_raw(folder / "kickback.raw")[-1]
    time = plot["time"]
    logic = float(np.median(plot["v(vdd_logic)"]))

    # The figure means nothing unless the first discriminator switched both ways on the pulse
    # and its twin never did.
    rise = crossing(time, plot["v(hit)"], logic / 2, after=PULSE_START)
    fall = rise and crossing(time, plot["v(hit)"], logic / 2, after=rise, rising=False)
    if fall is None:
        raise SystemExit("the discriminator did not switch up and down on the pulse")
    if np.any(plot["v(hit_quiet)"][time > BASELINE[0]] < logic / 2):
        raise SystemExit("the twin's discriminator switched")

    difference = plot["v(shaper_out)"] - plot["v(shaper_quiet)"]
    offset = baseline(time, difference, PULSE_START, (PULSE_START - BASELINE[0], PULSE_START - BASELINE[1]))
    window = (time >= PULSE_START) & (time <= PULSE_START + KICKBACK_WINDOW)
    return {"kickback_mv": float(np.max(np.abs(difference[window] - offset))) * 1e3}


BENCHES = {"gain": gain, "noise": noise, "leak": leak, "inject": inject, "channel": channel, "startup": startup,
           "supply": supply, "kickback": kickback,
           **{name: (lambda folder, name=name: self_triggered(folder, name)) for name in SELF_TRIGGER_EVENTS}}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m easel.post {{{','.join(BENCHES)}}}")
    for name, value in BENCHES[argv[1]](run_folder()).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
