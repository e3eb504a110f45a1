import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "powerup_post.py")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post_script  # noqa: E402

# the bench's files, stop times and windows, kept apart from the script's own copies
HEADER = " time v(if_p) v(if_n) v(vdd_src)"
PERIOD = 1 / 1.2e9
WINDOW = 30 * PERIOD
RAMP_STOP = 500e-9
SETTLED_STOP = 200e-9
SUPPLY = 1.8
FIGURES = ["if_cm_ramp_v", "if_cm_settled_v", "if_cm_error_mv", "if_cm_settled_change_mv"]


def uneven_time(stop, seed):
    rng = np.random.default_rng(seed)
    steps = 20e-12 * (0.5 + rng.random(int(stop / 15e-12)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < stop], [stop]))


def run_columns(stop, common, supply, seed):
    """Time, the two IF nodes and the supply for a common mode given as a function of time.

    The IF nodes carry differential and common-mode LO ripple that only whole periods remove.
    """
    time = uneven_time(stop, seed)
    ripple = 0.03 * np.sin(2 * math.pi * 2.4e9 * time) + 0.01 * np.cos(2 * math.pi * 1.2e9 * time)
    difference = 0.2 * np.sin(2 * math.pi * 1.2e9 * time + 0.5)
    cm = common(time) + ripple
    return time, cm + difference, cm - difference, supply(time)


def ramp_supply(time):
    return SUPPLY * np.minimum(time / 100e-9, 1)


def flat_supply(time):
    return SUPPLY + 0 * time


