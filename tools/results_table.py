#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# results_table.py  README table of a sign-off run's figures
# -----------------------------------------------------------------------------
"""Types out the README's results table from a run's values.csv.

    results_table.py signoff/kimos.limits.toml signoff/kimos.toml build/signoff/kimos/spec/values.csv
"""

import argparse
import csv
import sys
import tomllib


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) if parts else "no limit"


def worst(spec, values):
    """The value furthest outside or nearest the limits, with its corner."""
    def badness(item):
        value = item[1]
        low = spec.get("min", -float("inf"))
        high = spec.get("max", float("inf"))
        if "min" in spec and "max" in spec:
            return max(low - value, value - high)
        if "min" in spec:
            return low - value
        if "max" in spec:
            return value - high
        return 0.0
    return max(values, key=badness)


def number(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def figures_by_row(rows):
    """(where, value) pairs of each row that has a value."""
    by_row = {}
    for row in rows:
        if row["value"] == "":
            continue
        by_row.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    return by_row


def row_figures(spec, values):
    """The tt figure, the worst figure and where it was, as printed."""
    typical = [item for item in values if item[0] == "tt"]
    samples = [value for where, value in values if where.startswith("tt sample")]
    if typical:
        at_tt = number(worst(spec, typical)[1])
    elif samples:
        at_tt = f"{number(min(samples))} to {number(max(samples))}"
    else:
        at_tt = ""
    if "min" in spec or "max" in spec:
        where, value = worst(spec, values)
        return at_tt, number(value), where
    spread = [value for _, value in values]
    return at_tt, f"{number(min(spread))} to {number(max(spread))}", "all"


def table(limits, rows):
    by_row = figures_by_row(rows)
    lines = ["| Row | Limit | Unit | tt | Worst of the run | Where |",
             "|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        values = by_row.get(spec["name"])
        unit = spec.get("unit", "")
        if not values:
            lines.append(f"| {spec['about']} | {limit_text(spec)} | {unit} | not built | | |")
            continue
        at_tt, worst_text, where = row_figures(spec, values)
        lines.append(f"| {spec['about']} | {limit_text(spec)} | {unit} | {at_tt} | {worst_text} | {where} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("configs", nargs="+", help="limits and configuration files whose rows are listed")
    parser.add_argument("values")
    args = parser.parse_args(argv)
    limits = {"spec": []}
    for path in args.configs:
        with open(path, "rb") as handle:
            limits["spec"] += tomllib.load(handle).get("spec", [])
    with open(args.values, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{args.values}: no figures")
    print(table(limits, rows))


if __name__ == "__main__":
    main()
