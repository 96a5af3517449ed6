#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_records.py  Long records of kimos on its Verilog-A model
# -----------------------------------------------------------------------------
"""Long records of the kimos model at each corner's fitted card.

Each corner's card (model/cards/kimos_CORNER.card) is run at trim code 15
in both ranges: an ac run for f0 and the third-harmonic rejection of the
response, a carrier with a known third harmonic, and a square wave at f0
through the benches' 1 kohm source with 1 us edges. The figures go to
doc/model_records.csv and doc/model.md, with the bench figures that each
corner's model run left in build/model.

    model_records.py [--corners tt slow ...]
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import kimos_bench  # noqa: E402
import model_bench  # noqa: E402
import spectrum  # noqa: E402

CORNERS = ("tt", "slow", "slow_rlow", "slow_hot", "fast")
RANGE_SELECT = {"50k": 0, "12k5": 1}
RANGE_NAME = {"50k": "50 kHz", "12k5": "12.5 kHz"}
POINTS = 200
CARRIER = (0.05, 0.005)         # peak of f0 and of 3 f0, 100 mVpp and 10 mVpp
CARRIER_CYCLES = 40
SQUARE_LOW, SQUARE_HIGH = 0.45, 0.55
SQUARE_EDGE = 1e-6
SQUARE_PERIODS = 220
SQUARE_ANALYSED = 100
SETTLE_BAND = 0.01
HARMONICS = (1, 3, 5, 7)
WORKDIR = os.path.join(ROOT, "build", "model")
BENCH_LOGS = os.path.join(ROOT, "build", "model")


# ----------------------------------------------------------------------------- runs

def corner_conditions(corner):
    limits = tomllib.load(open(os.path.join(ROOT, "signoff", "kimos.limits.toml"), "rb"))
    for entry in limits.get("corner", []):
        if entry["name"] == corner:
            return str(entry["temp"]), str(entry["vdd"])
    raise kimos_bench.SimError(f"no corner {corner} in the locked limits")


def run_name():
    """Commit and cards of the records; the corner column completes the card's name."""
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    if not commit:
        raise kimos_bench.SimError("git describe gave no commit")
    return f"model at {commit}, card model/cards/kimos_<corner>.card"


def tran(workdir, corner, card, osdi, band, source, step, tstop, tag):
    temp, vdd = corner_conditions(corner)
    sources, lines = model_bench.thermometer_lines()
    stem = os.path.join(workdir, f"{tag}_{band}_{corner}")
    deck = model_bench.fill("model_tran.sp.in", VDD=vdd, TEMP=temp, CODE=kimos_bench.NOMINAL_CODE,
                            RSEL=RANGE_SELECT[band], SOURCE=source, THERMOMETER=sources, LINES=lines,
                            PARAMETERS=card, OSDI=osdi, STEP=f"{step:.6g}", TSTOP=f"{tstop:.9g}", STEM=stem)
    kimos_bench.run(workdir, os.path.basename(stem), deck, ["tran_done"])
    time, output = spectrum.read_waveform(stem + ".txt", 1)
    _, source_wave = spectrum.read_waveform(stem + ".txt", 2)
    return time, output, source_wave


def carrier_record(workdir, corner, card, osdi, band, f0):
    """Output third harmonic over its fundamental, and its fall from the source's."""
    tstop = kimos_bench.settle_time(f0) + CARRIER_CYCLES / f0
    tstop = math.ceil(tstop * f0 - 1e-9) / f0
    source = (f"vtone1 src tone 0 sin(0 {CARRIER[0]} {f0:.9g})\n"
              f"vtone2 tone cm 0 sin(0 {CARRIER[1]} {3 * f0:.9g})\nvsrccm cm 0 0.5")
    time, output, source_wave = tran(workdir, corner, card, osdi, band, source, 1 / (f0 * POINTS), tstop,
                                     "carrier")
    out = spectrum.harmonics(time, output, f0, CARRIER_CYCLES, 3, tstop)
    into = spectrum.harmonics(time, source_wave, f0, CARRIER_CYCLES, 3, tstop)
    out_dbc = 20 * math.log10(abs(out[2]) / abs(out[0]))
    in_dbc = 20 * math.log10(abs(into[2]) / abs(into[0]))
    return {"carrier_h3_dbc": (out_dbc, "dBc"), "carrier_h3_rejection": (in_dbc - out_dbc, "dB")}


def envelope_settling(time, output, f0, periods, slide=10):
    """Time after which the fundamental of a one-period window stays within 1 % of the last ten periods'.

    The window slides by a tenth of a period.
    """
    step = np.median(np.diff(time))
    per_period = int(round(1 / (f0 * step)))
    hop = per_period // slide
    if len(output) < periods * per_period:
        raise spectrum.WaveformError(f"record holds fewer than {periods} periods")
    basis = np.exp(-2j * np.pi * f0 * np.arange(per_period) * step)
    starts = np.arange(0, (periods - 1) * per_period + 1, hop)
    amplitudes = np.array([abs(2 * np.mean((output[s:s + per_period] - np.mean(output[s:s + per_period]))
                                           * basis)) for s in starts])
    final = np.mean(amplitudes[-10 * slide:])
    outside = np.nonzero(np.abs(amplitudes - final) > SETTLE_BAND * final)[0]
    if len(outside) and outside[-1] >= len(starts) - 10 * slide:
        raise spectrum.WaveformError("envelope does not settle within the record")
    # a window that ends at the settling time is the first one inside the band
    return (starts[outside[-1] + 1] + per_period) * step if len(outside) else per_period * step


