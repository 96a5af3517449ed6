#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_bench.py  Fit, compile and check the kimos Verilog-A model
# -----------------------------------------------------------------------------
"""Fit the kimos Verilog-A model at one corner and compare it with the transistors.

The block runs are the replica loop at trim codes 0, 15 and 31, the unit MOS
resistor swept about VCM at the Vc of each, the bank of each range, and the
three stages alone in their strings at the Vc of code 15 (X impedance, X
tracking, Z and ZC copies, the Z nodes). The whole filter at the same codes
in both ranges, as the ac bench runs it, gives the reference figures and the
loaded buffer gains. The string structure is read from the netlists that the
filter's decks include. The model is compiled with OpenVAF and run through
the same fixture and measures, and its card is written to
model/cards/kimos_CORNER.card. Code 15 gives the printed figures, and codes
0 and 31 are compared in comments. Run from the project root with
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER set as the
sign-off command sets them.

    model_bench.py                       block and filter runs, fit, model run
    model_bench.py --figures FILE        fit and model run from saved figures
    model_bench.py --card FILE           the model alone from a saved card
"""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import kimos_bench  # noqa: E402

BANDS = ("50k", "12k5")
STAGE_SWEEP = (1e3, 1e6)
STAGE_FIT_SPAN = 200e3
DRIVE_COLUMNS = ("v_in", "v_xs", "i_zs", "v_bp", "v_xa", "v_xa_end", "i_xa", "i_za", "i_zca",
                 "v_lp", "v_xb", "v_xb_end", "i_xb", "i_zb")
INJECT_COLUMNS = ("v_xs", "i_zs", "v_xa", "i_xa", "i_za", "i_zca", "v_xb", "i_xb", "i_zb")
Z_COLUMNS = ("i_zs", "v_bp", "i_za", "v_lp")
Z_WIRE = 0.15e-12  # cw_zs and cw_za of the top level
FIT_CODES = (0, 15, 31)
SWEEP_SPAN = 0.2
SWEEP_STEP = 0.005
SPINIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/ngspice/spinit")


# ----------------------------------------------------------------------------- transistor runs

def spice_init(workdir):
    """The kit's ngspice start-up file beside the decks, without which its models load wrongly."""
    path = os.path.join(workdir, ".spiceinit")
    if not os.path.exists(path):
        with open(SPINIT) as source, open(path, "w") as target:
            target.write(source.read())


def fill(template, **values):
    return kimos_bench.fill(template, folder="model", **values)


def vc_codes(workdir, header):
    """Vc that the replica loop settles to at each fit code."""
    lines = " ".join(f"t{index}" for index in range(1, 32))
    thermometer = "\n".join(f"vt{index} t{index} 0 {{vdd*min(max(code - {index - 1}, 0), 1)}}"
                            for index in range(1, 32))
    deck = fill("vc_code.sp.in", HEADER=header, NETLIST=os.environ["SIGNOFF_NETLIST"],
                THERMOMETER=thermometer, LINES=lines, CODES=" ".join(str(c) for c in FIT_CODES))
    figures = kimos_bench.run(workdir, "vc_code", deck, [f"vc_code{c}" for c in FIT_CODES])
    return {code: figures[f"vc_code{code}"] for code in FIT_CODES}


def unit_curve(workdir, header, vc, tag):
    """Current of one unit against its own voltage, ends symmetric about VCM."""
    out = os.path.join(workdir, f"unit_{tag}.data")
    deck = fill("unit.sp.in", HEADER=header, NETLIST=os.environ["SIGNOFF_NETLIST"], VC=f"{vc:.6g}",
                SPAN=SWEEP_SPAN, STEP=SWEEP_STEP, OUT=out)
    kimos_bench.run(workdir, f"unit_{tag}", deck, [])
    data = np.loadtxt(out)
    if data.ndim != 2 or len(data) < 10:
        raise kimos_bench.SimError(f"unit_{tag}: no sweep in {out}")
    return data[:, 0].tolist(), data[:, 1].tolist()


