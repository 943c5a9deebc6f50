# ----------------------------------------------------------------------------
# model/sweeps.py   model records over code, temperature and drive
# ----------------------------------------------------------------------------
"""Records too long for CI, run on the Verilog-A model.

1. At each sign-off corner the model bench runs by `signoff sim CONFIG
   model --corner C --samples 0`, and the rows that the model answers are
   taken from its card.
2. At each temperature the model bench runs at the typical corner by
   `signoff sim CONFIG model --corner tt --samples 0 --at temp=T`, so the
   blocks are characterised again there and the transistor filter's corner
   at k = 50 is taken beside the model's. Its model card is kept.
3. Each card runs in the fc bench's fixture at codes 2 to 10.
4. The typical card at 27 C runs with its transconductor off, the terminals
   driven by a 1 kHz sine from 1 mV to 50 mV, and C_eq is taken from the
   fundamentals of the last two periods.

The tables go to a generated Markdown file. Any failed run stops the
script with exit 1 and no file.

The functions model_corner, model_admittance and prepare serve the plot
script too.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure import admittance as admittance_measure  # noqa: E402
from measure.fc import corner_of_file  # noqa: E402
from measure.linearity import fundamental  # noqa: E402
from measure.ngspice_data import COMPLEX, REAL, read_ac, read_tran  # noqa: E402

CONFIG = "signoff/demkap.toml"
WORK = ROOT / "build" / "model" / "sweeps"
TEMPERATURES_C = (0, 10, 20, 27, 40, 55, 70)
CODES = range(2, 11)
AMPLITUDES_MV = (1, 2, 5, 10, 15, 20, 30, 40, 50)
DRIVE_HZ = 1e3
PERIODS = 2
VCM = 1.5
# transconductor off, the model's parameters must stay above zero
GM_OFF = 1e-15


class SweepError(Exception):
    """A run or record that gives no figure."""


# ------------------------------------------------------------- running

def run(command, log, cwd=ROOT):
    with open(log, "w", encoding="ascii") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle,
                                stderr=subprocess.STDOUT,
                                check=False).returncode
    text = log.read_text(encoding="ascii", errors="replace")
    if status != 0:
        raise SweepError(f"{' '.join(command)}: exit status {status},"
                         f" see {log}")
    return text


def ngspice(folder, name, text):
    """Run one deck in a prepared folder, with the bench's failure rule."""
    try:
        return characterise.run_deck(folder, name, text)
    except characterise.SimulationError as error:
        raise SweepError(str(error))


def prepare(folder, source):
    """A run folder with the model, the kit's .spiceinit and a card.

    source is a model bench run folder of signoff, which holds the card,
    the corner header and, one level up, signoff's .spiceinit.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for name in (characterise.CARD_NAME, characterise.HEADER_NAME):
        if not (source / name).is_file():
            raise SweepError(f"{source / name} missing")
        shutil.copy(source / name, folder / name)
    inits = sorted(source.parents[2].rglob(".spiceinit"))
    if not inits:
        raise SweepError(f"no .spiceinit under {source.parents[2]}")
    shutil.copy(inits[0], folder / ".spiceinit")
    try:
        characterise.compile_model(folder)
    except characterise.SimulationError as error:
        raise SweepError(str(error))
    card = (folder / characterise.CARD_NAME).read_text(encoding="ascii")
    return {"header": folder / characterise.HEADER_NAME}, card


def model_corner(folder, paths, card, code):
    """Model corner in Hz at one code, in the fc bench's fixture."""
    data = f"fc_code{code}.dat"
    ngspice(folder, f"fc_code{code}",
            characterise.deck_fc_model(paths, card, code, data))
    try:
        return corner_of_file(folder / data)
    except MeasureError as error:
        raise SweepError(f"code {code}: {error}")


def multiplier_card(card):
    """The card with the transconductor's pairs and output off."""
    for name, value in (("gm_in", GM_OFF), ("gm_fb", GM_OFF), ("g_out", 0)):
        card, count = re.subn(rf"\b{name}=\S+", f"{name}={value:g}", card)
        if count != 1:
            raise SweepError(f"card holds {count} {name} entries")
    return card


