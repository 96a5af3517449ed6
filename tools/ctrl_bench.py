#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ctrl_bench.py  Self-checking benches of the kimos_ctrl netlist
# -----------------------------------------------------------------------------
"""Check kimos_ctrl's gate-level netlist around the kimos model and from power-up.

The netlist is synthesised from the RTL into the run folder by the script
that make ctrl uses, so a change to the RTL always reaches both benches. A
missing tool or file, a failed run, or a log or data file that lacks a line
ends the bench with an error and prints no figure.
"""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kimos_bench  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd")
LIBERTY = os.path.join(KIT, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
CELL_MODELS = [os.path.join(KIT, "verilog", name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
MODEL = os.path.join(ROOT, "model", "kimos.va")
CARD = os.path.join(ROOT, "model", "cards", "kimos_tt.card")
TOOLS = ("yosys", "iverilog", "vvp", "openvaf", "ngspice")
TIMEOUT = 600
VDD = 1.8             # the tt card's supply

CODES = 32
LINES = 31
STATES = 2 * CODES
NAMES = [f"t{line}" for line in range(1, LINES + 1)] + ["range_on", "range_off"]
OPVARS = ["@n1[vc]", "@n1[f0]"]

# stimulus
HOLD = 2e-6           # each input state, s
SAMPLE = 1.8e-6       # read within the state, s
EDGE = 0.3e-9         # nor2_1 into 0.02 pF at tt, s

# d_cosim passes an output vector on only when it changes, so the run opens
# with a state unlike the first judged one.
PREAMBLE = (31, 1)

# checks
LEVEL = 0.1           # a line within 10 % of VDD of its rail
RATIO = 4.0           # 400 pF over 100 pF

# One code trims both ranges, so their f0 ratio must hold well inside half a
# 2.5 % trim step. 1 % leaves room for the Z nodes' parasitics beside the
# banks' 100 pF and 400 pF.
RATIO_TOLERANCE = 0.01

# The replica loop does not see RANGE. 1 mV is a fifth of Vc's step per code
# at mid-scale.
VC_RANGE_TOLERANCE = 1e-3


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------- tools

def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"not installed: {', '.join(missing)}")
    for path in [LIBERTY, MODEL, CARD] + CELL_MODELS:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")


def run(command, log_path, env=None):
    """Run one tool from the project's root, its output kept in log_path."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT, env=env)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT} s, log {log_path}") from None
    log = result.stdout + result.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        tail = "".join(log.splitlines(keepends=True)[-20:])
        sys.stderr.write(tail)
        raise BenchError(f"{command[0]} exited with {result.returncode}, log {log_path}")
    return log


# ----------------------------------------------------------------------------- builds

def synthesise(work):
    json_path = os.path.join(work, "kimos_ctrl.json")
    # Yosys's abc can hang under a long TMPDIR.
    env = dict(os.environ, LIBERTY=LIBERTY, OUT=json_path, TMPDIR="/tmp")
    run(["yosys", "-q", "-c", os.path.join(ROOT, "flow", "ctrl_synth.tcl")],
        os.path.join(work, "synth.log"), env)
    netlist = os.path.join(work, "kimos_ctrl.v")
    if not os.path.isfile(netlist):
        raise BenchError(f"synthesis wrote no {netlist}")
    return netlist


def compile_icarus(work, top, netlist):
    """An Icarus image of top with the netlist and the kit's cell models."""
    image = os.path.join(work, top + ".vvp")
    source = os.path.join(ROOT, "benches", top + ".sv")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", image]
        + CELL_MODELS + [netlist, source], os.path.join(work, top + "_compile.log"))
    return image


def compile_model(work):
    osdi = os.path.join(work, "kimos.osdi")
    run(["openvaf", MODEL, "-o", osdi], os.path.join(work, "openvaf.log"))
    if not os.path.isfile(osdi):
        raise BenchError(f"openvaf wrote no {osdi}")
    return osdi


# ----------------------------------------------------------------------------- reset test

def parse_reset_log(text):
    """Unknown outputs from the reset testbench's log, every output counted."""
    checked = re.findall(r"^\* checked (\d+) outputs of (\d+) input states$", text, flags=re.M)
    unknown = re.findall(r"^unknown_outputs = (\d+)$", text, flags=re.M)
    if len(checked) != 1 or len(unknown) != 1:
        raise BenchError("reset log: no single count of checked and unknown outputs")
    outputs, states = (int(value) for value in checked[0])
    if states != STATES or outputs != STATES * len(NAMES):
        raise BenchError(f"reset log: {outputs} outputs of {states} states checked, "
                         f"expected {STATES * len(NAMES)} of {STATES}")
    return int(unknown[0])


def reset_test(work, netlist):
    image = compile_icarus(work, "ctrl_reset", netlist)
    log = run(["vvp", "-n", image], os.path.join(work, "ctrl_reset.log"))
    return parse_reset_log(log)


# ----------------------------------------------------------------------------- co-simulation

def states():
    """Trim code and range select of every judged state, 50 kHz range first."""
    return [(code, select) for select in (0, 1) for code in range(CODES)]


def pin_sources(sequence, vdd):
    """PWL sources of the six pins, each state held for HOLD."""
    sources = []
    for bit, name in enumerate(["trim0", "trim1", "trim2", "trim3", "trim4", "range_sel"]):
        levels = [((code | select << 5) >> bit) & 1 for code, select in sequence]
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                start = index * HOLD
                points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
        text = " ".join(f"{time * 1e9:.4f}n {level * vdd:.4g}" for time, level in points)
        sources.append(f"v{name} {name} 0 pwl({text})")
    return "\n".join(sources)


def check_spice_log(text):
    # A warning fails too, because ngspice warns and runs on when a port
    # count or a PWL source is wrong.
    for line in text.splitlines():
        if re.search(r"\b(error|warning)\b", line, re.IGNORECASE):
            raise BenchError(f"ngspice: {line.strip()}")
    if not re.search(r"^tran_done = 1$", text, flags=re.M):
        raise BenchError("ngspice log: the transient did not finish")


def read_data(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            rows = handle.read().splitlines()
    except OSError:
        raise BenchError(f"missing data file {path}") from None
    if not rows:
        raise BenchError(f"{path}: empty")
    header = rows[0].split()
    expected = ["time"] + [f"v({name})" for name in NAMES] + OPVARS
    if header != expected:
        raise BenchError(f"{path}: columns {' '.join(header)}, expected {' '.join(expected)}")
    try:
        values = np.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != len(expected):
        raise BenchError(f"{path}: {values.shape} values, expected rows of {len(expected)}")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) <= 0):
        raise BenchError(f"{path}: values not finite or time not rising")
    return {name: values[:, column] for column, name in enumerate(expected)}