def string_lines(name, units, start, end):
    """A string of mosres units from start to end, gates on vc."""
    nodes = [start] + [f"{name}_{index}" for index in range(1, units)] + [end]
    return "\n".join(f"x{name}_{index} {nodes[index]} {nodes[index + 1]} vc vcm vdd 0 mosres"
                     for index in range(units))


def read_columns(path, count):
    """Frequency and count complex columns of an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise kimos_bench.SimError(f"{path}: {error}")
    if data.shape[1] != 3 * count or len(data) < 10:
        raise kimos_bench.SimError(f"{path}: {data.shape[1]} columns and {len(data)} rows, "
                                   f"expected {3 * count} columns")
    return data[:, 0].tolist(), [[data[:, 3 * i + 1].tolist(), data[:, 3 * i + 2].tolist()]
                                 for i in range(count)]


def stage_responses(workdir, header, vc, g, units):
    """Each stage alone in its string: Y driven, current into X with Y held, Z driven.

    Each buffer is loaded by half the string it drives, to VCM, as a string
    between opposite potentials loads it.
    """
    out = os.path.join(workdir, "stages")
    deck = fill("stages_ac.sp.in", HEADER=header, NETLIST=os.environ["SIGNOFF_NETLIST"], VC=f"{vc:.6g}",
                STRING_A=string_lines("r5", units["r5"], "xa_end", "bp_a"),
                STRING_B=string_lines("r4", units["r4"], "xb_end", "lp_b"),
                LOAD_S=f"{0.5 * units['r5'] / g:.6g}", LOAD_A=f"{0.5 * units['r4'] / g:.6g}",
                FSTART=STAGE_SWEEP[0], FSTOP=STAGE_SWEEP[1], OUT=out)
    kimos_bench.run(workdir, "stages", deck, ["stages_done"])
    frequency, drive = read_columns(out + "_drive", len(DRIVE_COLUMNS))
    _, inject = read_columns(out + "_inject", len(INJECT_COLUMNS))
    _, z = read_columns(out + "_z", len(Z_COLUMNS))
    return {"frequency": frequency, "drive": dict(zip(DRIVE_COLUMNS, drive)),
            "inject": dict(zip(INJECT_COLUMNS, inject)), "z": dict(zip(Z_COLUMNS, z))}


def transistor_figures(workdir):
    """Block runs at the fit codes, the banks, and the whole filter at the fit codes."""
    header = os.environ["SIGNOFF_HEADER"]
    spice_init(workdir)
    figures = {"header": header, "vc_code": {}, "unit": {}, "filter": {}}
    schematics = [os.path.join(ROOT, "spice", f"{cell}.spice") for cell in ("kimos", "stage_s")]
    figures["units"] = string_structure([os.environ["SIGNOFF_NETLIST"]] + schematics)
    for code, vc in vc_codes(workdir, header).items():
        figures["vc_code"][str(code)] = vc
        figures["unit"][str(code)] = unit_curve(workdir, header, vc, f"code{code}")
    vc_mid = figures["vc_code"][str(kimos_bench.NOMINAL_CODE)]
    figures["bank_c"] = {band: kimos_bench.parts(workdir, header, band, vc_mid)["bank_c"]
                         for band in BANDS}
    g_mid = fit_unit(*figures["unit"][str(kimos_bench.NOMINAL_CODE)])["g"]
    figures["stages"] = stage_responses(workdir, header, vc_mid, g_mid, figures["units"])

    # one ngspice run for each code at once, each in files of its own
    def whole_filter(code):
        log = {}
        result = kimos_bench.ac_run(workdir, header, code, "transistors", log)
        return {band: {
            "f0": result[band]["f0"], "q": result[band]["q"], "gain_db": result[band]["gain"],
            **{key: log[f"{key}_{band}"] for key in ("g_s", "g_a", "k_s", "k_a", "k_b")},
        } for band in BANDS}

    with ThreadPoolExecutor(max_workers=len(FIT_CODES)) as pool:
        for code, bands in zip(FIT_CODES, pool.map(whole_filter, FIT_CODES)):
            figures["filter"][str(code)] = bands
    return figures


# ----------------------------------------------------------------------------- string structure

# strings as (subcircuit, end, end); the first file that holds the
# subcircuit with mosres units in it gives the count
STRINGS = {"r1": ("stage_s", "X", "IN"), "r5": ("kimos_open", "X_A", "BP"), "r4": ("kimos_open", "X_B", "LP")}


def subcircuits(text):
    """Subcircuit name to (ports, instance lines), continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found, name = {}, None
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            found[name] = ([word.upper() for word in words[2:] if "=" not in word], [])
        elif head.startswith(".ends"):
            name = None
        elif name and head.startswith("x"):
            found[name][1].append(words)
    return found


