"""Saturation margins of the front end at rest, from benches/headroom.sp.

The deck names the in source as in the schematic. An extracted rgc_core numbers its devices,
so the source is found by its gate on vbp_in in the simulated netlist and renamed in a copy.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from easel.post import gate_devices

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "xfront.xrgc.xms."


def deck(template, netlist, header, source):
    text = template.replace(SOURCE, f"xfront.xrgc.{source}.")
    text = re.sub(r"^(\.include benches/bench_sources\.inc)$",
                  f".include {header}\n.include {netlist}\n\\1", text, count=1, flags=re.M)
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
    source = gate_devices(netlist, "rgc_core", "vbp_in", "sg13_hv_pmos")[0]
    path = folder / "headroom.sp"
    path.write_text(deck((ROOT / "benches" / "headroom.sp").read_text(), netlist, header, source))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "headroom.log").write_text(output)
    figures = re.findall(r"^(\w+_mv) = (\S+)$", result.stdout, re.M)
    if result.returncode != 0 or "error" in output.lower() or len(figures) != 6:
        raise SystemExit(f"ngspice failed on {path}; see headroom.log")
    for name, value in figures:
        print(f"{name} = {float(value):.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        raise SystemExit("usage: python3 -m easel.headroom")
    main()
