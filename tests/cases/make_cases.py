#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# make_cases.py  Generator of the synthetic waveform and noise cases
# -----------------------------------------------------------------------------
"""Writes the case files into a folder: python3 make_cases.py FOLDER.

The tests call write_all() into a temporary folder, so no case file is
committed; this generator is their only source.
"""

import math
import os
import sys

F0 = 10e3
STEP = 1.0 / (F0 * 64)
TSTOP = 6.0 / F0

# harmonic order, peak amplitude, phase in rad
HARMONICS = ((1, 0.05, 0.3), (2, 5e-4, -1.1), (3, 1.5e-4, 2.0))
TONES = ((1, 0.025, 0.0), (4, 0.0125, 0.7))
SOURCE = ((1, 0.05, 0.0), (4, 0.05, 0.0))


def wave(components, time):
    return 0.5 + sum(a * math.sin(2 * math.pi * n * F0 * time + p) for n, a, p in components)


def write(name, columns, rows):
    with open(name, "w") as handle:
        handle.write(" ".join(["time"] + columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_cases():
    times = [k * STEP for k in range(int(round(TSTOP / STEP)) + 1)]
    meta = f"f0 {F0:g}\ntstop {TSTOP:.9g}\n"

    write("sine_harmonics.txt", ["v(bp)"], [(t, wave(HARMONICS, t)) for t in times])
    open("sine_harmonics.meta", "w").write(meta)

    write("two_tone.txt", ["v(bp)", "v(src)"],
          [(t, wave(TONES, t), wave(SOURCE, t)) for t in times])
    open("two_tone.meta", "w").write(meta + "selected 1\nother 4\n")

    half = times[: len(times) // 2]
    write("truncated.txt", ["v(bp)"], [(t, wave(HARMONICS, t)) for t in half])
    open("truncated.meta", "w").write(meta)

    rows = [(t, wave(HARMONICS, t)) for t in times]
    write("garbled.txt", ["v(bp)"], rows)
    lines = open("garbled.txt").read().splitlines()
    lines[200] = lines[200][:20] + "#x" + lines[200][22:]
    open("garbled.txt", "w").write("\n".join(lines) + "\n")
    open("garbled.meta", "w").write(meta)

    write_noise()


NOISE = (
    ("onoise_total", 5e-6),
    ("onoise_total.m.xdut.xopen.xs.xm1.msky130_fd_pr__pfet_01v8", 3e-6),
    ("onoise_total.m.xdut.xopen.xs.xm1.msky130_fd_pr__pfet_01v8.id", 2.4e-6),
    ("onoise_total.m.xdut.xopen.xs.xm1.msky130_fd_pr__pfet_01v8.1overf", 1.8e-6),
    ("onoise_total.m.xdut.xopen.xa.xm4.msky130_fd_pr__nfet_01v8", 4e-6),
    ("onoise_total.m.xdut.xopen.xa.xm4.msky130_fd_pr__nfet_01v8.id", 4e-6),
    ("onoise_total.r.rsrc", 0.0),
    ("inoise_total", 5e-6),
)


def write_raw(name, entries):
    with open(name, "w") as handle:
        handle.write("Title: noise case\nPlotname: Integrated Noise\nFlags: real\n")
        handle.write(f"No. Variables: {len(entries)}\nNo. Points: 1\nVariables:\n")
        for index, (key, _) in enumerate(entries):
            handle.write(f"\t{index}\tv({key})\tvoltage\n")
        handle.write("Values:\n 0")
        for _, value in entries:
            handle.write(f"\t{value:.12e}\n")


def write_noise():
    write_raw("noise_case.raw", NOISE)
    open("noise_case.meta", "w").write("band 50k f0 50000 gain 0.5\n")
    write_raw("noise_short.raw", ((NOISE[0][0], 6e-6),) + NOISE[1:])
    open("noise_short.meta", "w").write("band 50k f0 50000 gain 0.5\n")
    lines = open("noise_case.raw").read().splitlines()
    lines[-3] = "\t4.0e-06x"
    open("noise_garbled.raw", "w").write("\n".join(lines) + "\n")
    open("noise_garbled.meta", "w").write("band 50k f0 50000 gain 0.5\n")


def write_all(directory):
    """Writes every case into directory, which must exist."""
    here = os.getcwd()
    os.chdir(directory)
    try:
        write_cases()
    finally:
        os.chdir(here)


if __name__ == "__main__":
    write_all(sys.argv[1])
