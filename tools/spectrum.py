#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# spectrum.py  Harmonics and THD of a simulated waveform
# -----------------------------------------------------------------------------
"""Coherent harmonic analysis of ngspice waveforms.

A deck writes its linearised waveform with wrdata (single time scale, vector
names on the first line) and a meta file holding the fundamental and the stop
time. The last whole periods before the stop time are analysed, so the
window is coherent and needs no taper.
"""

import argparse
import math
import os
import sys

import numpy as np


class WaveformError(Exception):
    pass


def read_waveform(path, column=1):
    """Return (time, value) arrays from a wrdata file, or raise WaveformError."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform")
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise WaveformError(f"{path}: first line is not a wrdata header")
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if len(words) != len(header):
                raise WaveformError(f"{path}:{number}: {len(words)} columns, expected {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number") from None
    if len(rows) < 16:
        raise WaveformError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, data[:, column]


def read_meta(path):
    """Return the meta file's key/value pairs (f0, tstop and any others)."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such meta file")
    words = open(path).read().split()
    if len(words) % 2 or not words:
        raise WaveformError(f"{path}: expected key value pairs")
    meta = {}
    for key, value in zip(words[0::2], words[1::2]):
        try:
            meta[key] = float(value)
        except ValueError:
            raise WaveformError(f"{path}: {key} is not a number") from None
    return meta


def harmonics(time, value, f0, cycles, count, tstop):
    """Complex amplitudes (peak) of harmonics 1..count over the last whole cycles.

    The waveform must reach tstop and be uniformly sampled over the window;
    a truncated run therefore fails here rather than giving a short window.
    """
    period = 1.0 / f0
    step = np.median(np.diff(time))
    if time[-1] < tstop - 0.5 * step:
        raise WaveformError(f"waveform ends at {time[-1]:.6g} s, before {tstop:.6g} s")
    start = tstop - cycles * period
    if start < time[0]:
        raise WaveformError("waveform shorter than the analysis window")
    # the window is the whole number of samples that ends at the one nearest
    # tstop, so that it holds whole cycles and no sample twice
    points = int(round(cycles * period / step))
    stop = int(np.argmin(np.abs(time - tstop)))
    if abs(time[stop] - tstop) > 0.5 * step or stop < points:
        raise WaveformError(f"no sample at {tstop:.6g} s to end the analysis window")
    t = time[stop - points:stop]
    v = value[stop - points:stop]
    if np.max(np.abs(np.diff(t) - step)) > 1e-3 * step:
        raise WaveformError("waveform is not uniformly sampled")
    # the mean is taken out so that no DC leaks into a harmonic
    v = v - np.mean(v)
    amplitudes = []
    for order in range(1, count + 1):
        basis = np.exp(-2j * math.pi * order * f0 * (t - start))
        amplitudes.append(2.0 * np.mean(v * basis))
    return np.array(amplitudes)


def thd_db(amplitudes):
    """THD in dB from harmonic amplitudes, the fundamental first."""
    fundamental = abs(amplitudes[0])
    if fundamental <= 0:
        raise WaveformError("no fundamental")
    rest = math.sqrt(float(np.sum(np.abs(amplitudes[1:]) ** 2)))
    if rest == 0:
        return -math.inf
    return 20.0 * math.log10(rest / fundamental)


def analyse(stem, column=1, cycles=4, count=9):
    meta = read_meta(stem + ".meta")
    for key in ("f0", "tstop"):
        if key not in meta:
            raise WaveformError(f"{stem}.meta: no {key}")
    time, value = read_waveform(stem + ".txt", column)
    return meta, harmonics(time, value, meta["f0"], cycles, count, meta["tstop"])


def carrier_db(output, source, selected, other):
    """Pass gain and rejection in dB from output and source harmonics.

    selected and other are harmonic orders of the analysis fundamental.
    """
    gain = [abs(output[order - 1]) / abs(source[order - 1]) for order in (selected, other)]
    if min(gain) <= 0:
        raise WaveformError("a carrier is missing from the output")
    pass_db = 20.0 * math.log10(gain[0])
    return pass_db, pass_db - 20.0 * math.log10(gain[1])


def report_thd(path, cycles, count):
    meta, amplitudes = analyse(path, 1, cycles, count)
    name = os.path.basename(path)
    return [f"thd_{name}_db = {thd_db(amplitudes):.3f}"]


def report_carrier(path, cycles, count):
    meta, output = analyse(path, 1, cycles, count)
    _, source = analyse(path, 2, cycles, count)
    selected, other = int(meta.get("selected", 0)), int(meta.get("other", 0))
    if not 1 <= selected <= count or not 1 <= other <= count or selected == other:
        raise WaveformError(f"{path}.meta: selected and other must be distinct harmonic orders")
    pass_db, reject_db = carrier_db(output, source, selected, other)
    return [f"pass_db = {pass_db:.3f}", f"reject_db = {reject_db:.3f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("thd", "carrier"))
    parser.add_argument("stems", nargs="+", help="NAME for NAME.txt and NAME.meta")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--cycles", type=int, default=4)
    parser.add_argument("--harmonics", type=int, default=9)
    args = parser.parse_args(argv)
    report = report_thd if args.kind == "thd" else report_carrier
    failed = False
    for stem in args.stems:
        try:
            lines = report(os.path.join(args.dir, stem), args.cycles, args.harmonics)
        except WaveformError as error:
            print(f"spectrum: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
