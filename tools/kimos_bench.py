#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# kimos_bench.py  Trim search and the trimmed whole-filter benches
# -----------------------------------------------------------------------------
"""Command benches of the whole kimos filter that need the chip's trim code.

The code is chosen as the chip is trimmed: at 27 C and 1.8 V on the corner's
own process, resistor and capacitor models (and mismatch sample), from a
run at mid-scale code 15 that predicts the code on the geometric ladder, a
run there and one at its neighbour. One code serves both ranges, so it is
chosen from the larger error of the two. The benches then simulate at the
corner itself.

    kimos_bench.py ac       f0 at code 15, Q and gain at the worse of 15 and the trimmed code
    kimos_bench.py trim     f0 after trim
    kimos_bench.py thd      THD of 100 mVpp at the measured f0, trimmed code
    kimos_bench.py overload THD at 150 mVpp, and at 100 mVpp after 150 mVpp
    kimos_bench.py carrier  both carriers, trimmed code
"""

import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spectrum  # noqa: E402

ROOT = os.getcwd()
LEVELS = ("spice/vc_loop.spice", "spice/kimos.spice", "build/ctrl/kimos_ctrl.spice")
TARGET = {"50k": 50e3, "12k5": 12.5e3}
RANGE_SELECT = {"50k": 0, "12k5": 1}
CODES = 32
NOMINAL_CODE = 15
STEP = 1.025
TRIM_TEMP = 27
TRIM_VDD = 1.8


class SimError(Exception):
    pass


# ----------------------------------------------------------------------------- decks

def header_at(source, temp=None, vdd=None):
    """The corner header, with its temperature and supply replaced if given."""
    lines = []
    seen = set()
    for line in open(source).read().splitlines():
        word = line.strip().lower()
        if temp is not None and word.startswith(".temp"):
            line = f".temp {temp}"
            seen.add("temp")
        elif vdd is not None and re.match(r"\.param\s+vdd\s*=", word):
            line = f".param vdd={vdd}"
            seen.add("vdd")
        lines.append(line)
    for key, value in (("temp", temp), ("vdd", vdd)):
        if value is not None and key not in seen:
            raise SimError(f"{source}: no .{key} line to replace")
    return "\n".join(lines) + "\n"


def fill(template, folder="benches", **values):
    """A bench template under folder with its @NAME@ fields filled."""
    text = open(os.path.join(ROOT, folder, template)).read()
    values.setdefault("ROOT", ROOT)
    if "SIGNOFF_NETLIST" in os.environ:
        values.setdefault("NETLIST", os.environ["SIGNOFF_NETLIST"])
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


def run(workdir, name, deck, expect):
    """Run one deck with ngspice and return the expected figures it printed."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "errors:" not in line.lower():
            raise SimError(f"{name}: {line.strip()}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for key in expect:
        if key not in figures:
            raise SimError(f"{name}: no figure {key} in the log")
        if not math.isfinite(figures[key]):
            raise SimError(f"{name}: {key} is {figures[key]}")
    return figures


# ----------------------------------------------------------------------------- ac runs

def ac_run(workdir, header, code, tag, log=None, search=False):
    """f0, Q and gain of both ranges at one code.

    Poles in the right half-plane give the same magnitude response but turn
    the phase the other way through f0, so Q is printed negative for them.
    A search run takes only f0 from a coarser sweep, which cuts its time.
    A run with a log also prints Vc from an operating point of its own.
    """
    sweep = {"SPAN": 10, "POINTS": 50, "FINE": 0} if search else {"SPAN": 10, "POINTS": 200, "FINE": 1}
    deck = fill("trim_ac.sp.in", HEADER=header, CODE=code, VC=int(log is not None), **sweep)
    kinds = (("f0", "_hz"), ("q", "")) if search else \
        (("f0", "_hz"), ("f0_peak", "_hz"), ("f0_phase", "_hz"), ("q", ""), ("gain", "_db"))
    expect = [f"{kind}_{band}{unit}" for band in TARGET for kind, unit in kinds]
    if log is not None:
        expect += [f"vc_{band}" for band in TARGET]
    figures = run(workdir, f"ac_{tag}_code{code}", deck, expect)
    if log is not None:
        log.update(figures)
    return {band: {kind: figures[f"{kind}_{band}{unit}"] for kind, unit in kinds} for band in TARGET}


def spread_pct(result):
    """Largest gap between the three centre frequencies, in % of the -3 dB one."""
    values = (result["f0"], result["f0_peak"], result["f0_phase"])
    return (max(values) - min(values)) / result["f0"] * 100.0


def parts(workdir, header, band, vc):
    """Unit resistance at the loop's Vc and the bank of one range, for the KHN check."""
    selected = RANGE_SELECT[band]
    deck = fill("trim_parts.sp.in", HEADER=header, VC=vc, FREQUENCY=f"{TARGET[band]:g}",
                RANGE_ON="{vdd}" if selected else "0", RANGE_OFF="0" if selected else "{vdd}")
    return run(workdir, f"parts_{band}", deck, ["unit_r", "bank_c"])


