import pytest

from easel.loopbench import add_probe, split_net

NETLIST = """.subckt rgc_core in outp vbp_in vdd vss
XMB g1 in vdd vdd sg13_hv_pmos w=720u l=1u
XRB g1 vss vss rppd w=2u l=72u
XM1 outp g1 in in sg13_hv_pmos w=60u
+ l=0.5u ng=6
.ends
.subckt other g1 vss
XM9 vss g1 vss vss sg13_hv_pmos w=1u l=1u
.ends
"""


def test_split_moves_only_the_named_terminal():
    text = split_net(NETLIST, "rgc_core", "g1", "sg13_hv_pmos", 1, "g1_loop")
    assert "XM1 outp g1_loop in in sg13_hv_pmos" in text
    assert "XMB g1 in vdd vdd" in text
    assert "XRB g1 vss vss rppd" in text
    assert "XM9 vss g1 vss vss" in text


def test_split_filters_on_other_terminals():
    text = split_net(NETLIST, "rgc_core", "g1", "sg13_hv_pmos", 0, "g1_drive", where={1: "in"})
    assert "XMB g1_drive in vdd vdd" in text
    assert "XM1 outp g1 in in" in text


def test_split_without_a_match_fails():
    with pytest.raises(SystemExit):
        split_net(NETLIST, "rgc_core", "g1", "sg13_hv_nmos", 1, "g1_loop")
    with pytest.raises(SystemExit):
        split_net(NETLIST, "missing", "g1", "sg13_hv_pmos", 1, "g1_loop")


def test_probe_goes_into_its_subcircuit():
    text = add_probe(NETLIST, "rgc_core", "g1_loop", "g1")
    lines = text.split("\n")
    start = lines.index(".subckt rgc_core in outp vbp_in vdd vss")
    assert lines[start + 1] == "vloop_probe g1_loop g1 dc 0 ac {vac}"
    assert lines[start + 2] == "iloop_probe 0 g1_loop dc 0 ac {iac}"
    with pytest.raises(SystemExit):
        add_probe(NETLIST, "missing", "a", "b")
