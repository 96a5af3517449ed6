#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# kimos_bench.py  Trim search and the trimmed whole-filter benches
# -----------------------------------------------------------------------------
"""Command benches of the whole kimos filter that need the chip's trim code.

The code is chosen as the chip is trimmed: at 27 C and 1.8 V on the corner's
own process, resistor and capacitor models (and mismatch sample), by a
five-step binary search and a sixth run at the neighbouring code. One code
serves both ranges, so it is chosen from the larger error of the two. The
benches then simulate at the corner itself.

    kimos_bench.py ac       f0 at code 15, Q and gain at the worse of 15 and the trimmed code
    kimos_bench.py trim     f0 after trim
    kimos_bench.py thd      THD of 100 mVpp at the measured f0, trimmed code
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


def filter_deck(title, header, code, rsel, body, control):
    includes = "\n".join(f".include {os.path.join(ROOT, level)}" for level in LEVELS)
    return f"""* {title}
.include {header}
.include {os.environ['SIGNOFF_NETLIST']}
{includes}
.param code = {code}
.param rsel = {rsel}
.include {os.path.join(ROOT, 'benches/supply.spice')}
.include {os.path.join(ROOT, 'benches/fixture.spice')}

{body}
xdut in bp lp vcm ibias range trim0 trim1 trim2 trim3 trim4 vdd 0 kimos

.control
set num_threads=1
optran 0 0 0 2u 400u 0
{control}
.endc
.end
"""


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

SOURCE_AC = """vsrc src 0 dc 0.5 ac 1
rsrc src in 1k"""


def ac_control(band):
    start = TARGET[band] / 10
    return f"""alterparam rsel = {RANGE_SELECT[band]}
reset
op
let vc_op = v(xdut.vc)
echo "vc_{band} = $&vc_op"
ac dec 400 {start:g} {start * 100:g}
meas ac gain_pk max vdb(bp)
let g3 = gain_pk - 3.0103
meas ac f_lo when vdb(bp)=g3 rise=1
meas ac f_hi when vdb(bp)=g3 fall=1
let f0 = sqrt(f_lo*f_hi)
let phase = cph(v(bp))
let slope = deriv(phase)
meas ac slope_f0 find slope at=f0
let turn = 1 - 2*(slope_f0 gt 0)
let q = turn*f0/(f_hi - f_lo)
echo "f0_{band}_hz = $&f0"
echo "q_{band} = $&q"
echo "gain_{band}_db = $&gain_pk"
let buffer_s = vm(bp)/vm(xdut.xopen.z_s)
let buffer_a = vm(lp)/vm(xdut.xopen.z_a)
meas ac g_s find buffer_s at=f0
meas ac g_a find buffer_a at=f0
echo "g_s_{band} = $&g_s"
echo "g_a_{band} = $&g_a"
destroy all"""


def ac_run(workdir, header, code, tag, log=None):
    """f0, Q and gain of both ranges at one code.

    Poles in the right half-plane give the same magnitude response but turn
    the phase the other way through f0, so Q is printed negative for them.
    """
    control = "\n".join(ac_control(band) for band in TARGET)
    deck = filter_deck(f"kimos ac, code {code}", header, code, 0, SOURCE_AC, control)
    expect = [f"{kind}_{band}{unit}" for band in TARGET
              for kind, unit in (("f0", "_hz"), ("q", ""), ("gain", "_db"))]
    figures = run(workdir, f"ac_{tag}_code{code}", deck, expect)
    if log is not None:
        log.update(figures)
    return {band: {"f0": figures[f"f0_{band}_hz"], "q": figures[f"q_{band}"],
                   "gain": figures[f"gain_{band}_db"]} for band in TARGET}


PARTS_DECK = """* kimos unit resistor and bank at the loop's Vc
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vcm vcm 0 0.5
vvc vc 0 {vc}
va a 0 0.505
vb b 0 0.495
xunit a b vc vcm vdd 0 mosres
vtop top 0 dc 0.5 ac 1
vrange range 0 {range_level}
vrange_off range_off 0 {range_off_level}
vpark park 0 0.9
xbank top park range range_off vdd 0 capbank

.control
set num_threads=1
op
let unit_r = 0.01/(-i(va))
echo "unit_r = $&unit_r"
ac lin 1 {frequency} {frequency}
let bank_c = mag(i(vtop))/(2*pi*{frequency})
echo "bank_c = $&bank_c"
.endc
.end
"""


def parts(workdir, header, band, vc):
    """Unit resistance at the loop's Vc and the bank of one range, for the KHN check."""
    deck = PARTS_DECK.format(header=header, netlist=os.environ["SIGNOFF_NETLIST"], vc=vc,
                             range_level="{vdd}" if RANGE_SELECT[band] else "0",
                             range_off_level="0" if RANGE_SELECT[band] else "{vdd}",
                             frequency=TARGET[band])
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


def search(simulate):
    """Binary search of the trim code, then the neighbouring code.

    simulate(code) returns the ac figures of both ranges. A higher code adds
    resistance and lowers f0, so a bit is kept while f0 is still above target.
    """
    results = {}
    code = 0
    for bit in (16, 8, 4, 2, 1):
        trial = code | bit
        results[trial] = simulate(trial)
        if mean_log_error(results[trial]) > 0:
            code = trial
    candidates = [c for c in (code, code + 1) if 0 <= c < CODES]
    for candidate in candidates:
        if candidate not in results:
            results[candidate] = simulate(candidate)
    return nearer_code({c: results[c] for c in candidates}), results


