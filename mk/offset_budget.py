# ----------------------------------------------------------------------------
# mk/offset_budget.py   output offset by block, mismatch on in one
# ----------------------------------------------------------------------------
"""Offset budget of demkap by block, written as a generated document.

Each entry is a copy of the project under the output folder in which every
kit device outside the entry's own netlist file carries mm_ok=0, the kit's
instance switch that removes the device's mismatch draw. The offset bench
then runs in the copy over the offset rows' own seeds at tt. Entry 'all'
switches nothing off, entry 'none' switches off every device and leaves the
systematic offset. The product files are only read.

Figures come from each seed's ngspice log and are checked against the
mismatch summary that signoff sim prints. Anything that does not parse
stops the run with an error.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# The schematic view, because mm_ok=0 written into the schematic files never
# reaches an extracted netlist.
CONFIG = "signoff/views/schematic.toml"
BENCH = "offset"
CORNER = "tt"
K50 = "offset_mv"
K100 = "offset_k100_mv"
RAIL_MV = 500.0
COPIED = ("signoff", "spice", "benches", "measure")
NETLISTS = (("spice", "*.sp"), ("benches", "*.sp"), ("benches", "*.inc"))
SWITCH = "mm_ok=0"
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


def seed_count(root):
    """Samples of the rows on the bench's figures, which must agree."""
    counts = set()
    pending = [CONFIG]
    seen = set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        with open(root / name, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            if row.get("figure", "").startswith(BENCH + ".") and "samples" in row:
                counts.add(int(row["samples"]))
        include = config.get("include", [])
        pending += [include] if isinstance(include, str) else include
    if len(counts) != 1:
        raise BudgetError(
            f"rows on {BENCH} figures give sample counts {sorted(counts)}")
    return counts.pop()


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

def simulate(signoff, folder, extra=()):
    """signoff sim of the offset bench in the copy, its log and seconds."""
    command = [signoff, "sim", CONFIG, BENCH, "--corner", CORNER, *extra]
    start = time.monotonic()
    with open(folder / "sim.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    text = (folder / "sim.log").read_text()
    # Exit 1 is a row missed or, in entry none, not measured, and the
    # figures still stand. Anything else is a failed run.
    if status not in (0, 1):
        raise BudgetError(
            f"{' '.join(command)} in {folder} exited {status}:\n{text}")
    return text, seconds


def figures_of_log(text, names, where):
    """Each named figure printed once as 'name = number', else absent."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise BudgetError(f"{where}: {name} = {value} is not a number")
        if name in found:
            raise BudgetError(f"{where}: {name} printed twice")
        found[name] = float(value)
        if not math.isfinite(found[name]):
            raise BudgetError(f"{where}: {name} is {value}")
    return found


def sample_figures(runs, count, names):
    """Figures by seed from the sample folders tt_sample_1..count."""
    folders = sorted(runs.glob(f"{CORNER}_sample_*"))
    seeds = sorted(int(path.name.rsplit("_", 1)[1]) for path in folders)
    if seeds != list(range(1, count + 1)):
        raise BudgetError(f"{runs}: sample folders {seeds}, "
                          f"expected 1 to {count}")
    result = {}
    for seed in seeds:
        folder = runs / f"{CORNER}_sample_{seed}"
        deck = (folder / "run.sp").read_text()
        match = re.search(r"^\.option\s+seed=(\d+)", deck, re.MULTILINE)
        if not match or int(match.group(1)) != seed:
            raise BudgetError(f"{folder}/run.sp does not set seed {seed}")
        log = folder / "run.log"
        if not log.is_file():
            raise BudgetError(f"{log} not found")
        result[seed] = figures_of_log(log.read_text(), names, log)
    return result


def summary(text, names):
    """least, greatest and sigma of each figure from the mismatch line.

    signoff sim prints 'offset tt mismatch: name=A..B(sigma S), ...'.
    """
    lines = [line for line in text.splitlines()
             if line.startswith(f"{BENCH} {CORNER} mismatch:")]
    if len(lines) != 1:
        raise BudgetError(
            f"{len(lines)} '{BENCH} {CORNER} mismatch:' lines in signoff output")
    result = {}
    for name in names:
        match = re.search(
            rf"\b{name}=({NUMBER})(?:\.\.({NUMBER}))?"
            rf"(?:\(sigma ({NUMBER})\))?(?=,|\s*$)", lines[0])
        if not match:
            continue
        least, greatest, sigma = match.groups()
        result[name] = (least, least if greatest is None else greatest, sigma)
    return result


def nominal_figures(text, names):
    """Figures of the 'offset tt:' line of a run without samples."""
    lines = [line for line in text.splitlines()
             if line.startswith(f"{BENCH} {CORNER}: ")]
    if len(lines) != 1:
        raise BudgetError(
            f"{len(lines)} '{BENCH} {CORNER}:' lines in signoff output")
    result = {}
    for name in names:
        match = re.search(rf"\b{name}=(\S+?)(?:,|$)", lines[0])
        if not match:
            continue
        if not re.fullmatch(NUMBER, match.group(1)):
            raise BudgetError(f"{name}={match.group(1)} is not one number")
        result[name] = float(match.group(1))
    return result


def agrees(printed, value):
    """Value within half a unit of the printed text's last digit.

    signoff prints ranges to 5 significant digits and sigmas to 3.
    """
    step = 10.0 ** Decimal(printed).as_tuple().exponent
    return abs(float(printed) - value) <= 0.5 * step * (1 + 1e-9)


def check_summary(printed, figures, where):
    """Per-seed figures against the mismatch line of signoff sim."""
    for name in (K50, K100):
        values = [seed[name] for seed in figures.values() if name in seed]
        if not values:
            if name in printed:
                raise BudgetError(f"{where}: signoff prints {name}, "
                                  f"no seed log holds it")
            continue
        if name not in printed:
            raise BudgetError(f"{where}: no {name} in the mismatch line")
        least, greatest, sigma = printed[name]
        if not (agrees(least, min(values)) and agrees(greatest, max(values))):
            raise BudgetError(
                f"{where}: {name} spans {min(values):g}..{max(values):g} "
                f"in the seed logs, {least}..{greatest} in signoff's line")
        if sigma is not None and len(values) > 1:
            own = float(np.std(values, ddof=1))
            if not agrees(sigma, own):
                raise BudgetError(f"{where}: {name} sigma {own:g} from the "
                                  f"seed logs, {sigma} in signoff's line")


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


# ------------------------------------------------------------- figures

@dataclass
class Result:
    entry: Entry
    figures: dict
    seconds: float

    def values(self, name):
        return [seed[name] for seed in self.figures.values() if name in seed]

    def missing(self, name):
        return [s for s, seed in sorted(self.figures.items()) if name not in seed]

    def railed(self):
        return [s for s, seed in sorted(self.figures.items())
                if K100 in seed and abs(seed[K100]) > RAIL_MV]

    def sigma(self):
        values = self.values(K50)
        return float(np.std(values, ddof=1)) if len(values) > 1 else None


def millivolts(value):
    if value is None:
        return "no figure"
    text = f"{value:.2f}"
    return text.replace("-", "\u2212") if text.startswith("-") else text


def seeds(numbers):
    return ", ".join(str(n) for n in numbers)


def table(results):
    sigma_all = results[0].sigma() if results[0].entry.name == "all" else None
    head = ("| entry | mismatch on in | sigma k = 50 (mV) | share of the "
            "variance | mean k = 50 (mV) | seeds without a k = 50 figure | "
            "least to greatest k = 100 (mV) | seeds railed or without a "
            "k = 100 figure |\n|---|---|---|---|---|---|---|---|\n")
    rows = []
    for result in results:
        sigma = result.sigma()
        values50 = result.values(K50)
        values100 = result.values(K100)
        share = "no figure"
        if sigma is not None and sigma_all:
            share = f"{100 * sigma ** 2 / sigma_all ** 2:.0f}%"
        mean = float(np.mean(values50)) if values50 else None
        spread = "no figure"
        if values100:
            spread = (f"{millivolts(min(values100))} to "
                      f"{millivolts(max(values100))}")
        missing50 = result.missing(K50)
        railed = result.railed()
        missing100 = result.missing(K100)
        count = len(railed) + len(missing100)
        parts = []
        if railed:
            parts.append(f"railed {seeds(railed)}")
        if missing100:
            parts.append(f"no figure {seeds(missing100)}")
        outside = f"{count} ({', '.join(parts)})" if parts else "0"
        rows.append(
            f"| {result.entry.name} | {result.entry.about} | "
            f"{millivolts(sigma)} | {share} | {millivolts(mean)} | "
            f"{seeds(missing50) if missing50 else 'none'} | {spread} | "
            f"{outside} |\n")
    return head + "".join(rows)


def superposition(every, blocks, none):
    """Correlation over seeds of all - none with the sum of block - none."""
    seeds = [seed for seed in every.figures
             if all(K50 in r.figures[seed] for r in [every, none, *blocks])]
    if len(seeds) < 3 or not blocks:
        return None
    base = np.array([none.figures[seed][K50] for seed in seeds])
    whole = np.array([every.figures[seed][K50] for seed in seeds]) - base
    parts = sum(np.array([r.figures[seed][K50] for seed in seeds]) - base
                for r in blocks)
    if np.std(whole) == 0 or np.std(parts) == 0:
        return None
    return float(np.corrcoef(whole, parts)[0, 1])


def document(results, count, run_name, command, nominal, commit, changed):
    blocks = [r for r in results if r.entry.name not in ("all", "none")]
    none = [r for r in results if r.entry.name == "none"]
    sigmas = [r.sigma() for r in blocks]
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
        "## 2 Results\n",
        "\n",
        f"The figures come from run {run_name}, `{command}`, on the "
        f"schematic at the typical corner over {count} mismatch seeds, the "
        "seeds of the specification's offset row. The project files are those "
        f"of commit {commit}"
        f"{', with changes not yet committed' if changed else ''}. "
        "The table gives, for each "
        "entry, the sigma and the mean of the offset at k = 50, its share of "
        "the variance of entry all, and the least and greatest offset at "
        f"k = 100 with the seeds that ran beyond {RAIL_MV / 1000:.1f} V or "
        "printed no figure. A seed without a figure counts in no sigma, mean "
        "or spread.\n",
        "\n",
        table(results),
        "\n",
    ]
    every = [r for r in results if r.entry.name == "all"]
    if every and sigmas and all(s is not None for s in sigmas):
        total = math.sqrt(sum(s ** 2 for s in sigmas))
        lines.append(
            f"The block sigmas at k = 50 add in quadrature to "
            f"{millivolts(total)} mV, against {millivolts(every[0].sigma())} "
            "mV for entry all. The two agree only as far as the blocks act "
            "independently and linearly, and each sigma from "
            f"{count} seeds carries a relative standard error of about "
            f"{100 / math.sqrt(2 * (count - 1)):.0f}%.\n")
    r = superposition(every[0], blocks, none[0]) if every and none else None
    if r is not None:
        verdict = (
            "An entry's seeds therefore do not repeat entry all's draws, and "
            "entries compare only by their statistics." if r < 0.9 else
            "The entries' seeds thus repeat entry all's draws closely.")
        lines.append(
            "\nSeed by seed, the block offsets less the systematic one sum "
            f"to a figure whose correlation with entry all's is {r:.2f}. "
            f"{verdict}\n")
    if none:
        systematic = none[0].figures[1]
        lines.append(
            "\nEntry none runs the kit's mismatch models with every draw "
            f"removed and gives {millivolts(systematic.get(K50))} mV at "
            f"k = 50 and {millivolts(systematic.get(K100))} mV at k = 100. "
            "The plain typical models, without samples, give "
            f"{millivolts(nominal.get(K50))} mV and "
            f"{millivolts(nominal.get(K100))} mV.\n")
    return "".join(lines)


# ------------------------------------------------------------- command line

def log(text):
    print(f"offset-budget: {text}", flush=True)


def snapshot(out, reuse):
    """The copied netlists, their commit and whether they differ from it.

    Every entry copies this one snapshot, since the netlists may change
    while the entries run.
    """
    source = out / "source"
    record = source / "version.txt"
    if reuse:
        if not record.is_file():
            raise BudgetError(f"{record} not found, run without --reuse")
        words = record.read_text().split()
        if len(words) != 2 or words[1] not in ("clean", "changed"):
            raise BudgetError(f"{record}: expected 'COMMIT clean|changed'")
        return source, words[0], words[1] == "changed"
    commit, changed = version(ROOT)
    copy_project(ROOT, source)
    record.write_text(f"{commit} {'changed' if changed else 'clean'}\n")
    return source, commit, changed


def run_entry(args, project, entry, folder, extra=()):
    """signoff output of one copy, run now or, with --reuse, before."""
    if args.reuse:
        if not (folder / "sim.log").is_file():
            raise BudgetError(f"{folder}/sim.log not found")
        return (folder / "sim.log").read_text(), None
    log(f"{entry.name}: copy in {folder.relative_to(ROOT)}")
    prepare(project, entry, folder)
    return simulate(args.signoff, folder, extra)


def measure_entry(project, entry, folder, text, seconds, count):
    """Checked figures by seed of one entry."""
    runs = list(folder.glob(f"build/signoff/*.sim.{BENCH}/spec/{BENCH}"))
    if len(runs) != 1:
        raise BudgetError(f"{folder}: {len(runs)} run folders of {BENCH}")
    check_switches(project, entry, runs[0])
    figures = sample_figures(runs[0], count, (K50, K100))
    check_summary(summary(text, (K50, K100)), figures, folder / "sim.log")
    result = Result(entry, figures, seconds or 0.0)
    if entry.name == "none":
        for name in (K50, K100):
            values = result.values(name)
            if values and max(values) != min(values):
                raise BudgetError(
                    f"entry none: {name} spans {min(values):g} to "
                    f"{max(values):g}, mm_ok=0 left a mismatch draw")
    return result


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    arguments.add_argument("--out", default="build/offset-budget",
                           help="folder of the copies")
    arguments.add_argument("--doc", default="doc/offset_budget.md",
                           help="generated document, written only when "
                           "every entry ran")
    arguments.add_argument("--run-name", default="B1")
    arguments.add_argument("--command", default="make offset-budget",
                           help="command named in the document")
    arguments.add_argument("--signoff", default="signoff")
    arguments.add_argument("--entries",
                           help="comma-separated entries to run, for a trial")
    arguments.add_argument("--reuse", action="store_true",
                           help="read the copies of the last run again, "
                           "simulate nothing")
    args = arguments.parse_args(argv)

    try:
        if not args.reuse and shutil.which(args.signoff) is None:
            raise BudgetError(f"{args.signoff} not found")
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BudgetError("PDK_ROOT is not set")
        out = ROOT / args.out
        source, commit, changed = snapshot(out, args.reuse)
        project = Project.read(source, kit_devices(Path(pdk) / KIT_MODELS))
        count = seed_count(project.root)
        plan = entries(project)
        if args.entries:
            wanted = args.entries.split(",")
            unknown = set(wanted) - {entry.name for entry in plan}
            if unknown:
                raise BudgetError(f"unknown entries {sorted(unknown)}, "
                                  f"known {[e.name for e in plan]}")
            plan = [entry for entry in plan if entry.name in wanted]
        nominal = {}
        if not args.entries:
            entry = Entry("nominal", "", frozenset(project.devices))
            text, seconds = run_entry(args, project, entry, out / "nominal",
                                      ("--samples", "0"))
            nominal = nominal_figures(text, (K50, K100))
            log(f"nominal: {nominal}")
        results = []
        for entry in plan:
            folder = out / entry.name
            text, seconds = run_entry(args, project, entry, folder)
            result = measure_entry(project, entry, folder, text, seconds,
                                   count)
            results.append(result)
            took = "" if seconds is None else f", {seconds:.0f} s"
            log(f"{entry.name}: sigma {millivolts(result.sigma())} mV at "
                f"k = 50{took}")
        text = table(results)
        print(text, end="")
        (out / "table.md").write_text(text)
        if not args.reuse:
            log(f"{sum(r.seconds for r in results):.0f} s of simulation")
        if args.entries:
            log(f"trial of {len(plan)} entries, {args.doc} not written")
        else:
            (ROOT / args.doc).write_text(
                document(results, count, args.run_name, args.command,
                         nominal, commit, changed))
            log(f"wrote {args.doc}")
    except BudgetError as error:
        print(f"offset-budget: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
