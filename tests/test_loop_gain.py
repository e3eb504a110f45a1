import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "loop_gain.py")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post_script  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loop_gain  # noqa: E402

FREQUENCY = np.logspace(3, 10, 141)


def probe_runs(gain, z_forward=5e3, z_return=20e3):
    """What the two injection runs read for a loop of known gain.

    The return side is a source -L v_forward behind z_return and the forward side is
    z_forward to ground, so the loop gain is L z_forward/(z_forward + z_return).
    """
    ratio = z_return / z_forward
    source_gain = gain * (1 + ratio)
    v_forward = 1 / (1 + source_gain + ratio)
    v_return = v_forward - 1
    node = 1 / (1 / z_forward + (1 + source_gain) / z_return)
    i_probe = -node / z_forward
    return v_return, v_forward, i_probe


def write_runs(folder, gain, **impedances):
    v_return, v_forward, i_probe = probe_runs(gain, **impedances)
    with open(os.path.join(folder, loop_gain.VOLTAGE_FILE), "w") as handle:
        handle.write(" ".join(["frequency"] + [loop_gain.RETURN] * 2 + [loop_gain.FORWARD] * 2) + "\n")
        for row in zip(FREQUENCY, v_return, v_forward):
            handle.write(" ".join(f"{value:.12e}" for value in
                                  (row[0], row[1].real, row[1].imag, row[2].real, row[2].imag)))
            handle.write("\n")
    with open(os.path.join(folder, loop_gain.CURRENT_FILE), "w") as handle:
        handle.write(" ".join(["frequency"] + [loop_gain.PROBE] * 2) + "\n")
        for frequency, current in zip(FREQUENCY, i_probe):
            handle.write(f"{frequency:.12e} {current.real:.12e} {current.imag:.12e}\n")


def edit_line(path, number, change):
    with open(path) as handle:
        lines = handle.read().splitlines()
    lines[number] = change(lines[number])
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_script(folder):
    return post_script.run(SCRIPT, folder)


def two_pole(dc_gain, pole1, pole2):
    s = 2j * math.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def two_pole_margin(dc_gain, pole1, pole2):
    """Unity-gain frequency and phase margin, solved on |T| = 1 in w^2."""
    a, b = pole1 ** 2, pole2 ** 2
    # (1 + x/a)(1 + x/b) = dc_gain^2 with x = f^2
    x = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - dc_gain ** 2))) / 2
    f = math.sqrt(x)
    return f, 180 - math.degrees(math.atan(f / pole1) + math.atan(f / pole2))


def shaped(knots_db, knots_deg):
    """A loop gain with given magnitude and phase at knots in log frequency."""
    log_f = np.log10(FREQUENCY)
    points = [3, 5.5, 6, 6.5, 7, 7.5, 10]
    magnitude = 10 ** (np.interp(log_f, points, knots_db) / 20)
    phase = np.radians(np.interp(log_f, points, knots_deg))
    return magnitude * np.exp(1j * phase)


class KnownLoop(unittest.TestCase):

    def test_two_pole_margin(self):
        ugf, margin = two_pole_margin(1000, 10e3, 20e6)
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, two_pole(1000, 10e3, 20e6))
            result, figures = run_script(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["phase_margin_deg"], margin, delta=0.3)
        self.assertAlmostEqual(figures["ugf_mhz"], ugf / 1e6, delta=0.02 * ugf / 1e6)
        self.assertAlmostEqual(figures["dc_loop_gain_db"], 60, delta=0.1)

    def test_current_folder_without_signoff_dir(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, two_pole(1000, 10e3, 20e6))
            result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                    env=environment, cwd=folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("phase_margin_deg = ", result.stdout)

    def test_impedances_at_the_probe_do_not_matter(self):
        gain = two_pole(1000, 10e3, 20e6)
        results = []
        for forward, back in ((1e3, 1e5), (1e5, 1e3)):
            with tempfile.TemporaryDirectory() as folder:
                write_runs(folder, gain, z_forward=forward, z_return=back)
                results.append(run_script(folder)[1]["phase_margin_deg"])
        self.assertAlmostEqual(results[0], results[1], delta=0.01)

    def test_double_gain_moves_the_margin(self):
        # doubling the loop gain must show, so a factor of 2 in the script cannot pass
        _, margin = two_pole_margin(1000, 10e3, 20e6)
        _, doubled = two_pole_margin(2000, 10e3, 20e6)
        self.assertGreater(margin - doubled, 5)
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, two_pole(2000, 10e3, 20e6))
            _, figures = run_script(folder)
        self.assertAlmostEqual(figures["phase_margin_deg"], doubled, delta=0.3)

    def test_positive_feedback_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, -two_pole(1000, 10e3, 20e6))
            result, _ = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("negative feedback", result.stderr)


