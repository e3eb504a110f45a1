"""Differential IF offset from the offset bench, with the change between two windows that shows it settled."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tone  # noqa: E402
from measure import read_table, report  # noqa: E402

FILE = "offset.txt"
HEADER = ("time", "vdiff")

# two windows of 18 LO periods ending at the deck's stop time, from 90 ns on, so the
# 1.2 and 2.4 GHz ripple averages out
PERIOD = 1 / 1.2e9
WINDOW = 18 * PERIOD
STOP = 120e-9
START = STOP - 2 * WINDOW


def offsets(time, vdiff):
    """Averages over the first and the second window, in V."""
    first = tone.average(time, vdiff, START, START + WINDOW)
    second = tone.average(time, vdiff, STOP - WINDOW, STOP)
    return first, second


def figures(folder):
    time, vdiff = read_table(os.path.join(folder, FILE), header=HEADER).T
    first, second = offsets(time, vdiff)
    return [
        ("vos_mv", f"{second * 1e3:.4f}"),
        ("vos_window_change_mv", f"{abs(second - first) * 1e3:.4f}"),
    ]


def main():
    report(figures)


if __name__ == "__main__":
    main()
