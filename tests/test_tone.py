import math
import os
import sys
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "scripts")
sys.path.insert(0, SCRIPTS)
import tone  # noqa: E402


def uneven_time(stop, step):
    rng = numpy.random.default_rng(7)
    steps = step * (0.5 + rng.random(int(2 * stop / step)))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return time[time <= stop * 1.01]


class Amplitude(unittest.TestCase):
    def test_known_tones(self):
        time = uneven_time(260e-9, 4e-12)
        signal = 0.3 * numpy.sin(2 * math.pi * 20e6 * time + 0.4) + 0.01 * numpy.cos(2 * math.pi * 2.42e9 * time)
        self.assertAlmostEqual(tone.amplitude(time, signal, 20e6, 50e-9, 250e-9), 0.3, delta=0.003)
        self.assertAlmostEqual(tone.amplitude(time, signal, 2.42e9, 50e-9, 250e-9), 0.01, delta=0.0002)
        self.assertLess(tone.amplitude(time, signal, 1.22e9, 50e-9, 250e-9), 1e-4)

    def test_partial_periods_refused(self):
        time = numpy.linspace(0, 260e-9, 10000)
        with self.assertRaises(tone.MeasureError):
            tone.amplitude(time, numpy.sin(time), 21e6, 50e-9, 250e-9)

    def test_window_outside_data(self):
        time = numpy.linspace(0, 200e-9, 10000)
        with self.assertRaises(tone.MeasureError):
            tone.amplitude(time, numpy.sin(time), 20e6, 50e-9, 250e-9)

    def test_average_sign(self):
        time = numpy.linspace(0, 260e-9, 5000)
        self.assertAlmostEqual(tone.average(time, -5e-3 + 0 * time, 50e-9, 250e-9), -5e-3)


if __name__ == "__main__":
    unittest.main()
