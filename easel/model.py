import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import integrate, optimize, signal

from easel.ngspice import environment, run_deck
from easel.post import crossing
from easel.pulse import find_peak
from easel.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "easel_channel.va"
WRAPPER = ROOT / "spice" / "front_end_model.spice"
FRONT_END = ROOT / "spice" / "front_end.spice"
PARAM_FILE = "easel_channel.param"

ELECTRON_FC = 1.602176634e-4
CHARGE_FC = 16.0
LARGE_CHARGE_FC = 200e3 * ELECTRON_FC
INL_ELECTRONS = np.linspace(10e3, 200e3, 12)

# Bench values of benches/bench_sources.inc and benches/gain.sp
CDETECTOR = 50e-12
SHAPER_LOAD = 5e-12
HELD_LOAD = 5e-12
VREF = 1.2

# Front-end transient: a 4 fC pulse with the detector in reset, to which the linear part is
# fitted, then the 16 fC pulse of benches/gain.sp, against which the model is compared, then the
# largest charge of the INL range with the detector tracking, held from HOLD_START.
FIT_CHARGE_FC = 4.0
PULSE_START = 1e-6
BASELINE = (0.5e-6, 0.99e-6)
FIT_STOP = 1.45e-6
GAIN_START = 2e-6
GAIN_BASELINE = (1.6e-6, 1.99e-6)
GAIN_STOP = 2.45e-6
RESET_RELEASE = 2.3e-6
LARGE_START = 2.5e-6
HOLD_START = 2.9e-6
HELD_READ = 2.95e-6
FRONT_END_STOP = 3.0e-6
FIT_STEP = 0.5e-9

FIT_EVALUATIONS = 400
CHARGER_BISECTIONS = 30

# Block characterisation settings
SIGNAL_SPAN = 0.55            # V above vref at the shaper output for 200,000 e-
CHARGER_DRIVE = 0.3           # V above vref at the detector input while its charger is measured
KNEE_CURRENTS = (100e-9, 1e-9)  # A, the charger's exponential turn-off is read between these
HOLD_FREQUENCY = 1e6          # Hz, where the hold capacitance is read
BIAS_CURRENT = 10e-6          # A, the bench's ibias source, with 10 MOhm beside it
BIAS_SHUNT = 10e6
LEAK_STEP = (100e-9, 200e-9)  # A, detector leakage before and after the servo step
LEAK_STEP_START = 1e-6
SERVO_STOP = 60e-6
SERVO_SKIP = 3e-6             # s after the step before the exponential tail is fitted
INJECTION_EDGE = 0.2e-6
INJECTION_STOP = 0.5e-6

# Discriminator bench: vth 50 mV above vref, a ramp through vth and back for the trip and the
# release, then steps from vref to the trip plus each overdrive, timed from the input crossing
# the trip. Bias and load are those of the discriminator's own bench.
COMPARATOR_THRESHOLD = 0.05   # V, vth above vref, as in the common bench sources
COMPARATOR_BIAS = 2.5e-6      # A, drawn from ib
HIT_LOAD = 20e-15             # F
OVERDRIVES = (10e-3, 100e-3)
STEP_STARTS = (0.1e-6, 0.6e-6)
STEP_LENGTH = 0.4e-6          # s, half of it above the trip
STEP_STOP = 1.0e-6
RAMP_START = 1e-6
RAMP_SPAN = 30e-3
RAMP_TIME = 30e-6             # s each way, 2 mV/us
RAMP_GRID = 10e-9
RAMP_WINDOW = 5e-3            # V about the trip and the release where the model is integrated
HIT_CURRENT = 2e-6            # A, forced both ways into a high hit for its output resistance
COMPARATOR_EVALUATIONS = 60


