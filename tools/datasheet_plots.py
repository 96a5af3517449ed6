#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# datasheet_plots.py  Curves and plots of the kimos datasheet
# -----------------------------------------------------------------------------
"""Simulates the datasheet's curves on a sign-off run's own netlists and plots them.

    datasheet_plots.py --run build/signoff/kimos --work build/datasheet --plots doc/plots

Every simulation includes the header.spice and cells.spice that the run
wrote for the corner, so the curves come from the run's netlists. The
figures are written to WORK/curves.json for tools/datasheet.py.
"""

import argparse
import json
import math
import multiprocessing
import os
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import datasheet  # noqa: E402
import kimos_bench  # noqa: E402
import spectrum  # noqa: E402

BANDS = ("50k", "12k5")
BAND_NAME = {"50k": "50 kHz range", "12k5": "12.5 kHz range"}
PLOTTED_CODES = tuple(range(0, kimos_bench.CODES, 2)) + (kimos_bench.CODES - 1,)
AMPLITUDES_MVPP = (25, 50, 100, 150, 200)
RESPONSE_POINTS = 40
NOISE_POINTS = 40
SPINIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/ngspice/spinit")

# the tree's files that every deck includes next to the run's own netlists
INCLUDED = ("spice/vc_loop.spice", "spice/kimos.spice", "build/ctrl/kimos_ctrl.spice",
            "benches/supply.spice", "benches/fixture.spice")


# ----------------------------------------------------------------------------- jobs

def workdir(root, *parts):
    path = os.path.abspath(os.path.join(root, *parts))
    os.makedirs(path, exist_ok=True)
    shutil.copy(SPINIT, os.path.join(path, ".spiceinit"))
    return path


def read_columns(path):
    """Frequency and value columns of a one-vector wrdata file."""
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 2 or header[0] != "frequency":
            raise datasheet.RunError(f"{path}: not a wrdata file of one vector")
        for line in handle:
            words = line.split()
            if len(words) != 2:
                raise datasheet.RunError(f"{path}: garbled line '{line.strip()}'")
            rows.append((float(words[0]), float(words[1])))
    if len(rows) < 10 or not all(math.isfinite(value) for _, value in rows):
        raise datasheet.RunError(f"{path}: too few or non-finite points")
    return rows


def job_response(work, folder, corner, code):
    os.environ["SIGNOFF_NETLIST"] = os.path.join(folder, "cells.spice")
    path = workdir(work, "response", corner)
    deck = kimos_bench.fill("datasheet_response.sp.in", HEADER=os.path.join(folder, "header.spice"),
                            CODE=code, POINTS=RESPONSE_POINTS, STEM="response")
    figures = kimos_bench.run(path, "response", deck, [f"peak_{band}_db" for band in BANDS])
    curves = {band: read_columns(os.path.join(path, f"response_{band}.txt")) for band in BANDS}
    return ("response", corner), {"code": code, "curves": curves,
                                  "peak_db": {band: figures[f"peak_{band}_db"] for band in BANDS}}


def job_f0(work, folder, corner, code):
    os.environ["SIGNOFF_NETLIST"] = os.path.join(folder, "cells.spice")
    path = workdir(work, "f0", corner)
    result = kimos_bench.ac_run(path, os.path.join(folder, "header.spice"), code, "plot", search=True)
    return ("f0", corner, code), {band: result[band]["f0"] for band in BANDS}


def job_thd(work, folder, code, band, f0, mvpp):
    os.environ["SIGNOFF_NETLIST"] = os.path.join(folder, "cells.spice")
    path = workdir(work, "thd")
    stem = kimos_bench.tran_run(path, os.path.join(folder, "header.spice"), code, band,
                                [(f0, mvpp / 2000.0)], tag=f"_{mvpp}mvpp")
    _, amplitudes = spectrum.analyse(stem, 1, 4, 9)
    return ("thd", band, mvpp), spectrum.thd_db(amplitudes)


