# ----------------------------------------------------------------------------
# model/characterise.py   block characterisation and model agreement
# ----------------------------------------------------------------------------
"""The model bench: characterise demkap's blocks, run the model and compare.

signoff starts this command from the project's root at each corner, with
$SIGNOFF_HEADER (kit models, temperature, vdd and vddc), $SIGNOFF_NETLIST
(the leaf cells) and $SIGNOFF_DIR (the run folder) set. Every deck is
written into the run folder and run there by ngspice -b. The decks include
the multiplier and demkap levels from spice/, which the netlist lacks.

1. Block decks at the corner, each block at its real bias from the bias
   tree and the PTAT reference. They give every parameter of the model.
2. The transistor filter at code 5 as the fc bench runs it, and its corner.
3. The model, compiled here by OpenVAF, in the same fixture, and its corner.

Figures are printed as "name = number". A deck that fails, a measure that
fails or a figure that is not finite prints no figure, and the command
exits with 1. Nothing is cached and no other bench's result is read.

--temp T runs the whole set at T degrees C in place of the header's
temperature. --print-params FILE writes the model card that the model
deck used.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, Report  # noqa: E402
from measure import model_fit  # noqa: E402
from measure.fc import corner_of_file  # noqa: E402
from measure.ngspice_data import COMPLEX, REAL, read, read_ac  # noqa: E402

MODEL_SOURCE = ROOT / "model" / "demkap.va"
OSDI_NAME = "demkap.osdi"
HEADER_NAME = "model_header.spice"

# select bits b3..b0 of each code
CODES = {2: (0, 0, 1, 0), 5: (0, 1, 0, 1), 10: (1, 0, 1, 0)}
FC_CODE = 5

# sweep spans and fit windows
PAIR_SPAN_V = 0.4           # transconductor pairs, about 4 linear ranges
# The slow corner's rhigh widens OTA1 and OTA2 so far that their ends
# are flat only beyond 0.6 V.
OTA_WIDE_SPAN_V = 0.8
OTA3_SPAN_V = 0.4
SLOPE_WINDOW_V = 0.02       # cubic around zero
ALPHA_SPAN_V = 0.02
OUTPUT_SPAN_V = 0.01
LOW_HZ = 10.0               # low-frequency values
CL_AT_HZ = 1e3
DAMPER_AT_HZ = 1e6
VZ_FIT_HIGH_HZ = 3e6

# Lines of an ngspice log that void a run. A failed operating point falls
# back to a transient one without an error line, so that note counts too.
# A singular matrix or a failed gmin stepping is not among them, because
# the next method follows and either converges or ends in one of these.
FAILURE = re.compile(r"error|source stepping failed|transient op started|"
                     r"timestep too small|iteration limit reached", re.I)

MICRO = 1e-6
MILLI = 1e-3
NANO = 1e-9
PICO = 1e-12
KILO = 1e3
MEGA = 1e6


class SimulationError(Exception):
    """A deck that did not run to its end cleanly."""


# ------------------------------------------------------------- deck text

def banner(name, description):
    rule = "* " + "-" * 76
    return f"{rule}\n* {name}   {description}\n{rule}\n"


def select_sources():
    """Select bits at vdd levels, code 5 until a deck alters b3..b0."""
    return """
* select bits at vdd levels
.param b3=0 b2=1 b1=0 b0=1
Vs3   s3 0 {vdd*b3}
Vs2   s2 0 {vdd*b2}
Vs1   s1 0 {vdd*b1}
Vs0   s0 0 {vdd*b0}
"""


def bias_tree(used):
    """Supply, PTAT reference and bias tree, unused outputs into diodes."""
    outputs = ("ib_tc", "ib_cm", "ib1", "ib2", "ib3", "ib0", "ib4", "ib_rdy")
    diodes = "".join(
        f"XD_{name:<6} {name:<6} {name:<6} 0 0 sg13_hv_nmos w=1u l=20u\n"
        for name in outputs if name not in used)
    return f"""
* supply and PTAT reference
Vdd   vdd 0 {{vdd}}
Bref  ibias 0 i=100n*(temper+273.15)/300.15
{select_sources()}
* bias tree
Xbias vdd 0 ibias 0 s3 s2 s1 s0 ib_tc ib_cm ib1 ib2 ib3 ib0 ib4 ib_rdy vref bias

