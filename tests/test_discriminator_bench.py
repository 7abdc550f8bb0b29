import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "discriminator.sp"
CASES = Path(__file__).parent / "cases" / "discriminator"
CELL = ".include build/netlist/discriminator.spice"

# The bench's ramp rate, threshold and step edge, which the known answers depend on
RATE = 1e3
VREF = 1.2
VTH = 1.25
EDGE = 1e-9

# The behavioural state switches at the first time step past its threshold: up to 50 ns
# late on the ramp (0.05 mV) and a fraction of the 0.5 ns steps on the input edges.
RAMP_STEP_MV = 0.05
EDGE_STEP_NS = 0.15


def case_deck(bench, case):
    """The bench with its cell replaced by a behavioural case and the corner's parameters set."""
    lines = bench.read_text().splitlines()
    if CELL not in lines:
        raise ValueError(f"{bench.name} does not include the discriminator netlist")
    lines[lines.index(CELL)] = f"{case.read_text().rstrip()}\n.include comparator.inc"
    return "\n".join([lines[0], ".param vdd=3.3 vdd_logic=1.2", *lines[1:], ""])


def run_case(name, folder):
    shutil.copy(CASES / "comparator.inc", folder)
    (folder / "case.sp").write_text(case_deck(BENCH, CASES / name))
    run = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    return run.stdout + run.stderr


def figures(output):
    found = re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.M)
    names = [name for name, _ in found]
    assert len(names) == len(set(names)), output
    return {name: float(value) for name, value in found}


def step_delay(offset, overdrive, delay, fast=None):
    """From in crossing the measured trip point to hit, on the bench's 1 ns edge from vref."""
    trip = VTH + offset + RATE * delay
    height = trip + overdrive - VREF
    crossing = (trip - VREF) / height * EDGE
    if fast is None or overdrive < 0.08:
        return delay + ((VTH + offset - VREF) / height * EDGE - crossing)
    return fast + (VTH + offset + 0.08 - VREF) / height * EDGE - crossing


@pytest.mark.parametrize("case, offset, hysteresis, slow, fast, fall, supply, capacitance", [
    ("known.cir", 2e-3, 6e-3, 25e-9, 8e-9, 5e-9, 47.5, 100.0),
    ("below.cir", -3e-3, 4e-3, 30e-9, 12e-9, 3e-9, 32.5, 50.0),
])
def test_figures_of_a_known_comparator(tmp_path, case, offset, hysteresis, slow, fast, fall, supply, capacitance):
    found = figures(run_case(case, tmp_path))
    assert found["trip_error_mv"] == pytest.approx((offset + RATE * slow) * 1e3, abs=RAMP_STEP_MV)
    assert found["hysteresis_mv"] == pytest.approx((hysteresis + RATE * (slow + fall)) * 1e3, abs=2 * RAMP_STEP_MV)
    assert found["delay_10mv_ns"] == pytest.approx(step_delay(offset, 0.01, slow) * 1e9, abs=EDGE_STEP_NS)
    assert found["delay_100mv_ns"] == pytest.approx(step_delay(offset, 0.1, slow, fast) * 1e9, abs=EDGE_STEP_NS)
    assert found["supply_ua"] == pytest.approx(supply, abs=0.05)
    assert found["input_cap_ff"] == pytest.approx(capacitance, abs=0.5)


def test_comparator_that_never_releases_prints_no_hysteresis(tmp_path):
    found = figures(run_case("no_release.cir", tmp_path))
    assert "hysteresis_mv" not in found
    assert found["trip_error_mv"] == pytest.approx(2.025, abs=RAMP_STEP_MV)
    assert found["delay_10mv_ns"] == pytest.approx(25.0, abs=EDGE_STEP_NS)


def test_comparator_that_never_trips_prints_no_trip_point(tmp_path):
    output = run_case("no_trip.cir", tmp_path)
    assert "trip_error_mv" not in figures(output)
    assert re.search(r"error", output, re.I), output


def test_bench_without_the_cell_is_refused(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(BENCH.read_text().replace(CELL, "* no cell"))
    with pytest.raises(ValueError):
        case_deck(broken, CASES / "known.cir")