class TwoCrossings(unittest.TestCase):
    # |T| falls through 1 near 1 MHz, rises again near 3 MHz and falls for good near 10 MHz

    MAGNITUDE = [60, 6, -6, 6, 6, -6, -40]

    def crossing(self, phases):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, shaped(self.MAGNITUDE, phases))
            result, figures = run_script(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures

    def test_worse_first(self):
        figures = self.crossing([0, -150, -150, -100, -110, -110, -120])
        self.assertAlmostEqual(figures["phase_margin_deg"], 30, delta=0.5)
        self.assertLess(figures["ugf_mhz"], 2)

    def test_worse_last(self):
        figures = self.crossing([0, -110, -110, -100, -150, -150, -160])
        self.assertAlmostEqual(figures["phase_margin_deg"], 30, delta=0.5)
        self.assertGreater(figures["ugf_mhz"], 5)


class BadInput(unittest.TestCase):

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, two_pole(1000, 10e3, 20e6))
            os.remove(os.path.join(folder, loop_gain.CURRENT_FILE))
            result, figures = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not found", result.stderr)
        self.assertNotIn("phase_margin_deg", figures)

    def test_garbled_number(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, two_pole(1000, 10e3, 20e6))
            path = os.path.join(folder, loop_gain.VOLTAGE_FILE)
            edit_line(path, 20, lambda line: line.replace("e", "x", 1))
            result, _ = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)

    def test_missing_column(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, two_pole(1000, 10e3, 20e6))
            path = os.path.join(folder, loop_gain.CURRENT_FILE)
            edit_line(path, 5, lambda line: " ".join(line.split()[:2]))
            result, _ = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("columns", result.stderr)

    def test_names_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, two_pole(1000, 10e3, 20e6))
            path = os.path.join(folder, loop_gain.VOLTAGE_FILE)
            edit_line(path, 0, lambda line: "")
            result, _ = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("columns are", result.stderr)

    def test_probe_and_return_swapped(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, two_pole(1000, 10e3, 20e6))
            path = os.path.join(folder, loop_gain.VOLTAGE_FILE)
            edit_line(path, 0, lambda line: " ".join(
                ["frequency"] + [loop_gain.FORWARD] * 2 + [loop_gain.RETURN] * 2))
            result, _ = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("columns are", result.stderr)

    def test_frequency_not_positive(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, two_pole(1000, 10e3, 20e6))
            path = os.path.join(folder, loop_gain.CURRENT_FILE)
            edit_line(path, 1, lambda line: " ".join(["0"] + line.split()[1:]))
            result, _ = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not positive", result.stderr)

    def test_empty_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_runs(folder, two_pole(1000, 10e3, 20e6))
            with open(os.path.join(folder, loop_gain.VOLTAGE_FILE), "w"):
                pass
            result, _ = run_script(folder)
        self.assertNotEqual(result.returncode, 0)

    def test_no_crossing(self):
        for gain in (two_pole(1000, 1e12, 1e13), two_pole(0.5, 10e3, 20e6)):
            with tempfile.TemporaryDirectory() as folder:
                write_runs(folder, gain)
                result, figures = run_script(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("no unity-gain crossing", result.stderr)
            self.assertNotIn("phase_margin_deg", figures)


if __name__ == "__main__":
    unittest.main()
