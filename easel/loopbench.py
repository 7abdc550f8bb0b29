"""Loop-gain benches: Tian's probe placed in a copy of the signed-off netlist."""

import os
import re
import sys
from pathlib import Path

from easel.loop import phase_margin, tian_loop_gain
from easel.ngspice import run_deck
from easel.rawfile import read_raw
from easel.worst import worst

ROOT = Path(__file__).resolve().parent.parent


def split_net(text, subckt, net, model, position, new, where=None):
    """Move one terminal of the matching devices inside subckt from net to a new net.

    model is a regular expression for the device's model or subcircuit and position the
    index of the terminal among its nodes (a MOS gate is 1, its drain 0), or a tuple of
    indices of which every one on net moves. where maps other positions to the nets that
    they must be on.
    """
    positions = (position,) if isinstance(position, int) else tuple(position)
    conditions = where or {}
    lines = re.sub(r"\n\+", " ", text).split("\n")
    inside, moved = False, 0
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subckt.lower()
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0].upper() in "XM":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) <= max((*positions, *conditions)) + 1 or not re.fullmatch(model, nodes[-1], re.I) \
                    or not all(nodes[index] == name for index, name in conditions.items()):
                continue
            on_net = [index for index in positions if nodes[index] == net]
            for index in on_net:
                words[1 + index] = new
            if on_net:
                lines[number] = " ".join(words)
                moved += 1
    if not moved:
        raise SystemExit(f"no {model} terminal {position} on net {net} in subcircuit {subckt}")
    return "\n".join(lines)


def add_probe(text, subckt, load, drive):
    """Tian's probe between the load side, which feeds the forward path, and the driven side."""
    card = re.compile(rf"^(\.subckt\s+{subckt}\b[^\n]*(?:\n\+[^\n]*)*)", re.I | re.M)
    probe = f"\\1\nvloop_probe {load} {drive} dc 0 ac {{vac}}\niloop_probe 0 {load} dc 0 ac {{iac}}"
    text, found = card.subn(probe, text)
    if found != 1:
        raise SystemExit(f"subcircuit {subckt} not found once in the netlist")
    return text


# Each loop: where the probe goes, the cases that are judged, and the sweep.
LOOPS = {
    "rgc": {"subckt": "rgc_core", "net": "g1", "model": "sg13_hv_pmos", "position": 1, "moved": "load",
            "cases": {"cin_20p": {"cdetector": "20p"}, "cin_50p": {"cdetector": "50p"}}, "sweep": "dec 20 1k 10g"},
    "shaper": {"subckt": "shaper", "net": "out", "model": "sg13_hv_[np]mos", "position": (0, 2), "moved": "drive",
               "node": "shaper_out", "cases": {"nominal": {}}, "sweep": "dec 20 1k 10g"},
    "servo": {"subckt": "front_end", "net": "ctrl", "model": "div_mirror", "position": 1, "moved": "load",
              "cases": {"nominal": {}}, "sweep": "dec 20 0.1 100meg"},
    # The probe breaks held at the pair's gates, because an extracted charger may name held as its source.
    "pd": {"subckt": "peak_detector", "net": "held", "model": "sg13_hv_nmos", "position": 1, "moved": "load",
           "cases": {f"load_{current}": {"iheld": current, "reset_level": "0"}
                     for current in ("100n", "200n", "400n", "1u", "5u", "20u", "65u")},
           "sweep": "dec 20 1k 10g"},
}

# The held node has no DC path of its own, so the peak detector stays in reset unless its own
# loop is measured with a load current.
DEFAULTS = {"ibias": "10u", "ileak": "100n", "cdetector": "50p", "iheld": "0", "reset_level": "vdd_logic"}

DECK = """* {name} loop gain, case {case}
.include {header}
.include {netlist}
.param vac=1 iac=0 {params}
.include {root}/benches/bench_sources.inc
vlogic_low logic_low 0 0
rlogic_low logic_low logic_in 50
vreset reset_s 0 {{reset_level}}
rreset reset_s reset_in 50
iheld held 0 {{iheld}}
xfront in shaper_out held vref ibias vinj_lo vinj_hi reset_in logic_in logic_in vth hit vdd vdd_logic 0
+ front_end
.control
set num_threads=1
ac {sweep}
write {case}_voltage.raw v({node}) i({source})
alter @{source}[acmag]=0
alter @{current}[acmag]=1
ac {sweep}
write {case}_current.raw v({node}) i({source})
.endc
.end
"""


def probed_netlist(loop, folder):
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    top = "\n".join((ROOT / "spice" / name).read_text() for name in ("front_end.spice", "wire_loads.spice"))
    text = cells + "\n" + top
    moved = f"{loop['net']}_loop"
    text = split_net(text, loop["subckt"], loop["net"], loop["model"], loop["position"], moved, loop.get("where"))
    load, drive = (moved, loop["net"]) if loop["moved"] == "load" else (loop["net"], moved)
    text = add_probe(text, loop["subckt"], load, drive)
    path = folder / "probed.spice"
    path.write_text(text)
    return path, load


def instance_path(subckt):
    return {"front_end": "xfront", "rgc_core": "xfront.xrgc", "shaper": "xfront.xshaper",
            "peak_detector": "xfront.xpd"}[subckt]


def measure(name):
    loop = LOOPS[name]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist, load = probed_netlist(loop, folder)
    where = instance_path(loop["subckt"])
    # A probe side on a port is read at the top level, under the bench's name for it.
    node, source, current = loop.get("node", f"{where}.{load}"), f"v.{where}.vloop_probe", f"i.{where}.iloop_probe"
    margins = {}
    for case, values in loop["cases"].items():
        params = " ".join(f"{key}={value}" for key, value in ({**DEFAULTS, **values}).items())
        run_deck(folder, case, DECK.format(name=name, case=case, header=os.environ["SIGNOFF_HEADER"], netlist=netlist,
                                           params=params, root=ROOT, sweep=loop["sweep"], node=node, source=source,
                                           current=current))
        runs = [read_raw(folder / f"{case}_{kind}.raw")[-1] for kind in ("voltage", "current")]
        v1, i1 = runs[0][f"v({node})"], runs[0][f"i({source})"]
        v2, i2 = runs[1][f"v({node})"], runs[1][f"i({source})"]
        margin, crossover = phase_margin(runs[0]["frequency"], tian_loop_gain(v1, i1, v2, i2))
        margins[case] = margin
        print(f"pm_{case}_deg = {margin:.4g}")
        print(f"crossover_{case}_hz = {crossover:.4g}")
    print(f"pm_deg = {worst(margins, 'min')[0]:.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in LOOPS:
        raise SystemExit(f"usage: python3 -m easel.loopbench {{{','.join(LOOPS)}}}")
    measure(sys.argv[1])
