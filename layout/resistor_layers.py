# ----------------------------------------------------------------------------
# resistor_layers.py   add EXTBlock and nSD to Magic's poly resistors
# ----------------------------------------------------------------------------
"""Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so
neither the kit's DRC deck nor the extraction finds a resistor there. The
layers are drawn into each resistor cell as the kit's PCell draws them:
PolyRes and GatPoly grown by 0.18 um."""

import sys

import klayout.db as db

GATPOLY  = (5, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)
GROWTH_UM = 0.18


def mend(layout):
    mended = 0
    gatpoly  = layout.layer(*GATPOLY)
    polyres  = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    nsd      = layout.layer(*NSD)
    grow = int(round(GROWTH_UM / layout.dbu))

    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            raise SystemExit(f"resistor_layers: {cell.name} has no PolyRes")
        shape = (body + db.Region(cell.shapes(gatpoly))).merged().sized(grow)
        cell.shapes(extblock).insert(shape)
        if kind == "rhigh":
            cell.shapes(nsd).insert(shape)
        mended += 1
    return mended


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: resistor_layers.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    count = mend(layout)
    layout.write(argv[2])
    print(f"resistor_layers: {count} resistor cells mended")


if __name__ == "__main__":
    main(sys.argv)
