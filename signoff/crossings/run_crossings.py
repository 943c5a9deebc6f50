# ----------------------------------------------------------------------------
# run_crossings.py   shortest benches at every corner crossing
# ----------------------------------------------------------------------------
"""Run each block's shortest bench at every corner of the crossings file.

Each bench runs once, one bench at a time, through
`signoff sim CONFIG BENCH --corner ALL --samples 0`, where ALL lists every
corner of the configuration, and signoff simulates them in parallel. Without
--corner, signoff runs a bench only at the corners its rows name, so the
linearity bench would run at slow alone. The script reads the figure lines
'BENCH CORNER: name=value, ...' and the row lines 'row NAME, verdict: ...'
that signoff prints, and writes a generated document with each figure at
each corner and each row verdict.

A corner where a bench printed no figure, lacked a figure that it printed
elsewhere, or printed a message in place of figures, a line that matches
neither form, and a signoff call that failed are listed as problems. The
document is written first, then the script exits with 1 if there are any.
"""

import argparse
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# bench, blocks it stands in for
BENCHES = (
    ("fc", "transconductor, core (OTA4), bias"),
    ("loop", "cmfb, core (damper)"),
    ("linearity", "ota_wide"),
    ("admittance", "core (OTA3, C_L)"),
    ("cccii", "core (conveyor)"),
    ("startup", "level_shifter, analog_ready"),
)
# added once its deck exists
LOCAL_LOOPS = ("local_loops", "ota_wide, core (multiplier local loops)")
LOCAL_LOOPS_DECK = Path("benches/local_loops.sp")

FIGURE_ITEM = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$")
ROW_LINE = re.compile(r"^row ([A-Za-z_][A-Za-z0-9_]*), ([^:]+): (.*)$")
CLOSING_LINE = "Not a sign-off."


class CrossingsError(Exception):
    """A configuration that cannot be read."""


# ------------------------------------------------------------- configuration

@dataclass
class Configuration:
    corners: list = field(default_factory=list)   # dicts, in file order
    specs: dict = field(default_factory=dict)     # name -> dict
    locked: set = field(default_factory=set)      # corners of included files