* unused bias outputs into their receivers' diodes
{diodes}"""


def code_change(code):
    """Control lines that set the select code and reload the circuit."""
    bits = CODES[code]
    return "".join(f"alterparam b{3 - i}={bit}\n"
                   for i, bit in enumerate(bits)) + "reset\n"


def control(body):
    return f""".options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}.endc
.end
"""


def includes(paths, levels=()):
    lines = [f".include {paths['header']}", f".include {paths['netlist']}"]
    lines += [f".include {ROOT / 'spice' / level}" for level in levels]
    return "\n".join(lines) + "\n"


def deck_transconductor(paths):
    """Signal pair, feedback pair and output conductance, outputs held."""
    return (banner("model_tc.sp", "transconductor pairs and output "
                   "conductance") + includes(paths) + """.param vcm=1.5
""" + bias_tree(("ib_tc", "ib_cm")) + """
* transconductor with its CMFB, every port driven antisymmetric
Xtc   inp inn outp outn fbp fbn vcmfb ib_tc 0 vdd 0 transconductor
Xcm   outp outn inp inn vcmfb ib_cm vdd 0 cmfb
Vcm   cm 0 {vcm}
Vi    di 0 0
Eip   inp  cm di 0 0.5
Ein   inn  cm di 0 -0.5
Vf    df 0 0
Efp   fbp  cm df 0 0.5
Efn   fbn  cm df 0 -0.5
Vo    do 0 0
Eop   outp cm do 0 0.5
Eon   outn cm do 0 -0.5

""" + control(f"""save eop#branch eon#branch
* i_d is half the difference of the currents into the held outputs
dc vi {-PAIR_SPAN_V} {PAIR_SPAN_V} 5m
let id = (i(eop)-i(eon))/2
wrdata tc_signal.dat id
dc vf {-PAIR_SPAN_V} {PAIR_SPAN_V} 5m
let id = (i(eop)-i(eon))/2
wrdata tc_feedback.dat id
dc vo {-OUTPUT_SPAN_V} {OUTPUT_SPAN_V} 1m
let id = (i(eop)-i(eon))/2
wrdata tc_output.dat id
"""))


def multiplier_part(vy, vy_fb, vz):
    """multiplier_open with the given nets on its loop ports."""
    return (f"Xmul  t1 t2 vref ib1 ib2 ib3 ib0 ib4 s3 s2 s1 s0 vdd 0 "
            f"{vy} {vy_fb} {vz} {vz}\n+     multiplier_open\n")


def deck_held(paths):
    """VCVS closed, vz held at vref, terminals driven antisymmetric."""
    return (banner("model_held.sp", "VCVS gain, conveyor, C_L and the "
                   "terminal admittance") + includes(paths, ["multiplier.sp"])
            + """.param vcm=1.5
""" + bias_tree(("ib1", "ib2", "ib3", "ib0", "ib4")) + """
* multiplier at code 5, vz held at vref
""" + multiplier_part("vy", "vy", "vz") + """Ez    vz 0 vref 0 1

* terminals
Vcm   cm 0 {vcm}
Vd    d 0 dc 0 ac 1
Et1   t1 cm d 0 0.5
Et2   t2 cm d 0 -0.5

""" + control(f"""save t1 t2 vy xmul.xcore.x et1#branch ez#branch
dc vd {-ALPHA_SPAN_V} {ALPHA_SPAN_V} 1m
let vyd = v(vy)
wrdata held_vcvs.dat vyd
* X is reached inside the core, where its label names it
ac dec 20 1 10meg
let vd = v(t1)-v(t2)
let it = -i(et1)
let iz = i(ez)
let vx = v(xmul.xcore.x)
let vyx = v(vy)
wrdata held_ac.dat vd it iz vx vyx
"""))


def deck_ota(paths):
    """OTA1, OTA2 and OTA3 alone, vy and vz held at vref."""
    return (banner("model_ota.sp", "linear ranges of OTA1, OTA2 and OTA3")
            + includes(paths, ["multiplier.sp"]) + """.param vcm=1.5
