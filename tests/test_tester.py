import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from easel import tester

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "tests" / "cases" / "tester_harness.sv"
FAULT = ROOT / "tests" / "faults" / "pd_reset_polarity.patch"


# COUNT AND LOG
def test_count_reads_the_one_count():
    assert tester.count("tester: baseline 2 mV\nFAIL: x (at 5 ns)\nfailures = 1\n") == 1
    assert tester.count("failures = 0") == 0


@pytest.mark.parametrize("output", ["", "failures = \n", "failures = -1\n", "failures = 2\nfailures = 0\n",
                                    "failures = 3 of 4\n"])
def test_count_refuses_a_missing_or_doubled_count(output):
    with pytest.raises(ValueError):
        tester.count(output)


def test_errors_skip_the_tester_lines():
    output = "\n".join(["FAIL: first injection: held 80 mV above the baseline, expected 170.0 mV within 15 % (at 7 ns)",
                        "tester: baseline 1 mV from vref", "Note: Simulation executed from .control section",
                        "Error: no such vector v(held)", "doAnalyses: TRAN:  Timestep too small",
                        "Icarus shim failed in function dlopen: No such file"])
    assert tester.errors(output) == ["Error: no such vector v(held)", "doAnalyses: TRAN:  Timestep too small",
                                     "Icarus shim failed in function dlopen: No such file"]


def test_reversals_within_a_step_pass():
    output = "\n".join(["Instance: atester   Message: XSPICE time is behind vtime:",
                        "Error: time reversal (0.0002135->0.0002134849777) in Icarus Shim VPI!",
                        "Error: time reversal (0.0002135->0.0002134922342) in Icarus Shim VPI!"])
    assert tester.reversals(output) == pytest.approx([15.0223e-9, 7.7658e-9])
    assert tester.errors(output) == []


def test_a_reversal_of_a_step_fails():
    output = "Error: time reversal (0.0002135->0.000213475) in Icarus Shim VPI!"
    assert tester.errors(output) == ["the Verilog ran 25 ns ahead of ngspice"]


def test_speedup():
    assert tester.speedup(300.0, 12.0) == pytest.approx(25.0)
    with pytest.raises(ValueError):
        tester.speedup(300.0, 0.0)


# DECK
def expression(deck, name):
    return re.search(rf"^{name} \S+ 0 v=(.*)$", deck, re.M)[1]


def evaluate(text, **voltages):
    text = re.sub(r"v\((\w+)\)", lambda match: repr(voltages[match[1]]), text)
    return eval(text, {"__builtins__": {}}, {"floor": math.floor, "min": min, "max": max})


def code_bits(deck, held, vref=1.2):
    code = evaluate(expression(deck, "bcode"), held=held, vref=vref)
    bits = [evaluate(expression(deck, f"bdigit_{bit}"), code=float(code)) for bit in range(tester.DIGITS)]
    return code, sum(bit << index for index, bit in enumerate(bits))


@pytest.mark.parametrize("held, code", [(1.2, 512), (1.3704, 682), (1.37051, 683), (1.1969, 509),
                                        (0.5, 0), (1.9, 1023), (1.7115, 1023)])
def test_digitiser_codes(held, code):
    deck = tester.deck("transistor", [], "header.spice", "cells.spice")
    assert code_bits(deck, held) == (code, code)


def test_deck_has_one_input_and_one_output_vector():
    deck = tester.deck("model", [Path("channel.param")], "header.spice", "cells.spice")
    cosim = [line for line in deck.split("\n") if line.startswith("atester ")]
    assert len(cosim) == 1
    vectors = re.findall(r"\[([^\]]*)\]", cosim[0])
    assert len(vectors) == 2
    assert vectors[0].split() == [f"code_{bit}" for bit in reversed(range(tester.DIGITS))] + ["hit_d"]
    assert vectors[1].split() == ["pd_reset_d", "pd_hold_d", "inj_fire_d", "vinj_select_d", "bench_pulse_d",
                                  "done_d", "self_trig_d", "hit_seen_d"]
    assert "+ front_end_model" in deck and ".include channel.param" in deck


def verilog_ports(path, module):
    text = path.read_text()
    header = re.search(rf"module {module} #\(.*?\n\) \((.*?)\n\);", text, re.S)[1]
    return re.findall(r"^\s*(input|output)\s+logic\s+(?:\[\d+:\d+\]\s+)?(\w+)", header, re.M)


