"""IF common mode 400 ns after a 100 ns supply ramp, against a run started at full supply."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tone  # noqa: E402
from measure import MeasureError, read_table, report  # noqa: E402

RAMP_FILE = "powerup_ramp.txt"
SETTLED_FILE = "powerup_settled.txt"
HEADER = ("time", "v(if_p)", "v(if_n)", "v(vdd_src)")

# windows of 30 LO periods, so the 1.2 and 2.4 GHz ripple averages out
PERIOD = 1 / 1.2e9
WINDOW = 30 * PERIOD
RAMP_END = 100e-9
READ = RAMP_END + 400e-9
SETTLED_STOP = 200e-9


def common_mode(table, start, stop):
    return tone.average(table[:, 0], (table[:, 1] + table[:, 2]) / 2, start, stop)


def check_supply(table, path, ramped):
    """The ramp must start from zero, the settled run at the supply that the ramp reached."""
    supply = table[:, 3]
    full = supply[-1]
    if full <= 0:
        raise MeasureError(f"{path}: supply ends at {full:g} V")
    if ramped and abs(supply[0]) > 0.01 * full:
        raise MeasureError(f"{path}: supply starts at {supply[0]:g} V, not from zero")
    if not ramped and np.min(supply) < 0.99 * full:
        raise MeasureError(f"{path}: supply falls to {np.min(supply):g} V in a run at {full:g} V")
    return full


def figures(folder):
    ramp_path = os.path.join(folder, RAMP_FILE)
    settled_path = os.path.join(folder, SETTLED_FILE)
    ramp = read_table(ramp_path, header=HEADER)
    settled = read_table(settled_path, header=HEADER)
    full = check_supply(ramp, ramp_path, True)
    if abs(check_supply(settled, settled_path, False) - full) > 1e-3 * full:
        raise MeasureError("the settled run is not at the supply that the ramp reached")

    after_ramp = common_mode(ramp, READ - WINDOW, READ)
    first = common_mode(settled, SETTLED_STOP - 2 * WINDOW, SETTLED_STOP - WINDOW)
    second = common_mode(settled, SETTLED_STOP - WINDOW, SETTLED_STOP)
    return [
        ("if_cm_ramp_v", f"{after_ramp:.5f}"),
        ("if_cm_settled_v", f"{second:.5f}"),
        ("if_cm_error_mv", f"{abs(after_ramp - second) * 1e3:.3f}"),
        ("if_cm_settled_change_mv", f"{abs(second - first) * 1e3:.3f}"),
    ]


def main():
    report(figures)


if __name__ == "__main__":
    main()
