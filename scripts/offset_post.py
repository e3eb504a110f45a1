"""Differential IF offset from the offset bench, averaged over a window of whole LO periods."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tone  # noqa: E402
from measure import read_table, report  # noqa: E402

# 24 LO periods after 20 ns of settling
START = 20e-9
STOP = 40e-9


def figures(folder):
    time, vdiff = read_table(os.path.join(folder, "offset.txt"), columns=2).T
    return [("vos_mv", f"{tone.average(time, vdiff, START, STOP) * 1e3:.4f}")]


def main():
    report(figures)


if __name__ == "__main__":
    main()
