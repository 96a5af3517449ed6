#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# range_settle.py  BP excursion and settling after a range change
# -----------------------------------------------------------------------------
"""Read the range bench's waveforms and print the excursion and settling.

Each STEM.txt holds v(bp) on a uniform grid and STEM.meta the time of the
change (tflip), the new carrier (f0) and tstop. The last whole period before
tstop is taken as the settled waveform. The error is the distance of BP from
that period repeated back in time, and the settling time is the last moment
after tflip at which the error exceeds 1 % of the settled amplitude, in
periods of the new carrier.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

VCM = 0.5
TOLERANCE = 0.01


def read_meta(path):
    meta = spectrum.read_meta(path)
    try:
        return meta["tflip"], meta["f0"], meta["tstop"]
    except KeyError:
        raise spectrum.WaveformError(f"{path}: expected tflip, f0 and tstop") from None


def settle(time, value, tflip, f0, tstop):
    """(largest |BP - VCM| after tflip, settling time in periods after tflip)."""
    step = time[1] - time[0]
    per_period = int(round(1.0 / (f0 * step)))
    if abs(per_period * step * f0 - 1.0) > 1e-3:
        raise spectrum.WaveformError("the grid holds no whole number of samples a period")
    end = int(np.searchsorted(time, tstop - step / 2)) + 1
    start = int(np.searchsorted(time, tflip))
    if end - start < 3 * per_period:
        raise spectrum.WaveformError("fewer than three periods after the change")
    last = value[end - per_period:end]
    amplitude = (last.max() - last.min()) / 2.0
    if amplitude <= 0:
        raise spectrum.WaveformError("no carrier at the output")
    after = value[start:end]
    offsets = (np.arange(start, end) - (end - per_period)) % per_period
    error = np.abs(after - last[offsets])
    outside = np.nonzero(error > TOLERANCE * amplitude)[0]
    settled_at = time[start + outside[-1]] if len(outside) else tflip
    excursion = float(np.max(np.abs(after - VCM)))
    return excursion, (settled_at - tflip) * f0


def report(directory, stem):
    tflip, f0, tstop = read_meta(os.path.join(directory, stem + ".meta"))
    time, value = spectrum.read_waveform(os.path.join(directory, stem + ".txt"))
    excursion, periods = settle(time, value, tflip, f0, tstop)
    return [f"# {stem}: new carrier {f0:g} Hz",
            f"bp_excursion_v = {excursion:.4f}",
            f"settle_periods = {periods:.3f}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stems", nargs="+")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    failed = False
    for stem in args.stems:
        try:
            print("\n".join(report(args.dir, stem)))
        except spectrum.WaveformError as error:
            print(f"range_settle: {stem}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