def job_noise(work, folder, code):
    os.environ["SIGNOFF_NETLIST"] = os.path.join(folder, "cells.spice")
    path = workdir(work, "noise")
    deck = kimos_bench.fill("datasheet_noise.sp.in", HEADER=os.path.join(folder, "header.spice"),
                            CODE=code, POINTS=NOISE_POINTS, STEM="noise")
    kimos_bench.run(path, "noise", deck, [f"density_max_{band}" for band in BANDS])
    return ("noise",), {band: read_columns(os.path.join(path, f"noise_{band}.txt")) for band in BANDS}


def call(job):
    function, arguments = job
    return function(*arguments)


# ----------------------------------------------------------------------------- runs

def thd_conditions(run):
    """Trim code and the f0 of each range at which the run's thd bench drove tt."""
    folder = datasheet.bench_folder(run, "thd", "tt")
    code = datasheet.trim_code(folder)
    f0 = {}
    for band in BANDS:
        meta = os.path.join(folder, f"tran_{band}_code{code}.meta")
        f0[band] = spectrum.read_meta(meta)["f0"]
    return folder, code, f0


def check_tree(run):
    """The tree's included files must be the ones the run hashed."""
    inputs = datasheet.read_report(run).get("inputs", {})
    for path in INCLUDED:
        if path not in inputs:
            raise datasheet.RunError(f"the run's report holds no hash of {path}")
        if datasheet.sha256(path) != inputs[path]:
            raise datasheet.RunError(f"{path} differs from the run's, so the curves would not "
                                     f"come from its netlists; check out the run's commit")


def simulate(run, work, jobs):
    check_tree(run)
    corners = datasheet.corners()
    codes = {corner: datasheet.trim_code(datasheet.bench_folder(run, "trim", corner))
             for corner in corners}
    thd_folder, thd_code, thd_f0 = thd_conditions(run)
    noise_folder = datasheet.bench_folder(run, "ac", "tt")

    # transients first, as they are the longest
    plan = [(job_thd, (work, thd_folder, thd_code, band, thd_f0[band], mvpp))
            for band in BANDS for mvpp in AMPLITUDES_MVPP]
    plan.append((job_noise, (work, noise_folder, kimos_bench.NOMINAL_CODE)))
    plotted = {corner: sorted(set(PLOTTED_CODES) | {codes[corner]}) for corner in corners}
    for corner in corners:
        folder = datasheet.bench_folder(run, "trim", corner)
        plan.append((job_response, (work, folder, corner, codes[corner])))
        plan += [(job_f0, (work, folder, corner, code)) for code in plotted[corner]]

    with multiprocessing.Pool(jobs) as pool:
        results = dict(pool.imap_unordered(call, plan))

    curves = {
        "run": datasheet.identify(run),
        "trim_codes": codes,
        "response": {corner: results[("response", corner)] for corner in corners},
        "f0": {corner: {str(code): results[("f0", corner, code)] for code in plotted[corner]}
               for corner in corners},
        "thd": {"code": thd_code, "f0": thd_f0,
                "db": {band: [[mvpp, results[("thd", band, mvpp)]] for mvpp in AMPLITUDES_MVPP]
                       for band in BANDS}},
        "noise": {"code": kimos_bench.NOMINAL_CODE, "density": results[("noise",)]},
    }
    return curves


# ----------------------------------------------------------------------------- plots

def source_line(curves):
    run = curves["run"]
    return f"{run['name']} run of {run['label']}, {run['netlist']}"


