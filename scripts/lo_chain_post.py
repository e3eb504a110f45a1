"""Switch-gate levels, crossings, duty, I/Q phase and supply current from the lo_chain bench."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_table, report  # noqa: E402

FILE = "lo_chain.txt"
HEADER = ("time", "v(gi_p)", "v(gi_n)", "v(gq_p)", "v(gq_n)", "i(vsup)")
PERIOD = 1 / 1.2e9
CYCLES = 10
STOP = 25e-9
START = STOP - CYCLES * PERIOD


def read_waveforms(path):
    """Time, the four gate voltages and the supply current from a wrdata file with names."""
    data = read_table(path, header=HEADER)
    time = data[:, 0]

    # a file cut short at a line boundary still parses, so hold the end to the deck's stop time
    if abs(time[-1] - STOP) > 1e-15 or time[0] > START:
        raise MeasureError(f"{path}: data runs from {time[0]:g} to {time[-1]:g} s, "
                           f"expected {START:g} to {STOP:g} s")
    gates = {name[2:-1]: data[:, column] for column, name in enumerate(HEADER[1:5], 1)}
    return time, gates, data[:, 5]


def gate_levels(time, gates):
    """Lowest high level and highest low level over every gate and every cycle of the window."""
    high_min = math.inf
    low_max = -math.inf
    for name, values in gates.items():
        for k in range(CYCLES):
            begin = START + k * PERIOD
            inside = (time >= begin) & (time <= begin + PERIOD)
            if not np.any(inside):
                raise MeasureError(f"no {name} samples in cycle {k + 1} of the window")
            high_min = min(high_min, float(np.max(values[inside])))
            low_max = max(low_max, float(np.min(values[inside])))
    return high_min, low_max


def zero_crossings(time, values):
    """Rising and falling zero crossings, interpolated between samples."""
    below = values < 0
    rising = np.nonzero(below[:-1] & ~below[1:])[0]
    falling = np.nonzero(~below[:-1] & below[1:])[0]

    def interpolate(index):
        share = values[index] / (values[index] - values[index + 1])
        return time[index] + share * (time[index + 1] - time[index])

    return interpolate(rising), interpolate(falling)


def first_after(edges, moment, what):
    later = edges[edges > moment]
    if len(later) == 0:
        raise MeasureError(f"no {what} after {moment:g} s")
    return float(later[0])


def high_pulses(time, positive, negative, phase):
    """Rise and fall times of the differential gate for the rises 1 to CYCLES - 1 of the window."""
    rising, falling = zero_crossings(time, positive - negative)
    rising = rising[rising > START]
    if len(rising) < CYCLES - 1:
        raise MeasureError(f"{phase} gates switch {len(rising)} times in the last {CYCLES} LO "
                           f"cycles, expected at least {CYCLES - 1}")
    return [(float(rise), first_after(falling, rise, f"{phase} fall"))
            for rise in rising[:CYCLES - 1]]


def crossing_and_duty(time, positive, pulses):
    """Lowest level of the positive gate at a differential crossing, and high time minus 50 % in %."""
    levels = np.interp([edge for pulse in pulses for edge in pulse], time, positive)
    high = sum(fall - rise for rise, fall in pulses)
    return float(np.min(levels)), 100 * high / (len(pulses) * PERIOD) - 50


def iq_phase(time, gates, pulses_i):
    """Lead of Q on I in degrees, from the centres of the high pulses so that duty error cancels."""
    rising, falling = zero_crossings(time, gates["gq_p"] - gates["gq_n"])
    leads = []
    for rise_i, fall_i in pulses_i:
        rise_q = first_after(rising, rise_i, "Q rise")
        fall_q = first_after(falling, rise_q, "Q fall")
        lag = ((rise_q + fall_q) - (rise_i + fall_i)) / (2 * PERIOD)
        leads.append(360 * (1 - (lag - math.floor(lag))))
    return sum(leads) / len(leads)


def average(time, values):
    """Time average over the window, trapezoidal, with the ends interpolated."""
    inside = (time > START) & (time < STOP)
    t = np.concatenate(([START], time[inside], [STOP]))
    v = np.concatenate(([np.interp(START, time, values)], values[inside],
                        [np.interp(STOP, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (STOP - START))


def measure(time, gates, supply):
    high_min, low_max = gate_levels(time, gates)
    pulses_i = high_pulses(time, gates["gi_p"], gates["gi_n"], "I")
    pulses_q = high_pulses(time, gates["gq_p"], gates["gq_n"], "Q")
    cross_i, duty_i = crossing_and_duty(time, gates["gi_p"], pulses_i)
    cross_q, duty_q = crossing_and_duty(time, gates["gq_p"], pulses_q)
    return [
        ("gate_high_min_v", high_min, 5),
        ("gate_low_max_v", low_max, 5),
        ("cross_i_v", cross_i, 5),
        ("cross_q_v", cross_q, 5),
        ("duty_i_pct", duty_i, 4),
        ("duty_q_pct", duty_q, 4),
        ("iq_phase_deg", iq_phase(time, gates, pulses_i), 4),
        ("idd_ma", -1000 * average(time, supply), 5),
    ]


def main():
    # adding 0.0 turns a rounded -0 into 0
    report(lambda folder: [(name, f"{round(value, decimals) + 0.0:.{decimals}f}")
                           for name, value, decimals in measure(*read_waveforms(os.path.join(folder, FILE)))])


if __name__ == "__main__":
    main()
