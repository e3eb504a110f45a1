"""Slack at the slow and fast corners and the detailed router's final count from a flow run folder."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, print_figures  # noqa: E402

CORNERS = ("slow", "fast")
STAGES = os.path.join("sky130hd", "test_ctrl", "base")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def read_lines(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    with open(path) as handle:
        return handle.read().splitlines()


def corner_slack(path, corner):
    """(setup, hold) worst slack in ns from one corner's report."""
    lines = read_lines(path)
    if f"corner {corner}" not in lines:
        raise MeasureError(f"{path}: not a report of the {corner} corner")
    found = {}
    for line in lines:
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise MeasureError(f"{path}: second worst slack {kind}")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: worst slack {kind} is {text}, no constrained path")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise MeasureError(f"{path}: no worst slack {kind}")
    return found["max"], found["min"]


def route_violations(log_path, report_path):
    """The final violation count of the detailed router, which its DRC report must repeat."""
    counts = [int(match.group(1)) for line in read_lines(log_path)
              for match in [DRT_COUNT.search(line)] if match]
    if not counts:
        raise MeasureError(f"{log_path}: no violation count from the detailed router")
    listed = sum(1 for line in read_lines(report_path) if line.strip().startswith("violation type:"))
    if listed != counts[-1]:
        raise MeasureError(f"{report_path}: lists {listed} violations, the router's last count is {counts[-1]}")
    return counts[-1]


def figures(folder):
    """Figures in print order, as (name, text)."""
    setup = {}
    hold = {}
    for corner in CORNERS:
        setup[corner], hold[corner] = corner_slack(os.path.join(folder, f"slack_{corner}.rpt"), corner)
    violations = route_violations(os.path.join(folder, "logs", STAGES, "5_2_route.log"),
                                  os.path.join(folder, "reports", STAGES, "5_route_drc.rpt"))
    results = [("setup_slack_ns", min(setup.values())), ("hold_slack_ns", min(hold.values()))]
    for corner in CORNERS:
        results.append((f"setup_slack_{corner}_ns", setup[corner]))
        results.append((f"hold_slack_{corner}_ns", hold[corner]))
    text = [(name, f"{value:.4f}") for name, value in results]
    return text + [("route_violations", str(violations))]


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR") or "."
    print_figures(lambda: figures(folder))


if __name__ == "__main__":
    main()
