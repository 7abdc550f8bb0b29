from easel.headroom import deck

TEMPLATE = """* headroom
.include benches/bench_sources.inc
.control
save @n.xfront.xrgc.xms.nsg13_hv_pmos[vds] @n.xfront.xpd.xm4.nsg13_hv_nmos[vds]
.endc
"""


def test_deck_renames_the_source_and_includes_the_netlist():
    text = deck(TEMPLATE, "/run/cells.spice", "/run/header.spice", "x24")
    assert "@n.xfront.xrgc.x24.nsg13_hv_pmos[vds]" in text
    assert "xms" not in text
    assert "@n.xfront.xpd.xm4.nsg13_hv_nmos[vds]" in text
    lines = text.splitlines()
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice",
                          ".include benches/bench_sources.inc"]
