"""Conversion gain, 1.22 GHz rejection and supply current from the conv bench's two transients."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tone  # noqa: E402
from measure import MeasureError, read_table, report  # noqa: E402

START = 50e-9
STOP = 250e-9
IF = 20e6
WANTED = 2.42e9
LEAKED = 1.22e9


def gain_db(path, rf_frequency):
    """IF over port amplitude in dB, and the average supply current in A."""
    time, vif, vrf, idd = read_table(path, columns=4).T
    port = tone.amplitude(time, vrf, rf_frequency, START, STOP)
    output = tone.amplitude(time, vif, IF, START, STOP)
    if port <= 0 or output <= 0:
        raise MeasureError(f"{path}: no tone found (port {port:g} V, IF {output:g} V)")
    return 20 * math.log10(output / port), -tone.average(time, idd, START, STOP)


def figures(folder):
    wanted, idd = gain_db(os.path.join(folder, "conv_wanted.txt"), WANTED)
    leaked, _ = gain_db(os.path.join(folder, "conv_leaked.txt"), LEAKED)
    return [
        ("cg_db", f"{wanted:.3f}"),
        ("cg_leaked_db", f"{leaked:.3f}"),
        ("lo1_rejection_db", f"{wanted - leaked:.3f}"),
        ("idd_ma", f"{idd * 1e3:.4f}"),
    ]


def main():
    report(figures)


if __name__ == "__main__":
    main()
