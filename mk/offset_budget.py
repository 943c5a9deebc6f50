# ----------------------------------------------------------------------------
# mk/offset_budget.py   output offset by block, mismatch on in one
# ----------------------------------------------------------------------------
"""Offset budget of demkap by block, recorded from signoff's own tables.

Each entry is a copy of the project under the output folder in which every
kit device outside the entry's own netlist file carries mm_ok=0, the kit's
instance switch that removes the device's mismatch draw. The offset bench
then runs in the copy through `signoff sim CONFIG offset --corner tt` over
the offset rows' own seeds. Entry 'all' switches nothing off, entry 'none'
switches off every device and leaves the systematic offset. The product
files are only read.

The record takes each entry's spec/table.md, spec/values.csv and printed
output as signoff wrote them. The script computes no figure of its own. It checks only that
the netlist ngspice read carries the switches, and that signoff left a
table with rows.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# The schematic view, because mm_ok=0 written into the schematic files never
# reaches an extracted netlist.
CONFIG = "records/views/schematic.toml"
BENCH = "offset"
CORNER = "tt"
# signoff's output folder inside each copy
RUN_FOLDER = "build/offset-budget"
COPIED = ("signoff", "records", "spice", "benches", "measure")
NETLISTS = (("spice", "*.sp"), ("benches", "*.sp"), ("benches", "*.inc"))
SWITCH = "mm_ok=0"
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"


class BudgetError(Exception):
    """An input, a run or a figure that the budget cannot use."""


# ------------------------------------------------------------- netlists

@dataclass
class Statement:
    """One SPICE statement, continuation lines joined."""
    first: int
    last: int
    code: str


def split_comment(line):
    """Code and inline comment (';' or a '$' after blank) of a line."""
    match = re.search(r";|(?<=\s)\$", line)
    if not match:
        return line, ""
    return line[:match.start()], line[match.start():]


def statements(lines, title=False):
    """Statements of a netlist, '*', blank and .control lines skipped.

    A deck's first line is its title, which title=True skips.
    """
    result = []
    control = False
    for index, line in enumerate(lines):
        if title and index == 0:
            continue
        code = split_comment(line.rstrip("\n"))[0]
        stripped = code.strip()
        if not stripped or stripped.startswith("*"):
            continue
        keyword = stripped.split()[0].lower()
        if keyword == ".control":
            control = True
        if control:
            control = keyword != ".endc"
            continue
        if stripped.startswith("+"):
            if not result:
                raise BudgetError(f"line {index + 1}: '+' with nothing to continue")
            result[-1].last = index
            result[-1].code += " " + stripped[1:].strip()
            continue
        result.append(Statement(index, index, stripped))
    return result


def instance_model(code):
    """Subcircuit name of an X instance, or None for other statements."""
    if code[0] not in "xX":
        return None
    flat = re.sub(r"\{[^}]*\}", "{}", code)
    flat = re.sub(r"\s*=\s*", "=", flat)
    positional = [token for token in flat.split()[1:] if "=" not in token]
    if len(positional) < 2:
        raise BudgetError(f"instance without nodes and subcircuit: {code}")
    return positional[-1].lower()


def defined_subcircuits(lines, title=False):
    names = set()
    for statement in statements(lines, title):
        words = statement.code.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            names.add(words[1].lower())
    return names


def kit_instances(lines, kit, known, where, title=False):
    """Statements that instantiate kit devices, with their subcircuit.

    Each item is (statement, enclosing subcircuit or None). An element or
    a subcircuit that is neither the kit's nor the project's stops the run,
    since its mismatch could not be switched.
    """
    result = []
    enclosing = None
    for statement in statements(lines, title):
        words = statement.code.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            enclosing = words[1].lower()
            continue
        if keyword == ".ends":
            enclosing = None
            continue
        if keyword[0] in "mqn":
            raise BudgetError(
                f"{where}:{statement.first + 1}: element {words[0]} is not "
                f"a subcircuit instance, its mismatch switch is unknown")
        model = instance_model(statement.code)
        if model is None:
            continue
        if model in kit:
            result.append((statement, enclosing))
        elif model not in known:
            raise BudgetError(
                f"{where}:{statement.first + 1}: subcircuit {model} is "
                f"neither the kit's nor the project's")
    return result


def switch_off(lines, kit, known, where, title=False):
    """Lines with mm_ok=0 on every kit device, and the number switched."""
    result = list(lines)
    found = kit_instances(lines, kit, known, where, title)
    for statement, _ in found:
        if re.search(r"\bmm_ok\s*=", statement.code, re.IGNORECASE):
            raise BudgetError(
                f"{where}:{statement.first + 1}: already carries mm_ok")
        line = result[statement.last]
        ending = line[len(line.rstrip("\n")):]
        code, comment = split_comment(line.rstrip("\n"))
        body = code.rstrip()
        result[statement.last] = (
            body + " " + SWITCH + code[len(body):] + comment + ending)
    return result, len(found)


def kit_devices(models):
    """Kit subcircuits that take mm_ok, from the kit's model files."""
    if not models.is_dir():
        raise BudgetError(f"kit model folder {models} not found")
    names = set()
    for path in sorted(models.glob("*.lib")):
        name = None
        for line in path.read_text(errors="replace").splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                name = words[1].lower()
            elif keyword == ".ends":
                name = None
            elif name and re.search(r"\bmm_ok\b", line, re.IGNORECASE):
                names.add(name)
    if not names:
        raise BudgetError(f"no subcircuit with mm_ok in {models}")
    return names


