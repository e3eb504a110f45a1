"""Test logic against the model in Icarus, and its reset test, printing failures and reset_unknowns."""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, print_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULT = re.compile(r"^(\w+)\s*=\s*(.*)$")


def read_count(text, name):
    """The count that a bench printed as `name = N`, once, in `text`."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("error:"):
            raise MeasureError(f"the bench reported {line!r}")
        match = RESULT.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2).strip())
    if not values:
        raise MeasureError(f"no {name} line")
    if len(values) > 1:
        raise MeasureError(f"{len(values)} {name} lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise MeasureError(f"{name} reads {values[0]!r}, not a count")
    return int(values[0])


def simulate(name, top, sources, folder):
    """Compile `sources` with `top` as the top, run them, and return what the run printed."""
    for source in sources:
        if not os.path.isfile(source):
            raise MeasureError(f"{source}: file not found")
    image = os.path.join(folder, f"{name}.vvp")
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image, *sources],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasureError(f"{name}: compile failed\n{compiled.stderr.strip()}")
        run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    except FileNotFoundError as error:
        raise MeasureError(f"{error.filename} is not installed") from None
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"{name}: simulation failed with exit status {run.returncode}, "
                           f"see {os.path.join(folder, name + '.log')}\n{run.stdout.strip()[-2000:]}")
    return run.stdout


def figures(rtl, model, folder):
    bench = os.path.join(ROOT, "benches", "logic_tb.sv")
    reset = os.path.join(ROOT, "benches", "reset_tb.sv")
    failures = read_count(simulate("logic", "logic_tb", [bench, rtl, model], folder), "failures")
    unknowns = read_count(simulate("reset", "reset_tb", [reset, rtl], folder), "reset_unknowns")
    return [("failures", failures), ("reset_unknowns", unknowns)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "test_ctrl.sv"))
    parser.add_argument("--model", default=os.path.join(ROOT, "model", "kenduo.sv"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)
    print_figures(lambda: figures(arguments.rtl, arguments.model, arguments.out))


if __name__ == "__main__":
    main()
