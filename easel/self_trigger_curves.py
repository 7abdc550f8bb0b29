import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from easel.ngspice import environment, run_deck
from easel.post import VREF, baseline, crossing
from easel.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "benches" / "self_trigger_curves.inc"
FIGURE_FILE = "self_trigger_curves.txt"

# TIMING
STEP = 10e-9
EDGE = 1e-9
FIRST_EVENT = 1e-6
ARM_LEAD = 0.5e-6  # clear falls and the twin is released this long before an event
HOLD_AFTER = 3e-6
READ_AFTER = 3.3e-6
CLEAR_AFTER = 3.4e-6
EVENT_SPACING = 4e-6
BASELINE_WINDOW = (0.45e-6, 0.05e-6)
PEAK_SEARCH = 0.4e-6

# RELEASE
# The gating's own setting is trimmed at each corner so that the path from hit to the
# detector's reset, level shifter included, is exactly RELEASE_PATH.
RELEASE_PATH = 3e-9
CALIBRATION_ARM = 0.2e-6
CALIBRATION_HIT = 0.3e-6
CALIBRATION_STOP = 0.35e-6

# THRESHOLD SEARCH
THRESHOLDS_MV = (20, 50, 100, 200)
GAIN_GUESS_MV_FC = 11.0
BRACKET = (0.5, 2.0)  # of the charge that the gain guess gives
BISECTION_STEPS = 8
THRESHOLD_SPACING = 1.2e-6

# HELD ERROR NEAR THE THRESHOLD
AMPLITUDE_THRESHOLD_MV = 50
AMPLITUDE_RATIOS = (1.03, 1.1, 1.25, 1.5, 1.75, 2.0, 2.5, 4.0)

# SETTLE AFTER AN OVERLOAD
EVENT_FC = 16.0
OVERLOAD_FC = 320.0
SETTLE_WAITS_US = (10, 15, 20, 30, 50)

# PILE-UP
PILEUP_DELAYS_US = (0.5, 1.0, 2.0)
PILEUP_SPACING = 6e-6

SAVED = ("v(shaper_out) v(held) v(hit) v(vth_front) v(clear) v(pd_reset) v(pd_hold) v(xfront.pd_rst) "
         "v(shaper_twin) v(held_twin) v(vdd) v(vdd_logic)")


# DECK TEXT
def number(value):
    return f"{value:.9g}"


def pulse_train(events):
    """PWL of the bench's 10 ns triangular detector pulses, given as (time, charge in C)."""
    points = [(0.0, 0.0)]
    for start, charge in sorted(events):
        points += [(start, 0.0), (start + 2e-9, charge / 5e-9), (start + 10e-9, 0.0)]
    return "pwl(" + " ".join(f"{number(t)} {number(i)}" for t, i in points) + ")"


def level_steps(initial, changes, edge=EDGE):
    """PWL that starts at initial and moves to each (time, level) over one edge. A level is a
    number or an expression in braces."""
    text, now = [f"0 {initial}"], initial
    for time, level in changes:
        text += [f"{number(time)} {now}", f"{number(time + edge)} {level}"]
        now = level
    return "pwl(" + " ".join(text) + ")"


def deck(title, header, netlist, body, stop, raw, saves=SAVED, step=STEP):
    return f"""* self_trigger_curves: {title}
.include {header}
.include {netlist}
.option klu
.param cdetector=50p ibias=10u ileak=100n
.include {INCLUDE}

{body}

.control
set num_threads=1
save {saves}
tran {number(step)} {number(stop)}
write {raw}
.endc
.end
"""


def gating(release, hit="hit"):
    return f"xgating {hit} clear pd_reset pd_hold vdd_logic 0 ideal_gating release={number(release)} hold={number(HOLD_AFTER)}"


def front_threshold(millivolts):
    return f"""vth_front_source vth_front_s 0 {number(VREF + millivolts * 1e-3)}
rth_front vth_front_s vth_front 100"""


