import math
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post_script  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "offset_post.py")

# the bench's stop time and windows, kept apart from the script's own copies
PERIOD = 1 / 1.2e9
STOP = 120e-9
WINDOW = 18 * PERIOD
START = STOP - 2 * WINDOW


def uneven_time(stop):
    rng = numpy.random.default_rng(3)
    steps = 10e-12 * (0.5 + rng.random(int(stop / 7e-12)))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.concatenate((time[time < stop], [stop]))


def ripple(time):
    return 0.02 * numpy.sin(2 * math.pi * 2.4e9 * time + 0.3) + 0.004 * numpy.cos(2 * math.pi * 1.2e9 * time)


def write(folder, time, values, header=" time vdiff"):
    with open(os.path.join(folder, "offset.txt"), "w") as handle:
        if header is not None:
            handle.write(header + "\n")
        for row in zip(time, values):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run(time, values, **options):
    with tempfile.TemporaryDirectory() as folder:
        write(folder, time, values, **options)
        result, figures = post_script.run(SCRIPT, folder)
    return result, figures


def measure(time, values):
    return post_script.figures_of(*run(time, values))


class KnownOffset(unittest.TestCase):

    def test_offset_under_ripple(self):
        time = uneven_time(STOP)
        figures = measure(time, -3.2e-3 + ripple(time))
        self.assertEqual(list(figures), ["vos_mv", "vos_window_change_mv"])
        self.assertAlmostEqual(figures["vos_mv"], -3.2, delta=0.002)
        self.assertLess(figures["vos_window_change_mv"], 0.002)

    def test_settling_before_the_windows_does_not_count(self):
        time = uneven_time(STOP)
        vdiff = 4.1e-3 + ripple(time) + 0.5 * (time < START - 1e-9)
        figures = measure(time, vdiff)
        self.assertAlmostEqual(figures["vos_mv"], 4.1, delta=0.002)
        self.assertLess(figures["vos_window_change_mv"], 0.002)

    def test_offset_is_the_later_window(self):
        # 2 mV in the first window and 5 mV in the second
        time = uneven_time(STOP)
        vdiff = numpy.where(time < STOP - WINDOW, 2e-3, 5e-3) + ripple(time)
        figures = measure(time, vdiff)
        self.assertAlmostEqual(figures["vos_mv"], 5.0, delta=0.01)
        self.assertAlmostEqual(figures["vos_window_change_mv"], 3.0, delta=0.02)

    def test_change_has_no_sign(self):
        # a drift of 0.08 mV a window, rising and falling
        time = uneven_time(STOP)
        slope = 0.08e-3 / WINDOW
        for sign in (1, -1):
            with self.subTest(sign=sign):
                vdiff = 1e-3 + sign * slope * (time - START) + ripple(time)
                figures = measure(time, vdiff)
                self.assertAlmostEqual(figures["vos_window_change_mv"], 0.08, delta=0.002)
                self.assertAlmostEqual(figures["vos_mv"], 1 + sign * 0.12, delta=0.002)

    def test_window_position(self):
        # a step 1 ns before the first window counts nowhere, 1 ns inside it counts; the
        # step is smeared over one time step of the file, about 0.0005 mV here
        time = uneven_time(STOP)
        before = numpy.where(time < START - 1e-9, 0.0, 1e-3)
        inside = numpy.where(time < START + 1e-9, 0.0, 1e-3)
        self.assertLess(measure(time, before)["vos_window_change_mv"], 1e-4)
        self.assertAlmostEqual(measure(time, inside)["vos_window_change_mv"],
                               1e-9 / WINDOW, delta=1e-3)


class BadInput(unittest.TestCase):

    def assertFails(self, result, figures, message):
        post_script.assert_fails(self, result, figures, message)

    def test_short_run(self):
        time = uneven_time(STOP - 1e-9)
        self.assertFails(*run(time, 0 * time), "outside the data")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails(*post_script.run(SCRIPT, folder), "not found")

    def test_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "offset.txt"), "w") as handle:
                handle.write(" time vdiff\n0 1e-3\n1e-9 x\n")
            self.assertFails(*post_script.run(SCRIPT, folder), "not a number")

    def test_no_names(self):
        time = uneven_time(STOP)
        self.assertFails(*run(time, 0 * time, header=None), "columns are")

    def test_other_vector(self):
        time = uneven_time(STOP)
        self.assertFails(*run(time, 0 * time, header=" time v(if_p)"), "columns are")

    def test_nan(self):
        time = uneven_time(STOP)
        vdiff = 0 * time
        vdiff[len(time) // 2] = float("nan")
        self.assertFails(*run(time, vdiff), "not finite")


if __name__ == "__main__":
    unittest.main()