def write(path, columns, header=HEADER):
    with open(path, "w") as handle:
        if header is not None:
            handle.write(header + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_bench(folder, ramp_cm=None, settled_cm=None, ramp_supply_shape=ramp_supply,
                settled_supply_shape=flat_supply):
    ramp_cm = ramp_cm or (lambda time: 1.08 + 0 * time)
    settled_cm = settled_cm or (lambda time: 1.07 + 0 * time)
    write(os.path.join(folder, "powerup_ramp.txt"),
          run_columns(RAMP_STOP, ramp_cm, ramp_supply_shape, 1))
    write(os.path.join(folder, "powerup_settled.txt"),
          run_columns(SETTLED_STOP, settled_cm, settled_supply_shape, 2))


def run(**shapes):
    with tempfile.TemporaryDirectory() as folder:
        write_bench(folder, **shapes)
        return post_script.run(SCRIPT, folder)


def measure(**shapes):
    return post_script.figures_of(*run(**shapes))


class KnownRuns(unittest.TestCase):

    def test_levels_under_ripple(self):
        figures = measure()
        self.assertEqual(list(figures), FIGURES)
        self.assertAlmostEqual(figures["if_cm_ramp_v"], 1.08, delta=2e-5)
        self.assertAlmostEqual(figures["if_cm_settled_v"], 1.07, delta=2e-5)
        self.assertAlmostEqual(figures["if_cm_error_mv"], 10, delta=0.02)
        self.assertLess(figures["if_cm_settled_change_mv"], 0.02)

    def test_error_has_no_sign(self):
        for ramp, settled in ((1.03, 1.07), (1.07, 1.03)):
            with self.subTest(ramp=ramp):
                figures = measure(ramp_cm=lambda time, level=ramp: level + 0 * time,
                                  settled_cm=lambda time, level=settled: level + 0 * time)
                self.assertAlmostEqual(figures["if_cm_error_mv"], 40, delta=0.02)
                self.assertAlmostEqual(figures["if_cm_ramp_v"], ramp, delta=2e-5)

    def test_ramp_read_at_500_ns(self):
        # a dip that ends 1 ns before the read window does not count, one that ends 1 ns
        # inside it counts for 1/25 of its depth, give or take the 0.15 mV that linear
        # interpolation across one time step of the file adds to a 0.5 V step
        start = RAMP_STOP - WINDOW
        outside = measure(ramp_cm=lambda time: 1.07 - 0.5 * (time < start - 1e-9))
        inside = measure(ramp_cm=lambda time: 1.07 - 0.5 * (time < start + 1e-9))
        self.assertLess(outside["if_cm_error_mv"], 0.02)
        self.assertAlmostEqual(inside["if_cm_error_mv"], 500 * 1e-9 / WINDOW, delta=0.3)

    def test_settled_value_is_the_last_window(self):
        # 1.06 V in the window before the last and 1.07 V in the last
        figures = measure(settled_cm=lambda time: np.where(time < SETTLED_STOP - WINDOW, 1.06, 1.07))
        self.assertAlmostEqual(figures["if_cm_settled_v"], 1.07, delta=1e-4)
        self.assertAlmostEqual(figures["if_cm_settled_change_mv"], 10, delta=0.1)
        self.assertAlmostEqual(figures["if_cm_error_mv"], 10, delta=0.1)

    def test_settled_change_has_no_sign(self):
        for slope in (0.4e-3 / WINDOW, -0.4e-3 / WINDOW):
            with self.subTest(slope=slope):
                figures = measure(settled_cm=lambda time, slope=slope: 1.07 + slope * time)
                self.assertAlmostEqual(figures["if_cm_settled_change_mv"], 0.4, delta=0.005)

    def test_start_up_before_the_window_does_not_count(self):
        def start_up(time):
            return np.where(time < 300e-9, 0.15 + 0.8 * np.sin(time / 30e-9) ** 2, 1.08)
        figures = measure(ramp_cm=start_up)
        self.assertAlmostEqual(figures["if_cm_ramp_v"], 1.08, delta=2e-5)


class BadInput(unittest.TestCase):

    def assertFails(self, result, figures, message):
        post_script.assert_fails(self, result, figures, message)

    def test_missing_file(self):
        for name in ("powerup_ramp.txt", "powerup_settled.txt"):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                write_bench(folder)
                os.remove(os.path.join(folder, name))
                self.assertFails(*post_script.run(SCRIPT, folder), "not found")

    def test_ramp_cut_short(self):
        with tempfile.TemporaryDirectory() as folder:
            write_bench(folder)
            write(os.path.join(folder, "powerup_ramp.txt"),
                  run_columns(RAMP_STOP - 2e-9, lambda time: 1.08 + 0 * time, ramp_supply, 1))
            self.assertFails(*post_script.run(SCRIPT, folder), "outside the data")

    def test_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            write_bench(folder)
            path = os.path.join(folder, "powerup_settled.txt")
            with open(path) as handle:
                lines = handle.read().splitlines()
            lines[500] = lines[500].replace("e", "x", 1)
            with open(path, "w") as handle:
                handle.write("\n".join(lines) + "\n")
            self.assertFails(*post_script.run(SCRIPT, folder), "not a number")

    def test_supply_left_out(self):
        with tempfile.TemporaryDirectory() as folder:
            write_bench(folder)
            time, if_p, if_n, _ = run_columns(RAMP_STOP, lambda time: 1.08 + 0 * time, ramp_supply, 1)
            write(os.path.join(folder, "powerup_ramp.txt"), (time, if_p, if_n),
                  header=" time v(if_p) v(if_n)")
            self.assertFails(*post_script.run(SCRIPT, folder), "columns are")

    def test_ramp_that_never_ramped(self):
        self.assertFails(*run(ramp_supply_shape=flat_supply), "not from zero")

    def test_settled_run_that_ramped(self):
        self.assertFails(*run(settled_supply_shape=ramp_supply), "supply falls")

    def test_settled_run_at_another_supply(self):
        self.assertFails(*run(settled_supply_shape=lambda time: 1.62 + 0 * time),
                         "not at the supply")

    def test_no_supply(self):
        self.assertFails(*run(ramp_supply_shape=lambda time: 0 * time), "supply ends at")


if __name__ == "__main__":
    unittest.main()