def worst(values, nominal):
    """The value farthest from nominal; on a tie the first is kept."""
    return max(values, key=lambda value: abs(value - nominal))


def trimmed_code(workdir):
    header = os.path.join(workdir, "header_trim.spice")
    with open(header, "w") as handle:
        handle.write(header_at(os.environ["SIGNOFF_HEADER"], TRIM_TEMP, TRIM_VDD))
    code, results = search(lambda c: ac_run(workdir, header, c, "search"))
    trail = ", ".join(f"{c}:{results[c]['50k']['f0']:.0f}/{results[c]['12k5']['f0']:.0f}"
                      for c in results)
    print(f"# trim search at {TRIM_TEMP} C, {TRIM_VDD} V (code:f0_50k/f0_12k5 Hz): {trail}")
    print(f"# trim code {code}")
    return code


# ----------------------------------------------------------------------------- transient runs

def settle_time(f0, q=2.0, constants=9):
    """Time for the biquad's envelope to settle, in whole periods of f0."""
    tau = q / (math.pi * f0)
    return math.ceil(constants * tau * f0) / f0


def tran_run(workdir, header, code, band, tones, selected=None, other=None, cycles=4):
    """Transient with sine tones [(frequency, peak)], waveform analysed at tones[0][0]."""
    fundamental = min(frequency for frequency, _ in tones)
    step = 1.0 / (fundamental * 400)
    tstop = settle_time(TARGET[band] if band else fundamental) + cycles / fundamental
    tstop = math.ceil(tstop * fundamental - 1e-9) / fundamental
    nodes = ["src"] + [f"tone{index}" for index in range(1, len(tones))] + ["cm"]
    sources = [f"vtone{index} {nodes[index]} {nodes[index + 1]} dc 0 sin(0 {peak} {frequency})"
               for index, (frequency, peak) in enumerate(tones)]
    body = "\n".join(sources) + "\nvsrccm cm 0 0.5\nrsrc src in 1k"
    stem = f"tran_{band}_code{code}"
    control = f"""save v(bp) v(src)
tran {step:.6g} {tstop:.9g} 0 {step:.6g}
linearize v(bp) v(src)
set wr_singlescale
set wr_vecnames
wrdata {stem}.txt v(bp) v(src)
echo "tran_done = 1"
"""
    deck = filter_deck(f"kimos transient, {band} range, code {code}", header, code,
                       RANGE_SELECT[band], body, control)
    run(workdir, stem, deck, ["tran_done"])
    meta = os.path.join(workdir, stem + ".meta")
    with open(meta, "w") as handle:
        handle.write(f"f0 {fundamental:.9g}\ntstop {tstop:.9g}\n")
        if selected:
            handle.write(f"selected {selected}\nother {other}\n")
    return os.path.join(workdir, stem)


# ----------------------------------------------------------------------------- benches

def bench_ac(workdir):
    code = trimmed_code(workdir)
    header = os.environ["SIGNOFF_HEADER"]
    figures = {}
    nominal = ac_run(workdir, header, NOMINAL_CODE, "corner", figures)
    trimmed = nominal if code == NOMINAL_CODE else ac_run(workdir, header, code, "corner")
    for band in TARGET:
        print(f"f0_{band}_hz = {nominal[band]['f0']:.6g}")
        print(f"q_{band} = {worst([nominal[band]['q'], trimmed[band]['q']], 2.0):.6g}")
        print(f"gain_{band}_db = {worst([nominal[band]['gain'], trimmed[band]['gain']], 0.0):.6g}")
    khn_parts(workdir, header, figures)


def khn_parts(workdir, header, figures):
    """Print the code-15 parts (unit resistor, banks, buffer gains) as comments."""
    for band in TARGET:
        part = parts(workdir, header, band, figures[f"vc_{band}"])
        print(f"# khn {band} unit_r {part['unit_r']:.6g} bank_c {part['bank_c']:.6g} "
              f"g_s {figures[f'g_s_{band}']:.6g} g_a {figures[f'g_a_{band}']:.6g} "
              f"f0 {figures[f'f0_{band}_hz']:.6g} q {figures[f'q_{band}']:.6g}")


def bench_trim(workdir):
    code = trimmed_code(workdir)
    result = ac_run(workdir, os.environ["SIGNOFF_HEADER"], code, "corner")
    for band in TARGET:
        print(f"f0_{band}_hz = {result[band]['f0']:.6g}")


def bench_thd(workdir):
    code = trimmed_code(workdir)
    header = os.environ["SIGNOFF_HEADER"]
    result = ac_run(workdir, header, code, "corner")
    for band in TARGET:
        stem = tran_run(workdir, header, code, band, [(result[band]["f0"], 0.05)])
        _, amplitudes = spectrum.analyse(stem, 1, 4, 9)
        print(f"thd_{band}_db = {spectrum.thd_db(amplitudes):.3f}")


def bench_carrier(workdir, code=None):
    if code is None:
        code = trimmed_code(workdir)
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
    parser.add_argument("bench", choices=("ac", "trim", "thd", "carrier"))
    args = parser.parse_args(argv)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            print(f"kimos_bench: {key} is not set", file=sys.stderr)
            return 2
    bench = {"ac": bench_ac, "trim": bench_trim, "thd": bench_thd, "carrier": bench_carrier}
    try:
        bench[args.bench](os.environ["SIGNOFF_DIR"])
    except (SimError, spectrum.WaveformError, OSError) as error:
        print(f"kimos_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
