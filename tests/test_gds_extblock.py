import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "gds_extblock.py"

# A small rppd as Magic writes it: GatPoly heads, PolyRes body, pSD over both,
# and an NMOS-like poly strip under nSD that must get no EXTBlock.
WRITE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tiny")
def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))
box((5, 0), -250, -5430, 250, -5000)
box((5, 0), -250, 5000, 250, 5430)
box((128, 0), -250, -5000, 250, 5000)
box((14, 0), -430, -5610, 430, 5610)
box((5, 0), 5000, -2000, 5500, 2000)
box((7, 0), 4500, -2500, 6000, 2500)
layout.write(sys.argv[1])
"""

READ = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
region = db.Region(top.begin_shapes_rec(layout.layer(111, 0))).merged()
print(region.count(), region.bbox().left, region.bbox().bottom, region.bbox().right, region.bbox().top)
"""


def python_with_klayout():
    try:
        import klayout.db  # noqa: F401
        return sys.executable
    except ImportError:
        return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def run(*args):
    return subprocess.run([python_with_klayout(), *map(str, args)], capture_output=True, text=True)


def test_extblock_encloses_the_rppd_only(tmp_path):
    source, target = tmp_path / "magic.gds", tmp_path / "fixed.gds"
    assert run("-c", WRITE, source).returncode == 0
    fixed = run(SCRIPT, source, target)
    assert fixed.returncode == 0, fixed.stderr

    # 0.18 um around the poly from head to head (Rppd.d), nothing over the nSD strip
    result = run("-c", READ, target)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1", "-430", "-5610", "430", "5610"]


def test_missing_input_fails(tmp_path):
    result = run(SCRIPT, tmp_path / "absent.gds", tmp_path / "out.gds")
    assert result.returncode != 0
    assert "no such GDS" in result.stderr
    assert not (tmp_path / "out.gds").exists()
