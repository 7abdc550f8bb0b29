from easel.headroom import PROBES, deck, probed_devices

TEMPLATE = """* headroom
.include benches/bench_sources.inc
.control
save @n.xfront.xrgc.xms.nsg13_hv_pmos[vds] @n.xfront.xpd.xm4.nsg13_hv_nmos[vds]
.endc
"""


def test_deck_renames_the_devices_and_includes_the_netlist():
    text = deck(TEMPLATE, "/run/cells.spice", "/run/header.spice",
                {"xfront.xrgc.xms.": "x24", "xfront.xpd.xm4.": "x7"})
    assert "@n.xfront.xrgc.x24.nsg13_hv_pmos[vds]" in text
    assert "@n.xfront.xpd.x7.nsg13_hv_nmos[vds]" in text
    assert "xms" not in text and "xm4" not in text
    lines = text.splitlines()
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice",
                          ".include benches/bench_sources.inc"]


EXTRACTED = """.subckt rgc_core in outp vbp_in vdd vss
X24 sdeg vbp_in in vdd sg13_hv_pmos w=8u l=1u
X25 in vbp_in vdd vdd sg13_hv_pmos w=8u l=1u
.ends
.subckt peak_detector in held vref rst rst_b hold_b ib vdd vss
X3 vdd ib vc vdd sg13_hv_pmos w=8u l=2u
X4 ib ib vdd vdd sg13_hv_pmos w=8u l=2u
X5 tail nb vss vss sg13_hv_nmos w=5u l=2u
X6 tail in c1 vss sg13_hv_nmos w=10u l=1u
X7 c2 held tail vss sg13_hv_nmos w=10u l=1u
X8 dmd dm vdd vdd sg13_hv_pmos w=8u l=0.5u
X9 gate dm vdd vdd sg13_hv_pmos w=8u l=0.5u
.ends
"""


def test_devices_are_found_by_their_nets_with_swapped_ends(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    found = probed_devices(netlist)
    assert found == {"xfront.xrgc.xms.": "x24", "xfront.xpd.xm2.": "x3", "xfront.xpd.xm4.": "x5",
                     "xfront.xpd.xm5.": "x6", "xfront.xpd.xm9.": "x8"}
    assert set(found) == set(PROBES)
