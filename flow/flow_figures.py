# ============================================================================
# flow_figures.py
# Violations and worst slack of the routed sequencer
# ============================================================================

import argparse
import math
import pathlib
import re
import sys

CORNER_KEYS = (
    "setup_slack_ns",
    "hold_slack_ns",
    "setup_endpoints_failing",
    "hold_endpoints_failing",
    "max_slew_violations",
    "max_capacitance_violations",
    "max_fanout_violations",
)
ELECTRICAL_KEYS = ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")
COUNT_KEYS = CORNER_KEYS[2:] + ("antenna_violations",)

ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
DRC_MARKER = re.compile(r"^\s*violation type:", re.IGNORECASE)


class FigureError(Exception):
    pass


def read_corner(path):
    """Figures of one corner's report from sta.tcl, refused unless whole."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[-1].strip() != "end":
        raise FigureError(f"{path}: no closing 'end' line, the session stopped early")

    figures = {}
    for number, line in enumerate(lines[:-1], 1):
        words = line.split()
        if len(words) != 2:
            raise FigureError(f"{path}:{number}: cannot read '{line}'")
        key, text = words
        if key == "corner":
            figures[key] = text
            continue
        if key not in CORNER_KEYS and key != "antenna_violations":
            raise FigureError(f"{path}:{number}: unknown figure '{key}'")
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise FigureError(f"{path}:{number}: {key} is {text}, so nothing was timed")
        if key in COUNT_KEYS and (value < 0 or value != int(value)):
            raise FigureError(f"{path}:{number}: {key} must be a whole count, not {text}")
        figures[key] = value

    missing = [key for key in ("corner",) + CORNER_KEYS if key not in figures]
    if missing:
        raise FigureError(f"{path}: missing {', '.join(missing)}")
    return figures


def route_violations(log_path, drc_path=None):
    """The router's last violation count, checked against its marker report."""
    log_path = pathlib.Path(log_path)
    if not log_path.is_file():
        raise FigureError(f"{log_path}: missing")
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.search, log_path.read_text().splitlines()) if match]
    if not counts:
        raise FigureError(f"{log_path}: no violation count from the detailed router")
    count = counts[-1]

    if drc_path is not None:
        drc_path = pathlib.Path(drc_path)
        if not drc_path.is_file():
            raise FigureError(f"{drc_path}: missing")
        markers = sum(1 for line in drc_path.read_text().splitlines() if DRC_MARKER.match(line))
        if markers != count:
            raise FigureError(f"{drc_path}: {markers} markers, but the router counted {count}")
    return count


def summarise(corners, routing):
    """Worst slack over the corners and every violation summed."""
    if not corners:
        raise FigureError("no corner reports")
    names = [figures["corner"] for figures in corners]
    if len(set(names)) != len(names):
        raise FigureError(f"corner reports repeat a corner: {' '.join(names)}")
    antenna = [figures["antenna_violations"] for figures in corners if "antenna_violations" in figures]
    if len(antenna) != 1:
        raise FigureError(f"{len(antenna)} corner reports carry the antenna count, exactly one must")

    electrical = sum(figures[key] for figures in corners for key in ELECTRICAL_KEYS)
    return {
        "violations": int(routing + antenna[0] + electrical),
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)

    try:
        corners = [read_corner(path) for path in args.corners]
        routing = route_violations(args.route_log, args.drc_report)
        result = summarise(corners, routing)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    for figures in corners:
        print(f"{figures['corner']}: setup {figures['setup_slack_ns']:.3f} ns, hold {figures['hold_slack_ns']:.3f} ns, "
              f"slew {figures['max_slew_violations']:.0f}, capacitance {figures['max_capacitance_violations']:.0f}, "
              f"fanout {figures['max_fanout_violations']:.0f}")
    print(f"routing violations: {routing}, antenna violations: "
          f"{sum(figures.get('antenna_violations', 0) for figures in corners):.0f}")
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