def errors(result):
    """Relative f0 error of each range."""
    return {band: result[band]["f0"] / TARGET[band] - 1.0 for band in TARGET}


def mean_log_error(result):
    return sum(math.log(result[band]["f0"] / TARGET[band]) for band in TARGET) / len(TARGET)


def worst_error(result):
    return max(abs(value) for value in errors(result).values())


def nearer_code(candidates):
    """The code whose larger range error is smaller; ties keep the lower code."""
    return min(sorted(candidates), key=lambda code: worst_error(candidates[code]))


def predicted_code(code, result):
    """The code whose ladder step takes the mean f0 error of result to zero."""
    steps = mean_log_error(result) / math.log(STEP)
    return min(CODES - 1, max(0, round(code + steps)))


def search(simulate, known=None):
    """Trim search from mid-scale along the geometric ladder, then the neighbour.

    simulate(code) returns the ac figures of both ranges. A higher code adds
    one ladder step of resistance and lowers f0 by the same ratio, so the run
    at the nominal code predicts the code, and one run there and one at the
    neighbour on the side of its remaining error settle it. Runs already made
    at the trim conditions are passed in known and not repeated.
    """
    results = dict(known or {})
    if NOMINAL_CODE not in results:
        results[NOMINAL_CODE] = simulate(NOMINAL_CODE)
    code = predicted_code(NOMINAL_CODE, results[NOMINAL_CODE])
    if code not in results:
        results[code] = simulate(code)
    neighbour = code + (1 if mean_log_error(results[code]) > 0 else -1)
    if 0 <= neighbour < CODES and neighbour not in results:
        results[neighbour] = simulate(neighbour)
    candidates = [c for c in (code, neighbour) if c in results]
    return nearer_code({c: results[c] for c in candidates}), results


def worst(values, nominal):
    """The value farthest from nominal; on a tie the first is kept."""
    return max(values, key=lambda value: abs(value - nominal))


def at_trim_conditions():
    """True when the corner itself runs at the trim temperature and supply."""
    corner = open(os.environ["SIGNOFF_HEADER"]).read()
    return header_at(os.environ["SIGNOFF_HEADER"], TRIM_TEMP, TRIM_VDD) == corner


def trimmed_code(workdir, known=None):
    """The trim code and the f0 figures of both ranges at it, at the trim conditions."""
    header = os.path.join(workdir, "header_trim.spice")
    with open(header, "w") as handle:
        handle.write(header_at(os.environ["SIGNOFF_HEADER"], TRIM_TEMP, TRIM_VDD))
    code, results = search(lambda c: ac_run(workdir, header, c, "search", search=True), known)
    trail = ", ".join(f"{c}:{results[c]['50k']['f0']:.0f}/{results[c]['12k5']['f0']:.0f}"
                      for c in results)
    print(f"# trim search at {TRIM_TEMP} C, {TRIM_VDD} V (code:f0_50k/f0_12k5 Hz): {trail}")
    print(f"# trim code {code}")
    return code, results[code]