def test_vectors_follow_the_port_order():
    # d_cosim maps each vector onto the module's inputs or outputs in their declared order.
    ports = verilog_ports(ROOT / "benches" / "tester" / "tester_top.sv", "tester_top")
    deck = tester.deck("model", [], "header.spice", "cells.spice")
    cosim = re.search(r"^atester (.*\n\+.*)$", deck, re.M)[1].replace("\n+", " ")
    inputs, outputs = (vector.split() for vector in re.findall(r"\[([^\]]*)\]", cosim))
    assert [name for direction, name in ports if direction == "input"] == ["held_code", "hit"]
    assert inputs[-1] == "hit_d"
    assert [f"{name}_d" for direction, name in ports if direction == "output"] == outputs


def test_channel_ports():
    # Both subcircuits carry vth and hit after inj_fire, and the deck wires them in that order.
    order = "in shaper_out held vref ibias vinj_lo vinj_hi pd_reset pd_hold inj_fire vth hit vdd vdd_logic vss".split()
    for name, subckt in (("front_end.spice", "front_end"), ("front_end_model.spice", "front_end_model")):
        text = (ROOT / "spice" / name).read_text().replace("\n+", " ")
        assert re.search(rf"^\.subckt {subckt} (.*)$", text, re.M)[1].split() == order
    deck = tester.deck("transistor", [], "header.spice", "cells.spice").replace("\n+", " ")
    pins = re.search(r"^xfront (.*)$", deck, re.M)[1].split()
    assert pins[-1] == "front_end" and len(pins) == len(order) + 1
    wired = dict(zip(order, pins))
    assert (wired["vth"], wired["hit"], wired["vinj_hi"], wired["vss"]) == ("vth", "hit", "vinj_tester", "0")
    assert re.search(r"^ahit \[hit\] \[hit_d\] hit_in$", deck, re.M)
    assert "vth_source vth_s 0 1.25" in (ROOT / "benches" / "bench_sources.inc").read_text()


def test_pulse_charge():
    deck = tester.deck("transistor", [], "header.spice", "cells.spice")
    amps = float(re.search(r"^bpulse 0 in i=(\S+)\*v\(pulse_s\)$", deck, re.M)[1])
    assert amps * tester.PULSE_NS * 1e-9 == pytest.approx(tester.CALIBRATION_FC * 1e-15)


# TESTER PROGRAM ON A BEHAVIOURAL CHANNEL
def run_harness(folder, sequencer=ROOT / "rtl" / "tm_sequencer.sv", **parameters):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    settings = [f"-Ptester_harness.{name}={value}" for name, value in parameters.items()]
    sources = [HARNESS, ROOT / "benches" / "tester" / "tester_top.sv", ROOT / "benches" / "tester" / "tester.sv",
               sequencer]
    program = folder / "harness.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tester_harness", *settings,
                    "-o", str(program), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", program.name], cwd=folder, capture_output=True, text=True, check=True)
    return result.stdout


def failed(output):
    return [line for line in output.split("\n") if line.startswith("FAIL: ")]


def test_tester_passes_a_working_channel(tmp_path):
    output = run_harness(tmp_path)
    assert tester.count(output) == 0, output
    assert "second injection, 8.0 fC, mean of 2 readings 85.0 mV above the baseline" in output
    assert output.count("second injection, reading") == 2
    assert output.count("above the baseline, hit_seen 1") == 4
    assert "self-triggered event, held 170 mV above the baseline, expected 170.0 mV" in output


def test_tester_averages_its_readings(tmp_path):
    # Readings 10 mV either side of 85 mV are each 12 % off, and their mean is exact.
    output = run_harness(tmp_path, TOLERANCE=0.02, WOBBLE_MV=10.0)
    assert tester.count(output) == 0, output
    assert "second injection, reading 1, held 95 mV" in output
    assert "second injection, reading 2, held 75 mV" in output
    assert "mean of 2 readings 85.0 mV" in output


def test_tester_judges_the_mean_at_its_tolerance(tmp_path):
    # Three readings that alternate 10 mV either side leave the second injection's mean
    # 3.3 mV low, 3.9 % at 8 fC.
    output = run_harness(tmp_path, TOLERANCE=0.02, READINGS=3, WOBBLE_MV=10.0)
    assert "mean of 3 readings" in output
    assert tester.count(output) >= 1, output
    assert any("within 2.0 %" in line for line in failed(output)), output


def test_tester_counts_a_wrong_expected_value(tmp_path):
    output = run_harness(tmp_path, TESTER_HALF=1.1)
    assert tester.count(output) == 1, output
    assert failed(output)[0].startswith("FAIL: second injection: mean held 85.0 mV above the baseline, expected 170.0 mV")


def test_tester_counts_a_weak_injector(tmp_path):
    output = run_harness(tmp_path, VINJ_FULL=1.08)
    assert tester.count(output) == 1, output
    assert failed(output)[0].startswith("FAIL: first injection:")