""" + bias_tree(("ib1", "ib2", "ib3", "ib0", "ib4")) + """
* multiplier at code 5, OTA2's gate on its own port
""" + multiplier_part("vy", "vyfb", "vz") + """Evy   vy   0    vref 0 1
Vfb   dfb 0 0
Efb   vyfb vref dfb 0 1
Vz    dz 0 0
Ez    vz   vref dz 0 1

* terminals
Vcm   cm 0 {vcm}
Vd    d 0 0
Et1   t1 cm d 0 0.5
Et2   t2 cm d 0 -0.5

""" + control(f"""save evy#branch ez#branch
* OTA1 on the terminals, OTA2 balanced
dc vd {-OTA_WIDE_SPAN_V} {OTA_WIDE_SPAN_V} 5m
let iy = i(evy)
wrdata ota1.dat iy
* OTA2 on its gate, OTA1 balanced
dc vfb {-OTA_WIDE_SPAN_V} {OTA_WIDE_SPAN_V} 5m
let iy = i(evy)
wrdata ota2.dat iy
* OTA3 with vz on both its output and its gate
dc vz {-OTA3_SPAN_V} {OTA3_SPAN_V} 5m
let iz = i(ez)
wrdata ota3.dat iz
"""))


def deck_vz(paths):
    """vz node and CCCS gain at codes 2, 5 and 10, vy and terminals held."""
    runs = ""
    for code in CODES:
        runs += f"""
* code {code}
{code_change(code)}ac dec 20 {LOW_HZ:g} 10meg
let zz = v(vz)
let i1 = -i(vt1)
let i2 = -i(vt2)
wrdata vz_code{code}.dat zz i1 i2
"""
    return (banner("model_vz.sp", "vz impedance, Z offset and CCCS gain")
            + includes(paths, ["multiplier.sp"]) + """.param vcm=1.5
""" + bias_tree(("ib1", "ib2", "ib3", "ib0", "ib4")) + """
* multiplier, vy held at vref, current into vz
""" + multiplier_part("vy", "vy", "vz") + """Evy   vy 0 vref 0 1
Iz    0 vz dc 0 ac 1

* terminals held
Vt1   t1 0 {vcm}
Vt2   t2 0 {vcm}

""" + control(f"""save vz vref vt1#branch vt2#branch
* Z offset at code 5
op
let dvz = v(vz)-v(vref)
print dvz
{runs}"""))


def fixture_part():
    return f""".include {ROOT / 'benches' / 'fixture.inc'}
.include {ROOT / 'benches' / 'select.inc'}
"""


def code_bits(code):
    """b3..b0 of a select code."""
    return tuple((code >> i) & 1 for i in (3, 2, 1, 0))


def fc_control(name, code=FC_CODE):
    bits = code_bits(code)
    lines = "".join(f"alterparam b{3 - i}={bit}\n"
                    for i, bit in enumerate(bits))
    return control(f"""save outp outn sp sn
{lines}reset
ac dec 20 1 100k
let h = (v(outp)-v(outn))/(v(sp)-v(sn))
wrdata {name} h
""")


def deck_fc_transistor(paths):
    """The fc bench at code 5."""
    return (banner("model_fc_transistor.sp", "transistor filter corner at "
                   "k = 50") + includes(paths, ["multiplier.sp", "demkap.sp"])
            + fixture_part() + """
* filter
Xdut  vdd vddc 0 ibias inp inn outp outn k3 k2 k1 k0 pd ready demkap

* differential input
Vsp   sp 0 dc {vcm} ac 0.5
Vsn   sn 0 dc {vcm} ac -0.5

* feedback stage on the outputs
Xload outp outn vload feedback_stage

""" + fc_control("fc_transistor.dat"))


def deck_fc_model(paths, card, code=FC_CODE, data="fc_model.dat"):
    """The model in the fc bench's fixture, at code 5 unless asked."""
    text = (banner("model_fc_model.sp", "model filter corner at k = 50")
            + f".include {paths['header']}\n" + fixture_part() + f"""
* model filter
Ndut  inp inn outp outn k3 k2 k1 k0 pd 0 dk
{card}
* The reference has no receiver here, so a resistor takes its current.
Rref  ibias 0 1meg

* differential input
Vsp   sp 0 dc {{vcm}} ac 0.5
Vsn   sn 0 dc {{vcm}} ac -0.5

* feedback stage on the outputs
Xload outp outn vload feedback_stage

""" + fc_control(data, code))
    # the model library, loaded before the circuit is parsed
    return text.replace(".control\n", f".control\npre_osdi {OSDI_NAME}\n", 1)