# PARAMETERS
def defaults(source=SOURCE):
    """Model parameters and their defaults, in the order of the Verilog-A source."""
    found = re.findall(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", Path(source).read_text(), re.M)
    if not found:
        raise SystemExit(f"{source}: no parameters found")
    return {name: float(value) for name, value in found}


def write_params(path, params):
    lines = [f".param model_{name}={value:.9g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def wrapper_names(wrapper=WRAPPER):
    return re.findall(r"\{model_(\w+)\}", Path(wrapper).read_text())


# FRONT-END INSTANCES
# Bench nets of the front end's ports. A port is wired by its name, so a deck follows the port
# list of the subcircuit that it instantiates.
PORT_NETS = {"in": "in", "shaper_out": "shaper_out", "held": "held", "vref": "vref", "ibias": "ibias",
             "vinj_lo": "vinj_lo", "vinj_hi": "vinj_hi", "pd_reset": "pd_reset", "pd_hold": "pd_hold",
             "inj_fire": "inj_fire", "vth": "vth", "hit": "hit", "vdd": "vdd", "vdd_logic": "vdd_logic",
             "vss": "0"}

# The common bench sources drive vth. hit gets the load of the discriminator's own bench.
DISCRIMINATOR_NETS = f"""

* HIT LOAD
chit_load hit 0 {HIT_LOAD:g}"""


def subckt_ports(path, name):
    """The ports of a subcircuit in a SPICE file, in order."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.findall(rf"^\.subckt\s+{name}\s+([^\n]*)$", text, re.M | re.I)
    if len(found) != 1:
        raise SystemExit(f"{path} holds {len(found)} subcircuits {name}")
    return [word.lower() for word in found[0].split() if "=" not in word]


def front_end_instance(path, subckt, **nets):
    """The front end's instance line and the bench nets that its ports need beyond the common
    bench sources. nets rewires ports by name."""
    ports = subckt_ports(path, subckt)
    unknown = sorted(set(ports) - set(PORT_NETS))
    if unknown:
        raise SystemExit(f"no bench net for port {', '.join(unknown)} of {subckt}")
    wired = {**PORT_NETS, **nets}
    words = [wired[port] for port in ports]
    extra = DISCRIMINATOR_NETS if "vth" in ports else ""
    return f"xfront {' '.join(words[:10])}\n+ {' '.join(words[10:])} {subckt}", extra


def front_end_deck(header, netlist):
    instance, extra = front_end_instance(FRONT_END, "front_end")
    return f"""* model characterisation: front end, {FIT_CHARGE_FC:g} and {CHARGE_FC:g} fC in reset, then {LARGE_CHARGE_FC:.4g} fC tracking
.include {header}
.include {netlist}
.include {FRONT_END}
.include {ROOT}/spice/wire_loads.spice
.param cdetector=50p ibias=10u ileak=100n fit={FIT_CHARGE_FC}f charge={CHARGE_FC}f large={LARGE_CHARGE_FC:.6g}f
.include {ROOT}/benches/bench_sources.inc

* STIMULUS
ipulse 0 in pwl(0 0 1u 0 {{1u+2n}} {{fit/5n}} {{1u+10n}} 0 2u 0 {{2u+2n}} {{charge/5n}} {{2u+10n}} 0
+ 2.5u 0 {{2.5u+2n}} {{large/5n}} {{2.5u+10n}} 0)
vpd_reset pd_reset_s 0 pwl(0 {{vdd_logic}} {RESET_RELEASE} {{vdd_logic}} {RESET_RELEASE + 1e-9} 0)
rpd_reset pd_reset_s pd_reset 50
vpd_hold pd_hold_s 0 pwl(0 0 {HOLD_START} 0 {HOLD_START + 1e-9} {{vdd_logic}})
rpd_hold pd_hold_s pd_hold 50
vinj_fire inj_fire_s 0 0
rinj_fire inj_fire_s inj_fire 50{extra}

{instance}

.control
set num_threads=1
tran 0.5n {FRONT_END_STOP}
write front_end.raw v(shaper_out) v(held) v(in) v(vref) v(vdd) v(xfront.outp) v(xfront.xshaper.x) v(ibias) i(vsupply)
.endc
.end
"""


def blocks_deck(header, netlist):
    return f"""* model characterisation: DC transfers of the shaper and the peak detector
.include {header}
.include {netlist}

* SUPPLIES AND REFERENCES
vsupply vdd 0 {{vdd}}
vref_source vref_s 0 {VREF}
rref vref_s vref 100
iib_shaper ib_shaper 0 10u
iib_track ib_track 0 10u
iib_hold ib_hold 0 10u
iib_reset ib_reset 0 10u
vlow low 0 0

* SHAPER
vshaper shaper_in 0 {VREF}
xshaper shaper_in shaper_out vref ib_shaper vdd 0 shaper
cload_shaper shaper_out 0 5p

* PEAK DETECTOR
* The tracking copy gets its DC path from a small load. The held copies are forced 0.2 V and
* 0.05 V above vref, holding and in reset, and their sources read the leakage and the reset current.
vpd pd_in 0 {VREF}
xpd_track pd_in held_track vref low vdd vdd ib_track vdd 0 peak_detector
iload held_track 0 100n
xpd_hold vref held_hold vref low vdd low ib_hold vdd 0 peak_detector
vheld_hold held_hold 0 {VREF + 0.2}
xpd_reset vref held_reset vref vdd low vdd ib_reset vdd 0 peak_detector
vheld_reset held_reset 0 {VREF + 0.05}

* SHAPER OUTPUT RESISTANCE
vshaper_rest shaper_rest 0 {VREF}
xshaper_load shaper_rest shaper_loaded vref ib_shaper_load vdd 0 shaper
iib_shaper_load ib_shaper_load 0 10u
cload_loaded shaper_loaded 0 5p
iout 0 shaper_loaded 0

* LEVEL SHIFTER
vsupply_logic vdd_logic 0 {{vdd_logic}}
vshift shift_in 0 0
xshift shift_in shift_out shift_out_b vdd_logic vdd 0 level_shifter

* CHARGER
* The input sits CHARGER_DRIVE above vref and the held node is swept through the charger's turn-off.
vpd_charge pd_charge 0 {VREF + CHARGER_DRIVE}
iib_charge ib_charge 0 10u
xpd_charge pd_charge held_charge vref low vdd vdd ib_charge vdd 0 peak_detector
vheld_charge held_charge 0 {VREF}

.control
set num_threads=1
dc vshaper 0.6 2.4 5m
write shaper_dc.raw v(shaper_in) v(shaper_out)
dc vpd 1.1 1.9 5m
write pd_dc.raw v(pd_in) v(held_track) i(vheld_hold) i(vheld_reset) v(vref)
dc iout -20u 20u 1u
write shaper_load.raw v(shaper_loaded)
dc vheld_charge {VREF} {VREF + CHARGER_DRIVE + 0.1} 0.5m
write charger.raw v(held_charge) i(vheld_charge)
dc vshift 0 1.4 0.5m
write shifter.raw v(shift_in) v(shift_out) v(vdd)
alter vheld_hold ac = 1
ac lin 1 {HOLD_FREQUENCY} {HOLD_FREQUENCY}
write hold_ac.raw i(vheld_hold)
.endc
.end
"""


def step_deck(header, netlist):
    return f"""* model characterisation: shaper slew on a 0.4 V input step
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vref_source vref_s 0 {VREF}
rref vref_s vref 100
iib_shaper ib_shaper 0 10u
vshaper shaper_in 0 pwl(0 {VREF} 0.1u {VREF} 0.101u {VREF + 0.4} 0.45u {VREF + 0.4} 0.451u {VREF})
xshaper shaper_in shaper_out vref ib_shaper vdd 0 shaper
cload_shaper shaper_out 0 5p
.control
set num_threads=1
tran 0.1n 0.8u
write shaper_step.raw v(shaper_out)
.endc
.end
"""


def servo_deck(header, netlist):
    instance, extra = front_end_instance(FRONT_END, "front_end", pd_hold="logic_in", inj_fire="logic_in")
    return f"""* model characterisation: servo recovery from a detector leakage step
.include {header}
.include {netlist}
.include {FRONT_END}
.include {ROOT}/spice/wire_loads.spice
.param cdetector=50p ibias=10u ileak=0 charge=0
.include {ROOT}/benches/bench_sources.inc
ileak_step 0 in pwl(0 {LEAK_STEP[0]} {LEAK_STEP_START} {LEAK_STEP[0]} {LEAK_STEP_START + 10e-9} {LEAK_STEP[1]})
vpd_reset pd_reset_s 0 {{vdd_logic}}
rpd_reset pd_reset_s pd_reset 50
vlogic_low logic_low 0 0
rlogic_low logic_low logic_in 50{extra}

{instance}
.control
set num_threads=1
tran 10n {SERVO_STOP} 0 100n
write servo_step.raw v(shaper_out) v(vref)
.endc
.end
"""


def injector_deck(header, netlist, in_level):
    return f"""* model characterisation: injector charge into a held input
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vsupply_logic vdd_logic 0 {{vdd_logic}}
vinj_lo_source vinj_lo_s 0 1.0
rinj_lo vinj_lo_s vinj_lo 100
vinj_hi_source vinj_hi_s 0 1.1
rinj_hi vinj_hi_s vinj_hi 100
vin_level in_s 0 {in_level:.6g}
vmeter in_s in 0
vfire fire_s 0 pwl(0 0 {INJECTION_EDGE} 0 {INJECTION_EDGE + 1e-9} {{vdd_logic}})
rfire fire_s fire 50
xshift fire fire_h fire_hb vdd_logic vdd 0 level_shifter
xinj in fire_h fire_hb vinj_lo vinj_hi vdd 0 injector
.control
set num_threads=1
tran 10p {INJECTION_STOP}
write injector.raw i(vmeter) v(vinj_lo) v(vinj_hi)
.endc
.end
"""


def comparator_ramp_deck(header, netlist):
    threshold = VREF + COMPARATOR_THRESHOLD
    low, high, stop = threshold - RAMP_SPAN, threshold + RAMP_SPAN, RAMP_START + 2 * RAMP_TIME
    return f"""* model characterisation: discriminator ramp and output resistance
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vsupply_logic vdd_logic 0 {{vdd_logic}}

* RAMP
vramp_source ramp_s 0 pwl(0 {low:g} {RAMP_START:g} {low:g} {RAMP_START + RAMP_TIME:g} {high:g} {stop:g} {low:g})
rramp ramp_s ramp 50
vth_ramp_source vth_ramp_s 0 {threshold:g}
rth_ramp vth_ramp_s vth_ramp 100
iib_ramp ib_ramp 0 {COMPARATOR_BIAS:g}
xramp ramp vth_ramp hit_ramp ib_ramp vdd vdd_logic 0 discriminator
cload_ramp hit_ramp 0 {HIT_LOAD:g}

* OUTPUT RESISTANCE
* The input sits well above vth, and a current is forced into the high hit.
vhigh high 0 {threshold + 0.1:g}
vth_load_source vth_load 0 {threshold:g}
iib_load ib_load 0 {COMPARATOR_BIAS:g}
xload high vth_load hit_load ib_load vdd vdd_logic 0 discriminator
iforce 0 hit_load 0

.control
set num_threads=1
dc iforce {-HIT_CURRENT:g} {HIT_CURRENT:g} {HIT_CURRENT / 10:g}
write comparator_load.raw v(hit_load)
tran 100n {stop:g}
write comparator_ramp.raw v(ramp) v(vth_ramp) v(hit_ramp) v(vdd_logic)
.endc
.end
"""


def step_source(trip):
    """From vref to the trip plus each overdrive and back, 1 ns edges."""
    points = [(0.0, VREF)]
    for start, overdrive in zip(STEP_STARTS, OVERDRIVES):
        high = VREF + COMPARATOR_THRESHOLD + trip + overdrive
        points += [(start, VREF), (start + 1e-9, high), (start + STEP_LENGTH / 2, high),
                   (start + STEP_LENGTH / 2 + 1e-9, VREF)]
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def comparator_step_deck(header, netlist, trip):
    threshold = VREF + COMPARATOR_THRESHOLD
    return f"""* model characterisation: discriminator steps over its trip
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
vsupply_logic vdd_logic 0 {{vdd_logic}}
vstep_source step_s 0 {step_source(trip)}
rstep step_s step 50
vth_step_source vth_step_s 0 {threshold:g}
rth_step vth_step_s vth_step 100
iib_step ib_step 0 {COMPARATOR_BIAS:g}
xstep step vth_step hit_step ib_step vdd vdd_logic 0 discriminator
cload_step hit_step 0 {HIT_LOAD:g}
.control
set num_threads=1
tran 0.5n {STEP_STOP}
write comparator_steps.raw v(step) v(vth_step) v(hit_step) v(vdd_logic)
.endc
.end
"""


# An injection moves the 50 pF input by about 0.3 mV at 2.55 V, which reltol 1e-4 would accept
# as error, so the model decks run at a tighter tolerance than the transistor decks.
MODEL_OPTIONS = ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"


def channel_deck(header, includes, subckt, title, stimulus, control, fire="0", options=""):
    """A bench deck around the front end or its model, with the bench's sources and loads. The
    last include holds the subcircuit."""
    lines = "\n".join(f".include {path}" for path in includes)
    instance, extra = front_end_instance(includes[-1], subckt)
    return f"""* {title}
.include {header}
{options}
{lines}
.param cdetector=50p ibias=10u ileak=100n charge={CHARGE_FC}f
.include {ROOT}/benches/bench_sources.inc

{stimulus}
vinj_fire inj_fire_s 0 {fire}
rinj_fire inj_fire_s inj_fire 50{extra}

{instance}

.control
set num_threads=1
{control}
.endc
.end
"""


def model_deck(header, params_path, title, stimulus, control, fire="0"):
    return channel_deck(header, [params_path, WRAPPER], "front_end_model", title, stimulus, control, fire,
                        MODEL_OPTIONS)


GAIN_STIMULUS = """ipulse 0 in pwl(0 0 1u 0 {1u+2n} {charge/5n} {1u+10n} 0)
vpd_reset pd_reset_s 0 {vdd_logic}
rpd_reset pd_reset_s pd_reset 50
vpd_hold pd_hold_s 0 0
rpd_hold pd_hold_s pd_hold 50"""

INL_STIMULUS = """ipulse 0 in pwl(0 0 1u 0 {1u+2n} {charge/5n} {1u+10n} 0)
vpd_reset pd_reset_s 0 pwl(0 {vdd_logic} 0.5u {vdd_logic} {0.5u+1n} 0)
rpd_reset pd_reset_s pd_reset 50
vpd_hold pd_hold_s 0 pwl(0 0 1.5u 0 {1.5u+1n} {vdd_logic})
rpd_hold pd_hold_s pd_hold 50"""


# One bench pulse, then one injection, with the detector in reset
EQUATION_PULSE = 1e-6
EQUATION_INJECTION = 2e-6
EQUATION_STOP = 2.6e-6
EQUATION_STEP = 0.05e-9
EQUATION_FIRE = f"pwl(0 0 {EQUATION_INJECTION} 0 {EQUATION_INJECTION + 1e-9} {{vdd_logic}})"
EQUATION_CONTROL = f"""tran 0.5n {EQUATION_STOP}
write model_equations.raw v(shaper_out) v(vref) v(inj_fire) v(vdd_logic) v(vinj_lo) v(vinj_hi) v(vth) v(hit)"""


def transistor_inl_deck(header, netlist, control):
    return channel_deck(header, [netlist, ROOT / "spice" / "wire_loads.spice", FRONT_END],
                        "front_end", "transistor INL: held peak against charge, front end as transistors",
                        INL_STIMULUS, control)


def inl_control(charges_fc):
    lines = []
    for index, charge in enumerate(charges_fc):
        lines += [f"alterparam charge={charge:.6g}f", "reset", "tran 0.5n 1.6u",
                  "meas tran held_read find v(held) at=1.6u", "meas tran vref_read find v(vref) at=1.6u",
                  f'echo "inl_point {index} {charge:.6g} $&held_read $&vref_read"']
    return "\n".join(lines)


# BLOCK FITS
def shaper_swing(vin, vout, vdd, window=0.25):
    """Closed-loop gain near vref and the output limits of the shaper's DC transfer."""
    vin, vout = np.asarray(vin), np.asarray(vout)
    linear = np.abs(vin - VREF) <= window / 2
    if np.count_nonzero(linear) < 3:
        raise SystemExit("the shaper DC sweep has too few points near vref")
    gain, offset = np.polyfit(vin[linear] - VREF, vout[linear], 1)
    high, low = float(vout.max()), float(vout.min())
    # The softplus clip reads ln 2 times its knee below the rail where the line meets the rail.
    crossing = VREF + (high - offset) / gain
    knee = (high - float(np.interp(crossing, vin, vout))) / np.log(2)

    # Gain and curvature over the signal range, up to 200,000 e- at the output
    signal = (vin >= VREF - 0.02) & (vin <= VREF + SIGNAL_SPAN / gain)
    if np.count_nonzero(signal) < 4:
        raise SystemExit("the shaper DC sweep has too few points over the signal range")
    square, slope, _ = np.polyfit(vin[signal] - VREF, vout[signal], 2)
    return {"shaper_gain": float(slope), "shaper_curvature": float(square / slope),
            "output_headroom": vdd - high, "output_floor": low, "swing_knee": float(np.clip(knee, 5e-3, 0.5))}


def output_resistance(current, vout):
    """Closed-loop output resistance from the output's level against a current forced into it."""
    resistance = float(np.polyfit(np.asarray(current), np.asarray(vout), 1)[0])
    if not resistance > 0:
        raise SystemExit(f"the shaper output rose against its load current ({resistance:.3g} Ohm)")
    return {"output_resistance": resistance}


def slew_rates(time, vout):
    """Fastest rise and fall of a waveform, from its sampled slope."""
    slope = np.diff(vout) / np.diff(time)
    return {"slew_rise": float(slope.max()), "slew_fall": float(-slope.min())}


def pd_transfer(vin, held, span=0.5):
    """Static held against the input, as a quadratic in the input above vref."""
    vin, held = np.asarray(vin), np.asarray(held)
    inside = (vin >= VREF) & (vin <= VREF + span)
    if np.count_nonzero(inside) < 4:
        raise SystemExit("the peak detector DC sweep has too few points above vref")
    curvature, gain, offset = np.polyfit(vin[inside] - VREF, held[inside] - VREF, 2)
    return {"pd_offset": float(offset), "pd_gain": float(gain), "pd_curvature": float(curvature)}


def charger_limits(held, current):
    """Largest charger current and the width of its exponential turn-off as held rises.

    The forcing source's current is the charger's, positive into the held node.
    """
    held, current = np.asarray(held), np.asarray(current)
    largest = float(current.max())
    falling = held >= held[np.argmax(current)]
    levels = []
    for level in KNEE_CURRENTS:
        below = np.flatnonzero(falling & (current <= level))
        if not below.size or below[0] == 0 or largest <= KNEE_CURRENTS[0]:
            raise SystemExit(f"the charger current never falls through {level:.3g} A")
        k = below[0]
        fraction = np.log(current[k - 1] / level) / np.log(current[k - 1] / max(current[k], 1e-18))
        levels.append(held[k - 1] + fraction * (held[k] - held[k - 1]))
    knee = (levels[1] - levels[0]) / np.log(KNEE_CURRENTS[0] / KNEE_CURRENTS[1])
    return {"charger_current": largest, "charger_knee": float(knee)}


def hold_capacitance(current, frequency=HOLD_FREQUENCY):
    """Capacitance of the held node from the AC current of a 1 V source on it."""
    return {"hold_capacitance": float(abs(np.imag(current)) / (2 * np.pi * frequency))}


def injection(time, current, vinj_lo, vinj_hi, edge=INJECTION_EDGE):
    """Effective injection capacitance and plate time from the current into a held input.

    The plate pushes charge into the input, which leaves through the meter against its
    reference direction, so the injected charge is the negative of the meter's.
    """
    time, current = np.asarray(time), np.asarray(current)
    before = (time > edge - 50e-9) & (time < edge)
    if np.count_nonzero(before) < 2:
        raise SystemExit("no samples before the injection edge")
    charge = -np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))))
    charge -= -np.mean(current[before]) * time
    charge -= np.interp(edge, time, charge)
    total = float(np.mean(charge[time > time[-1] - 20e-9]))
    step = float(vinj_hi - vinj_lo)
    if not total > 0 or not step > 0:
        raise SystemExit(f"no injected charge ({total:.3g} C for a {step:.3g} V step)")
    after = time >= edge
    rise = [float(np.interp(level * total, charge[after], time[after])) for level in (0.1, 0.9)]
    return {"injection_capacitance": total / step, "plate_time": (rise[1] - rise[0]) / np.log(9)}