def twin(events):
    """The twin's events and its normal-mode reset and hold around each of them."""
    reset, hold = [], []
    for event, _ in events:
        reset += [(event - ARM_LEAD, "0"), (event + CLEAR_AFTER, "{vdd_logic}")]
        hold += [(event + HOLD_AFTER, "{vdd_logic}"), (event + CLEAR_AFTER, "0")]
    return f"""ipulse_twin 0 in_twin {pulse_train(events)}
vpd_reset_twin pd_reset_twin_s 0 {level_steps("{vdd_logic}", reset)}
rpd_reset_twin pd_reset_twin_s pd_reset_twin 50
vpd_hold_twin pd_hold_twin_s 0 {level_steps("0", hold)}
rpd_hold_twin pd_hold_twin_s pd_hold_twin 50
xtwin in_twin shaper_twin held_twin pd_reset_twin pd_hold_twin vref vinj_lo vinj_hi vth vdd vdd_logic 0
+ twin_channel"""


def armed(events):
    """clear low from ARM_LEAD before each event until the event has been read."""
    changes = []
    for event in events:
        changes += [(event - ARM_LEAD, "0"), (event + CLEAR_AFTER, "{vdd_logic}")]
    return f"vclear clear 0 {level_steps('{vdd_logic}', changes)}"


def calibration_body(release):
    return f"""{front_threshold(AMPLITUDE_THRESHOLD_MV)}
vhit_trial hit_trial 0 {level_steps("0", [(CALIBRATION_HIT, "{vdd_logic}")])}
vclear clear 0 {level_steps("{vdd_logic}", [(CALIBRATION_ARM, "0")])}
{gating(release, "hit_trial")}"""


def threshold_events(charges):
    return [(FIRST_EVENT + index * THRESHOLD_SPACING, charge) for index, charge in enumerate(charges)]


def threshold_body(charges):
    events = threshold_events(charges)
    steps = [(start + THRESHOLD_SPACING / 2, number(VREF + millivolts * 1e-3))
             for (start, _), millivolts in zip(events[:-1], THRESHOLDS_MV[1:])]
    return f"""vth_front_source vth_front_s 0 {level_steps(number(VREF + THRESHOLDS_MV[0] * 1e-3), steps)}
rth_front vth_front_s vth_front 100
vpd_reset pd_reset_s 0 {{vdd_logic}}
rpd_reset pd_reset_s pd_reset 50
rpd_hold logic_low pd_hold 50
ipulse 0 in {pulse_train(events)}"""


def readout_body(release, events, twin_events):
    return f"""{front_threshold(AMPLITUDE_THRESHOLD_MV)}
{armed([event for event, _ in twin_events])}
{gating(release)}
ipulse 0 in {pulse_train(events)}
{twin(twin_events)}"""


def amplitude_events(threshold_fc):
    return [(FIRST_EVENT + index * EVENT_SPACING, ratio * threshold_fc * 1e-15)
            for index, ratio in enumerate(AMPLITUDE_RATIOS)]


def settle_events():
    return [(FIRST_EVENT + wait * 1e-6, EVENT_FC * 1e-15) for wait in SETTLE_WAITS_US]


def pileup_events():
    first = [(FIRST_EVENT + index * PILEUP_SPACING, EVENT_FC * 1e-15) for index in range(len(PILEUP_DELAYS_US))]
    second = [(start + delay * 1e-6, charge) for (start, charge), delay in zip(first, PILEUP_DELAYS_US)]
    return first, second


def stop_after(events):
    return max(event for event, _ in events) + READ_AFTER + 0.05e-6


# FIGURES
def logic_levels(plot):
    return float(np.median(plot["v(vdd_logic)"])), float(np.median(plot["v(vdd)"]))


def release_path(time, hit, released, logic, supply):
    """Hit at half vdd_logic to the detector's reset falling through half vdd."""
    rise = crossing(time, hit, logic / 2)
    fall = None if rise is None else crossing(time, released, supply / 2, after=rise, rising=False)
    if fall is None:
        raise SystemExit("the trial hit never released the peak detector")
    return fall - rise