# ------------------------------------------------------------- running

def run_deck(folder, name, text):
    """Write and run one deck, return its log text."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text, encoding="ascii")
    with open(log, "w", encoding="ascii") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT,
                                check=False).returncode
    output = log.read_text(encoding="ascii", errors="replace")
    if status != 0:
        raise SimulationError(f"{deck.name}: ngspice exit status {status}")
    for line in output.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"{deck.name}: {line.strip()}")
    return output


def printed(output, name, deck):
    """Value of a 'name = number' line printed by a deck."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if len(found) != 1:
        raise MeasureError(f"{deck}: {len(found)} lines of {name}")
    value = float(found[0])
    if not math.isfinite(value):
        raise MeasureError(f"{deck}: {name} = {value}")
    return value


def compile_model(folder):
    result = subprocess.run(
        ["openvaf", str(MODEL_SOURCE), "-o", str(folder / OSDI_NAME)],
        capture_output=True, text=True, check=False)
    if result.returncode != 0 or not (folder / OSDI_NAME).is_file():
        raise SimulationError(
            f"openvaf exit status {result.returncode}: "
            f"{(result.stderr or result.stdout).strip()[-400:]}")


def header_copy(folder, temperature):
    """The corner header, with its temperature replaced when asked."""
    source = os.environ.get("SIGNOFF_HEADER")
    if not source or not Path(source).is_file():
        raise SimulationError("SIGNOFF_HEADER is not set to a file")
    text = Path(source).read_text(encoding="ascii")
    if temperature is not None:
        text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temperature:g}",
                              text, flags=re.M)
        if count != 1:
            raise SimulationError(
                f"header holds {count} .temp lines, 1 expected")
    path = folder / HEADER_NAME
    path.write_text(text, encoding="ascii")
    return path


# ------------------------------------------------------------- measures

def dc_file(path, name):
    sweep, vectors = read(path, "v-sweep", {name: REAL}, 5)
    return sweep, vectors[name]


def transconductor(folder, output):
    sweep, current = dc_file(folder / "tc_signal.dat", "id")
    gm_in, _, vl_in = model_fit.linear_range(sweep, current, SLOPE_WINDOW_V)
    sweep, current = dc_file(folder / "tc_feedback.dat", "id")
    slope, _, vl_fb = model_fit.linear_range(sweep, current, SLOPE_WINDOW_V)
    sweep, current = dc_file(folder / "tc_output.dat", "id")
    # drawn out of outp, against the full difference
    g_out = -model_fit.slope_at_zero(sweep, current, OUTPUT_SPAN_V)
    if gm_in <= 0:
        raise MeasureError(f"signal pair slope {gm_in:g} S is not positive")
    if slope >= 0:
        raise MeasureError(f"feedback pair slope {slope:g} S is not negative")
    if g_out < 0:
        raise MeasureError(f"output conductance {g_out:g} S is negative, "
                           "which the model does not take")
    return {"gm_in": gm_in, "vl_in": vl_in, "gm_fb": -slope,
            "vl_fb": vl_fb, "g_out": g_out}


