"""Production tester bench: the tester program and the sequencer RTL in d_cosim around the channel."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from easel.ngspice import environment

ROOT = Path(__file__).resolve().parent.parent

# The channel that the sequencer_bench row judges: "transistor" or "model".
ROW_CHANNEL = "model"

# The model is judged tighter than the specification's 15 %, because it has neither mismatch nor
# noise. The model decks also run at a tighter tolerance than the transistor decks: an injection
# moves the 50 pF input by about 0.3 mV, which reltol 1e-4 at 2.55 V would accept as error.
# The transistor channel runs two readings an injection, to keep its run short; production runs
# the program's default.
CHANNELS = {
    "transistor": {"subckt": "front_end", "include": ["spice/front_end.spice", "spice/wire_loads.spice"],
                   "tolerance": 0.15, "readings": 2, "options": ""},
    "model": {"subckt": "front_end_model", "include": ["spice/front_end_model.spice"],
              "tolerance": 0.02, "readings": 8, "options": ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"},
}

SOURCES = ["rtl/tm_sequencer.sv", "benches/tester/tester_top.sv", "benches/tester/tester.sv"]

# TESTER SETTINGS
CALIBRATION_FC = 16.0
PULSE_NS = 5
INJECTION_FF = 160.0
VINJ_FULL = 1.1
VINJ_HALF = 1.05
DIGITS = 10
CODE_OFFSET = 512

# The program raises done after its count, which stops the run at 246.5 us with one reading an
# injection and 62 us later for every further reading of each of its two injections. Every wait
# in it is bounded, and with each at its bound the program ends before 275 us plus 70 us a
# further reading, so a run that reaches stop_us has hung.
def stop_us(readings):
    return 330 + 2 * 70 * (readings - 1)


STEP_NS = 20

DECK = """* tester: production tester program and sequencer in d_cosim, {channel} channel
.include {header}
.include {netlist}
{options}
.param cdetector=50p ibias=10u ileak=100n
.include {root}/benches/bench_sources.inc
{includes}

* CHANNEL
* The tester drives vinj_hi on its own net, so the bench's fixed level stays unconnected.
xfront in shaper_out held vref ibias vinj_lo vinj_tester pd_reset pd_hold inj_fire vth hit vdd vdd_logic 0
+ {subckt}
xc_hit hit 0 cparasitic c=20f

* TESTER AND SEQUENCER
* d_cosim runs the Verilog after each accepted step and cuts the step back to an output inside
* it. When ngspice then takes shorter steps, the Icarus shim reports a time reversal and the
* Verilog stays ahead by part of a step, which the bench bounds. Longer delays than 1 ns stopped
* the transistor run with "timestep too small" at logic edges.
atester [{codes} hit_d] [pd_reset_d pd_hold_d inj_fire_d vinj_select_d bench_pulse_d done_d self_trig_d hit_seen_d]
+ tester_program
.model tester_program d_cosim simulation="ivlng" sim_args=["tester.vvp"] delay=1n
adone [done_d] [done] done_out
.model done_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n

* SEQUENCER OUTPUTS
* d_cosim holds its outputs at 0 until the Verilog runs, so pd_reset is low in the operating
* point and held is set there instead, because it has no other DC path. The bridges drive the
* logic pins directly, because a series resistor with a pin's capacitance makes a node of a few
* ps that can stop the transistor run with "timestep too small" at an edge.
.ic v(held)=1.2
alogic [pd_reset_d pd_hold_d inj_fire_d self_trig_d hit_seen_d] [pd_reset pd_hold inj_fire self_trig hit_seen]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={{vdd_logic}} out_undef=0 t_rise=1n t_fall=1n

* DISCRIMINATOR
ahit [hit] [hit_d] hit_in
.model hit_in adc_bridge in_low={{vdd_logic/2}} in_high={{vdd_logic/2}} rise_delay=1n fall_delay=1n

* INJECTION LEVEL
alevel [vinj_select_d] [vinj_tester_s] level_out
.model level_out dac_bridge out_low={vinj_half} out_high={vinj_full} out_undef={vinj_full}
+ t_rise=1n t_fall=1n
rinj_tester vinj_tester_s vinj_tester 100

* BENCH PULSE
* Equal edges make the pulse's charge its current times the logic pulse's width.
apulse [bench_pulse_d] [pulse_s] pulse_out
.model pulse_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n
bpulse 0 in i={pulse_amps}*v(pulse_s)

* DIGITISER
* Held minus vref in 1 mV steps, offset binary. The half step keeps each bit clear of the
* rounding of the code node.
bcode code 0 v=min(max(floor(1000*(v(held)-v(vref))+{offset}.5), 0), {full})
{digits}
adigitiser [{digit_nodes}] [{codes}] digitiser
.model digitiser adc_bridge in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n

