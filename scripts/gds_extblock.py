import argparse
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

ENCLOSURE_UM = 0.18  # Rppd.d
MIN_SPACE_UM = 0.31  # EXTB.b


def rppd_extblock(layout, cell):
    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    body = region(POLYRES) & region(PSD)
    body -= region(NSD)
    poly = (region(GATPOLY) + region(POLYRES)).merged()
    resistors = poly.interacting(body)

    enclosure = round(ENCLOSURE_UM / layout.dbu)
    bridge = round(MIN_SPACE_UM / layout.dbu / 2)
    return resistors.sized(enclosure).sized(bridge).sized(-bridge).merged()


def main():
    parser = argparse.ArgumentParser(description="Add EXTBlock (111/0) over the rppd resistors of a Magic GDS.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()

    if not args.source.is_file():
        sys.exit(f"{args.source}: no such GDS")
    layout = db.Layout()
    layout.read(str(args.source))
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{args.source}: expected one top cell, found {len(tops)}")
    top = tops[0]

    extblock = rppd_extblock(layout, top)
    if db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).is_empty():
        print(f"{args.source}: no rppd, nothing added")
    else:
        if extblock.is_empty():
            sys.exit(f"{args.source}: PolyRes found but no rppd body under it")
        top.shapes(layout.layer(*EXTBLOCK)).insert(extblock)
        print(f"{args.source}: EXTBlock over {extblock.count()} rppd regions in {top.name}")

    args.target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.target))


if __name__ == "__main__":
    main()
