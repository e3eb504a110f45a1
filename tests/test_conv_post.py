import math
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post_script  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "conv_post.py")

# the bench's timing, kept apart from the script's own copies
RF_START = 100e-9
START = RF_START + 50e-9
STOP = RF_START + 250e-9
PORT = 9.3e-3


def time_axis(stop=STOP):
    rng = numpy.random.default_rng(5)
    steps = 4e-12 * (0.5 + rng.random(int(stop / 2.8e-12)))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return numpy.concatenate((time[time < stop], [stop]))


def columns(time, rf_frequency, if_amplitude, drift=0.0, idd=6e-3, cm=1.08):
    """Differential IF, common mode, port and supply current, with an IF drift of `drift` V
    from the first half of the window to the second (a linear ramp, 2 drift over 200 ns)."""
    ramp = 2 * drift * (time - START) / (STOP - START)
    vif = 3e-3 + if_amplitude * numpy.sin(2 * math.pi * 20e6 * time + 0.4) + ramp
    vif += 2e-3 * numpy.sin(2 * math.pi * 2.4e9 * time)
    vcm = cm + 1e-3 * numpy.sin(2 * math.pi * 2.4e9 * time)
    vrf = PORT * numpy.sin(2 * math.pi * rf_frequency * time) * (time > RF_START)
    supply = -idd + 1e-3 * numpy.sin(2 * math.pi * 2.4e9 * time)
    return numpy.column_stack([time, vif, vcm, vrf, supply])


def write(folder, wanted, leaked, rf_start=f"{RF_START:g}"):
    if wanted is not None:
        numpy.savetxt(os.path.join(folder, "conv_wanted.txt"), wanted)
    if leaked is not None:
        numpy.savetxt(os.path.join(folder, "conv_leaked.txt"), leaked)
    if rf_start is not None:
        with open(os.path.join(folder, "conv_values.txt"), "w") as handle:
            handle.write(f"rf_start {rf_start}\n")


def run(wanted, leaked, **options):
    with tempfile.TemporaryDirectory() as folder:
        write(folder, wanted, leaked, **options)
        return post_script.run(SCRIPT, folder)


def measure(wanted, leaked):
    return post_script.figures_of(*run(wanted, leaked))


class KnownTones(unittest.TestCase):

    def test_gain_rejection_and_current(self):
        # 2.8 times the port at 20 MHz is 8.94 dB; a leaked response 100 times smaller is 40 dB down
        time = time_axis()
        figures = measure(columns(time, 2.42e9, 2.8 * PORT), columns(time, 1.22e9, 0.028 * PORT, idd=1e-3))
        self.assertEqual(list(figures), ["cg_db", "cg_leaked_db", "lo1_rejection_db", "idd_ma",
                                         "if_cm_v", "if_drift_mv"])
        self.assertAlmostEqual(figures["cg_db"], 20 * math.log10(2.8), delta=0.01)
        self.assertAlmostEqual(figures["cg_leaked_db"], 20 * math.log10(0.028), delta=0.01)
        self.assertAlmostEqual(figures["lo1_rejection_db"], 40.0, delta=0.02)
        self.assertAlmostEqual(figures["idd_ma"], 6.0, delta=0.01)
        self.assertAlmostEqual(figures["if_cm_v"], 1.08, delta=1e-4)
        self.assertLess(abs(figures["if_drift_mv"]), 0.01)

    def test_leaked_above_wanted_gives_negative_rejection(self):
        time = time_axis()
        figures = measure(columns(time, 2.42e9, 0.1 * PORT), columns(time, 1.22e9, PORT))
        self.assertAlmostEqual(figures["lo1_rejection_db"], -20.0, delta=0.02)

    def test_tone_before_the_window_does_not_count(self):
        # a 20 MHz burst that ends before the window, 50 ns after the rf starts
        time = time_axis()
        wanted = columns(time, 2.42e9, 2.0 * PORT)
        wanted[:, 1] += 0.05 * numpy.sin(2 * math.pi * 20e6 * time) * (time < START - 1e-9)
        figures = measure(wanted, columns(time, 1.22e9, 0.01 * PORT))
        self.assertAlmostEqual(figures["cg_db"], 20 * math.log10(2.0), delta=0.01)

    def test_drift_is_the_worse_run_either_way(self):
        time = time_axis()
        small, large = 0.05e-3, -0.4e-3
        for wanted_drift, leaked_drift in ((small, large), (large, small)):
            with self.subTest(wanted=wanted_drift, leaked=leaked_drift):
                figures = measure(columns(time, 2.42e9, 2.0 * PORT, drift=wanted_drift),
                                  columns(time, 1.22e9, 0.01 * PORT, drift=leaked_drift))
                self.assertAlmostEqual(figures["if_drift_mv"], 0.4, delta=0.005)

    def test_window_follows_the_rf_start(self):
        # the same data read as if the tone began 40 ns later misses its own window end
        time = time_axis()
        wanted = columns(time, 2.42e9, 2.0 * PORT)
        leaked = columns(time, 1.22e9, 0.01 * PORT)
        result, _ = run(wanted, leaked, rf_start="140e-9")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("outside the data", result.stderr)


