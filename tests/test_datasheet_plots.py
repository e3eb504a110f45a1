import math
import os
import sys
import tempfile
import unittest

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_plots  # noqa: E402
from measure import MeasureError  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "two_tone.txt")


def uneven_time(stop, step=4e-12, seed=3):
    rng = numpy.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(stop / step * 1.2)))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.concatenate((time[time < stop], [stop]))


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Spectrum(unittest.TestCase):

    def test_known_tones(self):
        time = uneven_time(400e-9)
        values = (0.3 + 0.2 * numpy.sin(2 * math.pi * 20e6 * time + 0.7)
                  + 0.05 * numpy.cos(2 * math.pi * 1.2e9 * time))
        frequencies, amplitudes = datasheet_plots.spectrum(time, values, 100e-9, 300e-9)
        self.assertAlmostEqual(frequencies[1], 5e6)
        self.assertAlmostEqual(amplitudes[0], 0.3, delta=1e-4)
        self.assertEqual(frequencies[numpy.argmax(amplitudes[1:]) + 1], 20e6)
        self.assertAlmostEqual(amplitudes[4], 0.2, delta=2e-4)
        self.assertAlmostEqual(amplitudes[240], 0.05, delta=1e-3)
        self.assertLess(amplitudes[2], 1e-4)

    def test_window_outside_the_data(self):
        time = uneven_time(200e-9)
        with self.assertRaisesRegex(MeasureError, "outside the data"):
            datasheet_plots.spectrum(time, numpy.zeros_like(time), 100e-9, 300e-9)

    def test_conv_window_after_settling(self):
        # the tone doubles 50 ns after the rf start, where the conv figures' window begins
        time = uneven_time(350e-9)
        amplitude = numpy.where(time < 150e-9, 0.1, 0.2)
        vif = amplitude * numpy.sin(2 * math.pi * 20e6 * time)
        zeros = numpy.zeros_like(time)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "conv_values.txt", "rf_start 1e-07\n")
            numpy.savetxt(os.path.join(folder, "conv_wanted.txt"),
                          numpy.column_stack([time, vif, zeros + 1.08, zeros, zeros - 6e-3]))
            frequencies, amplitudes = datasheet_plots.conv_spectrum(folder, "conv_wanted.txt")
        self.assertEqual(frequencies[4], 20e6)
        self.assertAlmostEqual(amplitudes[4], 0.2, delta=2e-4)

    def test_conv_run_without_its_values(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "conv_wanted.txt", "0 0 0 0 0\n1e-9 0 0 0 0\n")
            with self.assertRaisesRegex(MeasureError, "conv_values.txt: file not found"):
                datasheet_plots.conv_spectrum(folder, "conv_wanted.txt")


class Intercept(unittest.TestCase):

    def table(self, text):
        with tempfile.TemporaryDirectory() as folder:
            return datasheet_plots.read_two_tone(write(folder, "two_tone.txt", text))

    def test_case_file(self):
        result = datasheet_plots.intercept(datasheet_plots.read_two_tone(CASE))
        self.assertAlmostEqual(result["iip3_dbm"], 2.0, places=6)
        self.assertAlmostEqual(result["oip3_dbm"], 10.9, places=6)
        self.assertAlmostEqual(result["fundamental_offset_db"], 8.9, places=6)
        self.assertAlmostEqual(result["im3_offset_db"], 4.9, places=6)

    def test_known_intercept_with_scatter(self):
        # gain 5 dB and IIP3 -4 dBm, third-order points 0.3 dB either side of their line
        text = ("input_dbm fundamental_dbm im3_dbm\n"
                "-40 -35 -107.3\n-36 -31 -94.7\n-32 -27 -83.3\n-28 -23 -70.7\n")
        result = datasheet_plots.intercept(self.table(text))
        self.assertAlmostEqual(result["iip3_dbm"], -4.0, places=6)
        self.assertAlmostEqual(result["oip3_dbm"], 1.0, places=6)

    def test_swapped_columns(self):
        text = "input_dbm fundamental_dbm im3_dbm\n-40 -115.1 -31.1\n-35 -100.1 -26.1\n-30 -85.1 -21.1\n"
        with self.assertRaisesRegex(MeasureError, "stray"):
            datasheet_plots.intercept(self.table(text))

    def test_compressed_points(self):
        text = ("input_dbm fundamental_dbm im3_dbm\n"
                "-40 -31.1 -115.1\n-30 -21.1 -85.1\n-10 -4.0 -35.0\n")
        with self.assertRaisesRegex(MeasureError, "stray"):
            datasheet_plots.intercept(self.table(text))

    def test_intercept_below_the_points(self):
        text = "input_dbm fundamental_dbm im3_dbm\n-40 -31 -31\n-30 -21 -1\n"
        with self.assertRaisesRegex(MeasureError, "not above the highest input level"):
            datasheet_plots.intercept(self.table(text))

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "file not found"):
            datasheet_plots.read_two_tone("/nonexistent/two_tone.txt")

    def test_wrong_header(self):
        with self.assertRaisesRegex(MeasureError, "columns are"):
            self.table("input_dbm im3_dbm fundamental_dbm\n-40 -115.1 -31.1\n-30 -85.1 -21.1\n")

    def test_one_level(self):
        with self.assertRaisesRegex(MeasureError, "1 rows"):
            self.table("input_dbm fundamental_dbm im3_dbm\n-40 -31.1 -115.1\n")

    def test_garbled_row(self):
        with self.assertRaisesRegex(MeasureError, "not a number"):
            self.table("input_dbm fundamental_dbm im3_dbm\n-40 -31.1 -115.1\n-30 -21.1 nan?\n")

    def test_levels_falling(self):
        with self.assertRaisesRegex(MeasureError, "does not increase"):
            self.table("input_dbm fundamental_dbm im3_dbm\n-30 -21.1 -85.1\n-40 -31.1 -115.1\n")


class CornerFigures(unittest.TestCase):

    def figures(self, lines):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "spec"))
            write(folder, os.path.join("spec", "values.csv"), "row,where,value,unit,netlist\n" + "".join(lines))
            return datasheet_plots.corner_figures(folder)

    def test_gain_rejection_and_samples(self):
        figures = self.figures([
            "conversion_gain,tt,8.8,dB,schematic\n", "conversion_gain,slow,9.1,dB,schematic\n",
            "conversion_gain,fast,7.9,dB,schematic\n", "lo_rejection,tt,73,dB,schematic\n",
            "lo_rejection,slow,71.9,dB,schematic\n", "lo_rejection,fast,53.8,dB,schematic\n",
            "lo_rejection_mismatch,tt sample 1,36.1,dB,schematic\n",
            "lo_rejection_mismatch,tt sample 2,50.1,dB,schematic\n",
        ])
        self.assertEqual(figures["gain"], {"tt": 8.8, "slow": 9.1, "fast": 7.9})
        self.assertEqual(figures["rejection"]["fast"], 53.8)
        self.assertEqual(figures["rejection_samples"], [36.1, 50.1])

    def test_missing_corner(self):
        with self.assertRaisesRegex(MeasureError, "no rejection at slow"):
            self.figures(["conversion_gain,tt,8.8,dB,schematic\n", "conversion_gain,slow,9.1,dB,schematic\n",
                          "conversion_gain,fast,7.9,dB,schematic\n", "lo_rejection,tt,73,dB,schematic\n",
                          "lo_rejection,fast,53.8,dB,schematic\n"])


if __name__ == "__main__":
    unittest.main()
