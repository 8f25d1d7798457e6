"""Add the layers that Magic leaves out of its poly resistors to a GDS file.

Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0).
Both are drawn as the resistor's own pSD box, as the kit's cells draw them.
"""

import argparse
import sys

import klayout.db as db

GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def resistor_kind(name):
    for kind in ("rppd", "rhigh"):
        if name == kind or name.startswith(kind + "_"):
            return kind
    return None


def mend(layout):
    gatpoly = layout.layer(*GATPOLY)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
    extblock = layout.layer(*EXTBLOCK)
    mended = 0
    for cell in layout.each_cell():
        kind = resistor_kind(cell.name)
        if kind is None:
            continue
        body = db.Region(cell.shapes(gatpoly))
        implant = db.Region(cell.shapes(psd)).merged()
        cover = implant.interacting(body)
        # the guard ring's pSD is a ring around the body, so keep only pieces without a hole
        cover = db.Region([p for p in cover.each() if p.holes() == 0])
        if cover.is_empty():
            raise SystemExit(f"{cell.name}: no pSD over the resistor body")
        cell.shapes(extblock).insert(cover)
        if kind == "rhigh":
            cell.shapes(nsd).insert(cover)
        mended += 1
    return mended


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--out", help="written in place when not given")
    args = parser.parse_args(argv)
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        raise SystemExit(f"{args.gds}: {error}")
    count = mend(layout)
    layout.write(args.out or args.gds)
    print(f"{count} resistor cells mended")
    return 0


if __name__ == "__main__":
    sys.exit(main())