def logic_width(vin, vout, vdd):
    """tanh width of a level shifter's DC transfer, from its 12 % and 88 % input levels.

    The shifter is regenerative, and at the cold corners its output dips by under 1 % just
    after it flips, so each level is taken at its first rising crossing.
    """
    vin, level = np.asarray(vin), np.asarray(vout) / vdd
    if level[0] > 0.12 or level[-1] < 0.88:
        raise SystemExit("the level shifter's transfer does not rise through 12 % and 88 %")
    crossings = []
    for target in (0.12, 0.88):
        k = int(np.argmax(level >= target))
        crossings.append(float(np.interp(target, level[k - 1:k + 1], vin[k - 1:k + 1])))
    return {"logic_width": (crossings[1] - crossings[0]) / (2 * np.arctanh(0.76))}


def bias_resistance(voltage):
    return {"bias_resistance": float(voltage / (BIAS_CURRENT - voltage / BIAS_SHUNT))}


def servo_time(time, shaper, shaper_gain, start=LEAK_STEP_START + SERVO_SKIP):
    """Integrator time of the model's servo from the exponential recovery after a leakage step.

    In the model the baseline recovers with servo_time over the shaper gain.
    """
    time, shaper = np.asarray(time), np.asarray(shaper)
    tail = time >= start
    if np.count_nonzero(tail) < 10:
        raise SystemExit("the servo step has too few samples after the step")
    t, v = time[tail] - start, shaper[tail]

    def decay(t, amplitude, tau, final):
        return amplitude * np.exp(-t / tau) + final

    guess = (v[0] - v[-1], (t[-1] - t[0]) / 5, v[-1])
    (amplitude, tau, _), _ = optimize.curve_fit(decay, t, v, p0=guess, maxfev=2000)
    if not tau > 0 or not abs(amplitude) > 1e-4:
        raise SystemExit(f"no recovery after the leakage step (tau {tau:.3g} s, {amplitude:.3g} V)")
    return {"servo_time": float(tau * shaper_gain)}


