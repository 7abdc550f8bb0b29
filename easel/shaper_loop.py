"""shaper alone: amplifier loop phase margin from benches/shaper_loop.sp."""

import os
import sys
from pathlib import Path

from easel.loop import phase_margin, tian_loop_gain
from easel.loopbench import add_probe, split_net
from easel.ngspice import run_probed
from easel.rawfile import read_raw

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "shaper_loop.sp"
SOURCE_SIDE = ("rgc_core", "div_mirror", "servo_ota", "bias")
NODE, SOURCE = "v(shaper_out)", "i(v.xdut.vloop_probe)"


def probed_netlist(text):
    """Break the loop at the OTA output: MN4's and MP4's channel ends on out move to out_loop.

    Magic lists some fingers with drain and source exchanged, so both positions are searched.
    """
    text = split_net(text, "shaper", "out", "sg13_hv_[np]mos", (0, 2), "out_loop")
    return add_probe(text, "shaper", "out", "out_loop")


def source_side(folder):
    """The cells around the shaper from their built netlists, without their .end cards."""
    texts = []
    for name in SOURCE_SIDE:
        path = folder / f"{name}.spice"
        if not path.is_file():
            sys.exit(f"missing {path}; run make netlists")
        text = path.read_text()
        if f".subckt {name} " not in text.lower():
            sys.exit(f"{path} holds no subcircuit {name}")
        texts.append("\n".join(line for line in text.splitlines() if line.strip().lower() != ".end"))
    return "\n".join(texts) + "\n"


def margin(folder):
    voltage, current = (read_raw(folder / f"loop_{kind}.raw")[-1] for kind in ("voltage", "current"))
    loop_gain = tian_loop_gain(voltage[NODE], voltage[SOURCE], current[NODE], current[SOURCE])
    return phase_margin(voltage["frequency"], loop_gain)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / "source_side.spice").write_text(source_side(ROOT / "build" / "netlist"))
    run_probed(folder, DECK, probed_netlist)

    pm, crossover = margin(folder)
    print(f"pm_deg = {pm:.4g}")
    print(f"crossover_hz = {crossover:.4g}")


if __name__ == "__main__":
    main()