def load_configuration(path, root, top=True, seen=None):
    """Corners and rows of a configuration and the files it includes."""
    seen = set() if seen is None else seen
    full = (root / path).resolve()
    if full in seen:
        raise CrossingsError(f"{path} is included twice")
    seen.add(full)
    try:
        data = tomllib.loads(full.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingsError(f"cannot read {path}: {error}") from error

    result = Configuration()
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = load_configuration(Path(name), root, False, seen)
        result.corners += part.corners
        result.specs.update(part.specs)
        result.locked |= {corner["name"] for corner in part.corners}
    for corner in data.get("corner", []):
        if "name" not in corner:
            raise CrossingsError(f"{path}: a corner has no name")
        result.corners.append(corner)
    for spec in data.get("spec", []):
        result.specs[spec["name"]] = spec

    if top:
        names = [corner["name"] for corner in result.corners]
        doubled = sorted({name for name in names if names.count(name) > 1})
        if doubled:
            raise CrossingsError(f"corners named twice: {', '.join(doubled)}")
        if not names:
            raise CrossingsError(f"{path} has no corner")
    return result


def bench_list(root):
    """Benches to run, with local_loops once its deck exists."""
    benches = list(BENCHES)
    if (root / LOCAL_LOOPS_DECK).is_file():
        benches.append(LOCAL_LOOPS)
    return benches


# ------------------------------------------------------------- signoff output

@dataclass
class BenchResult:
    bench: str
    blocks: str
    status: int = 0
    seconds: float = 0.0
    figures: dict = field(default_factory=dict)    # corner -> {name: value}
    messages: dict = field(default_factory=dict)   # corner -> [text]
    rows: list = field(default_factory=list)       # (name, verdict, detail)
    unparsed: list = field(default_factory=list)
    failure: str = ""                              # signoff could not run


def is_value(text):
    """A number, or a range 'a..b' of two numbers."""
    parts = text.split("..")
    if len(parts) > 2:
        return False
    try:
        for part in parts:
            float(part)
    except ValueError:
        return False
    return True


def parse_output(result, text, corner_names):
    """Fill result from the text signoff printed for one bench."""
    prefix = result.bench + " "
    for line in text.splitlines():
        line = line.rstrip()
        if not line or line.startswith(CLOSING_LINE):
            continue
        row = ROW_LINE.match(line)
        if row:
            result.rows.append(row.groups())
            continue
        corner, sep, rest = line[len(prefix):].partition(": ")
        if (not line.startswith(prefix) or not sep
                or corner not in corner_names):
            result.unparsed.append(line)
            continue
        figures = result.figures.setdefault(corner, {})
        items = [item.strip() for item in rest.split(", ")]
        matches = [FIGURE_ITEM.match(item) for item in items]
        if all(match and is_value(match.group(2)) for match in matches):
            for match in matches:
                figures[match.group(1)] = match.group(2)
        else:
            # ngspice or post-script messages, kept whole
            result.messages.setdefault(corner, []).append(rest)


def corner_problems(result, corner_names):
    """Reasons, by corner, why a bench has no full set of figures there."""
    expected = set()
    for figures in result.figures.values():
        expected |= set(figures)
    problems = {}
    for corner in corner_names:
        reasons = list(result.messages.get(corner, []))
        figures = result.figures.get(corner, {})
        if corner not in result.figures and corner not in result.messages:
            reasons.append("signoff printed no line for this corner")
        elif not figures and not reasons:
            reasons.append("no figure")
        missing = sorted(expected - set(figures))
        if figures and missing:
            reasons.append(f"no {', '.join(missing)}")
        if reasons:
            problems[corner] = reasons
    return problems


def run_bench(signoff, config, bench, blocks, corner_names, root):
    """One `signoff sim` call over every corner, echoed as it runs."""
    result = BenchResult(bench, blocks)
    command = [signoff, "sim", str(config), bench,
               "--corner", ",".join(corner_names), "--samples", "0"]
    print(f"== {bench} ({blocks}): {signoff} sim {config} {bench} "
          f"--corner ALL --samples 0", flush=True)
    start = time.monotonic()
    lines = []
    try:
        process = subprocess.Popen(
            command, cwd=root, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        result.failure = f"signoff could not start: {error}"
        result.status = -1
        print(result.failure, flush=True)
        return result
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line)
    result.status = process.wait()
    result.seconds = time.monotonic() - start
    parse_output(result, "".join(lines), corner_names)
    # signoff sim exits with 1 when a row is missed or not measured
    all_met = all(row[1].startswith("met") for row in result.rows)
    if result.status not in (0, 1) or (result.status == 1 and all_met):
        result.failure = f"signoff sim exited with {result.status}"
    return result


# ------------------------------------------------------------- document

def corner_text(corner):
    passives = sorted({corner.get(key, "typical")
                       for key in ("res", "cap", "hbt")})
    params = corner.get("params", {})
    return (corner.get("process", "?"), f"{corner.get('vdd', '?')} V",
            f"{params.get('vddc', '?')} V", f"{corner.get('temp', '?')} °C",
            "/".join(passives))


def figure_rows(configuration):
    """Map BENCH.FIGURE to the row names that judge it."""
    judged = {}
    for name, spec in configuration.specs.items():
        judged.setdefault(spec.get("figure", ""), []).append(name)
    return judged


def problem_list(results, corner_names):
    """All problems, in bench order, as text lines."""
    lines = []
    for result in results:
        for corner, reasons in corner_problems(result, corner_names).items():
            lines.append(f"{result.bench} gave no full set of figures at "
                         f"{corner}. {'; '.join(reasons)}")
        for line in result.unparsed:
            lines.append(f"{result.bench} printed a line that was not "
                         f"parsed, '{line}'")
        if result.failure:
            lines.append(f"{result.bench} failed, {result.failure}")
    return lines


def row_note(configuration, row):
    """Stretch rows and rows the specification states at fewer corners."""
    spec = configuration.specs.get(row, {})
    notes = []
    if spec.get("stretch", False):
        notes.append("stretch")
    if spec.get("corners"):
        notes.append(f"specified at {', '.join(spec['corners'])} only")
    return notes


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def write_document(path, run_name, command, configuration, results):
    corner_names = [corner["name"] for corner in configuration.corners]
    judged = figure_rows(configuration)
    crossings = [c for c in configuration.corners
                 if c["name"] not in configuration.locked]
    locked = [c for c in configuration.corners
              if c["name"] in configuration.locked]
    problems = problem_list(results, corner_names)
    missed = [(result.bench, row) for result in results for row in result.rows
              if not row[1].startswith("met")]
    out = []
    add = out.append

    add("<!-- ------------------------------------------------------------------------")
    add(f"     crossings.md   generated by `{command}`, do not edit")
    add("     ------------------------------------------------------------------------ -->")
    add("")
    add("# demkap corner crossings")
    add("")
    add("## 1 Design and run")
    add("")
    add("demkap is the loop filter of a receiver's DC-offset-cancellation loop, "
        "a gm-C follower-integrator whose 500 pF floating capacitor is a "
        "multiplied 10 pF cap_cmim. The specification allows any supply from "
        "3.0 V to 3.6 V, any temperature from 0 °C to 70 °C, process tt, ss "
        "or ff and either resistor and capacitor corner. Beside its locked "
        "corners it names crossings of these, such as slow and cold or fast "
        "and hot at low supply, and passives against transistors.")
    add("")
    add(f"This document is generated by `{command}` and gives run "
        f"{run_name}. Each block's shortest bench ran once at every corner "
        "below with `signoff sim signoff/crossings/crossings.toml BENCH "
        f"--corner ALL --samples 0`, where ALL lists the {len(corner_names)} "
        "corners, one bench at a time, with the corners of a bench in "
        "parallel and no mismatch samples. Every figure comes from the "
        "sign-off netlists, the core extracted from its layout and the "
        "other blocks schematic with estimated wire loads.")
    add("")

    add("## 2 Corners")
    add("")
    add("The crossings below run beside the three locked corners, which "
        "are listed last for reference. vddc follows the supply.")
    add("")
    add("| corner | kind | process | vdd | vddc | temperature | res, cap, hbt |")
    add("|---|---|---|---|---|---|---|")
    for kind, group in (("crossing", crossings), ("locked", locked)):
        for corner in group:
            add(f"| {corner['name']} | {kind} | "
                + " | ".join(corner_text(corner)) + " |")
    add("")

    add("## 3 Benches")
    add("")
    add("Each bench stands in for the blocks named beside it. The last "
        "column counts the corners where it printed its full set of "
        "figures.")
    add("")
    add("| bench | blocks | corners with figures | time |")
    add("|---|---|---|---|")
    for result in results:
        bad = corner_problems(result, corner_names)
        add(f"| {result.bench} | {result.blocks} | "
            f"{len(corner_names) - len(bad)} of {len(corner_names)} | "
            f"{result.seconds:.0f} s |")
    add("")

    add("## 4 Figures by corner")
    add("")
    add("Each table gives the figures that the benches printed at one "
        "corner, as signoff printed them, and the rows that judge them. "
        "A bench with no figure at a corner shows why.")
    for number, corner in enumerate(crossings + locked, 1):
        name = corner["name"]
        process, vdd, vddc, temp, passives = corner_text(corner)
        add("")
        add(f"### 4.{number} {name}")
        add("")
        add(f"{process}, {vdd}, vddc {vddc}, {temp}, passives {passives}.")
        add("")
        add("| bench | figure | value | rows |")
        add("|---|---|---|---|")
        for result in results:
            reasons = corner_problems(result, corner_names).get(name, [])
            for figure, value in result.figures.get(name, {}).items():
                rows = ", ".join(judged.get(f"{result.bench}.{figure}", []))
                add(f"| {result.bench} | {figure} | {cell(value)} | {rows} |")
            if reasons:
                add(f"| {result.bench} | no figure | "
                    f"{cell('; '.join(reasons))} | |")
    add("")

    add("## 5 Row verdicts")
    add("")
    add("signoff gives each row one verdict over all the corners of a "
        "bench's run and names the corner nearest the specification's limit, "
        "so a row met here is met at every corner above. With the corners "
        "given on the command line, signoff judges every row at all of them, "
        "also a row that the specification states at fewer corners. Such a "
        "row is marked, and its verdict beyond those corners informs without "
        "gating. Stretch rows gate nothing.")
    add("")
    add("| bench | row | verdict | figure, limit and corner |")
    add("|---|---|---|---|")
    for result in results:
        for row, verdict, detail in result.rows:
            notes = row_note(configuration, row)
            label = f"{verdict} ({'; '.join(notes)})" if notes else verdict
            add(f"| {result.bench} | {row} | {cell(label)} | {cell(detail)} |")
    add("")

    add("## 6 Rows missed and benches without figures")
    add("")
    if missed:
        add("The rows below were not met in this run.")
        add("")
        for bench, (row, verdict, detail) in missed:
            notes = "".join(f", {note}" for note in row_note(configuration, row))
            add(f"- {row} ({bench}{notes}) was {verdict}, {detail}")
    else:
        add("Every row was met in this run.")
    add("")
    if problems:
        add("The benches below gave no full set of figures where named, "
            "so those corners are not covered.")
        add("")
        for line in problems:
            add(f"- {line}")
    else:
        add("Every bench printed its figures at every corner.")
    add("")

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out))
    return problems