def square_record(workdir, corner, card, osdi, band, f0):
    """Harmonics of the output over the source's, and the envelope's settling."""
    period = 1 / f0
    width = period / 2 - SQUARE_EDGE
    source = (f"vsrc src 0 pulse({SQUARE_LOW} {SQUARE_HIGH} 0 {SQUARE_EDGE} {SQUARE_EDGE} "
              f"{width:.9g} {period:.9g})")
    tstop = SQUARE_PERIODS * period
    time, output, source_wave = tran(workdir, corner, card, osdi, band, source, period / POINTS, tstop,
                                     "square")
    count = max(HARMONICS)
    out = spectrum.harmonics(time, output, f0, SQUARE_ANALYSED, count, tstop)
    into = spectrum.harmonics(time, source_wave, f0, SQUARE_ANALYSED, count, tstop)
    figures = {"square_h1_gain": (20 * math.log10(abs(out[0]) / abs(into[0])), "dB")}
    for order in HARMONICS[1:]:
        out_dbc = 20 * math.log10(abs(out[order - 1]) / abs(out[0]))
        in_dbc = 20 * math.log10(abs(into[order - 1]) / abs(into[0]))
        figures[f"square_h{order}_dbc"] = (out_dbc, "dBc")
        figures[f"square_h{order}_source_dbc"] = (in_dbc, "dBc")
    settle = envelope_settling(time, output, f0, SQUARE_PERIODS)
    figures["square_settle"] = (settle * 1e6, "us")
    figures["square_settle_periods"] = (settle * f0, "periods")
    return figures


# ----------------------------------------------------------------------------- bench figures

BENCH_LINE = re.compile(r"^# code 15 (\S+) transistors f0 (\S+) q (\S+) gain (\S+) dB, model f0 (\S+) "
                        r"q (\S+) gain (\S+) dB")


def bench_figures(corner):
    """Model against transistors at code 15, from the bench log that make model kept."""
    path = os.path.join(BENCH_LOGS, f"bench_{corner}.log")
    if not os.path.isfile(path):
        raise kimos_bench.SimError(f"{path}: no bench log for {corner}")
    rows = {}
    for line in open(path).read().splitlines():
        match = BENCH_LINE.match(line)
        if match:
            values = [float(value) for value in match.groups()[1:]]
            rows[match.group(1)] = dict(zip(("f0_t", "q_t", "gain_t", "f0_m", "q_m", "gain_m"), values))
    if set(rows) != set(RANGE_SELECT):
        raise kimos_bench.SimError(f"{path}: no code 15 comparison for both ranges")
    return rows


# ----------------------------------------------------------------------------- documents

def write_csv(path, records):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["record", "range", "corner", "value", "unit", "run"])
        for row in records:
            writer.writerow([row["record"], row["range"], row["corner"], f"{row['value']:.4g}", row["unit"],
                             row["run"]])


def lookup(records, record, band, corner):
    for row in records:
        if (row["record"], row["range"], row["corner"]) == (record, band, corner):
            return row["value"]
    raise KeyError(f"{record} {band} {corner}")