def string_units(body, start, end):
    """Number of mosres units on the path of units from start to end, or None."""
    edges = {}
    for words in body:
        if words[-1].lower() == "mosres" and len(words) >= 3:
            a, b = words[1].upper(), words[2].upper()
            edges.setdefault(a, []).append(b)
            edges.setdefault(b, []).append(a)
    if start not in edges:
        return None
    depth, frontier = {start: 0}, [start]
    while frontier:
        node = frontier.pop(0)
        for other in edges[node]:
            if other not in depth:
                depth[other] = depth[node] + 1
                frontier.append(other)
    return depth.get(end)


def string_structure(netlists):
    """Units in R1, R5 and R4 from the netlists the filter decks include, in that order."""
    tables = [subcircuits(open(path).read()) for path in netlists]
    units = {}
    for name, (cell, start, end) in STRINGS.items():
        for table in tables:
            if cell in table:
                count = string_units(table[cell][1], start, end)
                if count:
                    units[name] = count
                    break
        if name not in units:
            raise kimos_bench.SimError(f"no mosres string from {start} to {end} in {cell} of "
                                       + ", ".join(netlists))
    return units


# ----------------------------------------------------------------------------- fit

def fit_unit(voltage, current, span=0.1):
    """Conductance and odd-order terms of the unit, i = g (u + c3 u^3 + c5 u^5).

    g is the slope at zero, so the filter's f0 rests on the small-signal
    value, and c3 and c5 come from a fit of all three terms over +-span.
    The linear term of that fit is used only to scale them, because it
    moves by up to 1 % with the span.
    """
    u = np.asarray(voltage)
    i = np.asarray(current)
    order = np.argsort(np.abs(u))
    near = order[1:5] if abs(u[order[0]]) < 1e-12 else order[:4]
    g = np.polyfit(u[near], i[near], 1)[0]
    inside = np.abs(u) <= span
    basis = np.column_stack([u[inside], u[inside] ** 3, u[inside] ** 5])
    (linear, c3, c5), *_ = np.linalg.lstsq(basis, i[inside] / g, rcond=None)
    return {"g": g, "c3": c3 / linear, "c5": c5 / linear}


def unit_conductance(figures):
    return {int(code): fit_unit(*figures["unit"][code])["g"] for code in figures["unit"]}


def fit_loop(figures):
    """Vc against the code, and the unit's conductance against Vc, each a parabola through the fit codes."""
    codes = sorted(int(code) for code in figures["vc_code"])
    vc = np.array([figures["vc_code"][str(code)] for code in codes])
    curve, slope, mid = np.polyfit(np.array(codes) - 15.0, vc, 2)
    conductance = unit_conductance(figures)
    g_mid = conductance[kimos_bench.NOMINAL_CODE]
    g = np.array([conductance[code] for code in codes]) / g_mid
    g_curve, g_slope, g_zero = np.polyfit(vc - mid, g, 2)
    unit = fit_unit(*figures["unit"][str(kimos_bench.NOMINAL_CODE)])
    return {"vc_mid": mid, "vc_slope": slope, "vc_curve": curve, "g_unit": g_mid * g_zero,
            "g_slope": g_slope / g_zero, "g_curve": g_curve / g_zero,
            "c3_unit": unit["c3"], "c5_unit": unit["c5"]}


class FitError(kimos_bench.SimError):
    pass


