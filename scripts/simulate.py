"""Running ngspice decks and the Icarus model from a command bench, and failing when a run fails."""

import os
import re
import subprocess

from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# lines of an ngspice log that void its results
SPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                         r"unable to open|no such vector|could not find include file|unknown subckt",
                         re.IGNORECASE)


class Corner:
    """The run folder and corner that the sign-off command gives a command bench."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise MeasureError(f"not run by the sign-off command: {', '.join(missing)} not set")
        self.folder = environment["SIGNOFF_DIR"]
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.name = environment["SIGNOFF_CORNER"]
        try:
            self.vdd = float(environment["SIGNOFF_VDD"])
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is {environment['SIGNOFF_VDD']!r}") from None
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: file not found")

    def path(self, name):
        return os.path.join(self.folder, name)


def spice_errors(text):
    return [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]


def run_deck(corner, deck, name, parameters=None, minutes=20):
    """Run `deck` (a path under the project) in the corner's folder, after its header and cells.

    The deck's title line stays first, and the corner's header, netlist and `parameters` follow it.
    Returns the log's text. Any ngspice error, a non-zero exit or a time-out raises MeasureError.
    """
    source = os.path.join(ROOT, deck)
    if not os.path.isfile(source):
        raise MeasureError(f"{deck}: file not found")
    with open(source) as handle:
        lines = handle.read().split("\n")
    settings = [f".param {key}={value!r}" for key, value in (parameters or {}).items()]
    text = "\n".join([lines[0], f'.include "{corner.header}"', f'.include "{corner.netlist}"', *settings, *lines[1:]])
    path = corner.path(f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)

    log = corner.path(f"{name}.log")
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", path], stdout=handle, stderr=subprocess.STDOUT,
                                  cwd=corner.folder, timeout=minutes * 60)
    except FileNotFoundError:
        raise MeasureError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {minutes} minutes; see {log}") from None
    with open(log, errors="replace") as handle:
        output = handle.read()
    errors = spice_errors(output)
    if errors:
        raise MeasureError(f"{name}: ngspice failed: {errors[0]}; see {log}")
    if done.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {done.returncode}; see {log}")
    return output


def run_model(folder, top, parameters, name, plusargs=(), minutes=5):
    """Compile the model with the testbench top `top` (a module in model/) and run it in `folder`.

    `parameters` are the top's parameters by name. Returns the run's printed text.
    """
    sources = [os.path.join(ROOT, "model", "kenduo.sv"), os.path.join(ROOT, "model", f"{top}.sv")]
    for source in sources:
        if not os.path.isfile(source):
            raise MeasureError(f"{source}: file not found")
    program = os.path.join(folder, f"{name}.vvp")
    command = ["iverilog", "-g2012", "-s", top, "-o", program]
    command += [f"-P{top}.{key}={value!r}" for key, value in parameters.items()]
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        for step in (command + sources, ["vvp", "-n", program, *plusargs]):
            handle.write(" ".join(step) + "\n")
            handle.flush()
            try:
                done = subprocess.run(step, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                      cwd=folder, timeout=minutes * 60)
            except FileNotFoundError:
                raise MeasureError(f"{step[0]} not found") from None
            except subprocess.TimeoutExpired:
                raise MeasureError(f"{name}: {step[0]} ran past {minutes} minutes; see {log}") from None
            handle.write(done.stdout)
            failed = [line for line in done.stdout.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
            if done.returncode != 0 or failed:
                reason = failed[0] if failed else f"exit code {done.returncode}"
                raise MeasureError(f"{name}: {step[0]} failed: {reason}; see {log}")
    return done.stdout
