"""Figures of the routed SA control"""

import argparse
import csv
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("ss_hot", "ss_cold", "ff_cold")
DAC_BITS = ("B2", "B1", "B0", "B2N", "B1N", "B0N")
OUTPUTS = ("REQ", *DAC_BITS, "UP1", "UP2", "UP3", "DN1", "DN2", "DN3", "D2", "D1", "D0", "DONE")
STARTS = ("READY", "PHI1")
KINDS = ("setup", "hold", "fastest", "slowest", "dec_setup", "dec_hold")


class ReportError(Exception):
    pass


def read_timing(path, rows=None):
    """Rows of one of the timing script's tables as {(kind, corner, start, end): value in ns}."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no timing table")
    rows = {} if rows is None else rows
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["kind", "corner", "start", "end", "value_ns"]:
            raise ReportError(f"{path}: unexpected columns {reader.fieldnames}")
        for number, row in enumerate(reader, start=2):
            if row["kind"] not in KINDS or row["corner"] not in CORNERS:
                raise ReportError(f"{path}:{number}: unknown row {row['kind']} {row['corner']}")
            try:
                value = float(row["value_ns"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{number}: {row['value_ns']!r} is no number") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}:{number}: {row['value_ns']} is not finite")
            rows[(row["kind"], row["corner"], row["start"], row["end"])] = value
    return rows


def pick(rows, kind, corner, start=None, end=None):
    """The one value of a kind at a corner, or every value keyed by end."""
    found = {key[3]: value for key, value in rows.items()
             if key[0] == kind and key[1] == corner and (start is None or key[2] == start)}
    if not found:
        raise ReportError(f"no {kind} row at {corner}" + (f" from {start}" if start else ""))
    if end is not None:
        if end not in found:
            raise ReportError(f"no {kind} row at {corner} from {start} to {end}")
        return found[end]
    return found


def worst_slacks(rows):
    """Least setup and hold slack over the corners, each corner required."""
    setup = [value for corner in CORNERS for value in pick(rows, "setup", corner).values()]
    hold = [value for corner in CORNERS for value in pick(rows, "hold", corner).values()]
    return min(setup), min(hold)


def path_table(rows):
    """Fastest and slowest delay of each start and output at each corner."""
    table = []
    for start in STARTS:
        for end in OUTPUTS:
            cells = []
            for corner in CORNERS:
                fastest = pick(rows, "fastest", corner, start, end)
                slowest = pick(rows, "slowest", corner, start, end)
                if fastest > slowest:
                    raise ReportError(f"{start} to {end} at {corner}: fastest {fastest} above slowest {slowest}")
                cells += [fastest, slowest]
            table.append((start, end, cells))
    for kind, label in (("dec_setup", "setup before READY falls"), ("dec_hold", "hold after READY falls")):
        table.append(("DEC", label, [value for corner in CORNERS
                                     for value in (pick(rows, kind, corner, "DEC", "READY"),) * 2]))
    return table


def bridge_figures(rows):
    """Fastest READY-to-REQ and slowest READY-to-DAC-bit delay at each corner."""
    figures = {}
    for corner in CORNERS:
        figures[f"ready_req_fastest_ns_{corner}"] = pick(rows, "fastest", corner, "READY", "REQ")
        figures[f"ready_b_slowest_ns_{corner}"] = max(pick(rows, "slowest", corner, "READY", bit) for bit in DAC_BITS)
    return figures


def last_count(path, pattern, what):
    """The count in the last line of a log that matches pattern."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no log")
    found = re.findall(pattern, path.read_text(errors="replace"))
    if not found:
        raise ReportError(f"{path}: no count of {what}")
    return int(found[-1])


def route_violations(log):
    """Violations left by the detailed router's last pass."""
    return last_count(log, r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "routing violations")


def antenna_violations(log):
    """Nets that break the antenna rule after routing."""
    return last_count(log, r"(?m)^\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna violations")


def klayout_violations(path):
    """Markers in a KLayout DRC report database."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no KLayout DRC report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def write_table(table, path):
    """The per-path delays as a Markdown table."""
    header = "| From | To | " + " | ".join(f"{corner} fastest | {corner} slowest" for corner in CORNERS) + " |"
    lines = [header, "|---|---|" + "---|" * (2 * len(CORNERS))]
    for start, end, cells in table:
        lines.append(f"| {start} | {end} | " + " | ".join(f"{value:.3f}" for value in cells) + " |")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the routed SA control's slack, violations and path delays.")
    parser.add_argument("--slack", required=True, help="slack table written by logic/timing.tcl")
    parser.add_argument("--delays", required=True, help="delay table written by logic/timing.tcl")
    parser.add_argument("--route", required=True, help="log of the flow's detailed routing step")
    parser.add_argument("--drc", required=True, help="KLayout DRC report database")
    parser.add_argument("--table", required=True, help="Markdown table of the path delays to write")
    arguments = parser.parse_args(argv)

    try:
        rows = read_timing(arguments.delays, read_timing(arguments.slack))
        setup, hold = worst_slacks(rows)
        table = path_table(rows)
        bridges = bridge_figures(rows)
        counts = {"route": route_violations(arguments.route),
                  "antenna": antenna_violations(arguments.route),
                  "klayout": klayout_violations(arguments.drc)}
    except ReportError as error:
        print(f"Error: {error}")
        return 1

    write_table(table, arguments.table)
    print(f"violations: {counts['route']} after detailed routing, {counts['antenna']} antenna, "
          f"{counts['klayout']} in KLayout DRC")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {sum(counts.values())}")
    for name, value in bridges.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
