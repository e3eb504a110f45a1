import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "lo_chain_post.py")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post_script  # noqa: E402

# the bench's file, stop time and window, kept apart from the script's own copies
FILE = "lo_chain.txt"
HEADER = ("time", "v(gi_p)", "v(gi_n)", "v(gq_p)", "v(gq_n)", "i(vsup)")
PERIOD = 1 / 1.2e9
STOP = 25e-9
START = STOP - 10 * PERIOD
EDGE = 40e-12
FIGURES = ("gate_high_min_v", "gate_low_max_v", "cross_i_v", "cross_q_v", "duty_i_pct",
           "duty_q_pct", "iq_phase_deg", "idd_ma")


def trapezoids(starts, stops, low, high):
    """Corner points of high pulses from starts to stops (edge centres), one high level each."""
    highs = np.broadcast_to(high, len(starts))
    points = []
    for start, stop, level in zip(starts, stops, highs):
        points += [(start - EDGE / 2, low), (start + EDGE / 2, level),
                   (stop - EDGE / 2, level), (stop + EDGE / 2, low)]
    return points


def gate_pair(centres, duty, low, high, overlap=(0, 0)):
    """A complementary pair, high on the positive gate for `duty` of a period about each centre.

    Each gate rises overlap/2 early and falls overlap/2 late, so the pair crosses exactly at the
    ideal edge, at low + (high - low)(1/2 + overlap/(2 EDGE)). The first overlap is at the rise
    of the positive gate, the second at its fall.
    """
    rise = centres - duty * PERIOD / 2
    fall = centres + duty * PERIOD / 2
    positive = trapezoids(rise - overlap[0] / 2, fall + overlap[1] / 2, low[0], high[0])
    negative = trapezoids(fall[:-1] - overlap[1] / 2, rise[1:] + overlap[0] / 2, low[1], high[1])
    return positive, negative


def scene(duty_i=0.5, duty_q=0.5, lead_deg=90.0, overlap_i=(0, 0), overlap_q=(0, 0),
          highs=(1.8, 1.8, 1.8, 1.8), lows=(0, 0, 0, 0), idd=3.5e-3, switching=True, dip=None):
    """Time and the five columns of the bench's file for a chain with known figures.

    Before the window the gates and the current are far off, as during start-up, so that a
    window in the wrong place shows. `dip` lowers the high level of the I positive gate in one
    cycle of the window, given as (cycle, level).
    """
    cycles = np.arange(-2, 33)
    centres_i = (cycles + 0.45) * PERIOD
    centres_q = centres_i - lead_deg / 360 * PERIOD
    early = centres_i < START

    high_i = np.where(early, 1.2, highs[0])
    if dip is not None:
        high_i = np.where(cycles == round(START / PERIOD) + dip[0], dip[1], high_i)
    pairs = [gate_pair(centres_i, duty_i, lows[0:2], (high_i, highs[1]), overlap_i),
             gate_pair(centres_q, duty_q, lows[2:4], highs[2:4], overlap_q)]
    outlines = [pairs[0][0], pairs[0][1], pairs[1][0], pairs[1][1]]

    grid = np.linspace(0, STOP, 25001)
    bends = np.array([point[0] for points in outlines for point in points])
    time = np.unique(np.concatenate((grid, bends[(bends > 0) & (bends < STOP)])))
    time = time[np.concatenate(([True], np.diff(time) > 1e-16))]
    columns = []
    for points in outlines:
        x, y = zip(*points)
        columns.append(np.interp(time, x, y))
    if not switching:
        columns[0][:] = highs[0]
        columns[1][:] = lows[1]

    ripple = 0.5e-3 * np.sin(2 * np.pi * 2 / PERIOD * time)
    columns.append(-np.where(time < START - 0.1e-9, 10e-3, idd + ripple))
    return time, columns


def write_file(folder, data=None, **options):
    time, columns = data or scene(**options)
    path = os.path.join(folder, FILE)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in HEADER) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value: .12e}" for value in row) + " \n")
    return path


def run_script(folder):
    return post_script.run(SCRIPT, folder)


def measure(**options):
    with tempfile.TemporaryDirectory() as folder:
        write_file(folder, **options)
        result, figures = run_script(folder)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    return figures