def multiplier_deck(card, analysis, save):
    """The model's multiplier, terminals driven, select code 5."""
    return (characterise.banner("multiplier.sp",
                                "model multiplier, terminals driven") + f"""
Ndut  inp inn outp outn k3 k2 k1 k0 pd 0 dk
{multiplier_card(card)}
* code 5, power-down low, inputs at the common mode
Vk3   k3 0 0
Vk2   k2 0 1.2
Vk1   k1 0 0
Vk0   k0 0 1.2
Vpd   pd 0 0
Vinp  inp 0 {VCM}
Vinn  inn 0 {VCM}
""" + analysis + characterise.control(
        f"pre_osdi {characterise.OSDI_NAME}\nsave {save}\n"))


def model_ceq(folder, card, amplitude):
    """C_eq in F at a differential sine of this peak, 1 kHz."""
    name = f"ceq_{amplitude * 1e3:g}mv"
    drive = f"""
Voutp outp 0 dc {VCM} sin({VCM} {amplitude / 2} {DRIVE_HZ:g})
Voutn outn 0 dc {VCM} sin({VCM} {-amplitude / 2} {DRIVE_HZ:g})
"""
    text = multiplier_deck(card, drive, "outp outn i(voutp)").replace(
        ".endc", f"tran 1u {6 / DRIVE_HZ:g} 0 1u\n"
        f"let vd = v(outp)-v(outn)\nlet it = -i(voutp)\n"
        f"wrdata {name}.dat vd it\n.endc", 1)
    ngspice(folder, name, text)
    try:
        time, vectors = read_tran(folder / f"{name}.dat",
                                  {"vd": REAL, "it": REAL})
        voltage = fundamental(time, vectors["vd"], DRIVE_HZ, PERIODS)
        current = fundamental(time, vectors["it"], DRIVE_HZ, PERIODS)
    except MeasureError as error:
        raise SweepError(f"{name}: {error}")
    admittance = current / voltage
    return admittance.imag / (2 * math.pi * DRIVE_HZ)


def model_admittance(folder, card, code_bits=(0, 1, 0, 1)):
    """Frequency and admittance of the model's multiplier, 100 Hz to 10 kHz."""
    name = "admittance_" + "".join(str(bit) for bit in code_bits)
    drive = f"""
Voutp outp 0 dc {VCM} ac 0.5
Voutn outn 0 dc {VCM} ac -0.5
"""
    text = multiplier_deck(card, drive, "outp outn i(voutp)")
    for pin, bit in zip(("k3", "k2", "k1", "k0"), code_bits):
        text = re.sub(rf"^V{pin}\s+{pin} 0 \S+$", f"V{pin}   {pin} 0 "
                      f"{1.2 * bit:g}", text, flags=re.M)
    text = text.replace(".endc", "ac dec 20 100 10k\n"
                        "let vd = v(outp)-v(outn)\nlet it = -i(voutp)\n"
                        f"wrdata {name}.dat vd it\n.endc", 1)
    ngspice(folder, name, text)
    try:
        frequency, vectors = read_ac(folder / f"{name}.dat",
                                     {"vd": COMPLEX, "it": COMPLEX})
    except MeasureError as error:
        raise SweepError(f"{name}: {error}")
    return frequency, vectors["it"] / vectors["vd"]


def rows_on_model(folder, paths, card):
    """The specification's rows that the model answers, at one corner."""
    rows = {"corner_k50": model_corner(folder, paths, card, 5)}
    rows["tuning_ratio"] = (model_corner(folder, paths, card, 2)
                            / model_corner(folder, paths, card, 10))
    try:
        frequency, k50 = model_admittance(folder, card, (0, 1, 0, 1))
        rows["admittance_phase"] = admittance_measure.phase_min(frequency,
                                                                k50)
        rows["ceq_k50"] = admittance_measure.ceq(frequency, k50)
        frequency, k100 = model_admittance(folder, card, (1, 0, 1, 0))
        rows["ceq_k100"] = admittance_measure.ceq(frequency, k100)
    except MeasureError as error:
        raise SweepError(f"admittance: {error}")
    low = model_ceq(folder, card, 5e-3)
    high = model_ceq(folder, card, 15e-3)
    rows["ceq_linearity"] = abs(high - low) / low * 100
    return rows


