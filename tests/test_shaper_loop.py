import math
import shutil
import subprocess
from pathlib import Path

import pytest

from easel.loopbench import split_net
from easel.rawfile import RawFileError
from easel.shaper_loop import margin, probed_netlist, source_side
from tests.test_loop import two_pole_margin

CASES = Path(__file__).parent / "cases"

# Magic's flat extraction: one line per finger, some with drain and source exchanged
EXTRACTED = """.subckt shaper in out vref ib vdd vss
X4 out vbnc f2 vss sg13_hv_nmos w=10u l=0.5u
X31 f2 vbnc out vss sg13_hv_nmos w=10u l=0.5u
X39 b2 vbpc out vdd sg13_hv_pmos w=10u l=0.5u
X49 out vbpc b2 vdd sg13_hv_pmos w=10u l=0.5u
X29 out in cap_cmim l=4u w=4u
X67 net_1 out vss rppd l=80.64u w=1u
Cw61 in out 0.83f
.ends
"""


def test_probe_takes_every_finger_of_the_output():
    lines = probed_netlist(EXTRACTED).split("\n")
    assert lines[1] == "vloop_probe out out_loop dc 0 ac {vac}"
    assert lines[2] == "iloop_probe 0 out dc 0 ac {iac}"
    for finger in ("X4 out_loop vbnc f2", "X31 f2 vbnc out_loop", "X39 b2 vbpc out_loop", "X49 out_loop vbpc b2"):
        assert any(line.startswith(finger) for line in lines), finger
    # C1, RF1 and the wiring stay on the load side
    assert "X29 out in cap_cmim l=4u w=4u" in lines
    assert "X67 net_1 out vss rppd l=80.64u w=1u" in lines
    assert "Cw61 in out 0.83f" in lines


def test_split_with_one_position_leaves_exchanged_fingers():
    text = split_net(EXTRACTED, "shaper", "out", "sg13_hv_[np]mos", 0, "out_loop")
    assert "X31 f2 vbnc out vss" in text
    assert "X4 out_loop vbnc f2 vss" in text


def test_margin_of_a_two_pole_loop(tmp_path):
    run = subprocess.run(["ngspice", "-b", str(CASES / "shaper_loop_two_pole.cir")], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    load_share = 10e3 / 11e3
    pole2 = 1 / (2 * math.pi * 2e-9 * 1e3 * load_share)
    expected_margin, expected_crossover = two_pole_margin(100 * load_share, 1e3, pole2)
    pm, crossover = margin(tmp_path)
    assert pm == pytest.approx(expected_margin, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=1e-2)

    # A cut raw file must fail
    raw = tmp_path / "loop_current.raw"
    raw.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    with pytest.raises(RawFileError):
        margin(tmp_path)


def test_margin_without_runs_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        margin(tmp_path)


def test_source_side_needs_every_cell(tmp_path):
    for name in ("rgc_core", "div_mirror", "servo_ota"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} a b\nr1 a b 1k\n.ends\n.end\n")
    with pytest.raises(SystemExit, match="bias.spice"):
        source_side(tmp_path)

    (tmp_path / "bias.spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(SystemExit, match="no subcircuit bias"):
        source_side(tmp_path)

    (tmp_path / "bias.spice").write_text(".subckt bias a b\nr1 a b 1k\n.ends\n.end\n")
    text = source_side(tmp_path)
    assert ".end\n" not in text.replace(".ends", "")
    assert text.count(".subckt") == 4