# ------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/crossings/crossings.toml")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--run", default="C1", help="run name in the document")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--command", default="make crossings",
                        help="command named in the document")
    parser.add_argument("--bench", action="append",
                        help="run only this bench (repeatable)")
    args = parser.parse_args(argv)

    root = Path(args.root).resolve()
    try:
        configuration = load_configuration(Path(args.config), root)
    except CrossingsError as error:
        print(f"run_crossings: {error}", file=sys.stderr)
        return 2
    corner_names = [corner["name"] for corner in configuration.corners]
    benches = bench_list(root)
    if args.bench:
        unknown = set(args.bench) - {bench for bench, _ in benches}
        if unknown:
            print(f"run_crossings: unknown bench {', '.join(sorted(unknown))}",
                  file=sys.stderr)
            return 2
        benches = [item for item in benches if item[0] in args.bench]

    results = [run_bench(args.signoff, args.config, bench, blocks,
                         corner_names, root)
               for bench, blocks in benches]
    problems = write_document(root / args.doc, args.run, args.command,
                              configuration, results)
    print(f"== wrote {args.doc} (run {args.run})")
    for line in problems:
        print(f"problem: {line}")
    if problems:
        print(f"== {len(problems)} problems, see {args.doc}")
        return 1
    print("== every bench printed its figures at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
