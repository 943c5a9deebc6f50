# ----------------------------------------------------------------------------
# mk/plots.py   datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
"""Remake the datasheet's PNG plots from the last whole sign-off run.

Reads the run folders that `signoff run signoff/demkap.toml` leaves under
build/signoff/demkap/spec: the fc, admittance and step benches' data, the
offset bench's samples, and the model bench's cards, with which the model
is run again here for its curves. A missing file or a failed run stops the
script with exit 1, and no plot is written from a part that failed.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import sweeps  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.fc import corner_of_file  # noqa: E402
from measure.ngspice_data import COMPLEX, REAL, read_ac, read_tran  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
TRANSISTOR_CODES = {2: "fc_k20.dat", 5: "fc_k50.dat", 10: "fc_k100.dat"}
SIZE = (5.2, 3.4)
DPI = 110
WORK = ROOT / "build" / "plots"


class PlotError(Exception):
    """A record that can't be read."""


def need(path):
    if not path.is_file():
        raise PlotError(f"{path} missing")
    return path


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


# ------------------------------------------------------------- plots

def corner_against_code(spec, out):
    """Model corner over codes 2 to 10, transistor points at 2, 5, 10."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = WORK / f"model_{corner}"
        paths, card = sweeps.prepare(folder, spec / "model" / corner)
        codes = list(sweeps.CODES)
        model = [sweeps.model_corner(folder, paths, card, code)
                 for code in codes]
        axes.plot(codes, model, color=COLOURS[corner], label=f"{corner}, model")
        points = [corner_of_file(need(spec / "fc" / corner / name))
                  for name in TRANSISTOR_CODES.values()]
        axes.plot(list(TRANSISTOR_CODES), points, "o", color=COLOURS[corner],
                  label=f"{corner}, transistors")
    axes.set_yscale("log")
    axes.set_xlabel("select code (k = 10 × code)")
    axes.set_ylabel("corner frequency (Hz)")
    axes.set_xticks(list(sweeps.CODES))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, out)


def admittance(spec, out):
    """Multiplier admittance at k = 50 and 100, transistors and model."""
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(5.2, 4.6),
                                               sharex=True)
    folder = WORK / "model_tt"
    sweeps.prepare(folder, spec / "model" / "tt")
    card = (folder / "model_card.spice").read_text(encoding="ascii")
    for k, name, bits, colour in ((50, "admittance_k50.dat", (0, 1, 0, 1),
                                   "tab:blue"),
                                  (100, "admittance_k100.dat", (1, 0, 1, 0),
                                   "tab:red")):
        frequency, vectors = read_ac(need(spec / "admittance" / "tt" / name),
                                     {"vd": COMPLEX, "it": COMPLEX})
        measured = vectors["it"] / vectors["vd"]
        model_f, model_y = sweeps.model_admittance(folder, card, bits)
        magnitude.loglog(frequency, np.abs(measured) * 1e6, color=colour,
                         label=f"k = {k}, transistors")
        magnitude.loglog(model_f, np.abs(model_y) * 1e6, "--", color=colour,
                         label=f"k = {k}, model")
        phase.semilogx(frequency, np.degrees(np.angle(measured)),
                       color=colour)
        phase.semilogx(model_f, np.degrees(np.angle(model_y)), "--",
                       color=colour)
    phase.axhline(80, color="grey", linewidth=0.8)
    phase.axvspan(300, 3000, color="grey", alpha=0.1)
    magnitude.set_ylabel("|Y| (µS)")
    phase.set_ylabel("phase (°)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", alpha=0.3)
    magnitude.legend(fontsize=7)
    save(figure, out)


def step(spec, out):
    """Differential output after a 20 mV input step at k = 100."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, vectors = read_tran(need(spec / "step" / corner / "step.dat"),
                                  {"vod": REAL})
        axes.plot(time * 1e3, vectors["vod"] * 1e3, color=COLOURS[corner],
                  label=corner)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("outp − outn (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


def offsets(spec, out):
    """Output offset at k = 50 and 100 over the mismatch seeds."""
    values = {"offset_mv": [], "offset_k100_mv": []}
    samples = sorted((spec / "offset").glob("tt_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise PlotError(f"no offset samples under {spec / 'offset'}")
    for sample in samples:
        text = need(sample / "run.log").read_text(errors="replace")
        for name in values:
            found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
            if len(found) != 1:
                raise PlotError(f"{sample}: {len(found)} lines of {name}")
            values[name].append(float(found[0]))
    seeds = np.arange(1, len(samples) + 1)
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label, colour in (("offset_mv", "k = 50", "tab:blue"),
                                ("offset_k100_mv", "k = 100", "tab:red")):
        data = np.array(values[name])
        axes.plot(seeds, data, "o", color=colour, markersize=4,
                  label=label)
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("mismatch seed")
    axes.set_ylabel("output offset (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", default="build/signoff/demkap/spec",
                        help="spec folder of a whole sign-off run")
    parser.add_argument("--out", default="doc", help="folder of the PNGs")
    args = parser.parse_args(argv)
    spec = Path(args.spec)
    out = Path(args.out)
    if not spec.is_dir():
        raise PlotError(f"{spec} missing, run `make signoff` first")
    WORK.mkdir(parents=True, exist_ok=True)
    corner_against_code(spec, out / "fc_code.png")
    admittance(spec, out / "admittance.png")
    step(spec, out / "step.png")
    offsets(spec, out / "offset.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, MeasureError, sweeps.SweepError) as error:
        sys.stderr.write(f"plots: {error}\n")
        sys.exit(1)