def is_deck(file):
    """Decks, whose first line is a title, as against included netlists."""
    return file.startswith("benches/") and file.endswith(".sp")


def netlist_files(root):
    files = []
    for folder, pattern in NETLISTS:
        files.extend(sorted((root / folder).glob(pattern)))
    if not files:
        raise BudgetError(f"no netlists under {root}")
    return files


def banner_description(path):
    """Description from the ruled banner, e.g. 'bias tree and vref'."""
    for line in path.read_text().splitlines()[:4]:
        match = re.match(r"\*\s+\S+\.(?:sp|inc)\s{2,}(.+)$", line)
        if match:
            return match.group(1).strip()
    return ""


# ------------------------------------------------------------- entries

@dataclass
class Entry:
    """A run with mismatch on in the files of keep only."""
    name: str
    about: str
    keep: frozenset


@dataclass
class Project:
    """Netlists of the project and the kit devices in each file."""
    root: Path
    kit: set
    known: set
    devices: dict

    @classmethod
    def read(cls, root, kit):
        texts = {path.relative_to(root).as_posix():
                 path.read_text().splitlines(keepends=True)
                 for path in netlist_files(root)}
        known = set()
        for file, lines in texts.items():
            known |= defined_subcircuits(lines, is_deck(file))
        devices = {}
        for file, lines in texts.items():
            found = kit_instances(lines, kit, known, file, is_deck(file))
            if found:
                devices[file] = found
        return cls(root, kit, known, devices)


