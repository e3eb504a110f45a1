"""Phase margin and unity-gain frequency of the cmfb loop from its two injection runs.

The probe's positive terminal faces the forward side (the load gates) and its negative
terminal the return side (the amplifier output). cmfb_vinj.txt holds the return and
forward voltages with 1 V in the probe, cmfb_iinj.txt the probe current with 1 A pushed
into the return node.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_table, report  # noqa: E402

VOLTAGE_FILE = "cmfb_vinj.txt"
CURRENT_FILE = "cmfb_iinj.txt"
RETURN = "v(xdut.xload.out)"
FORWARD = "v(xdut.xload.gate)"
PROBE = "i(vprobe)"


def read_complex(path, names):
    """Frequency and one complex vector for each of `names` from an ngspice wrdata file."""
    header = ["frequency"]
    for name in names:
        header += [name, name]
    data = read_table(path, header=header)
    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies are not positive")
    vectors = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(len(names))]
    return frequency, vectors


def loop_gain(v_return, v_forward, i_probe):
    """Loop gain from the double injection, positive at dc for negative feedback.

    Voltage ratio Tv = -v_return/v_forward from the voltage run, current ratio
    Ti = i_return/i_forward from the current run, where the probe current flows from
    the forward side into the return side. Both runs are combined as
    T = (Tv Ti - 1)/(Tv + Ti + 2), which is exact for a loop driven from the return side
    and needs no current in the voltage run, so a link across the probe does no harm.
    """
    i_forward = -i_probe
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise MeasureError("probe voltage or current is exactly zero")
    tv = -v_return / v_forward
    ti = (1 - i_forward) / i_forward
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, gain):
    """Every unity-gain crossing as (frequency, phase margin in degrees)."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(
            f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, not negative feedback")
    level = np.log10(magnitude)
    crossings = []
    for k in range(len(frequency) - 1):
        if (level[k] >= 0) != (level[k + 1] >= 0):
            share = level[k] / (level[k] - level[k + 1])
            log_f = math.log10(frequency[k]) + share * (
                math.log10(frequency[k + 1]) - math.log10(frequency[k]))
            angle = phase[k] + share * (phase[k + 1] - phase[k])
            crossings.append((10 ** log_f, 180 + angle))
    return crossings


def figures(folder):
    """Phase margin, unity-gain frequency and dc loop gain as (name, text) pairs."""
    f_voltage, (v_return, v_forward) = read_complex(os.path.join(folder, VOLTAGE_FILE),
                                                    (RETURN, FORWARD))
    f_current, (i_probe,) = read_complex(os.path.join(folder, CURRENT_FILE), (PROBE,))
    if len(f_voltage) != len(f_current) or not np.allclose(f_voltage, f_current, rtol=1e-9):
        raise MeasureError("the two injection runs have different frequencies")
    gain = loop_gain(v_return, v_forward, i_probe)
    crossings = margins(f_voltage, gain)
    if not crossings:
        raise MeasureError(
            f"no unity-gain crossing between {f_voltage[0]:g} and {f_voltage[-1]:g} Hz "
            f"(|T| from {abs(gain[0]):.3g} to {abs(gain[-1]):.3g})")

    # the worst crossing decides
    ugf, margin = min(crossings, key=lambda crossing: crossing[1])
    return [
        ("phase_margin_deg", f"{margin:.2f}"),
        ("ugf_mhz", f"{ugf / 1e6:.4f}"),
        ("dc_loop_gain_db", f"{20 * math.log10(abs(gain[0])):.2f}"),
    ]


def main():
    report(figures)


if __name__ == "__main__":
    main()
