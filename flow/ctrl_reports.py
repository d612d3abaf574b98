#!/usr/bin/env python3
"""Controller flow figures"""

import argparse
import re
import sys

TITLE = re.compile(r"^(\w+) (setup|hold) CLK (\d+(?:\.\d+)?)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
BORROW = re.compile(r"^(max|actual) time borrow\s+(-?\d+(?:\.\d+)?)\s*$")
ENDPOINT = re.compile(r"^Endpoint:\s*(\S+)")
ROUTE_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
RULE = "=" * 74


class ReportError(Exception):
    """A report that is missing, incomplete or can't be read."""


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise ReportError(f"can't read {path}: {e.strerror}")


def split_sections(text):
    """Return {(corner, check, CLK transition): [lines]} from the per-corner timing report."""
    lines = text.splitlines()
    sections = {}
    current = None
    i = 0
    while i < len(lines):
        if lines[i] == RULE and i + 2 < len(lines) and lines[i + 2].startswith("-----"):
            title = TITLE.match(lines[i + 1])
            if not title:
                raise ReportError(f"line {i + 2}: unknown section '{lines[i + 1]}'")
            current = (title.group(1), title.group(2), float(title.group(3)))
            if current in sections:
                raise ReportError(f"section '{lines[i + 1]}' appears twice")
            sections[current] = []
            i += 3
            continue
        if current is None:
            if lines[i].strip():
                raise ReportError(f"line {i + 1}: text before the first section")
        else:
            sections[current].append(lines[i])
        i += 1
    return sections


def path_figure(lines, where):
    """Slack of one reported path, or for a latch that borrows, its borrow margin."""
    endpoint = None
    slack = None
    borrow = {}
    for line in lines:
        found = ENDPOINT.match(line)
        if found:
            endpoint = found.group(1)
        if "slack" in line:
            found = SLACK.match(line)
            if not found or slack is not None:
                raise ReportError(f"{where}: unreadable slack line '{line.strip()}'")
            value, state = float(found.group(1)), found.group(2)
            if state == "MET" and value < 0 or state == "VIOLATED" and value > 0:
                raise ReportError(f"{where}: slack {value} marked {state}")
            # A violation that rounds to zero is still a violation
            slack = -1e-4 if state == "VIOLATED" and value == 0 else value
        if line.strip().startswith(("max time borrow", "actual time borrow")):
            found = BORROW.match(line.strip())
            if not found or found.group(1) in borrow:
                raise ReportError(f"{where}: unreadable borrow line '{line.strip()}'")
            borrow[found.group(1)] = float(found.group(2))
    if endpoint is None or slack is None:
        raise ReportError(f"{where}: a path without its endpoint or slack")
    if borrow:
        if set(borrow) != {"max", "actual"}:
            raise ReportError(f"{where}: time borrowing without both the max and actual borrow")
        margin = borrow["max"] - borrow["actual"]
        if slack >= 0:
            if margin < 0:
                raise ReportError(f"{where}: slack {slack} met with a borrow beyond its maximum")
            slack = margin
    return endpoint, slack


def worst_of_section(lines, where):
    """Worst figure over every path in one section, with its endpoint."""
    starts = [i for i, line in enumerate(lines) if line.startswith("Startpoint:")]
    if not starts:
        raise ReportError(f"{where}: no timing paths")
    if any(line.strip() and not line.startswith(" ") and i < starts[0]
           for i, line in enumerate(lines)):
        raise ReportError(f"{where}: text before the first path")
    figures = []
    for n, start in enumerate(starts):
        end = starts[n + 1] if n + 1 < len(starts) else len(lines)
        figures.append(path_figure(lines[start:end], f"{where}, path {n + 1}"))
    return min(figures, key=lambda figure: figure[1])


def timing(text, corners, transitions):
    """Worst setup and hold figures over the corners and CLK transitions.

    Each is (figure, corner, transition, endpoint). Every pair of corner and transition must have
    its own section, and the report may hold no other.
    """
    sections = split_sections(text)
    wanted = {(corner, check, transition): f"{corner} {check} CLK {transition:g}"
              for transition in transitions for corner in corners for check in ("setup", "hold")}
    extra = sorted(set(sections) - set(wanted))
    if extra:
        corner, check, transition = extra[0]
        raise ReportError(f"section '{corner} {check} CLK {transition:g}' was not asked for")
    worst = {}
    for key, title in wanted.items():
        if key not in sections:
            raise ReportError(f"section '{title}' is missing")
    for key, title in wanted.items():
        corner, check, transition = key
        endpoint, value = worst_of_section(sections[key], title)
        print(f"ctrl_reports.py: {corner} {check} at CLK transition {transition:g} ns: "
              f"worst {value:.4f} ns at {endpoint}")
        if check not in worst or value < worst[check][0]:
            worst[check] = (value, corner, transition, endpoint)
    return worst


def routing(log_text, drc_text):
    """Routing DRC and antenna violations after the last detailed route."""
    drc = [(m.end(), int(m.group(1))) for m in ROUTE_DRC.finditer(log_text)]
    if not drc:
        raise ReportError("the route log has no detailed-route violation count")
    last_route, violations = drc[-1]
    counts = []
    for pattern, kind in ((ANTENNA_NETS, "net"), (ANTENNA_PINS, "pin")):
        found = [(m.start(), int(m.group(1))) for m in pattern.finditer(log_text)]
        if not found or found[-1][0] < last_route:
            raise ReportError(f"the route log has no antenna {kind} count after detailed routing")
        counts.append(found[-1][1])
    markers = len(re.findall(r"(?m)^violation type:", drc_text))
    if (markers == 0) != (violations == 0):
        raise ReportError(f"the DRC report lists {markers} markers, the route log {violations} "
                          "violations")
    return violations, counts[0], counts[1]


def main(argv=None):
    ap = argparse.ArgumentParser(description="Figures of the controller's flow run")
    ap.add_argument("--route-log", required=True, help="log of the detailed-route step")
    ap.add_argument("--drc-report", required=True, help="the detailed router's DRC report")
    ap.add_argument("--timing", required=True, help="per-corner timing report of the final step")
    ap.add_argument("--corners", nargs="+", default=["slow", "fast"])
    ap.add_argument("--clk-transitions", nargs="+", type=float, required=True,
                    help="CLK input transitions (ns) that the report must hold")
    args = ap.parse_args(argv)

    try:
        drc, antenna_nets, antenna_pins = routing(read(args.route_log), read(args.drc_report))
        print(f"ctrl_reports.py: routing DRC {drc}, antenna nets {antenna_nets}, "
              f"antenna pins {antenna_pins}")
        worst = timing(read(args.timing), args.corners, args.clk_transitions)
    except ReportError as e:
        print(f"ctrl_reports.py: error: {e}", file=sys.stderr)
        return 1

    # Name where each worst figure lies
    for check in ("setup", "hold"):
        value, corner, transition, endpoint = worst[check]
        print(f"ctrl_reports.py: worst {check} {value:.4f} ns, {corner} at CLK transition "
              f"{transition:g} ns, at {endpoint}")

    print(f"violations = {drc + antenna_nets}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
