#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# noise_blocks.py  Output noise over gain, split by block
# -----------------------------------------------------------------------------
"""Read the integrated noise that the noise bench wrote and print it per block.

Each BAND.raw is an ASCII raw file of ngspice's integrated noise with the
contribution of every noise generator, and BAND.meta holds the gain at f0.
The output noise divided by that gain is the figure; the blocks' shares are
printed beside it as comments.
"""

import argparse
import math
import os
import re
import sys

BLOCKS = (
    ("xs", "stage S"), ("xc1", "stage S"),
    ("xa", "stage A"), ("xc2", "stage A"),
    ("xb", "stage B"),
    ("xr1", "R1"), ("xr5", "R5"), ("xr4", "R4"),
    ("xloop", "replica loop"), ("xbias", "bias"), ("xctrl", "logic"),
)


GROUPS = 12


class NoiseError(Exception):
    pass


def read_raw(path):
    """Return {name: value} of a one-point ASCII raw file."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    lines = open(path).read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ngspice ASCII raw file") from None
    if points != 1:
        raise NoiseError(f"{path}: {points} points, expected the one integrated point")
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise NoiseError(f"{path}: garbled variable line '{line}'")
        name = words[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    words = " ".join(lines[values_at:]).split()
    if len(words) != count + 1:
        raise NoiseError(f"{path}: {len(words) - 1} values for {count} variables")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    return dict(zip(names, values))


def read_meta(path):
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    words = open(path).read().split()
    meta = dict(zip(words[0::2], words[1::2]))
    try:
        return meta["band"], float(meta["f0"]), float(meta["gain"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: expected band, f0 and gain") from None


def generator(name):
    """TYPE.PATH of a contribution, from either of ngspice's two spellings.

    MOS and most devices read onoise_total.TYPE.PATH. A resistor's noise reads
    onoise_total_TYPE.PATH, split into PATH_thermal and PATH_1overf.
    """
    for prefix in ("onoise_total.", "onoise_total_"):
        if name.startswith(prefix):
            return name[len(prefix):]
    return name


def instances(name):
    """Instance path of a generator below the top level, or None for the bench."""
    path = generator(name).split(".")[1:]
    if path[:1] != ["xdut"]:
        return None
    return [instance for instance in path[1:] if instance.startswith("x") and instance != "xopen"]


def block_of(name):
    """Block of a generator named onoise_total.TYPE.xdut.INSTANCE..., or 'bench'."""
    path = instances(name)
    if path is None:
        return "bench"
    if path[:2] and path[0] == "xs" and len(path) > 1 and path[1].startswith("xr1"):
        return "R1"
    for instance in path[:1]:
        for prefix, block in BLOCKS:
            if instance == prefix or (prefix in ("xr1", "xr5") and instance.startswith(prefix)):
                return block
        return "other"
    return "other"


def group_of(name):
    """Device group of a generator: its block and its device name without the unit index."""
    block = block_of(name)
    path = instances(name)
    if not path or block.startswith("R") or len(path) < 2:
        return block, ""
    return block, re.sub(r"(_\d+|_[ab])$", "", path[-1])


def split(contributions):
    """Sum the squares of the leaf generators by block; check them against the total."""
    total = contributions.get("onoise_total")
    if total is None:
        raise NoiseError("no onoise_total")
    names = [name for name in contributions
             if name.startswith("onoise_total.") or name.startswith("onoise_total_")]
    if not names:
        raise NoiseError("no contributions (the noise run needs its points-per-summary argument)")
    known = set(names)
    parents = {other[:index] for other in names for index, char in enumerate(other) if char == "."}
    leaves = [name for name in names
              if name + "_thermal" not in known and name + "_1overf" not in known
              and name not in parents]
    shares = {}
    groups = {}
    for name in leaves:
        block = block_of(name)
        shares[block] = shares.get(block, 0.0) + contributions[name] ** 2
        group = group_of(name)
        groups[group] = groups.get(group, 0.0) + contributions[name] ** 2
    summed = math.sqrt(sum(shares.values()))
    if total <= 0 or abs(summed / total - 1.0) > 0.01:
        raise NoiseError(f"contributions add to {summed:.4g} V, total is {total:.4g} V")
    return (total, {block: math.sqrt(value) for block, value in shares.items()},
            {group: math.sqrt(value) for group, value in groups.items()})


def report(directory, band_stem):
    band, f0, gain = read_meta(os.path.join(directory, band_stem + ".meta"))
    if gain <= 0:
        raise NoiseError(f"{band_stem}: gain {gain}")
    total, shares, groups = split(read_raw(os.path.join(directory, band_stem + ".raw")))
    lines = [f"noise_{band}_uv = {total / gain * 1e6:.4f}"]
    for block, value in sorted(shares.items(), key=lambda item: -item[1]):
        lines.append(f"# {band} range, {block}: {value / gain * 1e6:.3f} uV")
    ranked = sorted(((key, value) for key, value in groups.items() if key[1]), key=lambda item: -item[1])
    for (block, group), value in ranked[:GROUPS]:
        lines.append(f"# {band} range, {block} {group}: {value / gain * 1e6:.3f} uV")
    lines.append(f"# {band} range, f0 {f0:.1f} Hz, gain {gain:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stems", nargs="+")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    failed = False
    for stem in args.stems:
        try:
            print("\n".join(report(args.dir, stem)))
        except NoiseError as error:
            print(f"noise_blocks: {stem}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
