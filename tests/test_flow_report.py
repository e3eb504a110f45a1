import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "flow_report.py")
BASH = shutil.which("bash")
STAGES = os.path.join("sky130hd", "test_ctrl", "base")
FIGURES = ("setup_slack_ns", "hold_slack_ns", "setup_slack_slow_ns", "hold_slack_slow_ns",
           "setup_slack_fast_ns", "hold_slack_fast_ns", "route_violations")

# router log as the flow writes it, iterations converging to its last count
ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 37 violations.
[INFO DRT-0199]   Number of violations = 37.
Viol/Layer        met1   met2
Metal Spacing       20     17
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 10.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""
VIOLATION = """violation type: Metal Spacing
\tsrcs: net17 net23
\tbbox = ( 21.3, 40.1 ) - ( 21.44, 40.24 ) on Layer met1
"""


def slack_report(corner, setup, hold):
    return (f"corner {corner}\nworst slack max {setup}\nworst slack min {hold}\n"
            "Startpoint: state[0]$_DFFE_PN0P_\n            0.550   data required time\n")


def write(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def run_folder(slow=("13.0044", "0.1772"), fast=("14.8528", "0.1447"), last=0, listed=None,
               files=None):
    """Run the script on a folder made from the given reports; files maps a name to text or None."""
    contents = {
        "slack_slow.rpt": slack_report("slow", *slow),
        "slack_fast.rpt": slack_report("fast", *fast),
        os.path.join("logs", STAGES, "5_2_route.log"): ROUTE_LOG.format(last=last),
        os.path.join("reports", STAGES, "5_route_drc.rpt"): VIOLATION * (last if listed is None else listed),
    }
    contents.update(files or {})
    with tempfile.TemporaryDirectory() as folder:
        for name, text in contents.items():
            if text is not None:
                write(folder, name, text)
        result = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def figures_of(**arguments):
    result, figures = run_folder(**arguments)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    return figures


class Slack(unittest.TestCase):

    def test_known_reports(self):
        result, figures = run_folder()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(tuple(figures), FIGURES)
        self.assertEqual(figures["setup_slack_ns"], 13.0044)
        self.assertEqual(figures["hold_slack_ns"], 0.1447)
        self.assertEqual(figures["setup_slack_fast_ns"], 14.8528)
        self.assertEqual(figures["hold_slack_slow_ns"], 0.1772)
        self.assertIn("setup_slack_ns = 13.0044\n", result.stdout)

    def test_worst_setup_either_corner(self):
        self.assertEqual(figures_of(slow=("2.5", "1"), fast=("3.5", "1"))["setup_slack_ns"], 2.5)
        self.assertEqual(figures_of(slow=("3.5", "1"), fast=("2.5", "1"))["setup_slack_ns"], 2.5)

    def test_worst_hold_either_corner(self):
        self.assertEqual(figures_of(slow=("9", "0.3"), fast=("9", "0.2"))["hold_slack_ns"], 0.2)
        self.assertEqual(figures_of(slow=("9", "0.2"), fast=("9", "0.3"))["hold_slack_ns"], 0.2)

    def test_setup_and_hold_kept_apart(self):
        figures = figures_of(slow=("0.4", "7"), fast=("8", "0.6"))
        self.assertEqual(figures["setup_slack_ns"], 0.4)
        self.assertEqual(figures["hold_slack_ns"], 0.6)

    def test_negative_slack(self):
        figures = figures_of(slow=("-1.25", "0.1"), fast=("3", "-0.0312"))
        self.assertEqual(figures["setup_slack_ns"], -1.25)
        self.assertEqual(figures["hold_slack_ns"], -0.0312)


class Route(unittest.TestCase):

    def test_clean_route(self):
        self.assertEqual(figures_of(last=0)["route_violations"], 0)

    def test_last_count_read(self):
        self.assertEqual(figures_of(last=3)["route_violations"], 3)

    def test_report_must_agree(self):
        result, figures = run_folder(last=2, listed=1)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("lists 1 violations", result.stderr)

    def test_missing_report(self):
        result, _ = run_folder(files={os.path.join("reports", STAGES, "5_route_drc.rpt"): None})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("5_route_drc.rpt: file not found", result.stderr)

    def test_log_without_count(self):
        result, _ = run_folder(files={os.path.join("logs", STAGES, "5_2_route.log"): "[INFO DRT-0198] done\n"})
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no violation count", result.stderr)


class BadInput(unittest.TestCase):

    def assertFails(self, message, **arguments):
        result, figures = run_folder(**arguments)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertEqual(figures, {})

    def test_missing_corner_report(self):
        self.assertFails("slack_fast.rpt: file not found", files={"slack_fast.rpt": None})

    def test_wrong_corner(self):
        self.assertFails("not a report of the slow corner",
                         files={"slack_slow.rpt": slack_report("fast", "1", "1")})

    def test_missing_hold(self):
        self.assertFails("no worst slack min", files={"slack_slow.rpt": "corner slow\nworst slack max 1.0\n"})

    def test_second_value(self):
        self.assertFails("second worst slack max",
                         files={"slack_fast.rpt": slack_report("fast", "1", "1") + "worst slack max 0.5\n"})

    def test_garbled_number(self):
        self.assertFails("not a number", slow=("13.0.1", "0.2"))

    def test_no_constrained_path(self):
        self.assertFails("no constrained path", fast=("INF", "0.2"))
        self.assertFails("no constrained path", slow=("1", "-inf"))

    def test_empty_folder(self):
        self.assertFails("file not found", files={"slack_slow.rpt": None, "slack_fast.rpt": None})


class FlowScript(unittest.TestCase):

    def run_script(self, **environment):
        with tempfile.TemporaryDirectory() as folder:
            env = dict(os.environ, SIGNOFF_DIR=folder, **environment)
            return subprocess.run([BASH, os.path.join(ROOT, "scripts", "flow.sh")], capture_output=True,
                                  text=True, env=env)

    def test_missing_flow(self):
        result = self.run_script(FLOW_HOME="")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("FLOW_HOME", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_tool(self):
        # a path that holds dirname alone
        with tempfile.TemporaryDirectory() as tools:
            os.symlink(shutil.which("dirname"), os.path.join(tools, "dirname"))
            result = self.run_script(PATH=tools)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("openroad is not installed", result.stderr)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
