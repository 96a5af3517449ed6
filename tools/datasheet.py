#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet.py  kimos datasheet from a sign-off run
# -----------------------------------------------------------------------------
"""Writes doc/datasheet.md from a sign-off run, its curves and the model's records.

    datasheet.py --run build/signoff/kimos --layout-run build/signoff/stage_s \\
        --curves build/datasheet/curves.json --records doc/model_records.csv --out doc/datasheet.md
"""

import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kimos_bench  # noqa: E402
import results_table  # noqa: E402

LIMITS = "signoff/kimos.limits.toml"
OWN_ROWS = "signoff/kimos.toml"
BANDS = ("50k", "12k5")
BAND_NAME = {"50k": "50 kHz", "12k5": "12.5 kHz"}
TARGET = {"50k": 50e3, "12k5": 12.5e3}
MODEL_FIGURES = ("f0_error_pct", "q_error_pct", "gain_error_db", "h3_rejection_50k_db", "h3_rejection_12k5_db")
NOISE_BLOCK_NAME = {"bench": "bench, outside kimos", "logic": "kimos_ctrl"}
MODEL_RECORD_COLUMNS = ("record", "range", "corner", "value", "unit", "run")
# the re-simulated curves must repeat the run's own figures this closely
F0_AGREEMENT = 0.005
THD_AGREEMENT_DB = 0.1
UNIT_AFTER_NUMBER = re.compile(r"(\d) (%|V|C|Hz|kHz|mV|mVpp|uV|uA|dB|pF|kohm)(?![\w])")


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------- run folder