def release_setting(setting, measured, target=RELEASE_PATH):
    trimmed = setting + target - measured
    if trimmed <= 0:
        raise SystemExit(f"the release path is {measured * 1e9:.3g} ns without gating, over {target * 1e9:.3g} ns")
    return trimmed


def fired(time, hit, logic, start, stop):
    rise = crossing(time, hit, logic / 2, after=start)
    return rise is not None and rise < stop


def window_fires(plot, events, spacing):
    time = plot["time"]
    logic = float(np.median(plot["v(vdd_logic)"]))
    if np.any(plot["v(hit)"][time < events[0][0]] > logic / 2):
        raise SystemExit("hit was high before the first pulse")
    return [fired(time, plot["v(hit)"], logic, start, start + spacing / 2) for start, _ in events]


def bisection(fires, brackets, steps):
    """Smallest charge that fires, for several searches side by side. fires maps one charge a
    search to whether each fired. Both ends of every bracket must be seen, so a search whose
    threshold lies outside its bracket fails."""
    low, high = [float(b[0]) for b in brackets], [float(b[1]) for b in brackets]
    seen_fired, seen_quiet = [False] * len(low), [False] * len(low)
    for _ in range(steps):
        middle = [(a + b) / 2 for a, b in zip(low, high)]
        outcome = list(fires(middle))
        if len(outcome) != len(middle):
            raise SystemExit(f"{len(outcome)} outcomes for {len(middle)} searches")
        for index, (charge, hit) in enumerate(zip(middle, outcome)):
            if hit:
                high[index], seen_fired[index] = charge, True
            else:
                low[index], seen_quiet[index] = charge, True
    for index, bracket in enumerate(brackets):
        if not (seen_fired[index] and seen_quiet[index]):
            raise SystemExit(f"search {index}: no threshold inside {bracket[0]:.4g} to {bracket[1]:.4g}")
    return low, high


def peak_time(time, value):
    """Time of the largest sample, refined by the parabola through it and its neighbours."""
    index = int(np.clip(np.argmax(value), 1, len(value) - 2))
    times, values = time[index - 1:index + 2], value[index - 1:index + 2]
    curvature, slope, _ = np.polyfit(times - times[1], values, 2)
    if curvature >= 0:
        return float(time[np.argmax(value)])
    return float(times[1] - slope / (2 * curvature))


def readout(plot, event, read, reference=None):
    """One event read by the self-triggered front end and by the twin, each against its shaper
    baseline before reference (the event itself unless given)."""
    time = plot["time"]
    logic, supply = logic_levels(plot)
    arm = event - ARM_LEAD
    at = f"the event at {event * 1e6:.4g} us"
    if np.any(plot["v(hit)"][(time >= arm) & (time <= event)] > logic / 2):
        raise SystemExit(f"hit was high when {at} was armed or before it")
    hit = crossing(time, plot["v(hit)"], logic / 2, after=event)
    if hit is None or hit > read:
        raise SystemExit(f"no hit on {at}")

    # RESET UNTIL THE HIT
    waiting = (time >= arm + 2 * EDGE) & (time <= hit)
    if np.min(plot["v(pd_reset)"][waiting]) < logic / 2:
        raise SystemExit(f"the peak detector left reset before the hit on {at}")
    released = crossing(time, plot["v(xfront.pd_rst)"], supply / 2, after=hit, rising=False)
    held_at = crossing(time, plot["v(pd_hold)"], logic / 2, after=hit)
    if released is None or held_at is None or held_at > read:
        raise SystemExit(f"the peak detector was not released and held on {at}")

    # READINGS
    reference = event if reference is None else reference
    own = np.interp(read, time, plot["v(held)"]) - baseline(time, plot["v(shaper_out)"], reference, BASELINE_WINDOW)
    twin = np.interp(read, time, plot["v(held_twin)"]) - baseline(time, plot["v(shaper_twin)"], reference,
                                                                   BASELINE_WINDOW)
    search = (time >= event) & (time <= event + PEAK_SEARCH)
    peak = peak_time(time[search], plot["v(shaper_out)"][search])
    threshold = float(np.median(plot["v(vth_front)"][search]))
    over = crossing(time, plot["v(shaper_out)"], threshold, after=event)
    if over is None or over > hit:
        raise SystemExit(f"hit on {at} came before the shaper crossed vth")
    return {"held": float(own), "twin": float(twin), "hit_delay": hit - over, "release_path": released - hit,
            "crossing_to_peak": peak - over, "hold_after_hit": held_at - hit}


