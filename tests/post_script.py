"""Running a post script on a run folder, as the sign-off tool does after a bench."""

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(script, folder, environment=None):
    """The finished process and its printed figures as a dictionary of floats."""
    if environment is None:
        environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, script], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def run_on_values(script, file_name, values=None, text=None):
    """Run on a folder whose `file_name` is made from `values`, holds `text`, or is absent."""
    with tempfile.TemporaryDirectory() as folder:
        if text is None and values is not None:
            text = "".join(f"{name} {value}\n" for name, value in values.items())
        if text is not None:
            with open(os.path.join(folder, file_name), "w") as handle:
                handle.write(text)
        return run(script, folder)


def figures_of(result, figures):
    """The figures of a run that must have succeeded."""
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    return figures


def assert_fails(case, result, figures, message):
    """A run that must have failed with `message`, printing no figure."""
    case.assertNotEqual(result.returncode, 0)
    case.assertIn(message, result.stderr)
    case.assertEqual(result.stdout, "")
    case.assertEqual(figures, {})
