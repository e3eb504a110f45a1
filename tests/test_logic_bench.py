import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "logic_bench.py")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from logic_bench import read_count  # noqa: E402
from measure import MeasureError  # noqa: E402

SOURCES = (os.path.join("rtl", "test_ctrl.sv"), os.path.join("model", "kenduo.sv"))


class ReadCount(unittest.TestCase):

    def test_known_count(self):
        text = "strobe 1: state 0, if difference 387.5 mV\nfailures = 3\nlogic_tb.sv:182: $finish called\n"
        self.assertEqual(read_count(text, "failures"), 3)
        self.assertEqual(read_count("reset_unknowns = 0\n", "reset_unknowns"), 0)
        self.assertEqual(read_count("samples = 34\nreset_unknowns = 12\n", "reset_unknowns"), 12)

    def test_other_names_ignored(self):
        self.assertEqual(read_count("reset_unknowns = 4\nfailures = 0\n", "failures"), 0)

    def test_missing_line(self):
        with self.assertRaisesRegex(MeasureError, "no failures line"):
            read_count("strobe 1: state 0\n", "failures")
        with self.assertRaisesRegex(MeasureError, "no failures line"):
            read_count("", "failures")

    def test_garbled_line(self):
        for value in ("", "1.5", "-1", "x", "3 4", "0x1"):
            with self.assertRaisesRegex(MeasureError, "not a count", msg=value):
                read_count(f"failures = {value}\n", "failures")

    def test_second_line(self):
        with self.assertRaisesRegex(MeasureError, "2 failures lines"):
            read_count("failures = 0\nfailures = 0\n", "failures")

    def test_error_line(self):
        with self.assertRaisesRegex(MeasureError, "did not end"):
            read_count("error: the bench did not end within 100 clocks\nfailures = 0\n", "failures")


def run_bench(patches=(), remove=(), environment=None):
    """Run the bench on a copy of the sources with the cases' patches applied."""
    with tempfile.TemporaryDirectory() as folder:
        for source in SOURCES:
            os.makedirs(os.path.join(folder, os.path.dirname(source)), exist_ok=True)
            shutil.copy(os.path.join(ROOT, source), os.path.join(folder, source))
        for patch in patches:
            with open(os.path.join(CASES, patch)) as handle:
                subprocess.run(["patch", "-s", "-p1"], stdin=handle, cwd=folder, check=True)
        for source in remove:
            os.remove(os.path.join(folder, source))
        result = subprocess.run([sys.executable, SCRIPT, "--rtl", os.path.join(folder, SOURCES[0]),
                                 "--model", os.path.join(folder, SOURCES[1]), "--out", folder],
                                capture_output=True, text=True, env=environment)
        log = ""
        if os.path.isfile(os.path.join(folder, "logic.log")):
            with open(os.path.join(folder, "logic.log")) as handle:
                log = handle.read()
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = int(value)
    return result, figures, log


class Bench(unittest.TestCase):

    def assertFigures(self, result, figures):
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(tuple(figures), ("failures", "reset_unknowns"))

    def test_sources_pass(self):
        result, figures, log = run_bench()
        self.assertFigures(result, figures)
        self.assertEqual(figures, {"failures": 0, "reset_unknowns": 0})
        self.assertEqual(log.count("strobe "), 4)

    def test_inverted_if_fails(self):
        result, figures, log = run_bench(["model_if_inverted.patch"])
        self.assertFigures(result, figures)
        self.assertGreater(figures["failures"], 0)
        self.assertIn("fail: test_sign after the sequence is 0110, expected 1001", log)

    def test_early_strobe_fails(self):
        # the register still reads 1001, so only the strobe's place shows it
        result, figures, log = run_bench(["rtl_strobe_early.patch"])
        self.assertFigures(result, figures)
        self.assertGreater(figures["failures"], 0)
        self.assertIn("fail: strobe at clock 7 of state 0 is 1, expected 0", log)
        self.assertNotIn("test_sign after the sequence", log)

    def test_strobe_without_reset_counted(self):
        result, figures, _ = run_bench(["rtl_strobe_not_reset.patch"])
        self.assertFigures(result, figures)
        self.assertEqual(figures["reset_unknowns"], 1)

    def test_sequence_that_never_ends(self):
        result, figures, _ = run_bench(["rtl_never_starts.patch"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("did not end within 100 clocks", result.stderr)
        self.assertEqual(figures, {})

    def test_compile_error(self):
        result, figures, _ = run_bench(["rtl_syntax_error.patch"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("compile failed", result.stderr)
        self.assertEqual(figures, {})

    def test_missing_model(self):
        result, figures, _ = run_bench(remove=[SOURCES[1]])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("kenduo.sv: file not found", result.stderr)
        self.assertEqual(figures, {})

    def test_missing_simulator(self):
        with tempfile.TemporaryDirectory() as empty:
            result, figures, _ = run_bench(environment=dict(os.environ, PATH=empty))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("iverilog is not installed", result.stderr)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
