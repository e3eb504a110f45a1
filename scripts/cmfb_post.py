"""Operating point, tap resistance, closed-loop steps and output range of the cmfb bench.

The loop-gain figures of scripts/loop_gain.py follow, from the same run folder.
"""

import math
import os

import numpy as np

import loop_gain
from measure import MeasureError, read_table, read_values, report

VALUES_FILE = "cmfb_values.txt"
TAP_FILE = "cmfb_tap.txt"
STEP_FILE = "cmfb_step.txt"
LO_STEP_FILE = "cmfb_step_lo.txt"
RANGE_FILE = "cmfb_range.txt"

VALUE_NAMES = ("v(if_p)", "v(if_n)", "v(xdut.xload.gate)", "v(xdut.vcm_ref)",
               "step_up", "step_down", "lo_step_up", "lo_step_down")
TAP_HEADER = ("frequency", "v(x2.cm)", "v(x2.cm)")
STEP_HEADER = ("time", "v(if_p)", "v(if_n)")
RANGE_HEADER = ("v-sweep", "v(x2.out)")

# the deck drives the tap node with 1 A, and sees both taps in parallel
TAP_CURRENT = 1.0
TAPS = 2

# the common mode is resampled at 40 points an LO period and averaged over one period,
# which removes the LO-rate ripple and barely touches a loop response of tens of ns
PERIOD = 1 / 1.2e9
POINTS = 40
GRID = PERIOD / POINTS
SETTLE_PERIODS = 30
EDGE_GUARD = 1e-9
MINIMUM_STEP = 2e-3
# the two halves of each level window must agree within this share of the step
SETTLED_SHARE = 0.01


def operating_point(values):
    if_cm = (values["v(if_p)"] + values["v(if_n)"]) / 2
    reference = values["v(xdut.vcm_ref)"]
    return [
        ("if_cm_v", if_cm),
        ("load_gate_v", values["v(xdut.xload.gate)"]),
        ("vcm_ref_v", reference),
        ("cm_error_mv", 1000 * (if_cm - reference)),
    ]


def tap_resistance(table):
    """One tap's resistance in kohm from the impedance at the tap node."""
    if len(table) != 1:
        raise MeasureError(f"tap impedance has {len(table)} frequency points, expected 1")
    impedance = complex(table[0, 1], table[0, 2]) / TAP_CURRENT
    return TAPS * abs(impedance) / 1000


def overshoot_pct(wave, start, final):
    """Largest excursion past `final` in the direction of the step, in percent of the step."""
    step = final - start
    return 100 * np.max((wave - final) * np.sign(step)) / abs(step)


def step_response(table, step_up, step_down):
    """Common-mode level before the steps in V, step size in mV and the worse overshoot in
    percent of the up and down steps."""
    time = table[:, 0]
    first = time[0]
    count = int(math.floor((time[-1] - first) / GRID + 1e-6)) + 1
    grid = first + GRID * np.arange(count)
    common = np.interp(grid, time, (table[:, 1] + table[:, 2]) / 2)
    window = POINTS * SETTLE_PERIODS

    def index(moment):
        return int(round((moment - first) / GRID))

    if not (index(step_up - EDGE_GUARD) - window >= 0
            and step_up < step_down
            and index(step_down) + window < count):
        raise MeasureError(f"step edges at {step_up:g} s and {step_down:g} s do not leave "
                           f"{SETTLE_PERIODS} LO periods to settle in a run from {first:g} s "
                           f"to {grid[-1]:g} s")

    def level(end):
        stop = min(index(end), count)
        half = window // 2
        early = np.mean(common[stop - window:stop - half])
        late = np.mean(common[stop - half:stop])
        return early, late

    # levels end 1 ns before the next edge, clear of its breakpoint
    levels = [level(step_up - EDGE_GUARD), level(step_down - EDGE_GUARD), level(grid[-1] + GRID)]
    before, high, after = (sum(halves) / 2 for halves in levels)
    rise = high - before
    fall = after - high
    if abs(rise) < MINIMUM_STEP or abs(fall) < MINIMUM_STEP:
        raise MeasureError(f"common-mode step too small to measure (up {1000 * rise:.3g} mV, "
                           f"down {1000 * fall:.3g} mV, at least {1000 * MINIMUM_STEP:g} mV)")
    for (early, late), what in zip(levels, ("before the up step", "before the down step",
                                            "at the end")):
        if abs(late - early) > SETTLED_SHARE * abs(rise):
            raise MeasureError(f"common mode {what} has not settled: its two halves differ by "
                               f"{1000 * abs(late - early):.3g} mV")

    # a trailing average over one LO period
    summed = np.concatenate(([0.0], np.cumsum(common)))
    smooth = (summed[POINTS:] - summed[:-POINTS]) / POINTS
    smooth_time = grid[POINTS - 1:]
    up = (smooth_time >= step_up) & (smooth_time < step_down)
    down = smooth_time >= step_down
    over_up = overshoot_pct(smooth[up], before, high)
    over_down = overshoot_pct(smooth[down], high, after)
    return before, 1000 * rise, max(over_up, over_down)


def output_range(table):
    return np.min(table[:, 1]), np.max(table[:, 1])


def figures(folder):
    """Every figure of the bench in print order, as (name, text)."""
    values = read_values(os.path.join(folder, VALUES_FILE), VALUE_NAMES)
    results = operating_point(values)
    results.append(("tap_kohm", tap_resistance(
        read_table(os.path.join(folder, TAP_FILE), header=TAP_HEADER, minimum_rows=1))))
    _, step_mv, overshoot = step_response(
        read_table(os.path.join(folder, STEP_FILE), header=STEP_HEADER),
        values["step_up"], values["step_down"])
    results += [("cm_step_mv", step_mv), ("cm_step_overshoot_pct", overshoot)]
    lo_cm, step_mv, overshoot = step_response(
        read_table(os.path.join(folder, LO_STEP_FILE), header=STEP_HEADER),
        values["lo_step_up"], values["lo_step_down"])
    results += [("if_cm_lo_v", lo_cm), ("cm_step_lo_mv", step_mv),
                ("cm_step_lo_overshoot_pct", overshoot)]
    low, high = output_range(read_table(os.path.join(folder, RANGE_FILE), header=RANGE_HEADER))
    results += [("amp_out_min_v", low), ("amp_out_max_v", high)]
    return [(name, f"{value:.6g}") for name, value in results] + loop_gain.figures(folder)


def main():
    report(figures)


if __name__ == "__main__":
    main()