# ----------------------------------------------------------------------------- transient runs

def settle_time(f0, q=2.0, constants=9):
    """Time for the biquad's envelope to settle, in whole periods of f0."""
    tau = q / (math.pi * f0)
    return math.ceil(constants * tau * f0) / f0


def tran_run(workdir, header, code, band, tones, selected=None, other=None, cycles=4,
             settle=1, tag=""):
    """Transient with sine tones [(frequency, peak[, delay])], analysed at the lowest frequency.

    A tone with a delay starts there, and settle counts the settling times
    that pass before the analysed cycles.
    """
    fundamental = min(tone[0] for tone in tones)
    highest = max(tone[0] for tone in tones)
    step = min(1.0 / (fundamental * 200), 1.0 / (highest * 50))
    tstop = settle * settle_time(TARGET[band] if band else fundamental) + cycles / fundamental
    tstop = math.ceil(tstop * fundamental - 1e-9) / fundamental
    nodes = ["src"] + [f"tone{index}" for index in range(1, len(tones))] + ["cm"]
    sources = [f"vtone{index} {nodes[index]} {nodes[index + 1]} dc 0 "
               f"sin(0 {tone[1]} {tone[0]} {tone[2] if len(tone) > 2 else 0:.9g})"
               for index, tone in enumerate(tones)]
    stem = f"tran_{band}_code{code}{tag}"
    deck = fill("trim_tran.sp.in", HEADER=header, CODE=code, RSEL=RANGE_SELECT[band],
                TONES="\n".join(sources), STEP=f"{step:.6g}", TSTOP=f"{tstop:.9g}", STEM=stem)
    run(workdir, stem, deck, ["tran_done"])
    meta = os.path.join(workdir, stem + ".meta")
    with open(meta, "w") as handle:
        handle.write(f"f0 {fundamental:.9g}\ntstop {tstop:.9g}\n")
        if selected:
            handle.write(f"selected {selected}\nother {other}\n")
    return os.path.join(workdir, stem)


# ----------------------------------------------------------------------------- benches

def bench_ac(workdir):
    header = os.environ["SIGNOFF_HEADER"]
    figures = {}
    nominal = ac_run(workdir, header, NOMINAL_CODE, "corner", figures)
    code, _ = trimmed_code(workdir, {NOMINAL_CODE: nominal} if at_trim_conditions() else None)
    trimmed = nominal if code == NOMINAL_CODE else ac_run(workdir, header, code, "corner")
    for band in TARGET:
        print(f"f0_{band}_hz = {nominal[band]['f0']:.6g}")
        print(f"q_{band} = {worst([nominal[band]['q'], trimmed[band]['q']], 2.0):.6g}")
        print(f"gain_{band}_db = {worst([nominal[band]['gain'], trimmed[band]['gain']], 0.0):.6g}")
        print(f"f0_peak_{band}_hz = {nominal[band]['f0_peak']:.6g}")
        print(f"f0_phase_{band}_hz = {nominal[band]['f0_phase']:.6g}")
        print(f"f0_spread_{band}_pct = {max(spread_pct(nominal[band]), spread_pct(trimmed[band])):.4g}")
    khn_parts(workdir, header, figures)


