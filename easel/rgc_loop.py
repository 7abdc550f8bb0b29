"""rgc_core alone: booster loop phase margin from benches/rgc_core_loop.sp."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from easel.loop import phase_margin, tian_loop_gain
from easel.loopbench import add_probe, split_net
from easel.rawfile import read_raw
from easel.worst import worst

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rgc_core_loop.sp"
CASES = ("cin_20p", "cin_50p")
NODE, SOURCE = "v(xdut.g1_loop)", "i(v.xdut.vloop_probe)"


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
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ.get(name, "")).is_file():
            sys.exit(f"{name} does not name a file")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    if header != (folder / "header.spice").resolve():
        shutil.copyfile(header, folder / "header.spice")
    (folder / "probed.spice").write_text(probed_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
    shutil.copyfile(DECK, folder / DECK.name)

    run = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "rgc_core_loop.log").write_text(log)
    if run.returncode != 0 or "error" in log.lower().replace("reltol", ""):
        sys.exit(f"ngspice failed on {DECK.name}; see rgc_core_loop.log")

    result = margins(folder)
    for case, (margin, crossover) in result.items():
        print(f"pm_{case}_deg = {margin:.4g}")
        print(f"crossover_{case}_hz = {crossover:.4g}")
    print(f"pm_deg = {worst({case: margin for case, (margin, _) in result.items()}, 'min')[0]:.4g}")


if __name__ == "__main__":
    main()
