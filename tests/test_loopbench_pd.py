import pytest

from easel.loopbench import LOOPS, add_probe, split_net

# Extracted in the way Magic writes it: devices numbered, a charger finger with held as its source
EXTRACTED = """.subckt peak_detector in held vref rst rst_b hold_b ib vdd vss
X0 tail held c2 vss sg13_hv_nmos w=10u l=1u
X1 c2 held tail vss sg13_hv_nmos w=10u l=1u
X2 tail in c1 vss sg13_hv_nmos w=10u l=1u
X3 vdd gate held vdd sg13_hv_pmos w=1.26u l=0.9u
X4 held gate vdd vdd sg13_hv_pmos w=1.26u l=0.9u
X5 held rst vref vss sg13_hv_nmos w=1u l=0.45u
X6 held vss cap_cmim w=46u l=46u
.ends
"""


def split(text):
    loop = LOOPS["pd"]
    moved = f"{loop['net']}_loop"
    text = split_net(text, loop["subckt"], loop["net"], loop["model"], loop["position"], moved, loop.get("where"))
    return add_probe(text, loop["subckt"], moved, loop["net"])


def test_probe_takes_the_pair_gates_only():
    text = split(EXTRACTED)
    assert "X0 tail held_loop c2 vss" in text
    assert "X1 c2 held_loop tail vss" in text
    assert "X2 tail in c1 vss" in text
    assert "X3 vdd gate held vdd" in text
    assert "X4 held gate vdd vdd" in text
    assert "X5 held rst vref vss" in text
    assert "X6 held vss cap_cmim" in text
    assert "vloop_probe held_loop held dc 0 ac {vac}" in text


def test_probe_without_the_pair_fails():
    with pytest.raises(SystemExit):
        split(EXTRACTED.replace("held c2", "x c2").replace("held tail", "x tail"))