def sha256(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def read_report(run):
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such report")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise RunError(f"{path}: no figures")
    for row in rows:
        if None in row or any(row.get(key) is None for key in ("row", "where", "value", "unit", "netlist")):
            raise RunError(f"{path}: garbled line for row {row.get('row')}")
    return rows


def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def spec_rows():
    rows = []
    for path in (LIMITS, OWN_ROWS):
        rows += load_toml(path).get("spec", [])
    return rows


def corners():
    return [corner["name"] for corner in load_toml(LIMITS)["corner"]]


def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    for name in ("header.spice", "cells.spice"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise RunError(f"{folder}: no {name}")
    return folder


def printed(path):
    """The name = number figures of a bench's log, in order."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such log")
    figures = []
    with open(path) as handle:
        for line in handle:
            match = kimos_bench.FIGURE.match(line)
            if match:
                figures.append((match.group(1), float(match.group(2))))
    return figures


def trim_code(folder):
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such log")
    codes = re.findall(r"^# trim code (\d+)$", open(path).read(), re.MULTILINE)
    if len(codes) != 1:
        raise RunError(f"{path}: expected one trim code line")
    return int(codes[0])


def git(*arguments, where="."):
    result = subprocess.run(["git", "-C", where, *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        return None
    return result.stdout.strip()


def blob_hashes(commit, paths, where="."):
    """sha256 of each path's blob at commit, for the paths git tracks there."""
    listing = git("ls-tree", "-r", commit, "--", *paths, where=where)
    hashes = {}
    for line in (listing or "").splitlines():
        meta, path = line.split("\t", 1)
        blob = meta.split()[2]
        data = subprocess.run(["git", "-C", where, "cat-file", "blob", blob], capture_output=True, check=True).stdout
        hashes[path] = hashlib.sha256(data).hexdigest()
    return hashes


def matching_commit(inputs, depth=200):
    """The newest commit of this tree whose tracked files equal every tracked input of the run."""
    tracked = [path for path in inputs if git("ls-files", "--error-unmatch", path) is not None]
    if not tracked:
        return None
    for commit in (git("rev-list", f"--max-count={depth}", "HEAD") or "").split():
        hashes = blob_hashes(commit, tracked)
        if all(hashes.get(path) == inputs[path] for path in tracked):
            return commit
    return None


def identify(run, netlist_bench="trim"):
    """Name, commit, date and netlist kind of a run folder."""
    report = read_report(run)
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(os.path.join(run, "report.json")),
                                            datetime.timezone.utc)
    top = git("rev-parse", "--show-toplevel", where=run)
    if top:
        commit = git("rev-parse", "HEAD", where=top)
        how = "checkout"
        inputs = report.get("inputs", {})
        hashes = blob_hashes(commit, list(inputs), where=top)
        if any(inputs[path] != digest for path, digest in hashes.items()):
            how = "changed checkout"
    else:
        commit = matching_commit(report.get("inputs", {}))
        how = "inputs"
    if not commit:
        raise RunError(f"{run}: the run's folder is no checkout and its inputs match no commit of this tree")
    extracted = []
    cells = os.path.join(run, "spec", netlist_bench, "tt", "cells.spice")
    if os.path.isfile(cells):
        extracted = re.findall(r"^\* (\w+), extracted by Magic$", open(cells).read(), re.MULTILINE)
    netlist = f"schematic, {', '.join(extracted)} extracted" if extracted else "schematic"
    return {"name": report.get("name", os.path.basename(run)), "commit": commit, "how": how,
            "date": stamp.strftime("%Y-%m-%d %H:%M UTC"), "verdict": report.get("verdict", ""),
            "netlist": netlist, "extracted": extracted, "label": f"commit {commit[:7]}, {stamp.strftime('%Y-%m-%d')}"}


# ----------------------------------------------------------------------------- figures

def number(value):
    return results_table.number(value)


def within(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def row_values(by_row, name):
    """(where, value) pairs of a row, which must be in the run."""
    values = by_row.get(name)
    if not values:
        raise RunError(f"row {name} is not in the run's values.csv")
    return values


def value_at(by_row, name, where):
    found = [value for place, value in row_values(by_row, name) if place == where]
    if not found:
        raise RunError(f"row {name} has no value at {where} in the run's values.csv")
    return found


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def status(spec, values):
    if not values:
        return "not built"
    if "min" not in spec and "max" not in spec:
        return "recorded"
    where, value = results_table.worst(spec, values)
    verdict = "met" if within(spec, value) else "missed"
    return f"{verdict} (stretch)" if spec.get("stretch") else verdict


def percent(value, target):
    return f"{(value / target - 1.0) * 100:+.1f}"


# ----------------------------------------------------------------------------- sections

def section_description(run, layout):
    source = {"inputs": "its inputs match commit", "checkout": "a checkout of commit",
              "changed checkout": "a checkout with local changes of commit"}[run["how"]]
    if run["extracted"]:
        simulated = (" and ".join(f"{cell} from its extracted layout" for cell in run["extracted"])
                     + " and every other block from its schematic")
    else:
        simulated = "every block from its schematic"
    return f"""## 1 Description

kimos is a tunable MOS-C band-pass filter IP on SKY130. It selects a 12.5 kHz or 50 kHz excitation carrier with a Q of 2
and 0 dB of gain at f0, from a 1.62 to 1.98 V supply over -40 to 85 C, for the analog front end of a bio-impedance chip.
The filter is a Kerwin-Huelsman-Newcomb biquad of three inverting current feedback op-amps (ICFOA). Every resistor is a
string of MOS resistor units across an ICFOA's X terminal and the node that drives its own Y terminal, so the two ends
swing in opposite directions about VCM and the square-law term of the triode current cancels. A replica loop sets the
common gate voltage Vc of all units against a trimmed res_high_po reference, so f0 follows the reference while Q and
gain rest on device and capacitor ratios.

The figures in this datasheet come from the sign-off run of the kimos configuration whose report was written on
{run['date']} ({source} {run['commit'][:7]}, verdict {run['verdict']}). That run simulated {simulated},
in ngspice. The layout figures of section 12 come from the sign-off run of the stage_s configuration written on
{layout['date']} (commit {layout['commit'][:7]}). The curves of sections 6, 7, 8 and 9 were simulated again by
tools/datasheet_plots.py on the netlists that the kimos run wrote for each corner, so they describe the same circuit.
"""


def section_diagram():
    return """## 2 Block diagram

The signal path and its control are drawn below.

```
            R1 (4 units)              R5 (4 units)              R4 (1 unit)
        +---/\\/\\/\\---+            +---/\\/\\/\\---+            +---/\\/\\/\\---+
        |            |            |            |            |            |
 IN ----+--Y  [S] X--+    BP -----+--Y  [A] X--+    LP -----+--Y  [B] X--+
            icfoa_p                   icfoa_n                   icfoa_n
            Z --C1-- W = BP           Z --C2-- W = LP           Z ---> X of S
            (stage_s, drawn)          ZC ---> X of S

 TRIM4..0 --> kimos_ctrl --> 31-line thermometer --> vc_loop --> Vc of every unit
 RANGE ----> kimos_ctrl --> C1, C2: 100 pF (RANGE low) or 400 pF (RANGE high)
```

The X terminal of stage S sums the input current 2 IN/R1, the damping current 2 BP/R5 and the feedback current
2 LP/R4, and stage S integrates the sum on C1. With R4 = R, R1 = R5 = 4R and C1 = C2 = C, the response is

    BP/IN = -(2/(R1 C)) s / (s^2 + s 2/(R5 C) + 4/(R4 R5 C^2)),  f0 = 1/(2 pi R C),  Q = 2,  |H(f0)| = 1

A unit is 32 kohm at the nominal code, and the trim ladder sets R(code) = Rn x 1.025^(code - 15), so a higher code
lowers f0. The open units of each capacitor bank are parked on a replica of their Z node's DC level, so a range change
made after the parked units have settled moves BP no further than the signal does.
"""


def section_pins():
    rows = [
        ("IN", "input", "Signal at VCM, driven through 1 kohm"),
        ("BP", "output", "Band-pass output, buffered W of stage S"),
        ("LP", "output", "Low-pass output, buffered W of stage A, for test"),
        ("VCM", "input", "0.5 V common-mode reference, to gates and wells only"),
        ("IBIAS", "input", "2 uA bias current into the pin"),
        ("RANGE", "input", "High selects the 12.5 kHz range"),
        ("TRIM4..TRIM0", "input", "Static trim code, TRIM4 is the MSB, code 15 is mid-scale"),
        ("VDD", "supply", "1.62 to 1.98 V"),
        ("VSS", "supply", "Ground"),
    ]
    return "## 3 Pins\n\nThe pins of the kimos top level are listed below.\n\n" + \
        table(("Pin", "Direction", "Description"), rows) + "\n"


def section_conditions(run_dir):
    rows = [
        ("Supply voltage VDD", "1.62", "1.8", "1.98", "V"),
        ("Ambient temperature", "-40", "27", "85", "C"),
        ("Common-mode reference VCM", "", "0.5", "", "V"),
        ("Bias current into IBIAS", "", "2", "", "uA"),
        ("Source resistance at IN", "", "1", "", "kohm"),
        ("Load capacitance at BP", "", "2", "", "pF"),
        ("Input amplitude at f0 for the THD rows", "", "100", "", "mVpp"),
    ]
    text = "## 4 Operating conditions\n\nThe filter is specified under the conditions below.\n\n"
    text += table(("Parameter", "Min", "Typ", "Max", "Unit"), rows) + "\n\n"
    corner_rows = []
    for corner in load_toml(LIMITS)["corner"]:
        code = trim_code(bench_folder(run_dir, "trim", corner["name"]))
        corner_rows.append((corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                            corner.get("res", "typical"), corner.get("cap", "typical"), code))
    text += ("The rows are judged at the five sign-off corners below, except output noise and supply current, which "
             "the specification states at tt alone. The trim code of each corner is the one the "
             "run's trim search chose at 27 C and 1.8 V on that corner's process, resistor and capacitor models, as "
             "a chip is trimmed in test.\n\n")
    text += table(("Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors", "Trim code"),
                  corner_rows) + "\n"
    return text


def section_characteristics(by_row, run):
    rows = []
    for spec in spec_rows():
        values = by_row.get(spec["name"])
        unit = spec.get("unit", "")
        if values:
            at_tt, worst_text, where = results_table.row_figures(spec, values)
        else:
            at_tt, worst_text, where = "", "", ""
        rows.append((spec["about"], results_table.limit_text(spec), unit, at_tt, worst_text, where,
                     status(spec, values)))
    count = {name: sum(1 for row in rows if row[6] == name) for name in ("missed", "missed (stretch)", "not built")}
    text = f"""## 5 Electrical characteristics

The table below lists every row of the specification and of the sign-off configuration's own rows, with its limit, the
figure at tt, the worst figure of the run and where it occurred. The worst figure is taken over the five corners or,
for the mismatch rows, over the 8 fixed-seed mismatch samples. Stretch rows are printed and gate nothing. The figures
come from the kimos run of {run['label']} ({run['netlist']}).

"""
    text += table(("Row", "Limit", "Unit", "tt", "Worst", "Where", "Status"), rows) + "\n"
    unbuilt = f" and {count['not built']} are not built in this run" if count["not built"] else ""
    text += (f"\nOf the {len(rows)} rows, {count['missed']} are missed{unbuilt}, and {count['missed (stretch)']} "
             "stretch rows are missed. Section 13 gives the reasons for the binding ones.\n")
    return text


def section_response(by_row, curves):
    rows = []
    for corner in corners():
        response = curves["response"][corner]
        cells = [corner, response["code"]]
        for band in BANDS:
            cells += [f"{value_at(by_row, f'q_{band}', corner)[0]:.3f}",
                      f"{value_at(by_row, f'gain_{band}', corner)[0]:.2f}",
                      f"{response['peak_db'][band]:.2f}"]
        rows.append(cells)
    run = curves["run"]
    return f"""## 6 Frequency response

The band-pass response of both ranges at every corner, each at the corner's trim code, is plotted below
({run['netlist']}, re-simulated on the netlists of the kimos run of {run['label']}).

![Band-pass response at the five corners](plots/datasheet_response.png)

Q and the gain at f0 of the run are listed below with the peak gain of the plotted curves. The run's Q and gain are the
worse of those at code 15 and at the trim code, so they can differ from the plotted peak where the two codes differ.

{table(("Corner", "Code", "Q, 50 kHz", "Gain, 50 kHz (dB)", "Plotted peak, 50 kHz (dB)",
        "Q, 12.5 kHz", "Gain, 12.5 kHz (dB)", "Plotted peak, 12.5 kHz (dB)"), rows)}
"""


def section_trim(by_row, curves):
    rows = []
    for corner in corners():
        cells = [corner, curves["trim_codes"][corner]]
        for band in BANDS:
            untrimmed = value_at(by_row, f"f0_{band}_untrimmed", corner)[0]
            trimmed = value_at(by_row, f"f0_{band}_trimmed", corner)[0]
            cells += [number(untrimmed), percent(untrimmed, TARGET[band]),
                      number(trimmed), percent(trimmed, TARGET[band])]
        rows.append(cells)
    spread = []
    for band in BANDS:
        untrimmed = [value for _, value in row_values(by_row, f"f0_{band}_untrimmed")]
        sigma = row_values(by_row, f"f0_{band}_untrimmed_sigma")[0][1]
        trimmed = [value for _, value in row_values(by_row, f"f0_{band}_trimmed_mismatch")]
        spread.append((f"{BAND_NAME[band]} range", percent(min(untrimmed), TARGET[band]),
                       percent(max(untrimmed), TARGET[band]), f"{sigma * 100:.2f}",
                       f"{number(min(trimmed))} to {number(max(trimmed))}"))
    deviation = 0.0
    for corner in corners():
        code = str(curves["trim_codes"][corner])
        for band in BANDS:
            if code not in curves["f0"].get(corner, {}):
                raise RunError(f"the curves hold no f0 at {corner}, code {code}")
            ratio = curves["f0"][corner][code][band] / value_at(by_row, f"f0_{band}_trimmed", corner)[0] - 1.0
            if abs(ratio) > F0_AGREEMENT:
                raise RunError(f"the re-simulated f0 at {corner}, code {code}, {band} range is {ratio * 100:+.2f} % "
                               f"from the run's, so the curves do not repeat the run")
            deviation = max(deviation, abs(ratio))
    run = curves["run"]
    return f"""## 7 Trim

The trim code is chosen once for both ranges, at 27 C and 1.8 V, from a run at code 15 that predicts the code on the
geometric ladder and a run at that code and its neighbour. The code with the smaller of the two ranges' larger errors
is kept. The figures below come from the kimos run of {run['label']}, where f0 at code 15 is the untrimmed f0 and the
error is against 12.5 kHz or 50 kHz.

{table(("Corner", "Code", "f0 at code 15, 50 kHz (Hz)", "Error (%)", "f0 after trim, 50 kHz (Hz)", "Error (%)",
        "f0 at code 15, 12.5 kHz (Hz)", "Error (%)", "f0 after trim, 12.5 kHz (Hz)", "Error (%)"), rows)}

The untrimmed spread over the corners and over mismatch is listed below. The mismatch sigma is that of f0 at code 15
over the 8 samples at tt, and the trimmed mismatch range covers the 8 samples at slow and at slow_rlow, each trimmed
with its own code.

{table(("Range", "Lowest corner (%)", "Highest corner (%)", "Mismatch sigma at tt (%)",
        "After trim, mismatch samples (Hz)"), spread)}

The plot below gives f0 against the trim code at each corner's own temperature and supply, every second code and code
31 ({run['netlist']}, re-simulated on the netlists of the kimos run of {run['label']}). The
circles mark each corner's trim code and the dashed lines the 8 % limits. At the circles the plotted f0 is within
{deviation * 100:.2f} % of the run's f0 after trim, which the trim bench measures on a finer sweep.

![f0 against trim code](plots/datasheet_trim.png)
"""


def noise_shares(run_dir):
    """Integrated output noise over gain of each block, from the noise bench's raw files."""
    import noise_blocks
    folder = os.path.join(run_dir, "spec", "noise", "tt")
    shares = {}
    for band in BANDS:
        try:
            _, f0, gain = noise_blocks.read_meta(os.path.join(folder, f"noise_{band}.meta"))
            total, blocks, _ = noise_blocks.split(noise_blocks.read_raw(os.path.join(folder, f"noise_{band}.raw")))
        except noise_blocks.NoiseError as error:
            raise RunError(str(error)) from None
        shares[band] = {"f0": f0, "gain": gain, "total": total / gain * 1e6,
                        "blocks": {block: value / gain * 1e6 for block, value in blocks.items()}}
    return shares


def integrated(density, low, high):
    """RMS of a density over [low, high], trapezoids in log frequency."""
    points = [(frequency, value) for frequency, value in density if low <= frequency <= high]
    if len(points) < 4:
        raise RunError("too few noise points between f0/2 and 2f0")
    total = 0.0
    for (f1, v1), (f2, v2) in zip(points, points[1:]):
        total += 0.5 * (v1 ** 2 + v2 ** 2) * (f2 - f1)
    return math.sqrt(total)


def section_noise(by_row, run_dir, curves):
    shares = noise_shares(run_dir)
    for band in BANDS:
        row = value_at(by_row, f"noise_{band}", "tt")[0]
        if abs(shares[band]["total"] / row - 1.0) > 1e-3:
            raise RunError(f"noise_{band}: the raw file gives {shares[band]['total']:.4g} uV, the row {row:.4g} uV")
    order = sorted(shares["50k"]["blocks"], key=lambda block: -shares["50k"]["blocks"][block])
    rows = [(NOISE_BLOCK_NAME.get(block, block), *(f"{shares[band]['blocks'].get(block, 0.0):.2f}" for band in BANDS))
            for block in order]
    rows.append(("Total", *(f"{shares[band]['total']:.2f}" for band in BANDS)))
    checks = []
    for band in BANDS:
        f0, gain = shares[band]["f0"], shares[band]["gain"]
        plotted = integrated(curves["noise"]["density"][band], f0 / 2, 2 * f0) / gain * 1e6
        checks.append(f"{plotted:.1f} uV in the {BAND_NAME[band]} range")
    run = curves["run"]
    folded = ""
    if "R1" not in shares["50k"]["blocks"] and "stage_s" in run.get("extracted", []):
        folded = (" The R1 string is part of the extracted core, whose devices lose their hierarchy, so its noise is "
                  "counted in stage S.")
    return f"""## 8 Noise

The output noise is integrated from f0/2 to 2f0 with ngspice's .noise analysis at tt and code 15, and divided by the
gain at f0. Its share from each block is listed below in uVrms, from the noise bench's integrated records in the kimos
run of {run['label']} ({run['netlist']}). Shares add as squares.{folded}

{table(("Block", "50 kHz range (uV)", "12.5 kHz range (uV)"), rows)}

The output noise density at BP is plotted below (re-simulated at tt and code 15 on the run's netlists). Integrated
from f0/2 to 2f0 at 40 points a decade and divided by the same gain, it gives {checks[0]} and {checks[1]}, against the
rows' finer integration above.

![Output noise density](plots/datasheet_noise.png)
"""


def section_distortion(by_row, curves):
    rows = []
    for corner in corners():
        rows.append((corner, *(f"{value_at(by_row, f'thd_{band}', corner)[0]:.2f}" for band in BANDS)))
    sweep = curves["thd"]
    amplitudes = [mvpp for mvpp, _ in sweep["db"]["50k"]]
    if 100 not in amplitudes:
        raise RunError("the THD curves hold no 100 mVpp point")
    for band in BANDS:
        repeated = dict(sweep["db"][band])[100]
        own = value_at(by_row, f"thd_{band}", "tt")[0]
        if abs(repeated - own) > THD_AGREEMENT_DB:
            raise RunError(f"the re-simulated THD at 100 mVpp, {band} range, is {repeated:.2f} dB against the run's "
                           f"{own:.2f} dB, so the curves do not repeat the run")
    sweep_rows = []
    for index, mvpp in enumerate(amplitudes):
        sweep_rows.append((mvpp, *(f"{sweep['db'][band][index][1]:.2f}" for band in BANDS)))
    run = curves["run"]
    return f"""## 9 Distortion

THD is measured on a 100 mVpp sine at the trimmed f0 through the 1 kohm source, over four whole periods
after the filter settles, from the first nine harmonics. The run's THD at each corner, at its trim code, is listed
below (kimos run of {run['label']}, {run['netlist']}).

{table(("Corner", "THD, 50 kHz range (dB)", "THD, 12.5 kHz range (dB)"), rows)}

THD against the input amplitude at tt, code {sweep['code']}, at the f0 that the run's thd bench drove
({number(sweep['f0']['50k'])} and {number(sweep['f0']['12k5'])} Hz), is listed below and plotted (re-simulated on the
run's netlists). The 100 mVpp point repeats the run's own thd bench at tt to within 0.1 dB.

{table(("Input (mVpp)", "THD, 50 kHz range (dB)", "THD, 12.5 kHz range (dB)"), sweep_rows)}

![THD against input amplitude](plots/datasheet_thd.png)
"""


def range_figures(run_dir, corner):
    """Excursion and settling of each change, from the range bench's post-processing log."""
    path = os.path.join(run_dir, "spec", "range", corner, "post.log")
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such log")
    changes = {}
    current = None
    for line in open(path):
        match = re.match(r"^# range_to_(\w+): new carrier ([0-9.]+) Hz$", line.strip())
        if match:
            current = changes.setdefault(match.group(1), {"carrier": float(match.group(2))})
            continue
        figure = kimos_bench.FIGURE.match(line)
        if figure and current is not None:
            current[figure.group(1)] = float(figure.group(2))
    for band in BANDS:
        for key in ("bp_excursion_v", "settle_periods"):
            if key not in changes.get(band, {}):
                raise RunError(f"{path}: no {key} for the change to {band}")
    return changes


def section_range(by_row, run_dir, run):
    rows = []
    for corner in corners():
        changes = range_figures(run_dir, corner)
        rows.append((corner, *(f"{changes[band]['bp_excursion_v'] * 1e3:.1f}" for band in ("12k5", "50k")),
                     *(f"{changes[band]['settle_periods']:.2f}" for band in ("12k5", "50k"))))
    carrier = []
    for corner in corners():
        carrier.append((corner, f"{min(value_at(by_row, 'carrier_reject', corner)):.2f}",
                        f"{min(value_at(by_row, 'carrier_pass', corner)):.2f}"))
    return f"""## 10 Range change

RANGE switches 300 pF into or out of each bank while the other 100 pF stay. The range bench starts from a settled
operating point, with every parked unit at its park level, and changes the range under a 100 mVpp carrier at the new
range's f0, at code 15. The largest distance of BP from VCM after the change, which holds the carrier's own 50 mV peak,
and the time after which BP stays within 1 % of its settled amplitude, in periods of the new carrier, are listed below
(kimos run of {run['label']}, {run['netlist']}). A change to the 12.5 kHz range made soon after power-up, while the
parked units still charge toward their park level, shares their missing charge with the Z nodes: it moves BP further
than the signal does and settles more slowly than listed here.

{table(("Corner", "Excursion, to 12.5 kHz (mV)", "Excursion, to 50 kHz (mV)",
        "Settling, to 12.5 kHz (periods)", "Settling, to 50 kHz (periods)"), rows)}

With both carriers applied at 50 mVpp each and the trim code of the corner, the selected carrier passes and the other is
rejected as listed below, for the worse range at each corner.

{table(("Corner", "Rejection of the other carrier (dB)", "Gain at the selected carrier (dB)"), carrier)}
"""


def read_model_records(path):
    if not os.path.isfile(path):
        raise RunError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != MODEL_RECORD_COLUMNS:
            raise RunError(f"{path}: expected the columns {','.join(MODEL_RECORD_COLUMNS)}")
        records = list(reader)
    if not records:
        raise RunError(f"{path}: no records")
    for line, record in enumerate(records, start=2):
        if any(record[key] in (None, "") for key in ("record", "range", "corner", "value", "run")):
            raise RunError(f"{path}:{line}: an empty field")
        try:
            record["value"] = float(record["value"])
        except ValueError:
            raise RunError(f"{path}:{line}: value '{record['value']}' is not a number") from None
    return records


def model_figures(run_dir):
    """Printed figures of the model bench at each corner, or None when the run has no model bench."""
    bench = os.path.join(run_dir, "spec", "model")
    if not os.path.isdir(bench):
        return None
    figures = {}
    for corner in corners():
        logs = [os.path.join(bench, corner, name) for name in ("command.log", "run.log", "post.log")]
        logs = [path for path in logs if os.path.isfile(path)]
        if not logs:
            raise RunError(f"{bench}/{corner}: no log of the model bench")
        found = {}
        for path in logs:
            found.update(printed(path))
        for name in MODEL_FIGURES:
            if name not in found:
                raise RunError(f"{bench}/{corner}: the model bench printed no figure {name}")
        figures[corner] = found
    return figures


def section_model(run_dir, records_path, run):
    records = read_model_records(records_path)
    figures = model_figures(run_dir)
    text = "## 11 Model\n\n"
    if figures is None:
        text += ("The Verilog-A model is compared with the transistors on f0, Q and gain at each corner by the model "
                 f"bench. The kimos run of {run['label']} holds no model bench, so the model's agreement is not "
                 "recorded in this run.\n\n")
    else:
        rows = [(corner, *(f"{figures[corner][name]:.3g}" for name in MODEL_FIGURES)) for corner in corners()]
        text += ("The model bench compares the Verilog-A model with the transistors at each corner. The differences "
                 f"below come from the kimos run of {run['label']} ({run['netlist']} against the model).\n\n")
        text += table(("Corner", "f0 error (%)", "Q error (%)", "Gain error (dB)", "H3 rejection, 50 kHz (dB)",
                       "H3 rejection, 12.5 kHz (dB)"), rows) + "\n\n"

    known = corners()
    unknown = sorted({record["corner"] for record in records} - set(known))
    if unknown:
        raise RunError(f"{records_path}: no sign-off corner named {', '.join(unknown)}")
    sources = sorted({record["run"] for record in records})
    if len(sources) != 1:
        raise RunError(f"{records_path}: the records come from {len(sources)} runs, not one")
    names = [corner for corner in known if any(record["corner"] == corner for record in records)]
    pivot = {}
    for record in records:
        key = (record["record"], record["range"])
        if record["corner"] in pivot.setdefault(key, {}):
            raise RunError(f"{records_path}: {record['record']} in the {record['range']} range is given twice "
                           f"at {record['corner']}")
        pivot[key][record["corner"]] = record["value"]

    def value(name, band, corner):
        found = pivot.get((name, band), {})
        if corner not in found:
            raise RunError(f"{records_path}: {name} in the {band} range has no value at {corner}")
        return found[corner]

    carrier = [(corner, *(f"{value(name, band, corner):.1f}" for band in BANDS
                          for name in ("carrier_h3_dbc", "carrier_h3_rejection")))
               for corner in names]
    square = []
    for corner in names:
        for band in BANDS:
            harmonics = [f"{value(f'square_h{order}_dbc', band, corner):.1f} "
                         f"({value(f'square_h{order}_source_dbc', band, corner):.1f})" for order in (3, 5, 7)]
            square.append((corner, BAND_NAME[band], f"{value('square_h1_gain', band, corner):.2f}", *harmonics,
                           f"{value('square_settle_periods', band, corner):.1f}"))

    text += (f"The records too long for the transistor-level benches run on the model alone ({sources[0]}), "
             "and doc/model.md gives their fixtures in full. A carrier of 100 mVpp at the model's f0 that carries "
             "10 mVpp at 3 f0 (-20 dBc) gives the output third harmonic and its rejection listed below.\n\n")
    text += table(("Corner", "Output H3, 50 kHz (dBc)", "Rejection, 50 kHz (dB)", "Output H3, 12.5 kHz (dBc)",
                   "Rejection, 12.5 kHz (dB)"), carrier) + "\n\n"
    text += ("A 100 mVpp square wave at the model's f0, as a bio-impedance front end drives it, gives the output "
             "below over at least 200 periods. The harmonics are against the output's fundamental, with the "
             "source's own in parentheses, and the settling time is to 1 % of the final envelope.\n\n")
    text += table(("Corner", "Range", "H1 gain (dB)", "H3 (dBc)", "H5 (dBc)", "H7 (dBc)", "Settling (periods)"),
                  square) + "\n"
    return text


def section_layout(layout_dir, layout):
    report = read_report(layout_dir)
    figures = report.get("figures", {})
    for name in ("stage_s.area_um2", "stage_s.wiring_fF"):
        if name not in figures:
            raise RunError(f"{layout_dir}/report.json: no figure {name}")
    checks = {}
    for check in ("drc", "lvs"):
        items = report.get("checks", {}).get(check, {}).get("items", [])
        if not items:
            raise RunError(f"{layout_dir}/report.json: no {check} item")
        checks[check] = items[0]
    values = read_values(layout_dir)
    track = [(row["where"], float(row["value"]), row["netlist"]) for row in values if row["row"] == "x_track"]
    if not track:
        raise RunError(f"{layout_dir}/spec/values.csv: no x_track row")
    plot = os.path.join("doc", "plots", "stage_s_layout.png")
    if not os.path.isfile(plot):
        raise RunError(f"{plot}: no such plot")
    rows = [("Area", f"{figures['stage_s.area_um2'] / 1e6:.4f}", "mm2"),
            ("Extracted wiring capacitance", f"{figures['stage_s.wiring_fF'] / 1e3:.2f}", "pF"),
            ("DRC", checks["drc"]["text"], ""),
            ("LVS", checks["lvs"]["text"], "")]
    track_rows = [(where, f"{value:.4f}", netlist) for where, value, netlist in track]
    return f"""## 12 Layout of the drawn core

Stage S (icfoa_p with its R1 string of four MOS resistor units) is the drawn core. It is drawn with Magic from the
kit's device generators, with its input pair and the two devices of each resistor unit in mirrored, common-centroid
orders. The whole-filter runs simulate it from its extracted netlist, with capacitance extracted and no wire
resistance. The figures below come from the stage_s run of {layout['label']} (verdict {layout['verdict']}).

{table(("Item", "Figure", "Unit"), rows)}

X of stage S must mirror IN about VCM, so the ratio of X to IN at 50 kHz is held between 0.95 and 1.02 on the
extracted core alone with its loads. Its figures are listed below.

{table(("Corner", "X over IN", "Netlist"), track_rows)}

The drawn core is plotted below from the GDS that `make layout` draws at this commit.

![stage_s layout](plots/stage_s_layout.png)
"""


def section_open(report, run):
    rows = []
    for check in ("spec", "faults"):
        for item in report.get("checks", {}).get(check, {}).get("items", []):
            if item.get("status") == "fail":
                reason = item.get("pending", "not on the pending list")
                rows.append((f"{check}:{item['name']}", item.get("text", ""), reason))
    text = "## 13 Open items\n\n"
    if not rows:
        return text + f"The kimos run of {run['label']} left no item open.\n"
    text += (f"The kimos run of {run['label']} ended with verdict {run['verdict']}. The items that failed in it are "
             "listed below with the reason they are held open.\n\n")
    return text + table(("Item", "Figure of the run", "Reason"), rows) + "\n"


# ----------------------------------------------------------------------------- main

def reflow(text, width=118):
    """Wrap plain paragraphs; headings, tables, code, formulas and images stay as they are."""
    lines, paragraph, fenced = [], [], False

    def flush():
        if paragraph:
            # a unit stays on the line of its number
            joined = UNIT_AFTER_NUMBER.sub("\\1\0\\2", " ".join(line.strip() for line in paragraph))
            wrapped = textwrap.fill(joined, width, break_long_words=False, break_on_hyphens=False)
            lines.append(wrapped.replace("\0", " "))
            paragraph.clear()

    for line in text.splitlines():
        if line.startswith("```"):
            flush()
            fenced = not fenced
            lines.append(line)
        elif not fenced and line.strip() and not line.startswith(("|", "#", "!", "    ")):
            paragraph.append(line)
        else:
            flush()
            lines.append(line)
    flush()
    return "\n".join(lines) + "\n"


def readme_table(path):
    """The lines of the README's results table."""
    lines = open(path).read().splitlines()
    start = next((index for index, line in enumerate(lines) if line.startswith("| Row | Limit | Unit | tt |")), None)
    if start is None:
        raise RunError(f"{path}: no results table")
    found = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        found.append(line)
    return found


def check_readme(path, rows):
    """The README's results table must be the one of this run."""
    expected = results_table.table({"spec": spec_rows()}, rows).splitlines()
    if readme_table(path) != expected:
        raise RunError(f"{path}: its results table is not the one of this run; type it out again with "
                       f"tools/results_table.py from the same values.csv")


def build(args):
    report = read_report(args.run)
    rows = read_values(args.run)
    run = identify(args.run)
    layout = identify(args.layout_run, "stage_s")
    if args.readme:
        check_readme(args.readme, rows)
    by_row = results_table.figures_by_row(rows)
    with open(args.curves) as handle:
        curves = json.load(handle)
    if curves["run"]["commit"] != run["commit"] or curves["run"]["date"] != run["date"]:
        raise RunError(f"{args.curves}: simulated for the run of {curves['run']['label']}, not {run['label']}")
    sections = [
        "# kimos band-pass filter\n\n"
        "This datasheet is generated by tools/datasheet.py (`make datasheet`) from a sign-off run and "
        "doc/model_records.csv, and its plots by tools/datasheet_plots.py. Edit the generators, not this file.\n",
        section_description(run, layout),
        section_diagram(),
        section_pins(),
        section_conditions(args.run),
        section_characteristics(by_row, run),
        section_response(by_row, curves),
        section_trim(by_row, curves),
        section_noise(by_row, args.run, curves),
        section_distortion(by_row, curves),
        section_range(by_row, args.run, run),
        section_model(args.run, args.records, run),
        section_layout(args.layout_run, layout),
        section_open(report, run),
    ]
    return reflow("\n".join(sections))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/kimos")
    parser.add_argument("--layout-run", help="the stage_s run; default: stage_s beside the kimos run")
    parser.add_argument("--curves", default="build/datasheet/curves.json")
    parser.add_argument("--records", default="doc/model_records.csv")
    parser.add_argument("--readme", help="README whose results table must be this run's")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    args.run = os.path.abspath(args.run)
    if not args.layout_run:
        args.layout_run = os.path.join(os.path.dirname(args.run), "stage_s")
    args.layout_run = os.path.abspath(args.layout_run)
    try:
        text = build(args)
    except (RunError, OSError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
