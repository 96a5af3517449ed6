#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ctrl_flow.py  Slack and violations of the kimos_ctrl flow
# -----------------------------------------------------------------------------
"""Run flow/ctrl_flow.sh and print the figures of its final reports.

setup_slack_ns and hold_slack_ns are the worst slacks over the slow and fast
corners of the finish report, after extraction. violations adds the detailed
router's DRC markers, the antenna nets left after routing, the global
router's overflow and the KLayout DRC items of the GDS. A report, a section
or a line that is missing ends the run with an error, never with a zero.
"""

import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
STAGE = os.path.join("sky130hd", "kimos_ctrl", "base")
CORNERS = ("slow", "fast")
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")


class ReportError(Exception):
    pass


def read(kind, name):
    path = os.path.join(WORK, kind, STAGE, name)
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError:
        raise ReportError(f"missing report {os.path.relpath(path, ROOT)}") from None


def sections(text):
    """Titles of an ORFS report mapped to their bodies."""
    parts = re.split(r"^=+\n(.+)\n-+\n", text, flags=re.M)
    return {title.strip(): body for title, body in zip(parts[1::2], parts[2::2])}


def find(pattern, text, where, last=False):
    hits = re.findall(pattern, text, flags=re.M)
    if not hits:
        raise ReportError(f"{where}: no line matches '{pattern}'")
    return hits[-1] if last else hits[0]


def section(report, title, where):
    if title not in report:
        raise ReportError(f"{where}: missing section '{title}'")
    return report[title]


# ------------------------------------------------------------------ timing

def timing():
    where = "6_finish.rpt"
    report = sections(read("reports", where))

    worst = section(report, "finish report_worst_slack", where)
    setup = float(find(r"^worst slack max (\S+)", worst, where))

    shortest = section(report, "finish report_checks -path_delay min", where)
    hold = float(find(r"^\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)", shortest, where))
    hold_corner = find(r"^Corner: (\S+)", shortest, where)
    longest = section(report, "finish report_checks -path_delay max", where)
    setup_corner = find(r"^Corner: (\S+)", longest, where)

    # both Liberty corners and the derates must have reached the final timing
    log = read("logs", "6_report.log")
    for corner in CORNERS:
        find(rf"^read_liberty -corner {corner} ", log, "6_report.log")
    constraints = read("results", "6_final.sdc")
    for line in DERATES:
        if line not in constraints:
            raise ReportError(f"6_final.sdc: missing '{line}'")

    return setup, hold, setup_corner, hold_corner


# ------------------------------------------------------------------ violations

def route_markers():
    # The router writes an empty file when it ends clean.
    text = read("reports", "5_route_drc.rpt")
    markers = len(re.findall(r"^\s*violation type:", text, flags=re.M))
    log = read("logs", "5_2_route.log")
    last = int(find(r"Number of violations = (\d+)", log, "5_2_route.log", last=True))
    return max(markers, last)


def antenna_nets():
    log = read("logs", "5_2_route.log")
    return int(find(r"ANT-0002\] Found (\d+) net violations", log, "5_2_route.log", last=True))


def overflow():
    log = read("logs", "5_1_grt.log")
    return int(find(r"^Total\s+\d+\s+\d+\s+\S+%\s+\d+\s*/\s*\d+\s*/\s*(\d+)", log, "5_1_grt.log", last=True))


def drc_items():
    path = os.path.join(WORK, "reports", STAGE, "6_drc.lyrdb")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"6_drc.lyrdb: {error}") from None
    items = tree.getroot().find("items")
    if items is None:
        raise ReportError("6_drc.lyrdb: missing section 'items'")
    return len(items.findall("item"))


# ------------------------------------------------------------------ main

def run_flow(log_path):
    script = os.path.join(ROOT, "flow", "ctrl_flow.sh")
    with open(log_path, "w", encoding="utf-8") as log:
        status = subprocess.run([script], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        with open(log_path, encoding="utf-8", errors="replace") as log:
            tail = log.readlines()[-40:]
        sys.stderr.write("".join(tail))
        raise ReportError(f"flow/ctrl_flow.sh exited with {status}, log {log_path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run without running the flow")
    args = parser.parse_args()

    try:
        if not args.reports_only:
            folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
            os.makedirs(folder, exist_ok=True)
            run_flow(os.path.join(folder, "ctrl_flow.log"))

        setup, hold, setup_corner, hold_corner = timing()
        parts = {
            "route": route_markers(),
            "antenna": antenna_nets(),
            "overflow": overflow(),
            "drc": drc_items(),
        }
    except ReportError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {sum(parts.values())}")
    print(f"* worst setup at {setup_corner} and hold at {hold_corner}, "
          + ", ".join(f"{name} {count}" for name, count in parts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