def complex_column(response, run, name):
    real, imaginary = response[run][name]
    return np.asarray(real) + 1j * np.asarray(imaginary)


def fit_copy(omega, ratio, name, low=0.8, high=1.25):
    """Gain and advance time of a current copy, ratio ~ beta (1 + j omega tz).

    A gain outside low..high, a swapped sign among them, means that the
    bench or the circuit is not what the model stands for.
    """
    beta = float(np.median(ratio.real[:3]))
    if not low <= beta <= high:
        raise FitError(f"{name}: copy gain {beta:.4g} outside {low} to {high}")
    tz = float(np.sum(omega * ratio.imag) / np.sum(omega * omega) / beta)
    residual = float(np.max(np.abs(ratio / (beta * (1.0 + 1j * omega * tz)) - 1.0)))
    return beta, tz, residual


def fit_follower(omega, zx, alpha, resistance, name):
    """X resistance and inductance, tracking gain and its pole.

    The X impedance's residual is taken against the string resistance
    behind it, which is what it moves.
    """
    rx = float(np.median(zx.real[:3]))
    lx = float(np.sum(omega * zx.imag) / np.sum(omega * omega))
    alpha0 = float(np.median(alpha.real[:3]))
    if not 0.8 <= alpha0 <= 1.25 or rx <= 0.0:
        raise FitError(f"{name}: X tracking {alpha0:.4g}, X resistance {rx:.4g} ohm")

    # tracking pole as a time constant, so that a pole beyond reach stays finite
    def misfit(p):
        error = alpha0 / (1.0 + 1j * omega * p[0]) / alpha - 1.0
        return np.concatenate([error.real, error.imag])
    inverse = float(least_squares(misfit, x0=[1e-8], bounds=([0.0], [1e-5]), x_scale=[1e-8]).x[0])
    fx = 1.0 / (2.0 * np.pi * inverse) if inverse > 0.0 else 1e9
    model = alpha0 / (1.0 + 1j * omega * inverse)
    residual = max(float(np.max(np.abs(alpha / model - 1.0))),
                   float(np.max(np.abs(zx - (rx + 1j * omega * lx)) / resistance)))
    return {"alpha": alpha0, "fx": fx, "rx": rx, "lx": max(lx, 0.0), "residual": residual}


def fit_feedthrough(omega, current, name, limit=1e-6):
    """Conductance and capacitance of a copy's current that follows Y directly."""
    conductance = float(np.median(current.real[:3]))
    capacitance = float(np.sum(omega * current.imag) / np.sum(omega * omega))
    if abs(conductance) > limit:
        raise FitError(f"{name}: {conductance * 1e9:.4g} nS from Y, above {limit * 1e9:.4g} nS")
    return conductance, capacitance


def across_capacitance(omega, admittance):
    """Capacitance across a string from the phase advance of its far-end current.

    A lag is left out, because a string's own channel cannot be a negative
    capacitance across its ends.
    """
    c = float(np.sum(omega * admittance.imag) / np.sum(omega * omega))
    return max(c, 0.0)


