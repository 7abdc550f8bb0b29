import math
import subprocess
from pathlib import Path

import pytest

from easel.rgc_loop import margins, probed_netlist
from tests.test_loop import two_pole_margin

# Magic's flat extraction: one line per finger, MB's drains and M1's gates on g1
EXTRACTED = """.subckt rgc_core in outp vbp_in vdd vss
X0 g1 in vdd vdd sg13_hv_pmos w=10u l=1u
X1 vdd in g1 vdd sg13_hv_pmos w=10u l=1u
X2 g1 vss vss rppd l=72.25u w=2u
X3 outp g1 in in sg13_hv_pmos w=10u l=0.5u
X4 in g1 outp in sg13_hv_pmos w=10u l=0.5u
C0 g1 vss 1.5f
.ends
"""


def test_probe_breaks_the_loop_at_the_gates_of_m1():
    lines = probed_netlist(EXTRACTED).split("\n")
    assert lines[1] == "vloop_probe g1_loop g1 dc 0 ac {vac}"
    assert lines[2] == "iloop_probe 0 g1_loop dc 0 ac {iac}"
    assert "X3 outp g1_loop in in sg13_hv_pmos w=10u l=0.5u" in lines
    assert "X4 in g1_loop outp in sg13_hv_pmos w=10u l=0.5u" in lines
    # the booster's drains, R_B and the wiring stay on the driven side
    assert "X0 g1 in vdd vdd sg13_hv_pmos w=10u l=1u" in lines
    assert "X1 vdd in g1 vdd sg13_hv_pmos w=10u l=1u" in lines
    assert "X2 g1 vss vss rppd l=72.25u w=2u" in lines
    assert "C0 g1 vss 1.5f" in lines


def test_margins_of_a_two_pole_loop(tmp_path):
    deck = Path(__file__).parent / "cases" / "rgc_loop_two_pole.cir"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    load_share = 10e3 / 11e3
    result = margins(tmp_path)
    assert set(result) == {"cin_20p", "cin_50p"}
    for case, capacitance in (("cin_20p", 2e-9), ("cin_50p", 5e-9)):
        pole2 = 1 / (2 * math.pi * capacitance * 1e3 * load_share)
        expected_margin, expected_crossover = two_pole_margin(100 * load_share, 1e3, pole2)
        margin, crossover = result[case]
        assert margin == pytest.approx(expected_margin, abs=0.5)
        assert crossover == pytest.approx(expected_crossover, rel=1e-2)
