"""rgc_core alone: booster loop phase margin from benches/rgc_core_loop.sp."""

import os
import shutil
import sys
from pathlib import Path

from easel.loop import phase_margin, tian_loop_gain
from easel.loopbench import add_probe, split_net
from easel.ngspice import run_probed
from easel.rawfile import read_raw
from easel.worst import worst

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rgc_core_loop.sp"
CASES = ("cin_20p", "cin_50p")
NODE, SOURCE = "v(xdut.g1_loop)", "i(v.xdut.vloop_probe)"
NEIGHBOURS = ("bias", "shaper")


def probed_netlist(text):
    """Break the loop at M1's gate: the fingers' gates move to g1_loop, the probe joins it to g1."""
    text = split_net(text, "rgc_core", "g1", "sg13_hv_pmos", 1, "g1_loop")
    return add_probe(text, "rgc_core", "g1_loop", "g1")


def margins(folder):
    result = {}
    for case in CASES:
        voltage, current = (read_raw(folder / f"{case}_{kind}.raw")[-1] for kind in ("voltage", "current"))
        loop_gain = tian_loop_gain(voltage[NODE], voltage[SOURCE], current[NODE], current[SOURCE])
        result[case] = phase_margin(voltage["frequency"], loop_gain)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for block in NEIGHBOURS:
        source = ROOT / "build" / "netlist" / f"{block}.spice"
        if not source.is_file():
            sys.exit(f"missing {source}; run make netlists")
        shutil.copyfile(source, folder / source.name)
    run_probed(folder, DECK, probed_netlist)

    result = margins(folder)
    for case, (margin, crossover) in result.items():
        print(f"pm_{case}_deg = {margin:.4g}")
        print(f"crossover_{case}_hz = {crossover:.4g}")
    print(f"pm_deg = {worst({case: margin for case, (margin, _) in result.items()}, 'min')[0]:.4g}")


if __name__ == "__main__":
    main()