def fit_stages(response, g, units, tolerance=0.05):
    """Followers, copies and strings of stages S, A and B from their block run.

    Currents are positive out of each X pin. Points up to STAGE_FIT_SPAN
    are fitted, and a residual above tolerance fails the fit.
    """
    frequency = np.asarray(response["frequency"])
    keep = frequency <= STAGE_FIT_SPAN
    if np.count_nonzero(keep) < 5:
        raise FitError("stage sweep holds fewer than 5 points in the fitted span")
    omega = 2.0 * np.pi * frequency[keep]
    drive = {name: complex_column(response, "drive", name)[keep] for name in response["drive"]}
    inject = {name: complex_column(response, "inject", name)[keep] for name in response["inject"]}
    fits = {}

    # A and B, X current through a sense source
    for stage, y, string in (("a", "v_bp", "r5"), ("b", "v_lp", "r4")):
        current = inject[f"i_x{stage}"]
        zx = -inject[f"v_x{stage}"] / current
        tracking = -(drive[f"v_x{stage}"] + zx * drive[f"i_x{stage}"]) / drive[y]
        fits[stage] = fit_follower(omega, zx, tracking, units[string] / g, f"stage {stage.upper()}")
        beta, tz, residual = fit_copy(omega, -inject[f"i_z{stage}"] / current, f"Z of {stage.upper()}")
        fits[stage].update(beta=beta, tz=tz, residual=max(fits[stage]["residual"], residual))
        admittance = -drive[f"i_x{stage}"] / (drive[y] - drive[f"v_x{stage}_end"])
        fits[string] = {"scale": float(np.median(admittance.real[:3])) * units[string] / g,
                        "c": across_capacitance(omega, admittance)}
    beta, tz, residual = fit_copy(omega, -inject["i_zca"] / inject["i_xa"], "ZC of A")
    fits["ac"] = {"beta": beta, "tz": tz, "residual": residual}

    # what each copy carries beyond its X current while Y is driven
    for copy, stage, y in (("a", "a", "v_bp"), ("ac", "a", "v_bp"), ("b", "b", "v_lp")):
        output = "i_zca" if copy == "ac" else f"i_z{copy}"
        ratio = inject[output] / inject[f"i_x{stage}"]
        extra = (drive[output] - ratio * drive[f"i_x{stage}"]) / drive[y]
        fits[copy]["gy"], fits[copy]["cy"] = fit_feedthrough(omega[omega < 2 * np.pi * 60e3],
                                                             extra[omega < 2 * np.pi * 60e3],
                                                             f"{output} from Y")

    # S, X current from the pin's admittance less the string's, R1 drawn as R5
    r1 = units["r1"] / g
    fits["r1"] = {"c": fits["r5"]["c"]}
    zx = 1.0 / (1.0 / inject["v_xs"] - (1.0 / r1 + 1j * omega * fits["r1"]["c"]))
    current = -inject["v_xs"] / zx
    ratio = inject["i_zs"] / current
    beta, tz, residual = fit_copy(omega, ratio, "Z of S")
    driven = drive["i_zs"] / (beta * (1.0 + 1j * omega * tz))
    tracking = -(drive["v_xs"] + zx * driven) / drive["v_in"]
    fits["s"] = fit_follower(omega, zx, tracking, r1, "stage S")
    fits["s"].update(beta=beta, tz=tz, residual=max(fits["s"]["residual"], residual))
    fits["r1"]["scale"] = float(np.median((-driven / (drive["v_in"] - drive["v_xs"])).real[:3])) * r1

    # Z nodes, the copies' output and the buffers' input
    for stage in ("s", "a"):
        admittance = -complex_column(response, "z", f"i_z{stage}")[keep]
        fits[f"z{stage}"] = {"g": max(float(np.median(admittance.real[:3])), 0.0),
                             "c": float(np.sum(omega * admittance.imag) / np.sum(omega * omega))}

    residuals = {name: fits[name]["residual"] for name in ("s", "a", "b", "ac")}
    worst = max(residuals, key=residuals.get)
    if residuals[worst] > tolerance:
        raise FitError(f"stage fit residual {residuals[worst]:.3g} of {worst} above {tolerance}")
    return fits


def fit_buffer(figures, key, load):
    """Open gain and output resistance of a buffer from its loaded gain over the codes.

    load(g) is the conductance that the buffer sees for a unit conductance
    g, and 1/gain = 1/g0 + (rout/g0) load is a straight line in it.
    """
    conductance = unit_conductance(figures)
    x, y = [], []
    for code, bands in figures["filter"].items():
        for band in BANDS:
            x.append(load(conductance[int(code)]))
            y.append(1.0 / bands[band][key])
    slope, intercept = np.polyfit(x, y, 1)
    gain = 1.0 / intercept
    residual = np.max(np.abs(1.0 / (intercept + slope * np.array(x)) * np.array(y) - 1.0))
    return {"gain": gain, "rout": slope * gain, "residual": float(residual)}


