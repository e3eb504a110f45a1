import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "bench_cpu.py")
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import bench_cpu  # noqa: E402


def make_run(folder, start, stop, names=("run.sp", "run.log")):
    os.makedirs(folder)
    for name, stamp in zip(names, (start, stop)):
        path = os.path.join(folder, name)
        open(path, "w").close()
        os.utime(path, (stamp, stamp))


class BenchTimes(unittest.TestCase):
    def test_sums_corners_and_samples(self):
        with tempfile.TemporaryDirectory() as top:
            spec = os.path.join(top, "spec")
            make_run(os.path.join(spec, "conv", "tt"), 1000, 1100)
            make_run(os.path.join(spec, "conv", "slow"), 1000, 1030)
            make_run(os.path.join(spec, "offset", "tt", "1"), 2000, 2004)
            times = bench_cpu.bench_times(spec)
            self.assertEqual(times["conv"], (130.0, 2))
            self.assertEqual(times["offset"], (4.0, 1))

    def test_command_runs_are_timed_from_their_command_line(self):
        with tempfile.TemporaryDirectory() as top:
            spec = os.path.join(top, "spec")
            names = ("command.log.cmd", "command.log")
            make_run(os.path.join(spec, "flow", "tt"), 500, 560, names)
            make_run(os.path.join(spec, "model", "tt"), 100, 190, names)
            make_run(os.path.join(spec, "model", "slow"), 100, 125, names)
            times = bench_cpu.bench_times(spec)
            self.assertEqual(times["flow"], (60.0, 1))
            self.assertEqual(times["model"], (115.0, 2))

    def test_log_without_its_start_is_not_a_run(self):
        with tempfile.TemporaryDirectory() as top:
            spec = os.path.join(top, "spec")
            make_run(os.path.join(spec, "conv", "tt"), 1000, 1100)
            folder = os.path.join(spec, "logic", "tt")
            os.makedirs(folder)
            open(os.path.join(folder, "command.log"), "w").close()
            self.assertNotIn("logic", bench_cpu.bench_times(spec))

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as top:
            result = subprocess.run([sys.executable, SCRIPT, os.path.join(top, "absent")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn("no sign-off run folder", result.stderr)

    def test_folder_without_runs_fails(self):
        with tempfile.TemporaryDirectory() as top:
            os.makedirs(os.path.join(top, "spec", "conv"))
            with self.assertRaises(FileNotFoundError):
                bench_cpu.bench_times(os.path.join(top, "spec"))


if __name__ == "__main__":
    unittest.main()