# HIT_SEEN AND SELF-TRIGGERED READOUT
def test_tester_counts_a_hit_that_never_rises(tmp_path):
    output = run_harness(tmp_path, THRESHOLD_MV=1e6)
    assert tester.count(output) == 5, output
    assert sum("hit_seen 0 at ready" in line for line in failed(output)) == 4, output
    assert failed(output)[-1].startswith("FAIL: self-triggered event: ready never rose after the pulse")


def test_tester_counts_an_8_fc_injection_below_the_threshold(tmp_path):
    # 120 mV lies between the 8 fC pulse (85 mV) and the 16 fC pulse (170 mV).
    output = run_harness(tmp_path, THRESHOLD_MV=120.0)
    assert tester.count(output) == 2, output
    assert all(line.startswith("FAIL: second injection, reading") and "hit_seen 0 at ready" in line
               for line in failed(output)), output


def test_tester_counts_a_late_hit_in_self_triggered_readout(tmp_path):
    # A hit after the detector's peak releases the reset too late, so the self-triggered event
    # reads the baseline, while every test-mode check holds.
    output = run_harness(tmp_path, TRIP_NS=150)
    assert tester.count(output) == 1, output
    assert failed(output)[0].startswith("FAIL: self-triggered event: held 0 mV above the baseline, expected 170.0 mV "
                                        "within 15.0 %")


@pytest.mark.xfail(strict=True, reason="hit_seen takes the rising edge of hit inside the inj_fire window, so a hit "
                   "that is high from power-up never sets it; the channel fails the set checks and the "
                   "self-triggered event instead (next test)")
def test_tester_counts_a_hit_stuck_high_before_the_injection(tmp_path):
    output = run_harness(tmp_path, THRESHOLD_MV=-100.0)
    assert any("before the injection" in line for line in failed(output)), output


def test_tester_counts_a_hit_stuck_high(tmp_path):
    output = run_harness(tmp_path, THRESHOLD_MV=-100.0)
    assert tester.count(output) == 5, output
    assert sum("hit_seen 0 at ready" in line for line in failed(output)) == 4, output
    assert failed(output)[-1].startswith("FAIL: self-triggered event: ready never rose after the pulse")


def test_tester_reports_a_missing_count(tmp_path):
    output = run_harness(tmp_path, LIMIT_US=100)
    with pytest.raises(ValueError):
        tester.count(output)


def sequencer_copy(folder, change=None):
    copy = folder / "tm_sequencer.sv"
    shutil.copy(ROOT / "rtl" / "tm_sequencer.sv", copy)
    if change:
        old, new = change
        text = copy.read_text()
        assert text.count(old) == 1
        copy.write_text(text.replace(old, new))
    return copy


def test_tester_counts_the_planted_polarity_fault(tmp_path):
    copy = sequencer_copy(tmp_path)
    patched = FAULT.read_text().replace("rtl/tm_sequencer.sv", "tm_sequencer.sv")
    subprocess.run(["patch", "-p1"], input=patched, cwd=tmp_path, text=True, check=True, capture_output=True)
    output = run_harness(tmp_path, sequencer=copy)
    assert tester.count(output) > 0, output
    assert "FAIL: calibration pulse: 0 mV for 16.0 fC" in output


@pytest.mark.parametrize("change, message", [
    (("ready_state <= (state_next == READY);", "ready_state <= 1'b0;"), "first injection: ready never rose"),
    (("pd_hold     <= (state_next == HOLD) || (state_next == READY) || (state_next == DONE);",
      "pd_hold     <= (state_next == HOLD) || (state_next == READY);"), "pd_hold fell while the detector tracks"),
    (("if (!test_sync) begin\n                    state_next = RESET;",
      "if (!test_sync) begin\n                    state_next = IDLE;"),
     "leaving test mode from READY: 0 clocks of RESET"),
    (("assign seen_clear_n = rst_sync_n & ~reset_clocked;", "assign seen_clear_n = rst_sync_n;"),
     "first injection, reading 2: hit_seen 1 before the injection"),
    (("localparam int RESET_CLOCKS = 2;", "localparam int RESET_CLOCKS = 6;"),
     "self-triggered event: ready never rose after the pulse"),
    (("assign release_clock = start ^ self_enable;", "assign release_clock = start;"),
     "self-triggered event: ready stayed high after start rose"),
    (("assign reset_drive = reset_clocked | (self_enable & ~hit_latch);", "assign reset_drive = reset_clocked;"),
     "leaving test mode from TRACK, 5 clocks after READY: pd_reset pd_hold inj_fire ready 0000, expected 1000"),
])
def test_tester_counts_a_broken_sequencer(tmp_path, change, message):
    output = run_harness(tmp_path, sequencer=sequencer_copy(tmp_path, change))
    assert tester.count(output) > 0, output
    assert any(message in line for line in failed(output)), output