def error_pct(record):
    return (record["held"] / record["twin"] - 1) * 100


def baseline_shift(plot, event, reference):
    """Baseline move from reference to the event, less the twin's, which saw the same events
    but not the overload."""
    time = plot["time"]
    moves = [baseline(time, plot[name], event, BASELINE_WINDOW) - baseline(time, plot[name], reference, BASELINE_WINDOW)
             for name in ("v(shaper_out)", "v(shaper_twin)")]
    return moves[0] - moves[1]


def tag(value, unit):
    text = f"{value:g}".replace(".", "p")
    return f"{text}{unit}"


def amplitude_name(ratio):
    return f"amplitude_{round(ratio * 100)}pct"


def settle_name(wait_us):
    return f"settle_{tag(wait_us, 'us')}"


def pileup_name(delay_us):
    return f"pileup_{tag(delay_us * 1e3, 'ns')}"


def amplitude_figures(plot, events):
    figures = {}
    for (event, charge), ratio in zip(events, AMPLITUDE_RATIOS):
        record = readout(plot, event, event + READ_AFTER)
        name = amplitude_name(ratio)
        figures.update({f"{name}_charge_fc": charge * 1e15, f"{name}_error_pct": error_pct(record),
                        f"{name}_crossing_to_peak_ns": record["crossing_to_peak"] * 1e9,
                        f"{name}_hit_delay_ns": record["hit_delay"] * 1e9,
                        f"{name}_release_path_ns": record["release_path"] * 1e9})
    return figures


def settle_figures(plot, events, overload):
    figures = {}
    for (event, _), wait in zip(events, SETTLE_WAITS_US):
        record = readout(plot, event, event + READ_AFTER, reference=overload)
        figures.update({f"{settle_name(wait)}_error_pct": error_pct(record),
                        f"{settle_name(wait)}_baseline_mv": baseline_shift(plot, event, overload) * 1e3})
    return figures


def pileup_figures(plot, first):
    figures, single = {}, []
    for (event, _), delay in zip(first, PILEUP_DELAYS_US):
        record = readout(plot, event, event + READ_AFTER)
        figures[f"{pileup_name(delay)}_held_pct"] = record["held"] / record["twin"] * 100
        figures[f"{pileup_name(delay)}_held_mv"] = record["held"] * 1e3
        single.append(record["twin"])
    figures["pileup_single_held_mv"] = float(np.mean(single)) * 1e3
    return figures


def read_figures(path):
    """The name = number lines of a figure file, every value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not found:
            raise SystemExit(f"{path}: unreadable line {line!r}")
        value = float(found.group(2))
        if not np.isfinite(value):
            raise SystemExit(f"{path}: {found.group(1)} is not a number")
        figures[found.group(1)] = value
    return figures


def run_figures(run):
    """Figures of every corner of a run, by corner, from the figure files under it. signoff
    names each corner's folder after the corner."""
    paths = sorted(Path(run).rglob(FIGURE_FILE))
    if not paths:
        raise SystemExit(f"{run}: no {FIGURE_FILE} under it")
    corners = [path.parent.name for path in paths]
    if len(set(corners)) != len(corners):
        raise SystemExit(f"{run}: more than one {FIGURE_FILE} for a corner")
    return {corner: read_figures(path) for corner, path in zip(corners, paths)}