def held(folder, output):
    sweep, vy = dc_file(folder / "held_vcvs.dat", "vyd")
    alpha = model_fit.slope_at_zero(sweep, vy, ALPHA_SPAN_V)
    frequency, vectors = read_ac(
        folder / "held_ac.dat",
        {"vd": COMPLEX, "it": COMPLEX, "iz": COMPLEX, "vx": COMPLEX,
         "vyx": COMPLEX})
    for name in ("vd", "vx", "vyx"):
        if np.any(vectors[name] == 0):
            raise MeasureError(f"held_ac.dat: {name} is zero at some point")
    admittance = vectors["it"] / vectors["vd"]
    ax, pole = model_fit.single_pole(frequency, vectors["vx"] / vectors["vyx"])
    z_current = model_fit.complex_at(frequency, vectors["iz"] / vectors["vx"],
                                     CL_AT_HZ)
    cl = z_current.imag / (2 * math.pi * CL_AT_HZ)
    if cl <= 0:
        raise MeasureError(f"C_L from the Z current is {cl:g} F")
    g_par = model_fit.complex_at(frequency, admittance, LOW_HZ).real
    if g_par < 0:
        raise MeasureError(f"parallel conductance {g_par:g} S is negative, "
                           "which the model does not take")
    rd, cd = model_fit.damper(frequency, admittance, g_par, DAMPER_AT_HZ)
    return {"alpha": alpha, "ax": ax, "rx": 1 / (2 * math.pi * pole * cl),
            "cl": cl, "g_par": g_par, "rd": rd, "cd": cd}


def otas(folder, output):
    result = {}
    for name, parameter, vector in (("ota1", "vl1", "iy"),
                                    ("ota2", "vl2", "iy"),
                                    ("ota3", "vl3", "iz")):
        sweep, current = dc_file(folder / f"{name}.dat", vector)
        _, _, result[parameter] = model_fit.linear_range(
            sweep, current, SLOPE_WINDOW_V)
    return result


def vz_node(folder, output):
    result = {}
    for code in CODES:
        frequency, vectors = read_ac(folder / f"vz_code{code}.dat",
                                     {"zz": COMPLEX, "i1": COMPLEX,
                                      "i2": COMPLEX})
        _, pole, zero = model_fit.pole_zero(
            frequency, vectors["zz"], VZ_FIT_HIGH_HZ)
        # The 1 A injection makes each current the ratio itself. Half the
        # difference of the two terminals drops their common part, which
        # the floating model has no place for.
        drawn = (vectors["i1"] - vectors["i2"]) / 2
        beta = model_fit.complex_at(frequency, drawn, LOW_HZ).real
        if beta <= 0:
            raise MeasureError(f"beta at code {code} is {beta:g}, "
                               "the CCCS sign is reversed")
        result[f"fp{code}"] = pole
        result[f"fz{code}"] = zero
        result[f"beta{code}"] = beta
        # one r_z for every code, the code-5 value at low frequency
        if code == FC_CODE:
            result["rz"] = model_fit.complex_at(
                frequency, vectors["zz"], LOW_HZ).real
    offset = printed(output, "dvz", "model_vz.sp")
    result["i_zos"] = offset / result["rz"]
    return result


# ------------------------------------------------------------- figures

# model parameter, figure name and scale
FIGURES = [
    ("gm_in", "gm_in_us", MICRO), ("vl_in", "vl_in_mv", MILLI),
    ("gm_fb", "gm_fb_us", MICRO), ("vl_fb", "vl_fb_mv", MILLI),
    ("g_out", "g_out_ns", NANO),
    ("alpha", "alpha", 1), ("vl1", "vl1_mv", MILLI),
    ("vl2", "vl2_mv", MILLI),
    ("ax", "ax", 1), ("rx", "rx_kohm", KILO), ("cl", "cl_pf", PICO),
    ("i_zos", "i_zos_pa", PICO),
    ("rz", "rz_mohm", MEGA), ("vl3", "vl3_mv", MILLI),
    ("fp2", "vz_pole_k20_khz", KILO), ("fz2", "vz_zero_k20_khz", KILO),
    ("fp5", "vz_pole_k50_khz", KILO), ("fz5", "vz_zero_k50_khz", KILO),
    ("fp10", "vz_pole_k100_khz", KILO), ("fz10", "vz_zero_k100_khz", KILO),
    ("beta2", "beta_k20", 1), ("beta5", "beta_k50", 1),
    ("beta10", "beta_k100", 1),
    ("g_par", "g_par_ns", NANO), ("rd", "rd_kohm", KILO),
    ("cd", "cd_pf", PICO),
]
PARAMETERS = [parameter for parameter, _, _ in FIGURES]


CARD_NAME = "model_card.spice"