# ------------------------------------------------------------- records

def figure(text, name):
    found = re.findall(rf"\b{re.escape(name)}=(\S+?)[,\s]", text + " ")
    if len(found) != 1:
        raise SweepError(f"{len(found)} values of {name} in the output")
    value = float(found[0])
    if not math.isfinite(value):
        raise SweepError(f"{name} = {value}")
    return value


def characterised(corner, temperature, signoff):
    """Model bench at a corner, at its own temperature when that is None.

    Returns the bench's figures and a run folder holding its model card.
    """
    WORK.mkdir(parents=True, exist_ok=True)
    label = corner if temperature is None else f"{corner}_{temperature}c"
    log = WORK / f"signoff_{label}.log"
    command = [signoff, "sim", CONFIG, "model", "--corner", corner,
               "--samples", "0"]
    if temperature is not None:
        command += ["--at", f"temp={temperature}"]
    text = run(command, log)
    names = ("fc_transistor_hz", "fc_model_hz", "fc_error_pct", "alpha",
             "kcl_k50_pf")
    figures = {name: figure(text, name) for name in names}
    runs = sorted((ROOT / "build" / "signoff").glob(
        f"{Path(CONFIG).stem}.sim.model/spec/model/{corner}*"))
    if len(runs) != 1:
        raise SweepError(f"{len(runs)} model run folders after {log}")
    folder = WORK / label
    if folder.exists():
        shutil.rmtree(folder)
    paths, card = prepare(folder, runs[0])
    return figures, folder, paths, card


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |",
             "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


ROW_FORMS = (
    ("corner_k50", "750 Hz to 1250 Hz", "{:.1f} Hz"),
    ("tuning_ratio", "at least 4.5, typical", "{:.3f}"),
    ("admittance_phase", "at least 80°", "{:.2f}°"),
    ("ceq_linearity", "at most 10%, slow", "{:.3f}%"),
    ("ceq_k50", "450 pF to 550 pF, typical", "{:.1f} pF"),
    ("ceq_k100", "750 pF to 1250 pF", "{:.1f} pF"),
)


