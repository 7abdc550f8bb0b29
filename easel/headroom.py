"""Saturation margins of the front end at rest, from benches/headroom.sp.

The deck names each probed device as in the schematic. An extracted cell numbers its devices
and may swap a finger's drain and source, so each device is found by its gate and channel
nets in the simulated netlist and renamed in a copy.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from easel.post import gate_devices

ROOT = Path(__file__).resolve().parent.parent

# Probe prefix in the deck: subcircuit, gate, drain and source, model
PROBES = {
    "xfront.xrgc.xms.": ("rgc_core", "vbp_in", ("in", "sdeg"), "sg13_hv_pmos"),
    "xfront.xpd.xm2.": ("peak_detector", "ib", ("vc", "vdd"), "sg13_hv_pmos"),
    "xfront.xpd.xm4.": ("peak_detector", "nb", ("tail", "vss"), "sg13_hv_nmos"),
    "xfront.xpd.xm5.": ("peak_detector", "in", ("c1", "tail"), "sg13_hv_nmos"),
    "xfront.xpd.xm9.": ("peak_detector", "dm", ("dmd", "vdd"), "sg13_hv_pmos"),
}


def deck(template, netlist, header, devices):
    """The deck with each probe prefix renamed to the device found for it."""
    text = template
    for prefix, device in devices.items():
        text = text.replace(prefix, prefix.rsplit(".", 2)[0] + f".{device}.")
    text = re.sub(r"^(\.include benches/bench_sources\.inc)$",
                  f".include {header}\n.include {netlist}\n\\1", text, count=1, flags=re.M)
    return text


def probed_devices(netlist):
    return {prefix: gate_devices(netlist, subckt, gate, model, ends)[0]
            for prefix, (subckt, gate, ends, model) in PROBES.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
    path = folder / "headroom.sp"
    path.write_text(deck((ROOT / "benches" / "headroom.sp").read_text(), netlist, header, probed_devices(netlist)))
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
