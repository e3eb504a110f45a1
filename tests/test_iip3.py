import math
import os
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import iip3  # noqa: E402
from measure import MeasureError  # noqa: E402


def amplitude(power_dbm):
    return math.sqrt(0.1 * 10 ** (power_dbm / 10))


def if_signal(fundamental_dbm, im3_dbm, stop=2.1e-6):
    """IF of a two-tone run: fundamentals at 20 and 21 MHz, IM3 at 19 and 22 MHz, with an offset,
    a 1 MHz beat and 2.4 GHz ripple that the window must reject, on an uneven time axis."""
    rng = numpy.random.default_rng(3)
    time = numpy.concatenate([[0.0], numpy.cumsum(4e-12 * (0.5 + rng.random(int(stop / 4e-12))))])
    time = time[time <= stop]
    signal = 0.02 + 0.01 * numpy.sin(2 * math.pi * 1e6 * time) + 0.05 * numpy.sin(2 * math.pi * 2.4e9 * time)
    for frequency, power, phase in zip((20e6, 21e6), fundamental_dbm, (0.3, 1.1)):
        signal = signal + amplitude(power) * numpy.cos(2 * math.pi * frequency * time + phase)
    for frequency, power, phase in zip((19e6, 22e6), im3_dbm, (2.0, -0.7)):
        signal = signal + amplitude(power) * numpy.cos(2 * math.pi * frequency * time + phase)
    return time, signal


class Powers(unittest.TestCase):
    def test_convention(self):
        # 10 mV peak in 50 ohm is -30 dBm
        self.assertAlmostEqual(iip3.dbm(10e-3), -30.0, places=9)
        self.assertAlmostEqual(iip3.amplitude_of(-30.0), 10e-3, places=12)

    def test_no_tone_refused(self):
        with self.assertRaises(MeasureError):
            iip3.dbm(0.0)

    def test_intercept(self):
        # 60 dB between the tones at -25 dBm puts the intercept 30 dB higher
        self.assertAlmostEqual(iip3.intercept(-25.0, -16.0, -76.0), 5.0, places=9)
        self.assertAlmostEqual(iip3.intercept(-25.0, -76.0, -16.0), -55.0, places=9)

    def test_levels_of_known_signal(self):
        time, signal = if_signal((-16.0, -16.5), (-70.0, -72.0))
        fundamental, im3 = iip3.if_levels(time, signal, 50e-9)
        for value, expected in zip(fundamental + im3, (-16.0, -16.5, -70.0, -72.0)):
            self.assertAlmostEqual(value, expected, delta=0.02)

    def test_short_window_refused(self):
        time, signal = if_signal((-16.0, -16.5), (-70.0, -72.0), stop=0.9e-6)
        with self.assertRaises(MeasureError):
            iip3.if_levels(time, signal, 50e-9)

    def test_settled_both_orders(self):
        first = ([-16.0, -16.5], [-70.0, -72.0])
        moved = ([-16.0, -16.5], [-70.0, -71.8])
        self.assertTrue(iip3.settled(first, first, 0.05))
        self.assertFalse(iip3.settled(first, moved, 0.05))
        self.assertFalse(iip3.settled(moved, first, 0.05))


def rows(intercept_low=5.0, intercept_high=5.0, levels=(-25.0, -15.0), im3_slope=3.0, gain=9.0):
    """Two levels of an ideal two-tone run with per-tone intercepts."""
    result = []
    for level in levels:
        fundamental = [level + gain, level + gain]
        im3 = []
        for intercept in (intercept_low, intercept_high):
            # the IM3 at the first level follows from the intercept; then it rises by im3_slope
            first = levels[0] + gain - 2 * (intercept - levels[0])
            im3.append(first + im3_slope * (level - levels[0]))
        result.append((level, (fundamental, im3)))
    return result


class Figures(unittest.TestCase):
    def test_ideal(self):
        result = iip3.figures(rows())
        self.assertAlmostEqual(result["iip3_dbm"], 5.0, places=9)
        self.assertAlmostEqual(result["im3_slope"], 3.0, places=9)
        self.assertAlmostEqual(result["fundamental_slope"], 1.0, places=9)

    def test_lowest_tone_both_orders(self):
        self.assertAlmostEqual(iip3.figures(rows(4.0, 7.0))["iip3_dbm"], 4.0, places=9)
        self.assertAlmostEqual(iip3.figures(rows(7.0, 4.0))["iip3_dbm"], 4.0, places=9)

    def test_lowest_level_both_orders(self):
        low, high = rows(levels=(-25.0, -15.0)), rows(levels=(-25.0, -15.0))
        # a 0.1 dB higher IM3 at one level only keeps the slope within 3 +- 0.1
        worse_first = [(low[0][0], (low[0][1][0], [value + 0.1 for value in low[0][1][1]])), low[1]]
        worse_second = [high[0], (high[1][0], (high[1][1][0], [value + 0.1 for value in high[1][1][1]]))]
        self.assertAlmostEqual(iip3.figures(worse_first)["iip3_dbm"], 4.95, places=9)
        self.assertAlmostEqual(iip3.figures(worse_second)["iip3_dbm"], 4.95, places=9)

    def test_wrong_slope_fails(self):
        with self.assertRaises(MeasureError):
            iip3.figures(rows(im3_slope=2.0))
        with self.assertRaises(MeasureError):
            iip3.figures(rows(im3_slope=3.5))

    def test_compressed_fundamental_fails(self):
        result = rows()
        level, (fundamental, im3) = result[1]
        result[1] = (level, ([value - 3.0 for value in fundamental], im3))
        with self.assertRaises(MeasureError):
            iip3.figures(result)

    def test_one_level_refused(self):
        with self.assertRaises(MeasureError):
            iip3.figures(rows()[:1])

    def test_equal_levels_refused(self):
        with self.assertRaises(MeasureError):
            iip3.figures(rows(levels=(-20.0, -20.0)))


class Table(unittest.TestCase):
    def test_written_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "two_tone.txt")
            iip3.write_table(path, [(-25.0, ([-16.0, -16.0], [-76.0, -76.0])),
                                    (-15.0, ([-6.0, -9.0], [-46.0, -46.0]))])
            with open(path) as handle:
                lines = handle.read().split("\n")
        self.assertEqual(lines[0], "input_dbm fundamental_dbm im3_dbm")
        self.assertEqual(lines[1].split(), ["-25.000", "-16.000", "-76.000"])
        # power mean of -6 and -9 dBm
        self.assertEqual(lines[2].split(), ["-15.000", "-7.246", "-46.000"])


if __name__ == "__main__":
    unittest.main()
