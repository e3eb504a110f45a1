import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "cmfb_post.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cmfb_post  # noqa: E402
import loop_gain  # noqa: E402
import post_script  # noqa: E402
from test_loop_gain import two_pole, two_pole_margin, write_runs  # noqa: E402

STEP_UP = 300e-9
STEP_DOWN = 900e-9
STOP = 1.5e-6
# the lo-running step is shorter, so its loop is made faster
LO_STEP_UP = 250e-9
LO_STEP_DOWN = 325.2e-9
LO_STOP = 400e-9
LO_NATURAL = 60e6
SWEEP = np.linspace(-0.2, 0.2, 81)


def second_order(time, damping, natural=20e6):
    """Unit step response of a second-order low pass, zero before `time` = 0."""
    omega = 2 * math.pi * natural
    damped = omega * math.sqrt(1 - damping ** 2)
    t = np.maximum(time, 0)
    response = 1 - np.exp(-damping * omega * t) * (
        np.cos(damped * t) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * t))
    return np.where(time > 0, response, 0.0)


def peak_overshoot_pct(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def step_wave(step=10e-3, damping_up=0.5, damping_down=0.3, base=1.05, dip=0.0, natural=20e6,
              up=STEP_UP, down=STEP_DOWN, stop=STOP, ripple=0.0, drift=0.0):
    """Time and the two if nodes for a cm step up at `up` and back at `down`.

    `ripple` is the amplitude of common-mode ripple at 2.4 GHz, with a quarter of it at
    1.2 GHz, and `drift` a common-mode creep in V/s that never settles.
    """
    # uneven time points, as a simulator's own steps would be
    base_step = 0.25e-9 if ripple == 0 else 10e-12
    count = int(1.3 * stop / base_step)
    time = np.cumsum(np.full(count, base_step) * (1 + 0.3 * np.sin(np.arange(count))))
    time = np.concatenate(([0.0], time[time < stop], [stop]))
    common = base + step * (second_order(time - up, damping_up, natural)
                            - second_order(time - down, damping_down, natural))
    # a brief dip against the up step, as a feedforward zero gives
    common -= dip * np.exp(-((time - up - 2e-9) / 1e-9) ** 2)
    common += ripple * (np.sin(2 * math.pi * 2.4e9 * time + 0.7)
                        + 0.25 * np.cos(2 * math.pi * 1.2e9 * time)) + drift * time
    # a differential part that only the average of the two nodes removes
    difference = 0.05 + 0.02 * np.sin(2 * math.pi * 7e6 * time)
    return time, common + difference, common - difference


def lo_step_wave(**shape):
    settings = dict(natural=LO_NATURAL, up=LO_STEP_UP, down=LO_STEP_DOWN, stop=LO_STOP,
                    ripple=20e-3, base=1.04)
    settings.update(shape)
    return step_wave(**settings)


def output_wave():
    # extremes inside the sweep, at -0.15 V and +0.15 V
    return 1.0 - 0.8 * np.sin(math.pi * SWEEP / 0.3)


def write_table(path, header, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_bench(folder, values=None, tap=3e3 + 4e3j, wave=None, lo_wave=None, output=None):
    numbers = {"v(if_p)": 1.10, "v(if_n)": 1.02, "v(xdut.xload.gate)": 0.87,
               "v(xdut.vcm_ref)": 1.08, "step_up": STEP_UP, "step_down": STEP_DOWN,
               "lo_step_up": LO_STEP_UP, "lo_step_down": LO_STEP_DOWN}
    numbers.update(values or {})
    with open(os.path.join(folder, cmfb_post.VALUES_FILE), "w") as handle:
        for name, value in numbers.items():
            handle.write(f"{name} = {value:.12e}\n")
    write_table(os.path.join(folder, cmfb_post.TAP_FILE), cmfb_post.TAP_HEADER,
                ([1e3], [tap.real], [tap.imag]))
    write_table(os.path.join(folder, cmfb_post.STEP_FILE), cmfb_post.STEP_HEADER,
                wave if wave is not None else step_wave())
    write_table(os.path.join(folder, cmfb_post.LO_STEP_FILE), cmfb_post.STEP_HEADER,
                lo_wave if lo_wave is not None else lo_step_wave())
    write_table(os.path.join(folder, cmfb_post.RANGE_FILE), cmfb_post.RANGE_HEADER,
                (SWEEP, output if output is not None else output_wave()))
    write_runs(folder, two_pole(1000, 10e3, 20e6))


def run_script(folder, environment=None):
    return post_script.run(SCRIPT, folder, environment)


def bench_figures(**changes):
    with tempfile.TemporaryDirectory() as folder:
        write_bench(folder, **changes)
        return run_script(folder)


def edit_file(path, change):
    with open(path) as handle:
        lines = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(change(lines)) + "\n")


class KnownBench(unittest.TestCase):

    def test_operating_point(self):
        result, figures = bench_figures()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["if_cm_v"], 1.06, places=9)
        self.assertAlmostEqual(figures["load_gate_v"], 0.87, places=9)
        self.assertAlmostEqual(figures["vcm_ref_v"], 1.08, places=9)
        self.assertAlmostEqual(figures["cm_error_mv"], -20, places=4)

    def test_tap_from_impedance_magnitude(self):
        # 5 kohm at the tap node is two 10 kohm taps in parallel
        _, figures = bench_figures(tap=3e3 + 4e3j)
        self.assertAlmostEqual(figures["tap_kohm"], 10, places=4)
        _, figures = bench_figures(tap=-6e3j)
        self.assertAlmostEqual(figures["tap_kohm"], 12, places=4)

    def test_output_range_inside_sweep(self):
        _, figures = bench_figures()
        self.assertAlmostEqual(figures["amp_out_min_v"], 0.2, places=6)
        self.assertAlmostEqual(figures["amp_out_max_v"], 1.8, places=6)

    def test_loop_gain_figures_follow(self):
        ugf, margin = two_pole_margin(1000, 10e3, 20e6)
        result, figures = bench_figures()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["phase_margin_deg"], margin, delta=0.3)
        self.assertAlmostEqual(figures["ugf_mhz"], ugf / 1e6, delta=0.02 * ugf / 1e6)
        self.assertAlmostEqual(figures["dc_loop_gain_db"], 60, delta=0.1)
        names = [line.partition(" = ")[0] for line in result.stdout.splitlines()]
        self.assertEqual(names, ["if_cm_v", "load_gate_v", "vcm_ref_v", "cm_error_mv", "tap_kohm",
                                 "cm_step_mv", "cm_step_overshoot_pct", "if_cm_lo_v",
                                 "cm_step_lo_mv", "cm_step_lo_overshoot_pct", "amp_out_min_v",
                                 "amp_out_max_v", "phase_margin_deg", "ugf_mhz",
                                 "dc_loop_gain_db"])

    def test_current_folder_without_signoff_dir(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        with tempfile.TemporaryDirectory() as folder:
            write_bench(folder)
            result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                    env=environment, cwd=folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("cm_step_mv = ", result.stdout)


class StepOvershoot(unittest.TestCase):

    def measure(self, **shape):
        result, figures = bench_figures(wave=step_wave(**shape))
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures

    def test_down_step_worse(self):
        figures = self.measure(damping_up=0.5, damping_down=0.3)
        self.assertAlmostEqual(figures["cm_step_mv"], 10, delta=0.001)
        self.assertAlmostEqual(figures["cm_step_overshoot_pct"], peak_overshoot_pct(0.3),
                               delta=0.05)

    def test_up_step_worse(self):
        figures = self.measure(damping_up=0.4, damping_down=0.6)
        self.assertAlmostEqual(figures["cm_step_mv"], 10, delta=0.001)
        self.assertAlmostEqual(figures["cm_step_overshoot_pct"], peak_overshoot_pct(0.4),
                               delta=0.05)

    def test_dip_before_up_step_is_not_overshoot(self):
        figures = self.measure(damping_up=0.5, damping_down=0.3, dip=5e-3)
        self.assertAlmostEqual(figures["cm_step_overshoot_pct"], peak_overshoot_pct(0.3),
                               delta=0.05)

    def test_step_down_first(self):
        # a negative step keeps its sign, and overshoot still counts past the new level
        figures = self.measure(step=-10e-3, damping_up=0.6, damping_down=0.4)
        self.assertAlmostEqual(figures["cm_step_mv"], -10, delta=0.001)
        self.assertAlmostEqual(figures["cm_step_overshoot_pct"], peak_overshoot_pct(0.4),
                               delta=0.05)

    def test_no_overshoot(self):
        figures = self.measure(damping_up=0.95, damping_down=0.95)
        self.assertAlmostEqual(figures["cm_step_overshoot_pct"], peak_overshoot_pct(0.95),
                               delta=0.05)


class LoRunningStep(unittest.TestCase):
    # the ripple is twice the step, so an overshoot read from the raw nodes would be near 200 %

    def measure(self, **shape):
        result, figures = bench_figures(lo_wave=lo_step_wave(**shape))
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures

    def test_overshoot_under_ripple(self):
        for up, down, worse in ((0.4, 0.6, 0.4), (0.6, 0.4, 0.4), (0.3, 0.5, 0.3)):
            with self.subTest(up=up, down=down):
                figures = self.measure(damping_up=up, damping_down=down)
                self.assertAlmostEqual(figures["cm_step_lo_overshoot_pct"],
                                       peak_overshoot_pct(worse), delta=0.3)
                self.assertAlmostEqual(figures["cm_step_lo_mv"], 10, delta=0.01)

    def test_level_before_the_step(self):
        figures = self.measure(base=0.97)
        self.assertAlmostEqual(figures["if_cm_lo_v"], 0.97, delta=1e-5)

    def test_no_overshoot_under_ripple(self):
        figures = self.measure(damping_up=0.95, damping_down=0.95)
        self.assertLess(figures["cm_step_lo_overshoot_pct"], 0.2)

    def test_frozen_and_lo_steps_apart(self):
        result, figures = bench_figures(wave=step_wave(damping_up=0.6, damping_down=0.6),
                                        lo_wave=lo_step_wave(damping_up=0.3, damping_down=0.3,
                                                             step=-8e-3))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["cm_step_overshoot_pct"], peak_overshoot_pct(0.6), delta=0.05)
        self.assertAlmostEqual(figures["cm_step_lo_overshoot_pct"], peak_overshoot_pct(0.3),
                               delta=0.3)
        self.assertAlmostEqual(figures["cm_step_mv"], 10, delta=0.001)
        self.assertAlmostEqual(figures["cm_step_lo_mv"], -8, delta=0.01)


