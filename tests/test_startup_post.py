import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "startup_post.py")
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post_script  # noqa: E402
FIGURES = ("iref_ua", "replica_ua", "vb_rf_v", "vcm_ref_v", "vbn_v", "idd_ua", "cmfb_tail_ua",
           "fast_ratio", "slow_ratio")

# written as the bench writes them at the typical corner
TYPICAL = {
    "ns_fast_op": "0.0918006",
    "ns_slow_op": "0.0918006",
    "iref": "2.00623E-05",
    "replica": "0.000199895",
    "vb_rf": "0.881804",
    "vcm_ref": "1.07983",
    "vbn": "0.781165",
    "supply_branch": "-0.00027919",
    "tail_branch": "-1.80292E-05",
    "ns_fast_end": "0.0918006",
    "ns_slow_end": "0.0918005",
}


def run_script(values=None, text=None):
    """Run the script on a values file made from `values`, or holding `text` as it stands."""
    return post_script.run_on_values(SCRIPT, "startup_values.txt", values, text)


def changed(**values):
    return dict(TYPICAL, **{name: str(value) for name, value in values.items()})


class KnownValues(unittest.TestCase):

    def test_typical_corner(self):
        result, figures = run_script(TYPICAL)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(tuple(figures), FIGURES)
        self.assertAlmostEqual(figures["iref_ua"], 20.0623, places=3)
        self.assertAlmostEqual(figures["replica_ua"], 199.895, places=2)
        self.assertAlmostEqual(figures["vb_rf_v"], 0.881804, places=6)
        self.assertAlmostEqual(figures["vcm_ref_v"], 1.07983, places=5)
        self.assertAlmostEqual(figures["vbn_v"], 0.781165, places=6)
        self.assertAlmostEqual(figures["fast_ratio"], 1.0, places=5)
        self.assertAlmostEqual(figures["slow_ratio"], 1.0, places=5)

    def test_supplied_currents_read_positive(self):
        _, figures = run_script(TYPICAL)
        self.assertAlmostEqual(figures["idd_ua"], 279.19, places=2)
        self.assertAlmostEqual(figures["cmfb_tail_ua"], 18.0292, places=3)

    def test_ratio_is_end_over_intended_state(self):
        _, figures = run_script(changed(ns_fast_op=0.1, ns_fast_end=0.05,
                                        ns_slow_op=0.08, ns_slow_end=0.1))
        self.assertAlmostEqual(figures["fast_ratio"], 0.5, places=6)
        self.assertAlmostEqual(figures["slow_ratio"], 1.25, places=6)

    def test_ramps_are_not_swapped(self):
        for fast, slow in ((0.02, 0.09), (0.09, 0.02)):
            _, figures = run_script(changed(ns_fast_op=0.1, ns_slow_op=0.1,
                                            ns_fast_end=fast, ns_slow_end=slow))
            self.assertAlmostEqual(figures["fast_ratio"], fast / 0.1, places=6)
            self.assertAlmostEqual(figures["slow_ratio"], slow / 0.1, places=6)

    def test_core_left_off(self):
        result, figures = run_script(changed(ns_fast_end="-1.5934E-18", ns_slow_end="2.1E-12"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLess(abs(figures["fast_ratio"]), 1e-9)
        self.assertLess(figures["slow_ratio"], 1e-9)

    def test_current_folder_without_signoff_dir(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "startup_values.txt"), "w") as handle:
                handle.write("".join(f"{name} {value}\n" for name, value in TYPICAL.items()))
            result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                    env=environment, cwd=folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("fast_ratio = 1\n", result.stdout)

    def test_line_order_does_not_matter(self):
        text = "".join(f"{name} {value}\n" for name, value in reversed(list(TYPICAL.items())))
        result, figures = run_script(text=text)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["iref_ua"], 20.0623, places=3)


class BadInput(unittest.TestCase):

    def assertFails(self, result, figures, message):
        post_script.assert_fails(self, result, figures, message)

    def test_missing_file(self):
        self.assertFails(*run_script(), "file not found")

    def test_truncated_after_the_operating_point(self):
        values = {name: value for name, value in TYPICAL.items() if not name.endswith("_end")}
        self.assertFails(*run_script(values), "no value for ns_fast_end, ns_slow_end")

    def test_empty_file(self):
        self.assertFails(*run_script(text=""), "no value for")

    def test_garbled_number(self):
        self.assertFails(*run_script(changed(vbn="0.78x")), "not a number")

    def test_simulator_error_in_place_of_a_value(self):
        text = "".join(f"{name} {value}\n" for name, value in TYPICAL.items())
        text = text.replace("ns_slow_end 0.0918005",
                            "ns_slow_end Error: &ns_slow_end: no such variable.")
        self.assertFails(*run_script(text=text), "expected a name and a number")

    def test_nan(self):
        for value in ("nan", "-nan", "inf"):
            self.assertFails(*run_script(changed(ns_fast_end=value)), "ns_fast_end is")

    def test_repeated_name(self):
        text = "".join(f"{name} {value}\n" for name, value in TYPICAL.items())
        self.assertFails(*run_script(text=text + "ns_fast_end 0.05\n"), "second value")

    def test_no_voltage_in_the_intended_state(self):
        for name in ("ns_fast_op", "ns_slow_op"):
            self.assertFails(*run_script(changed(**{name: 0})), "intended state")


if __name__ == "__main__":
    unittest.main()