def hold_currents(leakage, reset, hold_step=0.2, reset_step=0.05):
    """Droop conductance and reset resistance from the currents of the forcing sources.

    A source's current is positive into its positive node, so a held node that leaks down to
    vref draws a negative current from its source and gives a positive conductance.
    """
    if reset >= 0:
        raise SystemExit(f"the reset switch carries no current from held ({reset:.3g} A)")
    return {"droop_conductance": -leakage / hold_step, "reset_resistance": -reset_step / reset}


# DISCRIMINATOR
def decision_knee(source=SOURCE):
    """The model's fixed output-stage knee, read from the Verilog-A source."""
    pattern = r"^\s*localparam\s+real\s+decision_knee\s*=\s*([-+0-9.eE]+)"
    found = re.findall(pattern, Path(source).read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"{source}: no single decision_knee")
    return float(found[0])


def integrate_comparator(params, time, difference, logic, load=HIT_LOAD, knee=None, max_step=EQUATION_STEP * 10,
                         high=False):
    """hit of the model's comparator, integrated in Python from its state at rest.

    difference is shaper_out minus vth on time, logic the vdd_logic level. The rest state is
    taken on the upper branch where high is set and both branches exist. max_step must not
    exceed the narrowest feature of the input.
    """
    p = params
    knee = decision_knee() if knee is None else knee
    tau, width, output = p["comparator_time"], p["comparator_width"], p["hit_resistance"] * load

    def level(decision):
        return 0.5 * (1 + np.tanh(decision / knee))

    def drive(t, feedback):
        return np.tanh((np.interp(t, time, difference) - p["comparator_offset"]
                        + p["comparator_hysteresis"] * feedback) / width)

    # REST STATE
    feedback = 1.0 if high else 0.0
    for _ in range(200):
        feedback = level(drive(time[0], feedback))

    def derivative(t, state):
        decision, feedback, hit = state
        high = level(decision)
        return [(drive(t, feedback) - decision) / tau, (high - feedback) / tau, (high * logic - hit) / output]

    start = [drive(time[0], feedback), feedback, level(drive(time[0], feedback)) * logic]
    solution = integrate.solve_ivp(derivative, (time[0], time[-1]), start, method="LSODA", t_eval=time,
                                   rtol=1e-8, atol=1e-10, max_step=max_step)
    if not solution.success:
        raise SystemExit(f"the comparator's equations did not integrate: {solution.message}")
    return solution.y[2]


