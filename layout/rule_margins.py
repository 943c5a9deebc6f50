# ----------------------------------------------------------------------------
# rule_margins.py   least margins to LU.b and wide-line spacings
# ----------------------------------------------------------------------------
"""Reads a built GDS and prints, as 'name = value' lines, the least margin
to the latch-up rule LU.b and to the spacing beside wide lines on Metal1 to
Metal5 and TopMetal2. A margin of at least 0 meets the rule.

With --netlist, the GDS must be the layout that the netlist was extracted
from: its top cell names a subcircuit there, and every port of that
subcircuit is a label of the top cell. A stale GDS then fails instead of
giving another layout's margins."""

import sys

import klayout.db as db

ACTIV   = (1, 0)
CONT    = (6, 0)
PSD     = (14, 0)
NWELL   = (31, 0)
METALS  = {
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "metal3":    (30, 0),
    "metal4":    (50, 0),
    "metal5":    (67, 0),
    "topmetal2": (134, 0),
}

# LU.b, N+ outside a well to the nearest substrate tie
TIE_REACH_UM = 20.0
SEARCH_UM    = 100.0
STEP_UM      = 0.005

# wide-line spacings: least width exceeded, least run exceeded, space
THIN_SPACINGS = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]
WIDE_RULES = {
    "metal1":    [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "metal2":    THIN_SPACINGS,
    "metal3":    THIN_SPACINGS,
    "metal4":    THIN_SPACINGS,
    "metal5":    THIN_SPACINGS,
    "topmetal2": [(5.0, 50.0, 5.0)],
}

# Spacings further than this past a rule print as this margin.
LOOK_UM = 2.0


class MarginError(Exception):
    pass


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, points=64):
    import math
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                                round(radius * math.sin(2 * math.pi * k / points)))
                       for k in range(points)])


def farthest_from(target, source, dbu):
    """Least distance d (um) such that every point of target lies within d
    of source, by bisection on a Euclidean grow of source. The 64-sided
    disc lies inside the circle, so d reads at most 0.03 um high at 20 um,
    on the safe side."""
    low, high = 0.0, SEARCH_UM

    def covers(d_um):
        grown = source.minkowski_sum(disc(d_um / dbu)) if d_um > 0 else source
        return (target - grown).is_empty()

    if not covers(high):
        raise MarginError(f"an N+ area lies more than {SEARCH_UM} um from every substrate tie")
    while high - low > STEP_UM:
        middle = (low + high) / 2
        if covers(middle):
            high = middle
        else:
            low = middle
    return high


def latchup_margin(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd   = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont  = region(layout, cell, CONT)
    nplus = activ - psd - nwell
    ties  = ((activ & psd) - nwell).interacting(cont)
    if nplus.is_empty():
        raise MarginError("no N+ area outside a well, so LU.b has nothing to judge")
    if ties.is_empty():
        raise MarginError("no substrate tie")
    return TIE_REACH_UM - farthest_from(nplus, ties, layout.dbu)


def wider_than(shapes, width_um, dbu):
    half = (int(round(width_um / dbu)) + 2) // 2
    return shapes.sized(-half).sized(half) & shapes


def wide_margin(layout, cell, name):
    shapes = region(layout, cell, METALS[name])
    least = LOOK_UM
    lines = 0
    for width_um, run_um, space_um in WIDE_RULES[name]:
        wide = wider_than(shapes, width_um, layout.dbu)
        lines += wide.count()
        if wide.is_empty():
            continue
        reach = int(round((space_um + LOOK_UM) / layout.dbu))
        run = int(round(run_um / layout.dbu)) + 1
        # Spacings of every shape, notches too, kept where one side is wide.
        wide_edges = wide.edges()
        pairs = shapes.space_check(reach, False, db.Metrics.Projection, None, run)
        for pair in pairs.each():
            if ((db.Edges(pair.first) & wide_edges).is_empty()
                    and (db.Edges(pair.second) & wide_edges).is_empty()):
                continue
            least = min(least, pair.distance() * layout.dbu - space_um)
    return least, lines


def check_netlist(layout, cell, netlist):
    try:
        text = open(netlist).read()
    except OSError as error:
        raise MarginError(f"{netlist}: {error.strerror}") from None
    ports = None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell.name:
            ports = words[2:]
    if ports is None:
        raise MarginError(f"{netlist} holds no subcircuit {cell.name}")
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text.string)
    missing = [port for port in ports if port not in labels]
    if missing:
        raise MarginError(f"ports {' '.join(missing)} of {cell.name} have no label in the GDS")


def measure(path, netlist=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MarginError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MarginError(f"{path}: {len(tops)} top cells, expected one")
    cell = tops[0]
    if netlist is not None:
        check_netlist(layout, cell, netlist)
    figures = {"lub_margin_um": latchup_margin(layout, cell)}
    for name in METALS:
        margin, lines = wide_margin(layout, cell, name)
        figures[f"{name}_wide_margin_um"] = margin
        figures[f"{name}_wide_lines"] = lines
    return figures


def main(argv):
    arguments = argv[1:]
    netlist = None
    if len(arguments) == 3 and arguments[1] == "--netlist":
        netlist = arguments[2]
        arguments = arguments[:1]
    if len(arguments) != 1:
        print("usage: rule_margins.py CELL.gds [--netlist CELL.spice]", file=sys.stderr)
        return 2
    try:
        figures = measure(arguments[0], netlist)
    except MarginError as error:
        print(f"rule_margins: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