def figure(rows=1, columns=2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    shape, axes = plt.subplots(rows, columns, figsize=(7.2, 3.0), layout="constrained")
    return plt, shape, axes


def save(plt, shape, curves, path):
    shape.get_layout_engine().set(h_pad=0.05)
    shape.suptitle(source_line(curves), fontsize=7, x=0.99, ha="right")
    shape.savefig(path, dpi=110)
    plt.close(shape)
    size = os.path.getsize(path)
    if size > 100_000:
        raise datasheet.RunError(f"{path}: {size} bytes, over 100 kB")


def plot_response(curves, path):
    plt, shape, axes = figure()
    for axis, band in zip(axes, BANDS):
        for corner, response in curves["response"].items():
            frequency, gain = zip(*response["curves"][band])
            axis.semilogx([value / 1e3 for value in frequency], gain,
                          label=f"{corner}, code {response['code']}", linewidth=1)
        axis.set_title(f"Band-pass gain, {BAND_NAME[band]}")
        axis.set_xlabel("Frequency (kHz)")
        axis.set_ylim(-30, 3)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("BP over source (dB)")
    axes[0].legend(loc="lower center")
    save(plt, shape, curves, path)


def plot_trim(curves, path):
    plt, shape, axes = figure()
    for axis, band in zip(axes, BANDS):
        target = kimos_bench.TARGET[band]
        for corner, by_code in curves["f0"].items():
            codes = sorted(int(code) for code in by_code)
            f0 = [by_code[str(code)][band] / 1e3 for code in codes]
            line, = axis.plot(codes, f0, marker=".", markersize=3, linewidth=1, label=corner)
            trimmed = curves["trim_codes"][corner]
            axis.plot([trimmed], [by_code[str(trimmed)][band] / 1e3], marker="o",
                      fillstyle="none", color=line.get_color())
        for factor in (0.92, 1.08):
            axis.axhline(target * factor / 1e3, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"f0 against trim code, {BAND_NAME[band]}")
        axis.set_xlabel("Trim code (TRIM4..0)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("f0 (kHz)")
    axes[0].legend(loc="upper right")
    save(plt, shape, curves, path)


def plot_thd(curves, path):
    plt, shape, axes = figure(1, 1)
    for band in BANDS:
        amplitude, thd = zip(*curves["thd"]["db"][band])
        axes.plot(amplitude, thd, marker="o", markersize=3, label=BAND_NAME[band])
    axes.axhline(-45, color="grey", linestyle="--", linewidth=0.8, label="limit")
    axes.axhline(-55, color="grey", linestyle=":", linewidth=0.8, label="stretch limit")
    axes.set_title(f"THD at f0, tt, trim code {curves['thd']['code']}")
    axes.set_xlabel("Input amplitude (mVpp)")
    axes.set_ylabel("THD (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    save(plt, shape, curves, path)


def plot_noise(curves, path):
    plt, shape, axes = figure(1, 1)
    for band in BANDS:
        frequency, density = zip(*curves["noise"]["density"][band])
        axes.loglog([value / 1e3 for value in frequency], [value * 1e9 for value in density],
                    label=BAND_NAME[band])
    axes.set_title(f"Output noise density at BP, tt, trim code {curves['noise']['code']}")
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(plt, shape, curves, path)


PLOTS = (("datasheet_response.png", plot_response), ("datasheet_trim.png", plot_trim),
         ("datasheet_thd.png", plot_thd), ("datasheet_noise.png", plot_noise))


# ----------------------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/kimos")
    parser.add_argument("--work", default="build/datasheet")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--replot", action="store_true", help="plot WORK/curves.json again without simulating")
    args = parser.parse_args(argv)
    store = os.path.join(args.work, "curves.json")
    try:
        if args.replot:
            with open(store) as handle:
                curves = json.load(handle)
        else:
            os.makedirs(args.work, exist_ok=True)
            curves = simulate(os.path.abspath(args.run), args.work, args.jobs)
            with open(store, "w") as handle:
                json.dump(curves, handle, indent=1)
        for name, plot in PLOTS:
            plot(curves, os.path.join(args.plots, name))
    except (datasheet.RunError, kimos_bench.SimError, spectrum.WaveformError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