class KnownChain(unittest.TestCase):

    def test_every_figure_once(self):
        with tempfile.TemporaryDirectory() as folder:
            write_file(folder)
            result, _ = run_script(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        names = [line.partition(" = ")[0] for line in result.stdout.splitlines()]
        self.assertEqual(names, list(FIGURES))

    def test_duty(self):
        figures = measure(duty_i=0.53, duty_q=0.47)
        self.assertAlmostEqual(figures["duty_i_pct"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["duty_q_pct"], -3.0, delta=0.01)

    def test_q_leads(self):
        figures = measure(lead_deg=80)
        self.assertAlmostEqual(figures["iq_phase_deg"], 80, delta=0.01)

    def test_q_lags(self):
        figures = measure(lead_deg=-80)
        self.assertAlmostEqual(figures["iq_phase_deg"], 280, delta=0.01)

    def test_phase_ignores_duty(self):
        figures = measure(lead_deg=80, duty_i=0.56, duty_q=0.45)
        self.assertAlmostEqual(figures["iq_phase_deg"], 80, delta=0.01)

    def test_supply_current(self):
        # ripple at twice the LO averages out over the window, the start-up current must not count
        figures = measure(idd=3.5e-3)
        self.assertAlmostEqual(figures["idd_ma"], 3.5, delta=0.001)

    def test_crossing_level(self):
        # 16 ps of overlap on 40 ps edges crosses at 70 % of the swing
        figures = measure(overlap_i=(16e-12, 16e-12), overlap_q=(-8e-12, -8e-12),
                          lows=(0.1, 0.1, 0, 0))
        self.assertAlmostEqual(figures["cross_i_v"], 0.1 + 1.7 * 0.7, delta=0.002)
        self.assertAlmostEqual(figures["cross_q_v"], 1.8 * 0.4, delta=0.002)
        self.assertAlmostEqual(figures["duty_i_pct"], 0, delta=0.01)

    def test_rails(self):
        figures = measure(highs=(1.86, 1.84, 1.85, 1.87), lows=(-0.03, -0.01, -0.02, -0.04))
        self.assertAlmostEqual(figures["gate_high_min_v"], 1.84, delta=1e-4)
        self.assertAlmostEqual(figures["gate_low_max_v"], -0.01, delta=1e-4)

    def test_current_folder_without_signoff_dir(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        with tempfile.TemporaryDirectory() as folder:
            write_file(folder)
            result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                    env=environment, cwd=folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("idd_ma = 3.5", result.stdout)


class WorstPicks(unittest.TestCase):

    def test_lowest_high_either_order(self):
        for highs, lowest in (((1.83, 1.86, 1.85, 1.87), 1.83), ((1.87, 1.85, 1.86, 1.81), 1.81)):
            with self.subTest(highs=highs):
                figures = measure(highs=highs)
                self.assertAlmostEqual(figures["gate_high_min_v"], lowest, delta=1e-4)

    def test_highest_low_either_order(self):
        for lows, highest in (((0.02, -0.01, -0.03, 0), 0.02), ((-0.03, 0, -0.01, 0.03), 0.03)):
            with self.subTest(lows=lows):
                figures = measure(lows=lows)
                self.assertAlmostEqual(figures["gate_low_max_v"], highest, delta=1e-4)

    def test_lowest_cycle(self):
        for cycle in (0, 9):
            with self.subTest(cycle=cycle):
                figures = measure(dip=(cycle, 1.7))
                self.assertAlmostEqual(figures["gate_high_min_v"], 1.7, delta=1e-4)

    def test_lowest_crossing_either_edge(self):
        # 1.8 (1/2 + 16/80) = 1.26 V and 1.8 (1/2 + 4/80) = 0.99 V
        for overlap in ((16e-12, 4e-12), (4e-12, 16e-12)):
            with self.subTest(overlap=overlap):
                figures = measure(overlap_i=overlap, overlap_q=overlap[::-1])
                self.assertAlmostEqual(figures["cross_i_v"], 0.99, delta=0.002)
                self.assertAlmostEqual(figures["cross_q_v"], 0.99, delta=0.002)

    def test_crossing_per_buffer(self):
        for overlap_i, overlap_q, cross_i, cross_q in ((0, 16e-12, 0.9, 1.26),
                                                       (16e-12, 0, 1.26, 0.9)):
            with self.subTest(overlap_i=overlap_i):
                figures = measure(overlap_i=(overlap_i, overlap_i), overlap_q=(overlap_q, overlap_q))
                self.assertAlmostEqual(figures["cross_i_v"], cross_i, delta=0.002)
                self.assertAlmostEqual(figures["cross_q_v"], cross_q, delta=0.002)


class BadInput(unittest.TestCase):

    def assertFails(self, folder, message):
        result, figures = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertEqual(figures, {})

    def edit(self, change, message):
        with tempfile.TemporaryDirectory() as folder:
            path = write_file(folder)
            with open(path) as handle:
                lines = handle.read().splitlines()
            with open(path, "w") as handle:
                handle.write("\n".join(change(lines)) + "\n")
            self.assertFails(folder, message)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails(folder, "not found")

    def test_empty_file(self):
        self.edit(lambda lines: [], "empty file")

    def test_garbled_number(self):
        def change(lines):
            lines[-100] = lines[-100].replace("e", "x", 2)
            return lines
        self.edit(change, "not a number")

    def test_nan(self):
        def change(lines):
            fields = lines[-100].split()
            fields[3] = "nan"
            lines[-100] = " ".join(fields)
            return lines
        self.edit(change, "not finite")

    def test_line_cut_short(self):
        def change(lines):
            lines[-1] = lines[-1][:40]
            return lines
        self.edit(change, "columns")

    def test_file_cut_short(self):
        self.edit(lambda lines: lines[:-1000], "data runs from")

    def test_columns_swapped(self):
        def change(lines):
            lines[0] = lines[0].replace("v(gi_p)", "v(gq_p)", 1)
            return lines
        self.edit(change, "columns are")

    def test_never_switches(self):
        with tempfile.TemporaryDirectory() as folder:
            write_file(folder, switching=False)
            self.assertFails(folder, "I gates switch 0 times")

    def test_stops_switching(self):
        time, columns = scene()
        late = time > START + 4.5 * PERIOD
        columns[2][late] = 1.8
        columns[3][late] = 0
        with tempfile.TemporaryDirectory() as folder:
            write_file(folder, data=(time, columns))
            self.assertFails(folder, "Q gates switch")


if __name__ == "__main__":
    unittest.main()