def document(run_name, by_temperature, corners, drive, by_corner):
    codes = list(CODES)
    corner_rows = [[f"{temperature} °C"] + [f"{corners[temperature][code]:.0f}"
                                             for code in codes]
                   for temperature in TEMPERATURES_C]
    agreement_rows = [[f"{temperature} °C",
                       f"{figures['fc_transistor_hz']:.1f} Hz",
                       f"{figures['fc_model_hz']:.1f} Hz",
                       f"{figures['fc_error_pct']:.2f}%",
                       f"{figures['alpha']:.3f}",
                       f"{figures['kcl_k50_pf']:.1f} pF"]
                      for temperature, figures in by_temperature.items()]
    small = drive[AMPLITUDES_MV[0]]
    drive_rows = [[f"{amplitude} mV", f"{drive[amplitude] * 1e12:.1f} pF",
                   f"{(drive[amplitude] / small - 1) * 100:+.2f}%"]
                  for amplitude in AMPLITUDES_MV]
    corner_names = list(by_corner)
    row_lines = [[name, limit] + [form.format(by_corner[corner][1][name])
                                  for corner in corner_names]
                 for name, limit, form in ROW_FORMS]
    bench_lines = [[corner, f"{figures['fc_transistor_hz']:.1f} Hz",
                    f"{figures['fc_model_hz']:.1f} Hz",
                    f"{figures['fc_error_pct']:.2f}%",
                    f"{figures['alpha']:.3f}"]
                   for corner, (figures, _) in by_corner.items()]
    spread = max(corners[t][5] for t in TEMPERATURES_C) / min(
        corners[t][5] for t in TEMPERATURES_C)
    return f"""<!-- ------------------------------------------------------------------------
     model_sweeps.md   generated by `make model-sweeps`, do not edit
     ------------------------------------------------------------------------ -->

# demkap model records

## 1 Design and run

demkap is a gm-C follower-integrator whose floating capacitor C_eq = a_X·α·β·C_L is made from a 10 pF cap_cmim, with β set by the select code. Its Verilog-A model, model/demkap.va, takes every parameter from block simulations at one corner. This document is generated by model/sweeps.py through `make model-sweeps` and gives run {run_name}. The model bench ran at each sign-off corner with `signoff sim {CONFIG} model --corner C --samples 0`, and at each temperature at the typical process and 3.3 V with `--corner tt --at temp=T`, so the blocks were characterised again every time, the core as its extracted netlist and the other blocks as schematic. Every other figure below comes from the model with the parameters of the run that it names.

## 2 Rows on the model

The model answers six rows of the specification. The table below gives each at the three sign-off corners, from the model bench's card at that corner, and lists every figure at every corner although some rows are stated at one corner only. The model's corner comes from the fc bench's fixture, its admittance from an AC run with the terminals driven and the transconductor off, and its linearity from 5 mV and 15 mV sines at 1 kHz. The rows on offset, settling, power, stability and start-up are not modelled.

{table(["row", "limit"] + corner_names, row_lines)}

The model bench's own comparison at each corner is given below, the corner at k = 50 of the transistors and of the model with the model's α.

{table(["corner", "transistors", "model", "difference", "α"], bench_lines)}

## 3 Agreement over temperature

The table below gives the corner at k = 50 of the transistor filter and of the model, both in the fc bench's fixture, with the model's α and its multiplier's a_X·α·β·C_L at k = 50 without the damper, at each temperature.

{table(["temperature", "transistors", "model", "difference", "α", "a_X·α·β·C_L"], agreement_rows)}

## 4 Corner against code and temperature

The table below gives the model's corner in Hz at each select code and temperature. The corner at code 5 spans a factor of {spread:.3f} from 0 °C to 70 °C, because G_m and the multiplier's gains follow the PTAT reference together.

{table(["temperature"] + [f"code {code}" for code in codes], corner_rows)}

## 5 C_eq against drive

The table below gives the model's C_eq at 1 kHz and code 5 against the peak of a differential sine across the terminals, at 27 °C, with the transconductor off. C_eq counts the damper, as the admittance bench does. The change is against the 1 mV figure and comes from the VCVS, whose OTA2 inverts OTA1's tanh exactly only at α = 1.

{table(["drive", "C_eq", "change"], drive_rows)}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="Markdown file")
    parser.add_argument("--run", required=True, help="run name")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)

    by_temperature = {}
    corners = {}
    cards = {}
    for temperature in TEMPERATURES_C:
        figures, folder, paths, card = characterised("tt", temperature,
                                                     args.signoff)
        by_temperature[temperature] = figures
        corners[temperature] = {code: model_corner(folder, paths, card, code)
                                for code in CODES}
        cards[temperature] = (folder, card)
        print(f"model-sweeps: {temperature} C, fc at code 5 "
              f"{corners[temperature][5]:.1f} Hz", flush=True)

    by_corner = {}
    for corner in ("tt", "slow", "fast"):
        figures, folder, paths, card = characterised(corner, None,
                                                     args.signoff)
        by_corner[corner] = (figures, rows_on_model(folder, paths, card))
        print(f"model-sweeps: {corner} rows done", flush=True)

    folder, card = cards[27]
    drive = {amplitude: model_ceq(folder, card, amplitude * 1e-3)
             for amplitude in AMPLITUDES_MV}
    for amplitude, value in drive.items():
        if not value > 0:
            raise SweepError(f"C_eq at {amplitude} mV reads {value}")

    Path(args.out).write_text(document(args.run, by_temperature, corners,
                                       drive, by_corner), encoding="utf-8")
    print(f"model-sweeps: wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        sys.stderr.write(f"model-sweeps: {error}\n")
        sys.exit(1)