.control
set num_threads=1
save v(held) v(shaper_out) v(vref) v(pd_reset) v(pd_hold) v(inj_fire) v(vinj_tester) v(pulse_s) v(done)
save v(hit) v(self_trig) v(hit_seen)
stop when v(done) > 0.5
tran {step}n {stop}u
write tester.raw
.endc
.end
"""

ERROR = re.compile(r"^\s*(error|fatal)\b|^\s*\S*error:|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|unable to open|no such command|cannot open|icarus shim failed|"
                   r"event is in the past|impossible delay|mismatched", re.I | re.M)
REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!$", re.M)
BEHIND = "XSPICE time is behind vtime"
COUNT = re.compile(r"^failures = (\d+)$", re.M)


def vinj_lo():
    text = (ROOT / "benches" / "bench_sources.inc").read_text()
    found = re.findall(r"^vinj_lo_source\s+\S+\s+0\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SystemExit("no single vinj_lo_source level in benches/bench_sources.inc")
    return float(found[0])


def compile_tester(output, channel, readings=None):
    """Compile the tester with its settings, the same ones that the deck is written with."""
    settings = {"CALIBRATION_FC": CALIBRATION_FC, "INJECTION_FF": INJECTION_FF, "VINJ_LO": vinj_lo(),
                "VINJ_FULL": VINJ_FULL, "VINJ_HALF": VINJ_HALF, "PULSE_NS": PULSE_NS, "CODE_OFFSET": CODE_OFFSET,
                "TOLERANCE": CHANNELS[channel]["tolerance"], "READINGS": readings or CHANNELS[channel]["readings"]}
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tester_top",
               *(f"-Ptester_top.{name}={value}" for name, value in settings.items()), "-o", str(output),
               *(str(ROOT / source) for source in SOURCES)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit("iverilog not found") from None
    if result.returncode != 0 or result.stderr.strip():
        raise SystemExit(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def deck(channel, includes, header, netlist, readings=None):
    codes = " ".join(f"code_{bit}" for bit in reversed(range(DIGITS)))
    nodes = " ".join(f"digit_{bit}" for bit in reversed(range(DIGITS)))
    digits = "\n".join(f"bdigit_{bit} digit_{bit} 0 v=floor((v(code)+0.5)/{2 ** bit})"
                       f"-2*floor((v(code)+0.5)/{2 ** (bit + 1)})" for bit in range(DIGITS))
    return DECK.format(channel=channel, header=header, netlist=netlist, root=ROOT, options=CHANNELS[channel]["options"],
                       includes="\n".join(f".include {path}" for path in includes),
                       subckt=CHANNELS[channel]["subckt"], codes=codes, digit_nodes=nodes, digits=digits,
                       vinj_half=VINJ_HALF, vinj_full=VINJ_FULL,
                       pulse_amps=f"{CALIBRATION_FC * 1e-15 / (PULSE_NS * 1e-9):.6g}",
                       offset=CODE_OFFSET, full=2 ** DIGITS - 1, step=STEP_NS,
                       stop=stop_us(readings or CHANNELS[channel]["readings"]))


def channel_includes(channel, folder):
    paths = [ROOT / path for path in CHANNELS[channel]["include"]]
    if channel == "model":
        from easel.model import characterise
        paths.insert(0, Path(characterise(folder)))
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SystemExit(f"missing for the {channel} channel: {', '.join(missing)}")
    return paths


def count(output):
    """The tester's failure count from the simulation's output."""
    found = COUNT.findall(output)
    if len(found) != 1:
        raise ValueError(f"expected one failure count, found {len(found)}")
    return int(found[0])


def reversals(output):
    """How far, in seconds, the Verilog ran ahead of ngspice each time that the shim reported it."""
    return [float(ahead) - float(behind) for ahead, behind in REVERSAL.findall(output)]


def errors(output):
    lines = [line for line in output.split("\n")
             if not line.startswith(("FAIL: ", "tester: ")) and not REVERSAL.match(line) and BEHIND not in line]
    found = [line.strip() for line in lines if ERROR.search(line)]
    # The tester reads held at least 400 ns after the last change of a logic output, so the
    # Verilog may run ahead of ngspice by less than one step without changing a reading.
    found += [f"the Verilog ran {ahead * 1e9:.3g} ns ahead of ngspice" for ahead in reversals(output)
              if not 0 < ahead < STEP_NS * 1e-9]
    return found


def simulate(channel, folder, readings=None):
    """Run the tester on one channel in its own folder. Returns the failure count and the seconds taken."""
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = environment()
    compile_tester(folder / "tester.vvp", channel, readings)
    path = folder / "tester.sp"
    path.write_text(deck(channel, channel_includes(channel, folder), header, netlist, readings))
    began = time.perf_counter()
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SystemExit("ngspice not found") from None
    seconds = time.perf_counter() - began
    output = result.stdout + result.stderr
    (folder / "tester.log").write_text(output)
    found = errors(output)
    if result.returncode != 0 or found:
        raise SystemExit(f"ngspice failed on {path} ({'; '.join(found[:3]) or f'exit code {result.returncode}'}); "
                         f"see tester.log")
    try:
        failures = count(result.stdout)
    except ValueError as error:
        raise SystemExit(f"{path}: {error}; see tester.log") from None
    for line in result.stdout.split("\n"):
        if line.startswith("FAIL: "):
            print(f"{channel}: {line}", file=sys.stderr)
    if reversals(output):
        print(f"{channel}: the Verilog ran ahead of ngspice {len(reversals(output))} times, by at most "
              f"{max(reversals(output)) * 1e9:.3g} ns", file=sys.stderr)
    return failures, seconds


def speedup(transistor_seconds, model_seconds):
    if not transistor_seconds > 0 or not model_seconds > 0:
        raise ValueError("run times must be positive")
    return transistor_seconds / model_seconds


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "speed"):
        raise SystemExit("usage: python3 -m easel.tester {model,speed}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if argv[1] == "model":
        failures, _ = simulate(ROW_CHANNEL, folder)
        print(f"failures = {failures}")
        return
    # Both channels run the same sequence, with the transistor channel's count of readings, so that
    # their times compare.
    figures = {}
    readings = CHANNELS["transistor"]["readings"]
    for channel in ("transistor", "model"):
        figures[f"{channel}_failures"], figures[f"{channel}_seconds"] = simulate(channel, folder / channel, readings)
    figures["speedup"] = speedup(figures["transistor_seconds"], figures["model_seconds"])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