def delay_name(overdrive):
    return f"delay_{overdrive * 1e3:.0f}mv"


def trip_delay(time, difference, hit, logic, level, after, longest=np.inf):
    """Time from the input, shaper_out minus vth, rising through a level to hit rising through
    half of vdd_logic, after a time."""
    rising = crossing(time, difference, level, after)
    tripped = rising is not None and crossing(time, hit, logic / 2, rising)
    if not tripped or tripped - rising > longest:
        raise SystemExit(f"the discriminator did not trip on the step after {after * 1e6:.3g} us")
    return tripped - rising


def ramp_levels(time, difference, hit, logic):
    """Input, shaper_out minus vth, where hit rises and then falls through half of vdd_logic."""
    up = crossing(time, hit, logic / 2, time[0])
    down = up and crossing(time, hit, logic / 2, up, rising=False)
    if not down:
        raise SystemExit("the discriminator did not trip and release on the ramp")
    return {"trip": float(np.interp(up, time, difference)), "release": float(np.interp(down, time, difference))}


def ramp_figures(ramp):
    return ramp_levels(ramp["time"], ramp["v(ramp)"] - ramp["v(vth_ramp)"], ramp["v(hit_ramp)"],
                       float(np.median(ramp["v(vdd_logic)"])))


def step_figures(steps, trip):
    logic = float(np.median(steps["v(vdd_logic)"]))
    difference = steps["v(step)"] - steps["v(vth_step)"]
    return {delay_name(overdrive): trip_delay(steps["time"], difference, steps["v(hit_step)"], logic, trip,
                                              start - 10e-9, STEP_LENGTH / 2)
            for start, overdrive in zip(STEP_STARTS, OVERDRIVES)}


def comparator_windows(steps, ramp, figures):
    """The bench's inputs, shaper_out minus vth, on uniform grids: the ramp from RAMP_WINDOW
    below the measured trip to as far above it on the way up, the same about the release on the
    way down, and each step from just before it to three times its measured delay after it."""
    difference = ramp["v(ramp)"] - ramp["v(vth_ramp)"]
    top = ramp["time"][np.argmax(difference)]
    windows = {"ramp": [], "steps": []}
    for level, rising in ((figures["trip"], True), (figures["release"], False)):
        edges = [crossing(ramp["time"], difference, level + sign * RAMP_WINDOW, 0.0 if rising else top, rising)
                 for sign in ((-1, 1) if rising else (1, -1))]
        if None in edges:
            raise SystemExit("the ramp does not pass through the window about the trip or the release")
        time = np.arange(edges[0], edges[1], RAMP_GRID)
        windows["ramp"].append((time, np.interp(time, ramp["time"], difference)))
    for start, overdrive in zip(STEP_STARTS, OVERDRIVES):
        stop = start + min(3 * figures[delay_name(overdrive)] + 20e-9, STEP_LENGTH / 2)
        time = np.arange(start - 20e-9, stop, EQUATION_STEP * 4)
        windows["steps"].append((time, np.interp(time, steps["time"], steps["v(step)"] - steps["v(vth_step)"]),
                                 start))
    return windows


def comparator_guess(figures):
    """Width and time constant of a single-pole tanh comparator with no hysteresis, offset at the
    measured trip, that gives the two delays for ideal steps from vref."""
    delays = [figures[delay_name(overdrive)] for overdrive in OVERDRIVES]

    def logs(width):
        below = np.tanh(-(COMPARATOR_THRESHOLD + figures["trip"]) / width)
        above = [np.tanh(overdrive / width) for overdrive in OVERDRIVES]
        return [np.log((level - below) / level) for level in above]

    widths = np.logspace(-4, 0, 401)
    ratios = np.array([np.divide(*logs(width)) for width in widths])
    width = float(widths[np.argmin(np.abs(np.log(ratios / (delays[0] / delays[1]))))])
    return width, float(delays[1] / logs(width)[1])


def model_comparator(params, windows, logic, trip, knee=None):
    """The discriminator's figures for the model's equations on the bench's inputs, delays timed
    from the input crossing the measured trip. A window in which the model does not switch reads
    its last input or its whole length, so that a trial of the fit still gives a figure."""
    knee = decision_knee() if knee is None else knee
    figures = {}
    for name, (time, difference), high in zip(("trip", "release"), windows["ramp"], (False, True)):
        hit = integrate_comparator(params, time, difference, logic, knee=knee, max_step=10 * RAMP_GRID, high=high)
        switched = crossing(time, hit, logic / 2, time[0], rising=not high)
        extreme = difference[-1]
        figures[name] = float(np.interp(switched, time, difference)) if switched else float(extreme)
    for (time, difference, start), overdrive in zip(windows["steps"], OVERDRIVES):
        hit = integrate_comparator(params, time, difference, logic, knee=knee)
        rising = crossing(time, difference, trip, start - 1e-9)
        tripped = crossing(time, hit, logic / 2, rising) if rising is not None else None
        figures[delay_name(overdrive)] = (tripped - rising) if tripped else time[-1] - start
    return figures


def comparator_errors(modelled, measured):
    """Worst level error in V and worst relative delay error of the model's comparator."""
    levels = max(abs(modelled[name] - measured[name]) for name in ("trip", "release"))
    delays = max(abs(modelled[delay_name(overdrive)] / measured[delay_name(overdrive)] - 1)
                 for overdrive in OVERDRIVES)
    return levels, delays


def fit_comparator(params, figures, windows, logic):
    """Offset, hysteresis, width and time constant that give the measured trip, release and
    step delays on the bench's own inputs."""
    knee = decision_knee()
    names = ("comparator_offset", "comparator_hysteresis", "comparator_width", "comparator_time")

    def trial(values):
        offset, hysteresis, log_width, log_time = values
        return {**params, **dict(zip(names, (offset, hysteresis, np.exp(log_width), np.exp(log_time))))}

    def residual(values):
        modelled = model_comparator(trial(values), windows, logic, figures["trip"], knee)
        return np.array([(modelled["trip"] - figures["trip"]) / 1e-4,
                         (modelled["release"] - figures["release"]) / 1e-4,
                         *((modelled[delay_name(overdrive)] / figures[delay_name(overdrive)] - 1) / 1e-2
                           for overdrive in OVERDRIVES)])

    width, time = comparator_guess(figures)
    start = [figures["trip"], max(figures["trip"] - figures["release"], 0.0), np.log(width), np.log(time)]
    result = optimize.least_squares(residual, start, max_nfev=COMPARATOR_EVALUATIONS, diff_step=1e-3, xtol=1e-4,
                                    x_scale=[1e-3, 1e-3, 1.0, 1.0],
                                    bounds=([-0.1, 0.0, np.log(1e-4), np.log(0.1e-9)],
                                            [0.1, 0.1, np.log(1.0), np.log(1e-6)]))
    return {name: trial(result.x)[name] for name in names}


