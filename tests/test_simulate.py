import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import simulate  # noqa: E402
from measure import MeasureError  # noqa: E402


def environment(folder, **changes):
    values = {"SIGNOFF_DIR": folder, "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
              "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


class CornerFromEnvironment(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        for name in ("header.spice", "cells.spice"):
            with open(os.path.join(self.folder.name, name), "w") as handle:
                handle.write("* empty\n")

    def tearDown(self):
        self.folder.cleanup()

    def test_read(self):
        corner = simulate.Corner(environment(self.folder.name))
        self.assertEqual(corner.name, "tt")
        self.assertEqual(corner.vdd, 1.8)
        self.assertEqual(corner.path("a.txt"), os.path.join(self.folder.name, "a.txt"))

    def test_missing_variable(self):
        with self.assertRaises(MeasureError):
            simulate.Corner(environment(self.folder.name, SIGNOFF_NETLIST=None))

    def test_missing_netlist_file(self):
        with self.assertRaises(MeasureError):
            simulate.Corner(environment(self.folder.name, SIGNOFF_NETLIST="/nonexistent/cells.spice"))

    def test_garbled_supply(self):
        with self.assertRaises(MeasureError):
            simulate.Corner(environment(self.folder.name, SIGNOFF_VDD="1.8V"))


class SpiceErrors(unittest.TestCase):
    def test_found(self):
        text = "Circuit: x\nError: unknown subckt: foo\ndoing analysis\n"
        self.assertEqual(simulate.spice_errors(text), ["Error: unknown subckt: foo"])
        self.assertTrue(simulate.spice_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n"))

    def test_clean_log(self):
        self.assertEqual(simulate.spice_errors("Circuit: x\nNo. of Data Rows : 81\n"), [])


class Deck(unittest.TestCase):
    def run_deck(self, body):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("header.spice", "cells.spice"):
                with open(os.path.join(folder, name), "w") as handle:
                    handle.write("* empty\n")
            deck = os.path.join(folder, "deck.sp")
            with open(deck, "w") as handle:
                handle.write(body)
            corner = simulate.Corner(environment(folder))
            # run_deck takes a path under the project; an absolute path joins to itself
            return simulate.run_deck(corner, deck, "deck", {"level": -25.0}), folder

    def test_runs_with_parameters(self):
        text, _ = self.run_deck("title\nv1 a 0 {level}\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
        values = [line.split("=")[1] for line in text.splitlines() if line.strip().startswith("v(a) =")]
        self.assertEqual(len(values), 1)
        self.assertAlmostEqual(float(values[0]), -25.0, places=9)

    def test_error_fails(self):
        with self.assertRaises(MeasureError):
            self.run_deck("title\nx1 a 0 nosuchcell\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")


class CommandWithoutCorner(unittest.TestCase):
    def test_model_bench_fails(self):
        for script in ("model_bench.py", "agreement_bench.py", "iip3_transistors.py"):
            environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
            result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script)], capture_output=True,
                                    text=True, env=environment, cwd=ROOT)
            self.assertNotEqual(result.returncode, 0, script)
            self.assertIn("not run by the sign-off command", result.stderr)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