def sample(data, count):
    """Each column read at SAMPLE into every state after the preamble."""
    times = (np.arange(count) + 1) * HOLD + SAMPLE
    if times[-1] > data["time"][-1]:
        raise BenchError(f"data end at {data['time'][-1]:.4g} s, before {times[-1]:.4g} s")
    return {name: np.interp(times, data["time"], column) for name, column in data.items() if name != "time"}


def cosimulate(work, netlist, vdd):
    image = compile_icarus(work, "ctrl_cosim", netlist)
    osdi = compile_model(work)
    sequence = [PREAMBLE] + states()
    data = os.path.join(work, "ctrl_lines.txt")
    deck = kimos_bench.fill("ctrl.sp.in", CARD=CARD, VDD=vdd, VHALF=vdd / 2, EDGE=f"{EDGE * 1e9:g}n", VVP=image,
                OSDI=osdi, PINS=pin_sources(sequence, vdd), TSTOP=f"{len(sequence) * HOLD:.6g}",
                DATA=data)
    path = os.path.join(work, "ctrl.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    if os.path.exists(data):
        os.remove(data)
    log = run(["ngspice", "-b", path], os.path.join(work, "ctrl.log"))
    check_spice_log(log)
    return sample(read_data(data), len(sequence) - 1)


# ----------------------------------------------------------------------------- checks

def decode(code, select):
    """Lines that kimos_ctrl must drive high, in the order of NAMES."""
    return [code >= line for line in range(1, LINES + 1)] + [select == 1, select == 0]


def line_failures(levels, vdd):
    """Lines away from the rail that the decode asks for, one count each."""
    failures = []
    for index, (code, select) in enumerate(states()):
        for name, high in zip(NAMES, decode(code, select)):
            value = levels[f"v({name})"][index]
            good = value > (1 - LEVEL) * vdd if high else value < LEVEL * vdd
            if not good:
                failures.append(f"code {code} range_sel {select}: {name} at {value:.3f} V")
    return failures


def model_failures(vc, f0):
    """Vc and f0 against code and range, vc and f0 indexed as states()."""
    failures = []
    vc = np.asarray(vc).reshape(2, CODES)
    f0 = np.asarray(f0).reshape(2, CODES)

    # each line adds its segment to the reference, so both fall with code
    for select in (0, 1):
        for name, values in (("vc", vc[select]), ("f0", f0[select])):
            for code in range(1, CODES):
                if not values[code] < values[code - 1]:
                    failures.append(f"range_sel {select}: {name} does not fall from code {code - 1} to {code}")

    # the 300 pF units move f0 alone, the replica loop does not see them
    for code in range(CODES):
        ratio = f0[0, code] / f0[1, code]
        if abs(ratio / RATIO - 1) > RATIO_TOLERANCE:
            failures.append(f"code {code}: f0 ratio {ratio:.4f}")
        if abs(vc[0, code] - vc[1, code]) > VC_RANGE_TOLERANCE:
            failures.append(f"code {code}: vc moves {vc[0, code] - vc[1, code]:.4g} V with range")
    return failures


def summary(levels):
    vc = levels["@n1[vc]"].reshape(2, CODES)
    f0 = levels["@n1[f0]"].reshape(2, CODES)
    ratio = f0[0] / f0[1]
    return [
        f"* f0 50 kHz range {f0[0, 0]:.1f} / {f0[0, 15]:.1f} / {f0[0, 31]:.1f} Hz at codes 0 / 15 / 31",
        f"* f0 12.5 kHz range {f0[1, 0]:.1f} / {f0[1, 15]:.1f} / {f0[1, 31]:.1f} Hz at codes 0 / 15 / 31",
        f"* vc {vc[0, 0]:.4f} / {vc[0, 15]:.4f} / {vc[0, 31]:.4f} V, f0 ratio {ratio.min():.4f} to {ratio.max():.4f}",
    ]


# ----------------------------------------------------------------------------- main

def main():
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "ctrl_bench")
    try:
        os.makedirs(work, exist_ok=True)
        check_tools()
        netlist = synthesise(work)
        unknown = reset_test(work, netlist)
        levels = cosimulate(work, netlist, VDD)
        lines = line_failures(levels, VDD)
        model = model_failures(levels["@n1[vc]"], levels["@n1[f0]"])
        notes = summary(levels)
    except (BenchError, kimos_bench.SimError, OSError) as error:
        print(f"ctrl_bench: {error}", file=sys.stderr)
        return 1

    for failure in (lines + model)[:20]:
        print(f"* failed: {failure}")
    print(f"* {len(lines)} of {STATES * len(NAMES)} line checks and {len(model)} of "
          f"{4 * (CODES - 1) + 2 * CODES} model checks failed")
    for note in notes:
        print(note)
    print(f"failures = {len(lines) + len(model)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