class BadInput(unittest.TestCase):

    def assertFails(self, result, figures, message):
        post_script.assert_fails(self, result, figures, message)

    def setUp(self):
        time = time_axis()
        self.wanted = columns(time, 2.42e9, 2.0 * PORT)
        self.leaked = columns(time, 1.22e9, 0.01 * PORT)

    def test_missing_runs(self):
        self.assertFails(*run(None, self.leaked), "not found")
        self.assertFails(*run(self.wanted, None), "not found")

    def test_missing_rf_start(self):
        self.assertFails(*run(self.wanted, self.leaked, rf_start=None), "not found")

    def test_garbled_rf_start(self):
        self.assertFails(*run(self.wanted, self.leaked, rf_start="soon"), "not a number")

    def test_short_run(self):
        short = columns(time_axis(STOP - 2e-9), 2.42e9, 2.0 * PORT)
        self.assertFails(*run(short, self.leaked), "outside the data")

    def test_column_missing(self):
        self.assertFails(*run(self.wanted[:, :4], self.leaked), "columns, expected 5")

    def test_no_tone(self):
        silent = self.wanted.copy()
        silent[:, 3] = 0.0
        self.assertFails(*run(silent, self.leaked), "no tone")


def write_from_zero(folder, name, rf_frequency, if_amplitude, idd):
    """One conv transient with its tone from time zero, so the window is 50 to 250 ns."""
    time = time_axis(255e-9)
    vif = if_amplitude * numpy.cos(2 * math.pi * 20e6 * time)
    vcm = 1.08 + 0 * time
    vrf = 0.01 * numpy.sin(2 * math.pi * rf_frequency * time)
    current = -idd + 0 * time
    numpy.savetxt(os.path.join(folder, name), numpy.column_stack([time, vif, vcm, vrf, current]))
    with open(os.path.join(folder, "conv_values.txt"), "w") as handle:
        handle.write("rf_start 0\n")


class ToneFromTimeZero(unittest.TestCase):
    """Runs whose tone starts at time zero, so the window is 50 to 250 ns."""

    def run_post(self, folder):
        return post_script.run(SCRIPT, folder)

    def test_known_gain_and_rejection(self):
        with tempfile.TemporaryDirectory() as folder:
            write_from_zero(folder, "conv_wanted.txt", 2.42e9, 0.02, 6e-3)
            write_from_zero(folder, "conv_leaked.txt", 1.22e9, 0.001, 6e-3)
            result, figures = self.run_post(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures["cg_db"], 6.02, delta=0.05)
            self.assertAlmostEqual(figures["lo1_rejection_db"], 26.02, delta=0.05)
            self.assertAlmostEqual(figures["idd_ma"], 6.0, delta=0.01)

    def test_swapped_tones_give_negative_rejection(self):
        with tempfile.TemporaryDirectory() as folder:
            write_from_zero(folder, "conv_wanted.txt", 2.42e9, 0.001, 6e-3)
            write_from_zero(folder, "conv_leaked.txt", 1.22e9, 0.02, 6e-3)
            figures = self.run_post(folder)[1]
            self.assertAlmostEqual(figures["lo1_rejection_db"], -26.02, delta=0.05)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_from_zero(folder, "conv_wanted.txt", 2.42e9, 0.02, 6e-3)
            result, _ = self.run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("cg_db", result.stdout)
            self.assertIn("conv_leaked.txt", result.stderr)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_from_zero(folder, "conv_wanted.txt", 2.42e9, 0.02, 6e-3)
            with open(os.path.join(folder, "conv_leaked.txt"), "w") as handle:
                handle.write("0 1 1 2 3\n1e-9 nan 1 2 3\n")
            result, _ = self.run_post(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("cg_db", result.stdout)


if __name__ == "__main__":
    unittest.main()