def config_cells(root):
    """Schematic files of the configuration's cells, in listed order."""
    with open(root / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return [cell["schematic"] for cell in config.get("cell", [])
            if "schematic" in cell]


def entries(project):
    """'all', one entry a block file, the bench fixture, then 'none'."""
    every = frozenset(project.devices)
    blocks = [file for file in project.devices if file.startswith("spice/")]
    order = [file for file in config_cells(project.root) if file in blocks]
    order += sorted(file for file in blocks if file not in order)
    result = [Entry("all", "every block", every)]
    for file in order:
        path = project.root / file
        result.append(Entry(Path(file).stem, banner_description(path),
                            frozenset([file])))
    benches = frozenset(file for file in project.devices
                        if file.startswith("benches/"))
    if benches:
        result.append(Entry("benches", "devices of the benches, here the "
                            "feedback-stage load", benches))
    result.append(Entry("none", "no block, the systematic offset",
                        frozenset()))
    return result


def copy_project(source, folder):
    """Fresh copy of the folders that signoff reads."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        if not (source / name).is_dir():
            raise BudgetError(f"{source / name} not found")
        shutil.copytree(source / name, folder / name,
                        ignore=shutil.ignore_patterns("__pycache__"))


def version(root):
    """Commit of the netlists, and whether the working tree differs."""
    try:
        commit = subprocess.run(
            ["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
            capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(
            ["git", "diff", "--quiet", "HEAD", "--", *COPIED], cwd=root,
            capture_output=True).returncode
    except (OSError, subprocess.CalledProcessError) as error:
        raise BudgetError(f"git cannot name the commit: {error}")
    if changed not in (0, 1):
        raise BudgetError("git diff failed on the netlists")
    return commit, changed == 1


def prepare(project, entry, folder):
    """Copy of the snapshot with mismatch off outside the entry."""
    copy_project(project.root, folder)
    switched = []
    for file in sorted(project.devices):
        if file in entry.keep:
            continue
        path = folder / file
        lines = path.read_text().splitlines(keepends=True)
        lines, count = switch_off(lines, project.kit, project.known, file,
                                  is_deck(file))
        path.write_text("".join(lines))
        switched.append(f"{file} {count}\n")
    (folder / "switched.txt").write_text("".join(switched))


# ------------------------------------------------------------- runs

def simulate(signoff, folder, jobs=None):
    """signoff sim of the offset bench in the copy, its output and seconds."""
    command = [signoff, "sim", CONFIG, BENCH, "--corner", CORNER,
               "--out", RUN_FOLDER]
    if jobs:
        command += ["-j", str(jobs)]
    start = time.monotonic()
    with open(folder / "sim.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    # Exit 1 is a row missed or not measured, which signoff's table shows.
    # Anything else is a run that did not finish.
    if status not in (0, 1):
        raise BudgetError(f"{' '.join(command)} in {folder} exited {status}, "
                          f"see {folder / 'sim.log'}")
    return seconds


def check_switches(project, entry, runs):
    """The netlist that ngspice read carries mm_ok=0 outside the entry."""
    folder = runs / f"{CORNER}_sample_1"
    netlists = {}
    for name in ("run.sp", "cells.spice"):
        path = folder / name
        if not path.is_file():
            raise BudgetError(f"{path} not found")
        netlists[name] = path.read_text().splitlines(keepends=True)
    known = set(project.known)
    for name, lines in netlists.items():
        known |= defined_subcircuits(lines, name == "run.sp")
    found = []
    for name, lines in netlists.items():
        found += kit_instances(lines, project.kit, known, folder / name,
                               name == "run.sp")
    kept = set()
    for file in entry.keep:
        kept |= {owner for _, owner in project.devices[file]}
    switched = set()
    for file, devices in project.devices.items():
        if file not in entry.keep:
            switched |= {owner for _, owner in devices}
    on, off = set(), set()
    for statement, owner in found:
        has = re.search(r"\bmm_ok\s*=\s*0\b", statement.code) is not None
        (off if has else on).add(owner)
    if not on | off:
        raise BudgetError(f"{folder}: no kit device in the netlist")
    if on - kept or off - switched or on & off:
        raise BudgetError(
            f"{folder}: mismatch on in {sorted(on, key=str)}, off in "
            f"{sorted(off, key=str)}, expected on in {sorted(kept, key=str)}")
    if entry.keep and not on:
        raise BudgetError(f"{folder}: no device of {entry.name} simulated")


def collect(spec, printed, tables, name):
    """Copy signoff's table, values and output of one entry.

    Returns the table and the output. A missing file, or a table without a
    row, fails. Entry none gives no values, since signoff judges no row whose
    samples all agree, and its output then holds the systematic offset.
    """
    table_path = spec / "table.md"
    values_path = spec / "values.csv"
    for path in (table_path, values_path, printed):
        if not path.is_file():
            raise BudgetError(f"{path} not found")
    table = table_path.read_text()
    rows = [line for line in table.splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise BudgetError(f"{table_path} holds no row")
    tables.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(table_path, tables / f"{name}.table.md")
    shutil.copyfile(values_path, tables / f"{name}.values.csv")
    shutil.copyfile(printed, tables / f"{name}.log")
    return table, printed.read_text()


# ------------------------------------------------------------- record

def document(entries_run, run_name, command, commit, changed, tables):
    """The record, with each entry's table as signoff wrote it."""
    tables_text = tables.as_posix()
    lines = [
        "<!-- ------------------------------------------------------------------------\n",
        "     offset_budget.md   output offset by block at typical\n",
        "     ------------------------------------------------------------------------\n",
        f"     Generated by `{command}` (mk/offset_budget.py). Edits are lost\n",
        "     at the next run. -->\n",
        "\n",
        "# demkap offset budget\n",
        "\n",
        "## 1 Design\n",
        "\n",
        "demkap's untrimmed differential output offset comes from the "
        "mismatch of its devices, which this budget splits by block. Each "
        "entry runs the offset bench with the kit's mismatch draw left on in "
        "one netlist file and removed, with mm_ok=0, from every kit device "
        "elsewhere. Entry all keeps every draw, as the sign-off row does, "
        "and entry none removes every draw, which leaves the systematic "
        "offset.\n",
        "\n",
        "## 2 Run\n",
        "\n",
        f"This is run {run_name}, made by `{command}`. Each entry ran "
        f"`signoff sim {CONFIG} {BENCH} --corner {CORNER}` in a copy of the "
        "project with its switches, on the schematic at the typical corner "
        "over the seeds of the specification's offset rows. The project "
        f"files are those of commit {commit}"
        f"{', with changes not yet committed' if changed else ''}. "
        "Every figure below is signoff's own, from the spec/table.md that "
        "it left for the entry and from what it printed. Both are kept as "
        f"{tables_text}/ENTRY.table.md and {tables_text}/ENTRY.log, beside "
        f"its spec/values.csv as {tables_text}/ENTRY.values.csv. signoff "
        "judges no row whose samples all give the same figure, so entry "
        "none has its systematic offset only in what signoff printed.\n",
        "\n",
        "The entries are listed below with the netlist files whose "
        "mismatch each keeps.\n",
        "\n",
        "| entry | mismatch on in | files |\n",
        "|---|---|---|\n",
    ]
    for entry, _, _ in entries_run:
        files = ("every file" if entry.name == "all"
                 else ", ".join(sorted(entry.keep)) or "none")
        lines.append(f"| {entry.name} | {entry.about} | {files} |\n")
    lines += ["\n", "## 3 Tables by entry\n"]
    for number, (entry, table, printed) in enumerate(entries_run, start=1):
        lines += [
            "\n",
            f"### 3.{number} {entry.name}\n",
            "\n",
            f"signoff's table for entry {entry.name}, mismatch on in "
            f"{entry.about}, is given below.\n",
            "\n",
            table if table.endswith("\n") else table + "\n",
            "\n",
            "signoff printed the lines below for the entry.\n",
            "\n",
            "```\n",
            printed if printed.endswith("\n") else printed + "\n",
            "```\n",
        ]
    return "".join(lines)


# ------------------------------------------------------------- command line

def log(text):
    print(f"offset-budget: {text}", flush=True)


def snapshot(out):
    """The copied netlists, their commit and whether they differ from it.

    Every entry copies this one snapshot, since the netlists may change
    while the entries run.
    """
    source = out / "source"
    commit, changed = version(ROOT)
    copy_project(ROOT, source)
    return source, commit, changed


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--out", default="build/offset-budget",
                           help="folder of the copies")
    arguments.add_argument("--doc", default="doc/offset_budget.md",
                           help="record, written only when every entry ran")
    arguments.add_argument("--tables", default="doc/offset_budget",
                           help="folder for signoff's table and values of "
                           "each entry")
    arguments.add_argument("--run-name", default="B2")
    arguments.add_argument("--command", default="make offset-budget",
                           help="command named in the record")
    arguments.add_argument("--signoff", default="signoff")
    arguments.add_argument("--jobs", type=int,
                           help="cores for signoff sim, its own default if unset")
    arguments.add_argument("--entries",
                           help="comma-separated entries to run, for a trial "
                           "that writes no record")
    args = arguments.parse_args(argv)

    try:
        if shutil.which(args.signoff) is None:
            raise BudgetError(f"{args.signoff} not found")
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BudgetError("PDK_ROOT is not set")
        out = ROOT / args.out
        source, commit, changed = snapshot(out)
        project = Project.read(source, kit_devices(Path(pdk) / KIT_MODELS))
        plan = entries(project)
        if args.entries:
            wanted = args.entries.split(",")
            unknown = set(wanted) - {entry.name for entry in plan}
            if unknown:
                raise BudgetError(f"unknown entries {sorted(unknown)}, "
                                  f"known {[e.name for e in plan]}")
            plan = [entry for entry in plan if entry.name in wanted]
        # a trial keeps its tables beside the copies
        tables = out / "tables" if args.entries else ROOT / args.tables
        if tables.exists():
            shutil.rmtree(tables)
        done = []
        for entry in plan:
            folder = out / entry.name
            log(f"{entry.name}: copy in {folder.relative_to(ROOT)}")
            prepare(project, entry, folder)
            seconds = simulate(args.signoff, folder, args.jobs)
            spec = folder / RUN_FOLDER / "spec"
            check_switches(project, entry, spec / BENCH)
            table, printed = collect(spec, folder / "sim.log", tables,
                                     entry.name)
            done.append((entry, table, printed))
            log(f"{entry.name}: signoff's table copied, {seconds:.0f} s")
        if args.entries:
            log(f"trial of {len(plan)} entries in {tables.relative_to(ROOT)}, "
                f"{args.doc} not written")
        else:
            relative = tables.relative_to(ROOT)
            (ROOT / args.doc).write_text(
                document(done, args.run_name, args.command, commit, changed,
                         relative))
            log(f"wrote {args.doc} and {relative}/")
    except BudgetError as error:
        print(f"offset-budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
