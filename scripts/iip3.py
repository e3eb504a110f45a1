"""Two-tone intermodulation arithmetic: tone powers in 50 ohm, IIP3 and the slopes that check it."""

import math

import tone
from measure import MeasureError

# IF tones of the 2.42 and 2.421 GHz inputs with twice the 1.2 GHz LO, and their IM3 products
FUNDAMENTAL = (20e6, 21e6)
IM3 = (19e6, 22e6)

# 1 MHz spacing: a window of whole periods of every tone
WINDOW = 1e-6


def dbm(amplitude):
    """Power in 50 ohm of a differential tone of peak `amplitude` volts (Vpk squared over 100 ohm)."""
    if not amplitude > 0:
        raise MeasureError(f"tone amplitude {amplitude:g} V has no power")
    return 10 * math.log10(amplitude ** 2 / 100 / 1e-3)


def amplitude_of(power_dbm):
    return math.sqrt(100 * 1e-3 * 10 ** (power_dbm / 10))


def intercept(input_dbm, fundamental_dbm, im3_dbm):
    """Input-referred third-order intercept of one tone."""
    return input_dbm + (fundamental_dbm - im3_dbm) / 2


def if_levels(time, values, start, stop=None):
    """Fundamental and IM3 powers (dBm) of each tone at the IF within one window."""
    stop = start + WINDOW if stop is None else stop
    fundamental = [dbm(tone.amplitude(time, values, frequency, start, stop)) for frequency in FUNDAMENTAL]
    im3 = [dbm(tone.amplitude(time, values, frequency, start, stop)) for frequency in IM3]
    return fundamental, im3


def settled(first, second, tolerance_db):
    """True when every tone of two successive windows agrees within `tolerance_db`."""
    return all(abs(a - b) <= tolerance_db for a, b in zip(first[0] + first[1], second[0] + second[1]))


def level_intercepts(input_dbm, levels):
    """The IIP3 of each tone at one input level, from its own fundamental and its own IM3 neighbour."""
    fundamental, im3 = levels
    return [intercept(input_dbm, power, product) for power, product in zip(fundamental, im3)]


def slope(inputs, outputs):
    """Output rise over input rise between the two levels."""
    if len(inputs) != 2 or len(outputs) != 2:
        raise MeasureError(f"{len(inputs)} input levels and {len(outputs)} output levels, expected two of each")
    if abs(inputs[1] - inputs[0]) < 1:
        raise MeasureError(f"input levels {inputs[0]:g} and {inputs[1]:g} dBm are less than 1 dB apart")
    return (outputs[1] - outputs[0]) / (inputs[1] - inputs[0])


def mean_db(values):
    """Power average of dB values."""
    return 10 * math.log10(sum(10 ** (value / 10) for value in values) / len(values))


def figures(rows, im3_tolerance=0.1, fundamental_tolerance=0.05):
    """IIP3 and slopes from two (input_dbm, (fundamentals, im3s)) rows.

    The IIP3 is the lowest of the four per-tone figures. A slope of the IM3 products other than
    3, or of the fundamentals other than 1, means the levels are not in the region where the
    intercept holds, and raises MeasureError.
    """
    if len(rows) != 2:
        raise MeasureError(f"{len(rows)} input levels, expected two")
    inputs = [input_dbm for input_dbm, _ in rows]
    intercepts = [level_intercepts(input_dbm, levels) for input_dbm, levels in rows]
    im3_slopes = [slope(inputs, [levels[1][k] for _, levels in rows]) for k in range(2)]
    fundamental_slopes = [slope(inputs, [levels[0][k] for _, levels in rows]) for k in range(2)]
    for value in im3_slopes:
        if abs(value - 3) > im3_tolerance:
            raise MeasureError(f"IM3 slope {value:.3f} dB/dB, expected 3 within {im3_tolerance:g}")
    for value in fundamental_slopes:
        if abs(value - 1) > fundamental_tolerance:
            raise MeasureError(f"fundamental slope {value:.3f} dB/dB, expected 1 within {fundamental_tolerance:g}")
    return {
        "iip3_dbm": min(min(level) for level in intercepts),
        "iip3_low_level_dbm": min(intercepts[0]),
        "iip3_high_level_dbm": min(intercepts[1]),
        "im3_slope": max(im3_slopes, key=lambda value: abs(value - 3)),
        "fundamental_slope": max(fundamental_slopes, key=lambda value: abs(value - 1)),
    }


def write_table(path, rows):
    """The two-tone table: input power a tone at the port, fundamental and IM3 power a tone at the IF."""
    with open(path, "w") as handle:
        handle.write("input_dbm fundamental_dbm im3_dbm\n")
        for input_dbm, (fundamental, im3) in rows:
            handle.write(f"{input_dbm:.3f} {mean_db(fundamental):.3f} {mean_db(im3):.3f}\n")