def parameters(figures):
    """Model card values at the corner of the figures, with the fits' residuals."""
    loop = fit_loop(figures)
    g_mid = unit_conductance(figures)[kimos_bench.NOMINAL_CODE]
    stages = fit_stages(figures["stages"], g_mid, figures["units"])

    # each end of a string swings against the other, so a string of n units
    # loads its buffer with 2 g / n
    buffer_s = fit_buffer(figures, "g_s", lambda g: 2.0 * g / figures["units"]["r5"])
    buffer_a = fit_buffer(figures, "g_a", lambda g: 2.0 * g / figures["units"]["r4"])

    values = {key: loop[key] for key in ("vc_mid", "vc_slope", "vc_curve", "g_unit", "g_slope",
                                         "g_curve", "c3_unit", "c5_unit")}
    values.update({
        "c_r1":       stages["r1"]["c"],
        "c_r5":       stages["r5"]["c"],
        "c_r4":       stages["r4"]["c"],
        "c_fixed":    figures["bank_c"]["50k"],
        "c_switched": figures["bank_c"]["12k5"] - figures["bank_c"]["50k"],
        "g_s":        buffer_s["gain"],
        "g_a":        buffer_a["gain"],
        "rout_s":     buffer_s["rout"],
        "rout_a":     buffer_a["rout"],
    })
    for stage in ("s", "a", "b"):
        for key in ("alpha", "rx", "lx", "fx", "beta", "tz"):
            values[f"{key}_{stage}"] = stages[stage][key]
    values["beta_ac"] = stages["ac"]["beta"]
    values["tz_ac"] = stages["ac"]["tz"]
    for copy in ("a", "ac", "b"):
        values[f"gy_{copy}"] = stages[copy]["gy"]
        values[f"cy_{copy}"] = stages[copy]["cy"]
    for string in ("r1", "r5", "r4"):
        values[f"k_{string}"] = stages[string]["scale"]
    for stage in ("s", "a"):
        values[f"cz_{stage}"] = Z_WIRE + stages[f"z{stage}"]["c"]
        values[f"gz_{stage}"] = stages[f"z{stage}"]["g"]
    return values, {"loop": loop, "stages": stages, "buffer_s": buffer_s, "buffer_a": buffer_a}


def model_card(values, units):
    lines = [f"+ {name:<10} = {value:.6g}" for name, value in values.items()]
    lines += [f"+ units_{name:<4} = {count}" for name, count in units.items()]
    return "\n".join(lines)


