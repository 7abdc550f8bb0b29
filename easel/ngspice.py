"""Running ngspice decks for the command benches."""

import os
import shutil
import subprocess
from pathlib import Path


def run_deck(folder, name, text):
    """Write NAME.sp in folder, run it in batch mode there and keep NAME.log. Fails on any error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or "error" in output.lower().replace("reltol", ""):
        raise SystemExit(f"ngspice failed on {deck}; see {name}.log")
    return output


def environment():
    """The corner's header and the cells' netlist that signoff gives a command bench."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SystemExit(f"{missing.args[0]} is not set") from None


def run_probed(folder, deck, probed):
    """Run a block deck that includes header.spice and probed.spice, the simulated netlist with a
    loop probe placed in it. Fails on any error."""
    folder = Path(folder)
    header, netlist = environment()
    for path in (header, netlist):
        if not Path(path).is_file():
            raise SystemExit(f"{path} is not a file")
    if Path(header).resolve() != (folder / "header.spice").resolve():
        shutil.copyfile(header, folder / "header.spice")
    (folder / "probed.spice").write_text(probed(Path(netlist).read_text()))
    return run_deck(folder, Path(deck).stem, Path(deck).read_text())