class BadInput(unittest.TestCase):

    def assert_fails(self, message, change=None, **bench):
        with tempfile.TemporaryDirectory() as folder:
            write_bench(folder, **bench)
            if change:
                change(folder)
            result, figures = run_script(folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertEqual(figures, {})

    def test_missing_files(self):
        for name in (cmfb_post.VALUES_FILE, cmfb_post.TAP_FILE, cmfb_post.STEP_FILE,
                     cmfb_post.LO_STEP_FILE, cmfb_post.RANGE_FILE, loop_gain.VOLTAGE_FILE,
                     loop_gain.CURRENT_FILE):
            with self.subTest(name=name):
                self.assert_fails(
                    "not found", lambda folder, name=name: os.remove(os.path.join(folder, name)))

    def test_garbled_number(self):
        def garble(folder):
            edit_file(os.path.join(folder, cmfb_post.STEP_FILE),
                      lambda lines: lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:])
        self.assert_fails("not a number", garble)

    def test_truncated_step(self):
        def truncate(folder):
            edit_file(os.path.join(folder, cmfb_post.STEP_FILE),
                      lambda lines: lines[:-1] + [lines[-1][:20]])
        self.assert_fails("columns", truncate)

    def test_truncated_values(self):
        def truncate(folder):
            edit_file(os.path.join(folder, cmfb_post.VALUES_FILE), lambda lines: lines[:-1])
        self.assert_fails("no value for lo_step_down", truncate)

    def test_empty_tap(self):
        def empty(folder):
            open(os.path.join(folder, cmfb_post.TAP_FILE), "w").close()
        self.assert_fails("empty", empty)

    def test_header_only_range(self):
        def cut(folder):
            edit_file(os.path.join(folder, cmfb_post.RANGE_FILE), lambda lines: lines[:1])
        self.assert_fails("0 rows", cut)

    def test_other_analysis_written(self):
        def rename(folder):
            edit_file(os.path.join(folder, cmfb_post.RANGE_FILE),
                      lambda lines: [lines[0].replace("v-sweep", "time")] + lines[1:])
        self.assert_fails("columns are", rename)

    def test_nan_value(self):
        self.assert_fails("v(if_n) is nan", values={"v(if_n)": float("nan")})

    def test_other_reference_node(self):
        def rename(folder):
            edit_file(os.path.join(folder, cmfb_post.VALUES_FILE),
                      lambda lines: [line.replace("xdut.vcm_ref", "vcm_ref") for line in lines])
        self.assert_fails("unknown name", rename)

    def test_nan_in_step(self):
        time, if_p, if_n = step_wave()
        if_p[2000] = float("nan")
        self.assert_fails("not finite", wave=(time, if_p, if_n))

    def test_step_too_small(self):
        self.assert_fails("too small", wave=step_wave(step=1e-3))

    def test_step_that_never_returns(self):
        time, if_p, if_n = step_wave()
        late = time > STEP_DOWN
        if_p[late], if_n[late] = 1.11, 1.01
        self.assert_fails("too small", wave=(time, if_p, if_n))

    def test_edges_outside_run(self):
        self.assert_fails("to settle", values={"step_down": STOP - 10e-9})
        self.assert_fails("to settle", values={"lo_step_up": 20e-9})

    def test_level_still_creeping(self):
        # the halves of a level window differ by half the creep of 25 ns, which is more than
        # 1 % of the step that the creep adds to between the edges
        self.assert_fails("not settled", wave=step_wave(drift=1e-3 / 25e-9))
        self.assert_fails("has not settled", lo_wave=lo_step_wave(drift=0.3e-3 / 25e-9))

    def test_ringing_into_the_level_window(self):
        self.assert_fails("not settled", lo_wave=lo_step_wave(natural=15e6, damping_up=0.2))

    def test_lo_files_swapped(self):
        # the frozen step's edges do not fit the lo-running run
        self.assert_fails("to settle", wave=lo_step_wave(), lo_wave=step_wave())

    def test_nan_in_lo_step(self):
        time, if_p, if_n = lo_step_wave()
        if_n[3000] = float("inf")
        self.assert_fails("not finite", lo_wave=(time, if_p, if_n))


if __name__ == "__main__":
    unittest.main()