def write_card(values, units, corner, folder, temp, vdd):
    """kimos_CORNER.card in folder, a plain .model card of kimos_model."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"kimos_{corner}.card")
    rule = "* " + "-" * 77
    with open(path, "w") as handle:
        handle.write(f"{rule}\n* kimos_{corner}.card  Model card of kimos.va at {corner}\n{rule}\n*\n"
                     f"* Generated by model/model_bench.py from the block and filter runs at {corner}\n"
                     f"* ({temp} C, {vdd} V). The card holds at that temperature and supply only.\n\n"
                     f".model kimos_va kimos_model\n{model_card(values, units)}\n")
    return path


# ----------------------------------------------------------------------------- model run

def corner_conditions(header):
    text = open(header).read()
    temp = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    if not temp or not vdd:
        raise kimos_bench.SimError(f"{header}: no .temp or vdd line")
    return temp.group(1), vdd.group(1)


def compile_model(workdir):
    osdi = os.path.join(workdir, "kimos.osdi")
    result = subprocess.run(["openvaf", os.path.join(ROOT, "model", "kimos.va"), "-o", osdi],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(osdi):
        raise kimos_bench.SimError("openvaf: " + (result.stderr or result.stdout).strip())
    return osdi


def thermometer_lines():
    """Sources of T1..T31 from the deck's code parameter, and the instance's line list."""
    sources = "\n".join(f"et{index} t{index} 0 vdd 0 {{min(max(code - {index - 1}, 0), 1)}}"
                         for index in range(1, 32))
    return sources, " ".join(f"t{index}" for index in range(1, 32))


def model_run(workdir, temp, vdd, card, osdi, code=kimos_bench.NOMINAL_CODE):
    """f0, Q, gain and third-harmonic rejection of the model in both ranges.

    card holds the .model continuation lines.
    """
    sources, lines = thermometer_lines()
    deck = fill("model_ac.sp.in", VDD=vdd, TEMP=temp, CODE=code, OSDI=osdi, PARAMETERS=card,
                THERMOMETER=sources, LINES=lines)
    spice_init(workdir)
    kinds = (("f0", "_hz"), ("q", ""), ("gain", "_db"), ("h3_rejection", "_db"), ("f0_own", "_hz"),
             ("q_own", ""))
    expect = [f"{kind}_{band}{unit}" for band in BANDS for kind, unit in kinds]
    figures = kimos_bench.run(workdir, f"model_ac_code{code}", deck, expect)
    return {band: {"f0": figures[f"f0_{band}_hz"], "q": figures[f"q_{band}"],
                   "gain_db": figures[f"gain_{band}_db"],
                   "h3_rejection_db": figures[f"h3_rejection_{band}_db"],
                   "f0_own": figures[f"f0_own_{band}_hz"], "q_own": figures[f"q_own_{band}"]}
            for band in BANDS}


def card_lines(path):
    """Continuation lines of a saved model card."""
    lines = [line for line in open(path).read().splitlines() if line.startswith("+")]
    if not lines:
        raise kimos_bench.SimError(f"{path}: no parameter lines")
    return "\n".join(lines)


# ----------------------------------------------------------------------------- comparison

def signed_worst(values):
    """The value of largest magnitude, sign kept; on a tie the first is kept."""
    return max(values, key=abs)


def compare(figures, model, code):
    """Errors of the model against the transistors; code 15 gives the figures, the others comments."""
    f0 = {band: (model[band]["f0"] / figures[band]["f0"] - 1.0) * 100.0 for band in BANDS}
    q = {band: (model[band]["q"] / figures[band]["q"] - 1.0) * 100.0 for band in BANDS}
    gain = {band: model[band]["gain_db"] - figures[band]["gain_db"] for band in BANDS}
    for band in BANDS:
        print(f"# code {code} {band} transistors f0 {figures[band]['f0']:.6g} q {figures[band]['q']:.5g} "
              f"gain {figures[band]['gain_db']:.4g} dB, model f0 {model[band]['f0']:.6g} "
              f"q {model[band]['q']:.5g} gain {model[band]['gain_db']:.4g} dB, f0 error {f0[band]:.3g} %")
    if code != kimos_bench.NOMINAL_CODE:
        return
    for band in BANDS:
        print(f"# model's own equations {band}: f0 {model[band]['f0_own']:.6g} q {model[band]['q_own']:.5g}")
    print(f"f0_error_pct = {signed_worst([f0[band] for band in BANDS]):.4g}")
    print(f"q_error_pct = {signed_worst([q[band] for band in BANDS]):.4g}")
    print(f"gain_error_db = {signed_worst([gain[band] for band in BANDS]):.4g}")
    for band in BANDS:
        print(f"h3_rejection_{band}_db = {model[band]['h3_rejection_db']:.4g}")


def fit_and_compare(workdir, figures_file):
    if figures_file:
        figures = json.load(open(figures_file))
    else:
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(key):
                raise kimos_bench.SimError(f"{key} is not set")
        figures = transistor_figures(workdir)
        with open(os.path.join(workdir, "transistors.json"), "w") as handle:
            json.dump(figures, handle, indent=1)
    values, fits = parameters(figures)
    loop, stages = fits["loop"], fits["stages"]
    print(f"# loop fit Vc {loop['vc_mid']:.5g} V at code 15, {loop['vc_slope'] * 1e3:.4g} mV "
          f"per code, {loop['vc_curve'] * 1e6:.4g} uV per code^2")
    print(f"# unit fit g {loop['g_unit'] * 1e6:.5g} uS, {loop['g_slope']:.4g} /V and "
          f"{loop['g_curve']:.4g} /V^2 of Vc, c3 {loop['c3_unit']:.4g} /V^2, c5 {loop['c5_unit']:.4g} /V^4")
    for stage in ("s", "a", "b"):
        fit = stages[stage]
        print(f"# stage {stage.upper()} fit alpha {fit['alpha']:.5g} fx {fit['fx'] / 1e6:.4g} MHz "
              f"rx {fit['rx']:.4g} ohm lx {fit['lx'] * 1e3:.4g} mH beta {fit['beta']:.5g} "
              f"tz {fit['tz'] * 1e9:.4g} ns, residual {fit['residual']:.2g}")
    print(f"# ZC of A fit beta {stages['ac']['beta']:.5g} tz {stages['ac']['tz'] * 1e9:.4g} ns")
    for copy, name in (("a", "Z of A"), ("ac", "ZC of A"), ("b", "Z of B")):
        print(f"# {name} from Y {stages[copy]['gy'] * 1e9:.4g} nS {stages[copy]['cy'] * 1e12:.4g} pF")
    print(f"# Z nodes S {stages['zs']['g'] * 1e9:.3g} nS {stages['zs']['c'] * 1e12:.3g} pF, "
          f"A {stages['za']['g'] * 1e9:.3g} nS {stages['za']['c'] * 1e12:.3g} pF")
    print(f"# strings in place over the unit's 1/g: R1 {stages['r1']['scale']:.4g} "
          f"R5 {stages['r5']['scale']:.4g} R4 {stages['r4']['scale']:.4g}, across R5 "
          f"{stages['r5']['c'] * 1e15:.4g} fF, R4 {stages['r4']['c'] * 1e15:.4g} fF")
    for name in ("buffer_s", "buffer_a"):
        print(f"# {name} fit gain {fits[name]['gain']:.5g} rout {fits[name]['rout']:.4g} ohm, "
              f"residual {fits[name]['residual']:.2g}")
    # a corner's card goes to model/cards, a run outside sign-off keeps its own
    temp, vdd = corner_conditions(figures["header"])
    corner = os.environ.get("SIGNOFF_CORNER")
    card = write_card(values, figures["units"], corner or "scratch",
                      os.path.join(ROOT, "model", "cards") if corner else workdir, temp, vdd)
    print(f"# card {os.path.relpath(card, ROOT)}")
    osdi = compile_model(workdir)
    for code in FIT_CODES:
        model = model_run(workdir, temp, vdd, model_card(values, figures["units"]), osdi, code)
        compare(figures["filter"][str(code)], model, code)


def card_only(workdir, card, code, temp, vdd):
    model = model_run(workdir, temp, vdd, card_lines(card), compile_model(workdir), code)
    for band in BANDS:
        print(f"f0_{band}_hz = {model[band]['f0']:.6g}")
        print(f"q_{band} = {model[band]['q']:.5g}")
        print(f"gain_{band}_db = {model[band]['gain_db']:.4g}")
        print(f"h3_rejection_{band}_db = {model[band]['h3_rejection_db']:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--figures", help="saved transistor figures (JSON) instead of the transistor runs")
    parser.add_argument("--card", help="run the model alone with a saved card, no fit")
    parser.add_argument("--code", type=int, default=kimos_bench.NOMINAL_CODE, help="trim code of a --card run")
    parser.add_argument("--temp", default="27", help="temperature of a --card run")
    parser.add_argument("--vdd", default="1.8", help="supply of a --card run")
    parser.add_argument("--workdir", help="run folder when SIGNOFF_DIR is not set")
    args = parser.parse_args(argv)
    workdir = os.environ.get("SIGNOFF_DIR") or args.workdir
    if not workdir:
        print("model_bench: SIGNOFF_DIR is not set and no --workdir given", file=sys.stderr)
        return 2
    workdir = os.path.abspath(workdir)
    os.makedirs(workdir, exist_ok=True)
    try:
        if args.card:
            card_only(workdir, args.card, args.code, args.temp, args.vdd)
        else:
            fit_and_compare(workdir, args.figures)
    except (kimos_bench.SimError, OSError, KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