def hit_resistance(current, hit):
    """Output resistance of a high hit from its level against a current forced into it."""
    resistance = float(np.polyfit(np.asarray(current), np.asarray(hit), 1)[0])
    if not resistance > 0:
        raise SystemExit(f"hit fell as current was forced into it ({resistance:.3g} Ohm)")
    return {"hit_resistance": resistance}


# LINEAR CHANNEL
LINEAR = ("input_resistance", "transimpedance", "outp_time", "feedback_time", "resistor_ratio", "filter_time",
          "amplifier_time")


def channel_system(params, cdetector=CDETECTOR, cload=SHAPER_LOAD):
    """Small-signal state equations of the model, states (in, outp, x, amp, servo, shaper_out)."""
    p = params
    small_signal = 1 + 1e-3  # slope of the slew limiter at rest, as in the model
    tau_out = p["output_resistance"] * cload
    mass = np.eye(6)
    drive = np.zeros((6, 6))
    inject = np.zeros(6)
    capacitance = cdetector + p["injection_capacitance"]
    drive[0, 0] = -1 / (p["input_resistance"] * capacitance)
    inject[0] = 1 / capacitance
    mass[1, 1] = p["outp_time"] + p["feedback_time"]
    mass[1, 3] = -p["feedback_time"]
    drive[1] = [p["transimpedance"] / p["input_resistance"], -1 - p["resistor_ratio"], p["resistor_ratio"], 0, -1, 0]
    mass[2, 2] = p["filter_time"]
    drive[2, 1], drive[2, 2] = 1, -1
    mass[3, 3] = p["amplifier_time"]
    drive[3, 2], drive[3, 3] = small_signal * p["shaper_gain"], -small_signal
    mass[4, 4] = p["servo_time"]
    drive[4, 5] = 1
    mass[5, 5] = tau_out
    drive[5, 3], drive[5, 5] = 1, -1
    state = np.linalg.solve(mass, drive)
    return state, np.linalg.solve(mass, inject)


def amplifier_rate(params, error):
    """The model's slew-limited amplifier drive, as volts a time constant."""
    scale = (params["slew_rise"] if error > 0 else params["slew_fall"]) * params["amplifier_time"]
    ratio = error / scale
    return scale * ratio / (1 + ratio ** 4) ** 0.25 + 1e-3 * error


def integrate_equations(params, time, current, plate_target, cdetector=CDETECTOR, cload=SHAPER_LOAD):
    """The model's own equations about its rest state, with the slew limit and the shaper's
    curvature, integrated in Python. current is the bench current into in and plate_target the
    plate's level above its rest, both on time. Returns shaper_out above its baseline."""
    p = params
    mass = np.diag([cdetector + p["injection_capacitance"], p["outp_time"] + p["feedback_time"], p["filter_time"],
                    p["amplifier_time"], p["servo_time"], p["output_resistance"] * cload, p["plate_time"]])
    mass[0, 6] = -p["injection_capacitance"]
    mass[1, 3] = -p["feedback_time"]
    inverse = np.linalg.inv(mass)

    def derivative(t, state):
        v_in, outp, x, amp, servo, out, plate = state
        signal = v_in / p["input_resistance"]
        error = p["shaper_gain"] * (x + p["shaper_curvature"] * x * x) - amp
        drive = [np.interp(t, time, current) - signal,
                 p["transimpedance"] * signal - (1 + p["resistor_ratio"]) * outp + p["resistor_ratio"] * x - servo,
                 outp - x, amplifier_rate(p, error), out, amp - out, np.interp(t, time, plate_target) - plate]
        return inverse @ np.array(drive)

    solution = integrate.solve_ivp(derivative, (time[0], time[-1]), np.zeros(7), method="LSODA", t_eval=time,
                                   rtol=1e-8, atol=1e-13, max_step=EQUATION_STEP)
    if not solution.success:
        raise SystemExit(f"the model's equations did not integrate: {solution.message}")
    return solution.y[5]


def equation_errors(params, plot):
    """Shaper peaks of the compiled model against its equations, for the bench pulse and the
    injection of one model_equations run, and the comparator's trip time on the bench pulse
    after the pulse's start, in percent."""
    time = np.arange(0, EQUATION_STOP, EQUATION_STEP)
    current = bench_current(time, CHARGE_FC * 1e-15, EQUATION_PULSE)
    logic = float(np.median(plot["v(vdd_logic)"]))
    fire = 0.5 * (1 + np.tanh((np.interp(time, plot["time"], plot["v(inj_fire)"]) - logic / 2) / params["logic_width"]))
    step = float(np.median(plot["v(vinj_hi)"]) - np.median(plot["v(vinj_lo)"]))
    shaper = integrate_equations(params, time, current, step * fire)

    compiled = plot["v(shaper_out)"] - plot["v(vref)"]
    errors = {}
    for name, start, stop in (("pulse", EQUATION_PULSE, EQUATION_INJECTION - 0.01e-6),
                              ("injection", EQUATION_INJECTION, EQUATION_STOP)):
        window = (start - 0.3e-6, start - 0.01e-6)
        ours = find_peak(plot["time"], compiled, window, start, "positive", stop).amplitude
        theirs = find_peak(time, shaper, window, start, "positive", stop).amplitude
        errors[name] = abs(ours / theirs - 1) * 100

    # COMPARATOR TRIP
    difference = (float(np.median(plot["v(vref)"])) + params["baseline_offset"] + shaper
                  - float(np.median(plot["v(vth)"])))
    hit = integrate_comparator(params, time, difference, logic)
    theirs = crossing(time, hit, logic / 2, EQUATION_PULSE)
    ours = crossing(plot["time"], plot["v(hit)"], logic / 2, EQUATION_PULSE)
    if theirs is None or ours is None:
        raise SystemExit("the comparator did not trip on the bench pulse")
    errors["trip"] = abs(ours - theirs) / (theirs - EQUATION_PULSE) * 100
    return errors


def simulate_channel(params, time, current):
    state, inject = channel_system(params)
    system = signal.StateSpace(state, inject[:, None], np.eye(6), np.zeros((6, 1)))
    _, outputs, _ = signal.lsim(system, current, time)
    return {"in": outputs[:, 0], "outp": outputs[:, 1], "x": outputs[:, 2], "shaper_out": outputs[:, 5]}


def bench_current(time, charge, start):
    """The bench's triangular detector pulse: 2 ns up, 8 ns down, charge in coulomb."""
    peak = charge / 5e-9
    return np.interp(time, [start, start + 2e-9, start + 10e-9], [0, peak, 0], left=0, right=0)


def refined_peak(time, value):
    return find_peak(time, value, (time[0], time[1]), time[1], "positive").amplitude


