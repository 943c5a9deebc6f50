# ----------------------------------------------------------------------------
# mk/sim_figures.py   named figures from one signoff sim run
# ----------------------------------------------------------------------------
"""Figures of one bench at one corner, as 'name = value' lines.

Reads the output of `signoff sim CONFIG BENCH --corner CORNER --samples 0`
on stdin, whose figure line reads 'BENCH CORNER: name=value, ...', and
prints each named figure as signoff printed it. A missing line or figure,
a figure printed with two values (a..b) or a value that is not a number
exits with 1 and prints nothing.
"""

import argparse
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    """Output that yields no figure."""


def figure_line(text, bench, corner):
    """The one 'BENCH CORNER: ...' line, without its label."""
    label = f"{bench} {corner}: "
    lines = [line[len(label):] for line in text.splitlines()
             if line.startswith(label)]
    if len(lines) != 1:
        raise FigureError(f"{len(lines)} lines start with '{label}'")
    return lines[0].strip()


def figures(text, bench, corner):
    """All name=value items of the figure line, in order."""
    result = {}
    for item in figure_line(text, bench, corner).split(", "):
        match = re.fullmatch(r"(\w+)=(.+)", item.strip())
        if not match:
            raise FigureError(f"item '{item}' is not name=value")
        name, value = match.groups()
        if name in result:
            raise FigureError(f"{name} appears twice")
        result[name] = value
    return result


def select(found, names):
    """Values of the named figures, each a single number."""
    result = []
    for name in names:
        if name not in found:
            raise FigureError(f"no figure {name}")
        value = found[name]
        if not re.fullmatch(NUMBER, value):
            raise FigureError(f"{name}={value} is not one number")
        result.append((name, value))
    return result


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("bench")
    arguments.add_argument("corner")
    arguments.add_argument("names", nargs="+")
    args = arguments.parse_args(argv)
    try:
        found = figures(sys.stdin.read(), args.bench, args.corner)
        lines = select(found, args.names)
    except FigureError as error:
        print(f"sim_figures: {args.bench} {args.corner}: {error}",
              file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
