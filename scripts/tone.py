"""Single-bin DFT of simulator output over a window of whole periods."""

import math

import numpy

from measure import MeasureError


def resample(time, values, start, stop, points):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the data "
                           f"({time[0]:g} to {time[-1]:g} s)")
    grid = start + (stop - start) * numpy.arange(points) / points
    return grid, numpy.interp(grid, time, values)


def phasor(time, values, frequency, start, stop, points=1 << 16):
    """Complex peak amplitude of the tone at `frequency` within [start, stop)."""
    cycles = frequency * (stop - start)
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:g} periods of {frequency:g} Hz, not a whole number")
    if points < 4 * frequency * (stop - start):
        raise MeasureError(f"{points} points are too few for {frequency:g} Hz")
    grid, sampled = resample(time, values, start, stop, points)
    return complex(2 * numpy.dot(sampled, numpy.exp(-2j * math.pi * frequency * grid)) / points)


def amplitude(time, values, frequency, start, stop, points=1 << 16):
    """Peak amplitude of the tone at `frequency` within [start, stop)."""
    return abs(phasor(time, values, frequency, start, stop, points))


def average(time, values, start, stop, points=1 << 16):
    _, sampled = resample(time, values, start, stop, points)
    return float(numpy.mean(sampled))