def fit_channel(time, current, measured, params, weights=None):
    """Fit the linear parameters to the measured signals.

    measured maps "in", "outp", "x" and "shaper_out" to signals above their baselines on time.
    """
    weights = weights or {"shaper_out": 1.0, "outp": 0.3, "x": 0.3, "in": 0.1}
    scales = {name: np.abs(measured[name]).max() for name in weights}

    def trial(log_values):
        return {**params, **dict(zip(LINEAR, np.exp(log_values)))}

    def residual(log_values):
        simulated = simulate_channel(trial(log_values), time, current)
        return np.concatenate([weight * (simulated[name] - measured[name]) / scales[name]
                               for name, weight in weights.items()])

    start = np.log([params[name] for name in LINEAR])
    result = optimize.least_squares(residual, start, x_scale=1.0, max_nfev=FIT_EVALUATIONS,
                                    bounds=(start - np.log(20), start + np.log(20)))
    return trial(result.x)


# PEAK DETECTOR DYNAMICS
def held_response(params, time, shaper, vref, held_start, substeps=2):
    """Held voltage of the model's tracking peak detector driven by a shaper waveform.

    Backward Euler with a few Newton steps, because the charger is stiff when its
    transconductance is high.
    """
    p = params
    capacitance = p["hold_capacitance"] + HELD_LOAD
    width, current = p["charger_knee"], p["charger_current"]
    ratio = p["charger_transconductance"] / current

    def charger(error):
        soft = max(error, 0.0) + width * math.log1p(math.exp(-abs(error) / width))
        slope = 1 / (1 + math.exp(-error / width)) if error > -50 * width else 0.0
        drive = math.tanh(soft * ratio)
        return current * drive, current * (1 - drive * drive) * ratio * slope

    fine = np.linspace(time[0], time[-1], (time.size - 1) * substeps + 1)
    drive = np.interp(fine, time, shaper) - vref
    targets = vref + p["pd_offset"] + p["pd_gain"] * drive + p["pd_curvature"] * drive * drive
    steps = np.diff(fine)
    level = float(held_start)
    held = [level]
    for index, step in enumerate(steps):
        previous, target = level, float(targets[index + 1])
        for _ in range(3):
            charge, slope = charger(target - level)
            level -= ((level - previous) * capacitance / step - charge) / (capacitance / step + slope)
        if (index + 1) % substeps == 0:
            held.append(level)
    return np.array(held)


def fit_charger(params, time, shaper, vref, held_start, held_measured):
    """Charger transconductance that gives the measured held peak, by bisection on its logarithm."""
    low, high = np.log(1e-5), np.log(1e-1)

    def held_at_end(log_gm):
        trial = {**params, "charger_transconductance": float(np.exp(log_gm))}
        return held_response(trial, time, shaper, vref, held_start)[-1]

    if held_at_end(high) < held_measured:
        return float(np.exp(high))
    if held_at_end(low) > held_measured:
        return float(np.exp(low))
    for _ in range(CHARGER_BISECTIONS):
        middle = 0.5 * (low + high)
        if held_at_end(middle) < held_measured:
            low = middle
        else:
            high = middle
    return float(np.exp(0.5 * (low + high)))


# FIGURES
def input_time(params, cdetector=CDETECTOR):
    """The fitted input time constant with the detector, which the booster loop sets."""
    return params["input_resistance"] * (cdetector + params["injection_capacitance"])


def gain_error(model_gain, transistor_gain):
    return abs(model_gain / transistor_gain - 1) * 100


def inl(charges, held):
    """Worst deviation from the least-squares line, in percent of the full-scale held value."""
    charges, held = np.asarray(charges, float), np.asarray(held, float)
    if charges.size < 3:
        raise ValueError("an INL needs at least three points")
    slope, offset = np.polyfit(charges, held, 1)
    full_scale = held[np.argmax(charges)]
    return float(np.abs(held - (offset + slope * charges)).max() / abs(full_scale) * 100)


def shaper_gain_mv_fc(raw, start=PULSE_START, baseline=BASELINE, stop=PULSE_START + 0.45e-6, charge_fc=CHARGE_FC):
    plot = read_raw(raw)[-1]
    peak = find_peak(plot["time"], plot["v(shaper_out)"], baseline, start, "positive", stop)
    return peak.amplitude * 1e3 / charge_fc


def inl_points(output, count):
    points = re.findall(r"^inl_point (\d+) (\S+) (\S+) (\S+)\s*$", output, re.M)
    if len(points) != count:
        raise SystemExit(f"the INL sweep printed {len(points)} of {count} points")
    try:
        values = np.array([[float(value) for value in point[1:]] for point in points])
    except ValueError:
        raise SystemExit("the INL sweep printed a point that is not a number") from None
    return values[:, 0], values[:, 1] - values[:, 2]


# CHARACTERISATION
def uniform(plot, name, time):
    """A vector of the plot on the uniform time grid, minus its mean over the baseline window."""
    value = plot[name]
    base = value[(plot["time"] >= BASELINE[0]) & (plot["time"] <= BASELINE[1])].mean()
    return np.interp(time, plot["time"], value) - base