def curve(figures, keys, name):
    """One figure of each point of a curve, in the order of keys."""
    missing = [key for key in keys if name(key) not in figures]
    if missing:
        raise SystemExit(f"no figure {name(missing[0])}")
    return np.array([figures[name(key)] for key in keys])


# RUNS
class Corner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), header, netlist

    def simulate(self, name, title, body, stop, saves=SAVED, step=STEP):
        run_deck(self.folder, name, deck(title, self.header, self.netlist, body, stop, f"{name}.raw", saves, step))
        return read_raw(self.folder / f"{name}.raw")[-1]

    def calibrate(self):
        plot = self.simulate("calibration", "release path of the ideal gating", calibration_body(RELEASE_PATH),
                             CALIBRATION_STOP, "v(hit_trial) v(xfront.pd_rst) v(vdd) v(vdd_logic)", step=1e-9)
        logic, supply = logic_levels(plot)
        measured = release_path(plot["time"], plot["v(hit_trial)"], plot["v(xfront.pd_rst)"], logic, supply)
        return release_setting(RELEASE_PATH, measured), measured

    def thresholds(self):
        brackets = [(BRACKET[0] * mv / GAIN_GUESS_MV_FC, BRACKET[1] * mv / GAIN_GUESS_MV_FC) for mv in THRESHOLDS_MV]
        steps = iter(range(BISECTION_STEPS))

        def fires(charges_fc):
            events = threshold_events([charge * 1e-15 for charge in charges_fc])
            plot = self.simulate(f"threshold_{next(steps)}", "threshold search step", threshold_body(
                [charge for _, charge in events]), events[-1][0] + THRESHOLD_SPACING / 2,
                "v(shaper_out) v(hit) v(vth_front) v(vdd_logic)")
            return window_fires(plot, events, THRESHOLD_SPACING)

        low, high = bisection(fires, brackets, BISECTION_STEPS)
        figures = {}
        for millivolts, below, above in zip(THRESHOLDS_MV, low, high):
            figures[f"threshold_{millivolts}mv_fc"] = above
            figures[f"threshold_{millivolts}mv_width_fc"] = above - below
        return figures

    def amplitude(self, release, threshold_fc):
        events = amplitude_events(threshold_fc)
        plot = self.simulate("amplitude", "held value near the threshold", readout_body(release, events, events),
                             stop_after(events))
        return amplitude_figures(plot, events)

    def settle(self, release):
        events = settle_events()
        overload = [(FIRST_EVENT, OVERLOAD_FC * 1e-15)]
        plot = self.simulate("settle", "events after a 320 fC overload", readout_body(release, overload + events, events),
                             stop_after(events))
        return settle_figures(plot, events, FIRST_EVENT)

    def pileup(self, release):
        first, second = pileup_events()
        plot = self.simulate("pileup", "a second event before the hold", readout_body(release, first + second, first),
                             stop_after(first))
        return pileup_figures(plot, first)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = environment()
    corner = Corner(folder, header, netlist)
    release, measured = corner.calibrate()
    figures = {"release_setting_ns": release * 1e9, "release_path_untrimmed_ns": measured * 1e9}

    # Two decks at most run at once: the threshold search and then the sweep near it, beside the
    # overload and then the pile-up.
    def near_threshold():
        found = corner.thresholds()
        return {**found, **corner.amplitude(release, found[f"threshold_{AMPLITUDE_THRESHOLD_MV}mv_fc"])}

    def after_events():
        return {**corner.settle(release), **corner.pileup(release)}

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(near_threshold), pool.submit(after_events)]
        for job in jobs:
            figures.update(job.result())

    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not a number")
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    (folder / FIGURE_FILE).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 1:
        raise SystemExit("usage: python3 -m easel.self_trigger_curves")
    main()