def model_card(parameters, corner, temperature):
    lines = [f"* demkap_model parameters, corner {corner}, "
             f"{temperature} C, model/characterise.py",
             ".model dk demkap_model"]
    for i in range(0, len(PARAMETERS), 4):
        lines.append("+ " + " ".join(f"{name}={parameters[name]:.6e}"
                                     for name in PARAMETERS[i:i + 4]))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------- main

def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--temp", type=float,
                        help="temperature in C in place of the header's")
    parser.add_argument("--print-params", metavar="FILE",
                        help="write the model card here")
    return parser.parse_args(argv)


def characterise(folder, paths, report):
    """Run the block decks and return the parameters they gave."""
    parameters = {}
    steps = [
        ("model_tc", deck_transconductor, transconductor,
         ("gm_in", "vl_in", "gm_fb", "vl_fb", "g_out")),
        ("model_held", deck_held, held,
         ("alpha", "ax", "rx", "cl", "g_par", "rd", "cd")),
        ("model_ota", deck_ota, otas, ("vl1", "vl2", "vl3")),
        ("model_vz", deck_vz, vz_node,
         ("rz", "i_zos", "fp2", "fz2", "fp5", "fz5", "fp10", "fz10",
          "beta2", "beta5", "beta10")),
    ]
    for name, deck, measure, names in steps:
        try:
            output = run_deck(folder, name, deck(paths))
        except SimulationError as error:
            report.fail(names, str(error))
            continue
        found = report.attempt(names, measure, folder, output)
        if found is not None:
            parameters.update(found)
    return parameters


def main(argv=None):
    args = arguments(argv)
    report = Report()
    folder_name = os.environ.get("SIGNOFF_DIR")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    if not folder_name or not Path(folder_name).is_dir():
        report.fail("all figures", "SIGNOFF_DIR is not set to a folder")
        return report.finish()
    if not netlist or not Path(netlist).is_file():
        report.fail("all figures", "SIGNOFF_NETLIST is not set to a file")
        return report.finish()
    folder = Path(folder_name).resolve()
    try:
        header = header_copy(folder, args.temp)
    except SimulationError as error:
        report.fail("all figures", str(error))
        return report.finish()
    paths = {"header": header, "netlist": Path(netlist).resolve()}
    temperature = (f"{args.temp:g}" if args.temp is not None
                   else os.environ.get("SIGNOFF_TEMP", "header"))

    # blocks
    parameters = characterise(folder, paths, report)
    for parameter, figure, scale in FIGURES:
        if parameter in parameters:
            report.put(figure, parameters[parameter] / scale)
    complete = all(name in parameters and math.isfinite(parameters[name])
                   for name in PARAMETERS)
    if complete:
        ceq = (parameters["ax"] * parameters["alpha"] * parameters["beta5"]
               * parameters["cl"])
        # the multiplier's k C_L alone, without the damper's C_d
        report.put("kcl_k50_pf", ceq / PICO)

    # transistor filter
    f_transistor = None
    try:
        run_deck(folder, "model_fc_transistor", deck_fc_transistor(paths))
        f_transistor = report.attempt("fc_transistor_hz", corner_of_file,
                                      folder / "fc_transistor.dat")
    except SimulationError as error:
        report.fail("fc_transistor_hz", str(error))
    report.put("fc_transistor_hz", f_transistor)

    # model filter
    f_model = None
    if not complete:
        report.fail("fc_model_hz", "the parameter set is incomplete")
    else:
        card = model_card(parameters, corner, temperature)
        # the card as a record of this run, for the sweeps and plots
        (folder / CARD_NAME).write_text(card, encoding="ascii")
        if args.print_params:
            Path(args.print_params).write_text(card, encoding="ascii")
        try:
            compile_model(folder)
            run_deck(folder, "model_fc_model", deck_fc_model(paths, card))
            f_model = report.attempt("fc_model_hz", corner_of_file,
                                     folder / "fc_model.dat")
        except SimulationError as error:
            report.fail("fc_model_hz", str(error))
    report.put("fc_model_hz", f_model)

    if f_model is None or f_transistor is None:
        report.fail("fc_error_pct", "needs fc_model_hz and fc_transistor_hz")
    else:
        report.put("fc_error_pct",
                   abs(f_model - f_transistor) / f_transistor * 100)
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