def characterise(folder, header=None, netlist=None):
    """Simulate the blocks as transistors, fit the model and write its .param file in folder."""
    folder = Path(folder)
    if header is None or netlist is None:
        header, netlist = environment()
    if not re.search(r"^\.subckt\s+discriminator\s", Path(netlist).read_text(), re.M | re.I):
        raise SystemExit(f"{netlist} holds no subcircuit discriminator, to which the model's comparator is fitted")
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    params = defaults()
    fitted = set()

    def take(values):
        params.update(values)
        fitted.update(values)

    # BLOCK SWEEPS
    run_deck(folder, "blocks", blocks_deck(header, netlist))
    shaper_dc = read_raw(folder / "shaper_dc.raw")[-1]
    take(shaper_swing(shaper_dc["v(shaper_in)"], shaper_dc["v(shaper_out)"], vdd))
    run_deck(folder, "shaper_step", step_deck(header, netlist))
    step = read_raw(folder / "shaper_step.raw")[-1]
    take(slew_rates(step["time"], step["v(shaper_out)"]))
    pd_dc = read_raw(folder / "pd_dc.raw")[-1]
    take(pd_transfer(pd_dc["v(pd_in)"], pd_dc["v(held_track)"]))
    take(hold_currents(float(np.median(pd_dc["i(vheld_hold)"])), float(np.median(pd_dc["i(vheld_reset)"]))))
    load = read_raw(folder / "shaper_load.raw")[-1]
    take(output_resistance(load["i(i-sweep)"], load["v(shaper_loaded)"]))
    charger = read_raw(folder / "charger.raw")[-1]
    take(charger_limits(charger["v(held_charge)"], charger["i(vheld_charge)"]))
    shifter = read_raw(folder / "shifter.raw")[-1]
    take(logic_width(shifter["v(shift_in)"], shifter["v(shift_out)"], float(np.median(shifter["v(vdd)"]))))
    take(hold_capacitance(complex(read_raw(folder / "hold_ac.raw")[-1]["i(vheld_hold)"][0])))

    # DISCRIMINATOR
    run_deck(folder, "comparator_ramp", comparator_ramp_deck(header, netlist))
    load = read_raw(folder / "comparator_load.raw")[-1]
    take(hit_resistance(load["i(i-sweep)"], load["v(hit_load)"]))
    ramp = read_raw(folder / "comparator_ramp.raw")[-1]
    comparator = ramp_figures(ramp)
    run_deck(folder, "comparator_steps", comparator_step_deck(header, netlist, comparator["trip"]))
    steps = read_raw(folder / "comparator_steps.raw")[-1]
    comparator.update(step_figures(steps, comparator["trip"]))
    logic = float(np.median(steps["v(vdd_logic)"]))
    take(fit_comparator(params, comparator, comparator_windows(steps, ramp, comparator), logic))

    # FRONT END
    run_deck(folder, "front_end", front_end_deck(header, netlist))
    plot = read_raw(folder / "front_end.raw")[-1]
    raw_time = plot["time"]
    rest = (raw_time >= BASELINE[0]) & (raw_time <= BASELINE[1])
    take({"input_drop": float(np.mean(plot["v(vdd)"][rest] - plot["v(in)"][rest]))})
    take({"baseline_offset": float(np.mean(plot["v(shaper_out)"][rest] - plot["v(vref)"][rest]))})
    take({"supply_current": float(-np.mean(plot["i(vsupply)"][rest]))})
    take(bias_resistance(float(np.mean(plot["v(ibias)"][rest]))))

    # INJECTOR AND SERVO
    run_deck(folder, "injector", injector_deck(header, netlist, vdd - params["input_drop"]))
    plot_injector = read_raw(folder / "injector.raw")[-1]
    take(injection(plot_injector["time"], plot_injector["i(vmeter)"],
                            float(np.median(plot_injector["v(vinj_lo)"])), float(np.median(plot_injector["v(vinj_hi)"]))))
    run_deck(folder, "servo_step", servo_deck(header, netlist))
    step_plot = read_raw(folder / "servo_step.raw")[-1]
    take(servo_time(step_plot["time"], step_plot["v(shaper_out)"] - step_plot["v(vref)"], params["shaper_gain"]))

    time = np.arange(0, FIT_STOP - PULSE_START, FIT_STEP)
    measured = {name: uniform(plot, vector, time + PULSE_START)
                for name, vector in (("in", "v(in)"), ("outp", "v(xfront.outp)"), ("x", "v(xfront.xshaper.x)"),
                                     ("shaper_out", "v(shaper_out)"))}
    current = bench_current(time, FIT_CHARGE_FC * 1e-15, 0.0)
    take({name: value for name, value in fit_channel(time, current, measured, params).items() if name in LINEAR})

    # PEAK DETECTOR DYNAMICS
    track = (raw_time >= RESET_RELEASE + 0.05e-6) & (raw_time <= HOLD_START)
    vref = float(np.mean(plot["v(vref)"][track]))
    held_measured = float(np.interp(HELD_READ, raw_time, plot["v(held)"]))
    held_start = float(np.interp(LARGE_START, raw_time, plot["v(held)"]))
    window = np.arange(LARGE_START, HOLD_START, FIT_STEP)
    shaper = np.interp(window, raw_time, plot["v(shaper_out)"])
    take({"charger_transconductance": fit_charger(params, window, shaper, vref, held_start, held_measured)})

    missing = set(wrapper_names()) ^ set(params)
    if missing:
        raise SystemExit(f"the wrapper and the model differ in {', '.join(sorted(missing))}")
    unfitted = set(params) - fitted
    if unfitted:
        raise SystemExit(f"no block bench sets {', '.join(sorted(unfitted))}")
    return write_params(folder / PARAM_FILE, params)


def transistor_inl(folder):
    """The model's INL sweep run on the transistor front end, for a record beside the model's."""
    header, netlist = environment()
    charges = INL_ELECTRONS * ELECTRON_FC
    output = run_deck(folder, "transistor_inl", transistor_inl_deck(header, netlist, inl_control(charges)))
    swept, held = inl_points(output, charges.size)
    for charge, value in zip(swept, held):
        print(f"held_{charge / ELECTRON_FC:.0f}e_mv = {value * 1e3:.6g}")
    print(f"inl_pct = {inl(swept, held):.6g}")
    print(f"held_full_scale_mv = {held[-1] * 1e3:.6g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, _ = environment()
    params_path = characterise(folder)
    transistor = shaper_gain_mv_fc(folder / "front_end.raw", GAIN_START, GAIN_BASELINE, GAIN_STOP)

    # MODEL GAIN
    run_deck(folder, "model_gain", model_deck(header, params_path, "model gain: 16 fC detector pulse", GAIN_STIMULUS,
                                              "tran 0.5n 1.6u\nwrite model_gain.raw v(shaper_out) v(held)"))
    model = shaper_gain_mv_fc(folder / "model_gain.raw")

    # COMPILED MODEL AGAINST ITS EQUATIONS
    run_deck(folder, "model_equations", model_deck(header, params_path, "model against its equations",
                                                   GAIN_STIMULUS, EQUATION_CONTROL, EQUATION_FIRE))
    params = {name: float(value) for name, value in
              re.findall(r"^\.param model_(\w+)=(\S+)$", params_path.read_text(), re.M)}
    errors = equation_errors(params, read_raw(folder / "model_equations.raw")[-1])

    # MODEL INL
    charges = INL_ELECTRONS * ELECTRON_FC
    output = run_deck(folder, "model_inl", model_deck(header, params_path, "model INL: held peak against charge",
                                                      INL_STIMULUS, inl_control(charges)))
    swept, held = inl_points(output, charges.size)
    figures = {"gain_error_pct": gain_error(model, transistor), "gain_mv_fc": model,
               "transistor_gain_mv_fc": transistor, "inl_pct": inl(swept, held),
               "held_full_scale_mv": held[-1] * 1e3, "equation_pulse_error_pct": errors["pulse"],
               "equation_injection_error_pct": errors["injection"], "equation_trip_error_pct": errors["trip"],
               "equation_error_pct": max(errors.values()), "input_time_ns": input_time(params) * 1e9}

    # DISCRIMINATOR AND ITS MODEL
    steps, ramp = (read_raw(folder / name)[-1] for name in ("comparator_steps.raw", "comparator_ramp.raw"))
    comparator = ramp_figures(ramp)
    comparator.update(step_figures(steps, comparator["trip"]))
    modelled = model_comparator(params, comparator_windows(steps, ramp, comparator),
                                float(np.median(steps["v(vdd_logic)"])), comparator["trip"])
    levels, delays = comparator_errors(modelled, comparator)
    figures.update({"discriminator_trip_mv": comparator["trip"] * 1e3,
                    "discriminator_hysteresis_mv": (comparator["trip"] - comparator["release"]) * 1e3,
                    **{f"discriminator_{delay_name(overdrive)}_ns": comparator[delay_name(overdrive)] * 1e9
                       for overdrive in OVERDRIVES},
                    "comparator_level_error_uv": levels * 1e6, "comparator_delay_error_pct": delays * 100})
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if sys.argv[1:] == ["transistor-inl"]:
        transistor_inl(Path(os.environ.get("SIGNOFF_DIR", ".")))
    elif len(sys.argv) == 1:
        main()
    else:
        raise SystemExit("usage: python3 -m easel.model [transistor-inl]")
