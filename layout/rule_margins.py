# ----------------------------------------------------------------------------
# rule_margins.py   least margins to LU.b and wide-line spacings
# ----------------------------------------------------------------------------
"""Reads a built GDS and prints, as 'name = value' lines, the least margin
to the latch-up rule LU.b and, on Metal1 to Metal5 and TopMetal2, the lines
wide enough for a wide-line spacing rule, the spacings beside them under
that rule, and the least margin to it. A margin of at least 0 meets the rule.
A layer with no such line has no margin, so only its counts are printed.

Layer numbers come from the kit's KLayout layer properties, by layer name.
A name the file lacks fails, as does a file that cannot be read.

With --netlist, the GDS must be the layout that the netlist was extracted
from: its top cell names a subcircuit there, and every port of that
subcircuit is a label of the top cell. A stale GDS then fails instead of
giving another layout's margins."""

import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

# kit layer properties, under $PDK_ROOT
KIT_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# layer names in the kit's file
ACTIV   = "Activ.drawing"
CONT    = "Cont.drawing"
PSD     = "pSD.drawing"
NWELL   = "NWell.drawing"
METALS  = {
    "metal1":    "Metal1.drawing",
    "metal2":    "Metal2.drawing",
    "metal3":    "Metal3.drawing",
    "metal4":    "Metal4.drawing",
    "metal5":    "Metal5.drawing",
    "topmetal2": "TopMetal2.drawing",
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


def kit_layer_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MarginError("PDK_ROOT is not set, so the kit's layer map is unknown")
    return Path(root) / KIT_LAYERS


def read_layer_map(path):
    """Layer name to (layer, datatype) from a KLayout .lyp file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise MarginError(f"layer map {path}: {error}") from None
    layers = {}
    for properties in tree.getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source:
            continue
        # source reads LAYER/DATATYPE, sometimes with @N after it
        numbers = source.split("@")[0].strip().split("/")
        try:
            pair = (int(numbers[0]), int(numbers[1]))
        except (IndexError, ValueError):
            raise MarginError(f"layer map {path}: {name} has source '{source}'") from None
        if layers.get(name, pair) != pair:
            raise MarginError(f"layer map {path}: {name} given twice")
        layers[name] = pair
    if not layers:
        raise MarginError(f"layer map {path} names no layer")
    return layers


def layer_numbers(layer_map):
    """The numbers of every layer that the script reads, from the map."""
    wanted = [ACTIV, CONT, PSD, NWELL, *METALS.values()]
    missing = [name for name in wanted if name not in layer_map]
    if missing:
        raise MarginError(f"layer map lacks {', '.join(missing)}")
    return {name: layer_map[name] for name in wanted}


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


def latchup_margin(layout, cell, numbers):
    activ = region(layout, cell, numbers[ACTIV])
    psd   = region(layout, cell, numbers[PSD])
    nwell = region(layout, cell, numbers[NWELL])
    cont  = region(layout, cell, numbers[CONT])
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


def wide_margin(layout, cell, name, numbers):
    """Least margin (None without wide lines), wide lines and violations."""
    shapes = region(layout, cell, numbers[METALS[name]])
    least = None
    lines = 0
    violations = 0
    for width_um, run_um, space_um in WIDE_RULES[name]:
        wide = wider_than(shapes, width_um, layout.dbu)
        lines += wide.count()
        if wide.is_empty():
            continue
        least = LOOK_UM if least is None else least
        reach = int(round((space_um + LOOK_UM) / layout.dbu))
        run = int(round(run_um / layout.dbu)) + 1
        # Spacings of every shape, notches too, kept where one side is wide.
        wide_edges = wide.edges()
        pairs = shapes.space_check(reach, False, db.Metrics.Projection, None, run)
        for pair in pairs.each():
            if ((db.Edges(pair.first) & wide_edges).is_empty()
                    and (db.Edges(pair.second) & wide_edges).is_empty()):
                continue
            margin = pair.distance() * layout.dbu - space_um
            least = min(least, margin)
            if margin < 0:
                violations += 1
    return least, lines, violations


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


def measure(path, netlist=None, layers=None):
    """Figures of one GDS, with layer numbers from the given .lyp file."""
    numbers = layer_numbers(read_layer_map(layers or kit_layer_file()))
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
    figures = {"lub_margin_um": latchup_margin(layout, cell, numbers)}
    for name in METALS:
        margin, lines, violations = wide_margin(layout, cell, name, numbers)
        figures[f"{name}_wide_lines"] = lines
        figures[f"{name}_wide_violations"] = violations
        if margin is not None:
            figures[f"{name}_wide_margin_um"] = margin
    return figures


def main(argv):
    parser = argparse.ArgumentParser(prog="rule_margins.py",
                                     description="least margins to LU.b and wide-line spacings")
    parser.add_argument("gds")
    parser.add_argument("--netlist", help="extracted netlist the GDS must match")
    parser.add_argument("--layers", help="KLayout .lyp layer map, the kit's by default")
    arguments = parser.parse_args(argv[1:])
    try:
        figures = measure(arguments.gds, arguments.netlist, arguments.layers)
    except MarginError as error:
        print(f"rule_margins: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
