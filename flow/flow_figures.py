"""Reads the routed sequencer's reports and prints its sign-off figures."""

import argparse
import re
import sys

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*)$")
ENDPOINT = re.compile(
    r"^(\S.*?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)\s*$")

# Four printed digits leave each column within 0.5e-4 of its value.
ROUNDING_NS = 2e-4


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def drc_count(route_log, drc_report):
    counts = []
    finished = False
    for line in route_log.splitlines():
        if "DRT-0199" in line:
            match = ROUTE_COUNT.match(line)
            if not match:
                raise ReportError(f"route log: unparsed violation count {line!r}")
            counts.append(int(match.group(1)))
            finished = False
        elif line.startswith("[INFO DRT-0198] Complete detail routing."):
            finished = True
    if not counts:
        raise ReportError("route log: no violation count (DRT-0199)")
    if not finished:
        raise ReportError("route log: detailed routing did not complete (DRT-0198)")

    markers = 0
    for line in drc_report.splitlines():
        if line.startswith("violation type:"):
            markers += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"DRC report: unexpected line {line!r}")

    if markers != counts[-1]:
        raise ReportError(
            f"DRC report lists {markers} violations, the route log counts {counts[-1]}")
    return counts[-1]


def antenna_count(antenna_log):
    nets = [int(match.group(1)) for line in antenna_log.splitlines()
            if (match := ANTENNA_NETS.match(line))]
    pins = [int(match.group(1)) for line in antenna_log.splitlines()
            if (match := ANTENNA_PINS.match(line))]
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(
            f"antenna log: expected one net and one pin count, found {len(nets)} and {len(pins)}")
    if (nets[0] == 0) != (pins[0] == 0):
        raise ReportError(f"antenna log: {nets[0]} nets but {pins[0]} pins in violation")
    return nets[0]


def endpoint_slacks(report):
    """Slacks of every listed endpoint, as {'setup': [...], 'hold': [...]}."""
    slacks = {"setup": [], "hold": []}
    check = None
    in_table = False
    for line in report.splitlines():
        group = GROUP.match(line)
        if group:
            check = "setup" if group.group(1).startswith("max") else "hold"
            in_table = False
            continue
        if check is None:
            continue
        if line.startswith("-----"):
            in_table = True
            continue
        if not in_table:
            continue
        if not line.strip():
            check = None
            continue

        row = ENDPOINT.match(line)
        if not row:
            raise ReportError(f"timing report: unparsed endpoint line {line!r}")
        required, actual, slack = (float(row.group(index)) for index in (2, 3, 4))
        expected = required - actual if check == "setup" else actual - required
        if abs(expected - slack) > ROUNDING_NS:
            raise ReportError(f"timing report: slack does not add up in {line!r}")
        if (slack >= 0) != (row.group(5) == "MET"):
            raise ReportError(f"timing report: slack and verdict disagree in {line!r}")
        slacks[check].append(slack)
    return slacks


def worst_slacks(report):
    slacks = endpoint_slacks(report)
    for check, values in slacks.items():
        if not values:
            raise ReportError(f"timing report: no {check} endpoints")
    return min(slacks["setup"]), min(slacks["hold"])


def corner_report(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=FILE, got {text!r}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--antenna-log", required=True)
    parser.add_argument("--timing", type=corner_report, action="append", required=True,
                        metavar="CORNER=FILE")
    args = parser.parse_args(argv)

    try:
        figures = [
            ("drc_violations",
             drc_count(read_text(args.route_log), read_text(args.drc_report))),
            ("antenna_violations", antenna_count(read_text(args.antenna_log))),
        ]
        for corner, path in args.timing:
            setup, hold = worst_slacks(read_text(path))
            figures.append((f"setup_slack_{corner}_ns", f"{setup:.4f}"))
            figures.append((f"hold_slack_{corner}_ns", f"{hold:.4f}"))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
