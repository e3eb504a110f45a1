"""Conversion gain, 1.22 GHz rejection and supply current from the conv bench's two transients."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tone  # noqa: E402
from measure import MeasureError, read_table, read_values, report  # noqa: E402

# window after the rf tone starts
SETTLING = 50e-9
WINDOW = 200e-9
IF = 20e6
WANTED = 2.42e9
LEAKED = 1.22e9


def run_figures(path, rf_frequency, rf_start):
    """Gain in dB, supply current in A, IF common mode in V and IF drift in V of one run.

    The drift is the change of the differential IF average from the first half of the window
    to the second. Each half holds two whole IF periods, so the tone itself averages out.
    """
    time, vif, vcm, vrf, idd = read_table(path, columns=5).T
    start = rf_start + SETTLING
    stop = start + WINDOW
    middle = start + WINDOW / 2
    port = tone.amplitude(time, vrf, rf_frequency, start, stop)
    output = tone.amplitude(time, vif, IF, start, stop)
    if port <= 0 or output <= 0:
        raise MeasureError(f"{path}: no tone found (port {port:g} V, IF {output:g} V)")
    drift = tone.average(time, vif, middle, stop) - tone.average(time, vif, start, middle)
    return {
        "gain_db": 20 * math.log10(output / port),
        "idd": -tone.average(time, idd, start, stop),
        "if_cm": tone.average(time, vcm, start, stop),
        "drift": drift,
    }


def figures(folder):
    rf_start = read_values(os.path.join(folder, "conv_values.txt"), ["rf_start"])["rf_start"]
    if rf_start < 0:
        raise MeasureError(f"rf tone starts at {rf_start:g} s")
    wanted = run_figures(os.path.join(folder, "conv_wanted.txt"), WANTED, rf_start)
    leaked = run_figures(os.path.join(folder, "conv_leaked.txt"), LEAKED, rf_start)

    # the worse of the two runs
    drift = max(abs(wanted["drift"]), abs(leaked["drift"]))
    return [
        ("cg_db", f"{wanted['gain_db']:.3f}"),
        ("cg_leaked_db", f"{leaked['gain_db']:.3f}"),
        ("lo1_rejection_db", f"{wanted['gain_db'] - leaked['gain_db']:.3f}"),
        ("idd_ma", f"{wanted['idd'] * 1e3:.4f}"),
        ("if_cm_v", f"{wanted['if_cm']:.4f}"),
        ("if_drift_mv", f"{drift * 1e3:.4f}"),
    ]


def main():
    report(figures)


if __name__ == "__main__":
    main()