def write_markdown(path, records, benches, corners):
    runs = sorted({row["run"] for row in records})
    lines = [
        "<!-- Generated by model/model_records.py (make model), as is doc/model_records.csv. Do not edit. -->",
        "",
        "# kimos Verilog-A model record",
        "",
        "## 1 Model",
        "",
        "The model in model/kimos.va describes kimos by its equations: each ICFOA as its X tracking, X "
        "resistance and inductance, Z current gains and the current that follows Y, each buffer as its "
        "loaded gain, each MOS resistor string as its conductance at Vc with its odd-order terms, each "
        "bank as its capacitance in each range with the parasitics of its Z node, and the replica loop "
        "as Vc against the reference that the thermometer lines leave. The model bench fits it at each "
        "corner from block runs on the transistors and writes model/cards/kimos_CORNER.card. Every figure "
        "below comes from the model at trim code 15, except the transistor columns of section 2, which "
        "come from the schematic with the drawn core (stage S) from its extraction, as the sign-off "
        "benches simulate it.",
        "",
        "Runs: " + "; ".join(runs) + ".",
        "",
        "## 2 Agreement with the transistors",
        "",
        "The following table compares the model with the transistors' whole filter at code 15, both "
        "measured by the same ac fixture. The third-harmonic rejection is the model's gain at f0 over "
        "its gain at 3 f0.",
        "",
        "| Corner | Range | f0 transistors (Hz) | f0 model (Hz) | Q transistors | Q model | Gain transistors (dB) "
        "| Gain model (dB) | H3 rejection, ac (dB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for band in RANGE_SELECT:
            row = benches[corner][band]
            lines.append(f"| {corner} | {RANGE_NAME[band]} | {row['f0_t']:.0f} | {row['f0_m']:.0f} | "
                         f"{row['q_t']:.3f} | {row['q_m']:.3f} | {row['gain_t']:.2f} | {row['gain_m']:.2f} | "
                         f"{lookup(records, 'ac_h3_rejection', band, corner):.2f} |")
    lines += [
        "",
        "## 3 Third-harmonic rejection of a carrier",
        "",
        f"The carrier is {2 * CARRIER[0] * 1e3:.0f} mVpp at the model's f0 with {2 * CARRIER[1] * 1e3:.0f} "
        f"mVpp at 3 f0, through the 1 kohm source. The harmonics are taken coherently over the last "
        f"{CARRIER_CYCLES} periods, after nine time constants of settling. The following table gives the "
        "output's third harmonic against its fundamental and its fall from the source's ratio (-20 dBc).",
        "",
        "| Corner | Range | Output H3 (dBc) | Rejection (dB) |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        for band in RANGE_SELECT:
            lines.append(f"| {corner} | {RANGE_NAME[band]} | "
                         f"{lookup(records, 'carrier_h3_dbc', band, corner):.2f} | "
                         f"{lookup(records, 'carrier_h3_rejection', band, corner):.2f} |")
    lines += [
        "",
        "## 4 Square-wave excitation",
        "",
        f"A square wave of {(SQUARE_HIGH - SQUARE_LOW) * 1e3:.0f} mVpp at the model's f0 with "
        f"{SQUARE_EDGE * 1e6:.0f} us edges drives the 1 kohm source for {SQUARE_PERIODS} periods. The "
        f"harmonics are taken over the last {SQUARE_ANALYSED} periods. The settling time is the end of the "
        f"first one-period window from which on the fundamental stays within {SETTLE_BAND * 100:.0f} % of the "
        "final envelope, with windows a tenth of a period apart. The following table gives the output's odd "
        "harmonics against its fundamental, with the source's own in parentheses.",
        "",
        "| Corner | Range | H1 gain (dB) | H3 (dBc) | H5 (dBc) | H7 (dBc) | Settling (us) | Settling (periods) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for band in RANGE_SELECT:
            cells = [f"{lookup(records, 'square_h1_gain', band, corner):.2f}"]
            for order in HARMONICS[1:]:
                cells.append(f"{lookup(records, f'square_h{order}_dbc', band, corner):.1f} "
                             f"({lookup(records, f'square_h{order}_source_dbc', band, corner):.1f})")
            cells.append(f"{lookup(records, 'square_settle', band, corner):.0f}")
            cells.append(f"{lookup(records, 'square_settle_periods', band, corner):.1f}")
            lines.append(f"| {corner} | {RANGE_NAME[band]} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## 5 Limits",
        "",
        "The model is refitted at each corner and has no temperature or supply terms of its own, so a card "
        "holds at its corner's temperature and supply only. It carries no noise. Its only large-signal terms "
        "are the odd-order terms of the resistor strings, and the X stages are linear, so the model's THD is "
        "far below the transistors' and the THD rows are judged on the transistors alone. Stage S's current "
        "that follows Y is left out, which costs up to 0.2 dB of gain at slow_hot. The model's own f0 "
        "variable comes from the loop's magnitudes without their phase terms and lies within 0.5 % of the "
        "f0 that its ac run measures. Supply current and the IBIAS load are fixed stand-ins.",
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


# ----------------------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    args = parser.parse_args(argv)
    os.makedirs(WORKDIR, exist_ok=True)
    try:
        model_bench.spice_init(WORKDIR)
        osdi = model_bench.compile_model(WORKDIR)
        records, benches = [], {}
        run = run_name()
        for corner in args.corners:
            card = model_bench.card_lines(os.path.join(ROOT, "model", "cards", f"kimos_{corner}.card"))
            temp, vdd = corner_conditions(corner)
            benches[corner] = bench_figures(corner)
            ac = model_bench.model_run(WORKDIR, temp, vdd, card, osdi)
            for band in RANGE_SELECT:
                f0 = ac[band]["f0"]
                figures = {"ac_f0": (f0, "Hz"), "ac_h3_rejection": (ac[band]["h3_rejection_db"], "dB")}
                figures.update(carrier_record(WORKDIR, corner, card, osdi, band, f0))
                figures.update(square_record(WORKDIR, corner, card, osdi, band, f0))
                for record, (value, unit) in figures.items():
                    if not math.isfinite(value):
                        raise kimos_bench.SimError(f"{record} {band} {corner} is {value}")
                    records.append({"record": record, "range": band, "corner": corner, "value": value,
                                    "unit": unit, "run": run})
                print(f"# {corner} {band}: " + ", ".join(f"{key} {value:.4g} {unit}"
                                                         for key, (value, unit) in figures.items()))
        write_csv(os.path.join(ROOT, "doc", "model_records.csv"), records)
        write_markdown(os.path.join(ROOT, "doc", "model.md"), records, benches, args.corners)
    except (kimos_bench.SimError, spectrum.WaveformError, OSError, KeyError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
