"""Copy a Magic GDS and add the EXTBlock layer over every rppd, which Magic leaves out."""

import argparse
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="GDS from Magic")
    parser.add_argument("target", help="GDS to write")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.source)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)

    # The kit's own rppd cell puts EXTBlock wherever it puts pSD: over the body and both heads.
    resistors = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            sys.exit(f"extblock: rppd cell {cell.name} has no pSD")
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)))
        resistors += 1

    layout.write(args.target)
    print(f"extblock: {resistors} rppd cells in {args.target}")


if __name__ == "__main__":
    main()
