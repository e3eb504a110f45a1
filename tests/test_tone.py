import math
import os
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "scripts")
sys.path.insert(0, SCRIPTS)
sys.path.insert(0, HERE)
import tone  # noqa: E402
import post_script  # noqa: E402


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


def write_run(folder, name, rf_frequency, if_amplitude, idd):
    """One conv transient with its tone from time zero, so the window is 50 to 250 ns."""
    time = uneven_time(255e-9, 5e-12)
    vif = if_amplitude * numpy.cos(2 * math.pi * 20e6 * time)
    vcm = 1.08 + 0 * time
    vrf = 0.01 * numpy.sin(2 * math.pi * rf_frequency * time)
    current = -idd + 0 * time
    numpy.savetxt(os.path.join(folder, name), numpy.column_stack([time, vif, vcm, vrf, current]))
    with open(os.path.join(folder, "conv_values.txt"), "w") as handle:
        handle.write("rf_start 0\n")


class ConvPost(unittest.TestCase):
    def run_post(self, folder):
        return post_script.run(os.path.join(SCRIPTS, "conv_post.py"), folder)[0]

    def figures(self, output):
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}

    def test_known_gain_and_rejection(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "conv_wanted.txt", 2.42e9, 0.02, 6e-3)
            write_run(folder, "conv_leaked.txt", 1.22e9, 0.001, 6e-3)
            result = self.run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = self.figures(result.stdout)
            self.assertAlmostEqual(figures["cg_db"], 6.02, delta=0.05)
            self.assertAlmostEqual(figures["lo1_rejection_db"], 26.02, delta=0.05)
            self.assertAlmostEqual(figures["idd_ma"], 6.0, delta=0.01)

    def test_swapped_tones_give_negative_rejection(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "conv_wanted.txt", 2.42e9, 0.001, 6e-3)
            write_run(folder, "conv_leaked.txt", 1.22e9, 0.02, 6e-3)
            figures = self.figures(self.run_post(folder).stdout)
            self.assertAlmostEqual(figures["lo1_rejection_db"], -26.02, delta=0.05)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "conv_wanted.txt", 2.42e9, 0.02, 6e-3)
            result = self.run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("cg_db", result.stdout)
            self.assertIn("conv_leaked.txt", result.stderr)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "conv_wanted.txt", 2.42e9, 0.02, 6e-3)
            with open(os.path.join(folder, "conv_leaked.txt"), "w") as handle:
                handle.write("0 1 1 2 3\n1e-9 nan 1 2 3\n")
            result = self.run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("cg_db", result.stdout)


if __name__ == "__main__":
    unittest.main()
