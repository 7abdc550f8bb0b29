import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def netlist(tmp_path, *extra):
    output = tmp_path / "pair.spice"
    subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "spice_netlist.py"), str(CASES / "two_cells.json"),
         "--cells", str(CASES / "two_cells.spice"), "--top", "pair", "--ports", "a,b,y",
         "--power", "vdd_logic", "--ground", "vss", "--target", "test", "-o", str(output), *extra],
        check=True,
    )
    return output.read_text().splitlines()


def test_cells_follow_library_pin_order(tmp_path):
    lines = netlist(tmp_path)
    assert "XU1 n5 a b vdd_logic vss nand_pair" in lines
    assert "XU2 y n5 vdd_logic vss plain_inv" in lines


def test_no_inner_capacitors_unless_asked(tmp_path):
    assert not [line for line in netlist(tmp_path) if line.startswith("CU")]


def test_inner_capacitors_only_on_nodes_inside_cells(tmp_path):
    caps = [line for line in netlist(tmp_path, "--inner-cap", "5f") if line.startswith("CU")]
    # mid is the only node inside nand_pair; plain_inv names its supply pins in lower case,
    # which are still its ports.
    assert caps == ["CU1_mid XU1.mid vss 5f"]