def khn_parts(workdir, header, figures):
    """Print the code-15 parts (unit resistor, banks, buffer gains, string shares) as comments."""
    for band in TARGET:
        part = parts(workdir, header, band, figures[f"vc_{band}"])
        print(f"# khn {band} unit_r {part['unit_r']:.6g} bank_c {part['bank_c']:.6g} "
              f"g_s {figures[f'g_s_{band}']:.6g} g_a {figures[f'g_a_{band}']:.6g} "
              f"f0 {figures[f'f0_{band}_hz']:.6g} q {figures[f'q_{band}']:.6g} "
              f"k_s {figures[f'k_s_{band}']:.6g} k_a {figures[f'k_a_{band}']:.6g} "
              f"k_b {figures[f'k_b_{band}']:.6g}")


def bench_trim(workdir):
    code, _ = trimmed_code(workdir)
    result = ac_run(workdir, os.environ["SIGNOFF_HEADER"], code, "corner")
    for band in TARGET:
        print(f"f0_{band}_hz = {result[band]['f0']:.6g}")


def corner_f0(workdir, header, code, trimmed):
    """f0 of both ranges at the corner, from the trim search where the conditions are the same."""
    if at_trim_conditions():
        return trimmed
    return ac_run(workdir, header, code, "corner", search=True)


def bench_thd(workdir):
    code, trimmed = trimmed_code(workdir)
    header = os.environ["SIGNOFF_HEADER"]
    result = corner_f0(workdir, header, code, trimmed)
    for band in TARGET:
        stem = tran_run(workdir, header, code, band, [(result[band]["f0"], 0.05)])
        _, amplitudes = spectrum.analyse(stem, 1, 4, 9)
        print(f"thd_{band}_db = {spectrum.thd_db(amplitudes):.3f}")


def bench_overload(workdir):
    """THD at 150 mVpp, and at 100 mVpp after a spell of 150 mVpp."""
    code, trimmed = trimmed_code(workdir)
    header = os.environ["SIGNOFF_HEADER"]
    result = corner_f0(workdir, header, code, trimmed)
    for band in TARGET:
        f0 = result[band]["f0"]
        stem = tran_run(workdir, header, code, band, [(f0, 0.075)], tag="_150mvpp")
        _, amplitudes = spectrum.analyse(stem, 1, 4, 9)
        print(f"thd_150mvpp_{band}_db = {spectrum.thd_db(amplitudes):.3f}")

        # the third tone cancels the second after a whole number of periods
        off = settle_time(TARGET[band])
        off = math.ceil(off * f0 - 1e-9) / f0
        tones = [(f0, 0.05), (f0, 0.025), (f0, -0.025, off)]
        stem = tran_run(workdir, header, code, band, tones, settle=2, tag="_recovery")
        _, amplitudes = spectrum.analyse(stem, 1, 4, 9)
        print(f"thd_recovered_{band}_db = {spectrum.thd_db(amplitudes):.3f}")


def bench_carrier(workdir, code=None):
    if code is None:
        code, _ = trimmed_code(workdir)
    header = os.environ["SIGNOFF_HEADER"]
    tones = [(TARGET["12k5"], 0.025), (TARGET["50k"], 0.025)]
    orders = {"12k5": (1, 4), "50k": (4, 1)}
    for band in TARGET:
        selected, other = orders[band]
        stem = tran_run(workdir, header, code, band, tones, selected, other, cycles=2)
        _, output = spectrum.analyse(stem, 1, 2, 4)
        _, source = spectrum.analyse(stem, 2, 2, 4)
        pass_db, reject_db = spectrum.carrier_db(output, source, selected, other)
        print(f"# {band} range")
        print(f"pass_db = {pass_db:.3f}")
        print(f"reject_db = {reject_db:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=("ac", "trim", "thd", "overload", "carrier"))
    args = parser.parse_args(argv)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            print(f"kimos_bench: {key} is not set", file=sys.stderr)
            return 2
    bench = {"ac": bench_ac, "trim": bench_trim, "thd": bench_thd, "overload": bench_overload,
             "carrier": bench_carrier}
    try:
        bench[args.bench](os.environ["SIGNOFF_DIR"])
    except (SimError, spectrum.WaveformError, OSError) as error:
        print(f"kimos_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
