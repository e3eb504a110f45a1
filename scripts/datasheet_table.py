"""The datasheet's characteristics tables, from the spec values of a sign-off run."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "slow", "fast")
WHERE = re.compile(r"^(?P<corner>\w+)(?: sample (?P<sample>\d+)|, (?P<statistic>\w+) of (?P<count>\d+) samples)?$")


@dataclass
class Line:
    parameter: str
    conditions: str
    netlist: str
    rows: tuple = ()
    figure: str = ""
    limit_row: str = ""
    corners: tuple = CORNERS
    samples: bool = False
    digits: int = 2
    unit: str = ""


ANALOG = [
    Line("Conversion gain", "RF port to differential IF, -30 dBm at 2.42 GHz, IF 20 MHz",
         "extracted core", rows=("conversion_gain",), digits=2),
    Line("1.22 GHz rejection", "response to 1.22 GHz below that to 2.42 GHz, both at the 20 MHz IF",
         "extracted core", rows=("lo_rejection",), digits=1),
    Line("1.22 GHz rejection with mismatch", "as above, 10 mismatch samples at tt",
         "extracted core", rows=("lo_rejection_mismatch",), corners=("tt",), samples=True, digits=1),
    Line("IF offset, standard deviation", "untrimmed, LO running, RF port terminated, 30 mismatch samples",
         "extracted core", rows=("if_offset", "if_offset_corners"), digits=2),
    Line("Supply current", "LO running, -30 dBm RF",
         "extracted core", figure="conv.idd_ma", limit_row="supply_current", digits=2, unit="mA"),
    Line("IF common mode", "LO running, -30 dBm RF",
         "extracted core", figure="conv.if_cm_v", digits=3, unit="V"),
    Line("IF common mode after power-up", "error 400 ns after a 100 ns supply ramp, LO running",
         "extracted core", rows=("powerup_if_cm",), digits=3),
    Line("CMFB phase margin", "double injection, whole circuit, LO switches frozen",
         "extracted core", rows=("cmfb_stability",), digits=1),
    Line("Bias start-up ratio, fast ramp", "reference current after a 100 ns ramp over its intended value",
         "bias schematic", rows=("startup_fast_ramp",), digits=3),
    Line("Bias start-up ratio, slow ramp", "the same after a 1 ms ramp",
         "bias schematic", rows=("startup_slow_ramp",), digits=3),
    Line("Switch gate high level", "lowest of the four LO switch gates",
         "LO chain schematic", rows=("lo_gate_high",), digits=3),
    Line("Switch gate crossing, I", "level at which the complementary gates cross",
         "LO chain schematic", rows=("lo_gate_crossing",), digits=3),
    Line("Switch gate crossing, Q", "level at which the complementary gates cross",
         "LO chain schematic", rows=("lo_gate_crossing_q",), digits=3),
    Line("Test states with the expected sign", "10 mismatch samples at each corner",
         "extracted core", rows=("test_states", "test_states_corners"), samples=True, digits=0),
    Line("DSB noise figure (estimate, stretch)", ".noise with the LO switches frozen",
         "extracted core", rows=("noise_figure",), digits=1),
    Line("IIP3", "input-referred, 50 ohm, tones at 2.42 and 2.421 GHz",
         "model", rows=("model_iip3",), digits=1),
    Line("Conversion gain error of the model", "model against the extracted core",
         "model, extracted core", rows=("model_agreement",), digits=2),
]

LOGIC = [
    Line("Self-checking bench failures", "real-number model with the test logic",
         "RTL and model", rows=("logic_bench",), corners=("tt",), digits=0),
    Line("Unknown outputs after reset", "Icarus reset test",
         "RTL", rows=("logic_reset",), corners=("tt",), digits=0),
    Line("Setup slack", "sky130hd, slow and fast corners, 5 % derate, 50 MHz",
         "routed test logic", rows=("logic_setup_slack",), corners=("tt",), digits=2),
    Line("Hold slack", "sky130hd, slow and fast corners, 5 % derate",
         "routed test logic", rows=("logic_hold_slack",), corners=("tt",), digits=2),
    Line("Routing violations", "detailed router's final count",
         "routed test logic", rows=("logic_route_violations",), corners=("tt",), digits=0),
]


@dataclass
class Value:
    row: str
    corner: str
    sample: int
    statistic: str
    value: float
    unit: str


def read_values(path):
    """The values.csv of a run as a list of Value, every line parsed."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    values = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise MeasureError(f"{path}: header is {header}, expected row,where,value,unit,netlist")
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 5")
            row, where, text, unit, _ = fields
            match = WHERE.match(where)
            if not row or not match:
                raise MeasureError(f"{path}:{number}: cannot read row {row!r} at {where!r}")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {text!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {row} is {text}")
            sample = int(match["sample"]) if match["sample"] else 0
            values.append(Value(row, match["corner"], sample, match["statistic"] or "", value, unit))
    return values


def read_report(path):
    """Status, pending reason and stretch verdict of each spec row of a run's report.json."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    try:
        with open(path) as handle:
            report = json.load(handle)
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec.get("notes", [])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: not a sign-off report with a spec check ({error!r})") from None
    for note in notes:
        match = re.match(r"stretch row (\w+), (met|missed)\b", note)
        if match:
            items[match[1]] = {"name": match[1], "status": match[2], "stretch": True}
    return report, items


def read_printed(path, name):
    """The value printed as `name = value` in a post script's log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: file not found")
    found = []
    with open(path) as handle:
        for line in handle:
            key, sign, text = line.partition("=")
            if sign and key.strip() == name:
                try:
                    found.append(float(text))
                except ValueError:
                    raise MeasureError(f"{path}: not a number in {line.strip()!r}") from None
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} values of {name}, expected one")
    if not math.isfinite(found[0]):
        raise MeasureError(f"{path}: {name} is {found[0]}")
    return found[0]


def read_limits(config):
    """Each [[spec]] row of a configuration and its includes, by name."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(config)))
    rows = {}
    pending = [config]
    while pending:
        path = pending.pop()
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: file not found")
        with open(path, "rb") as handle:
            try:
                data = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise MeasureError(f"{path}: {error}") from None
        if "include" in data:
            pending.append(os.path.join(root, data["include"]))
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row, corners=CORNERS):
    if row is None:
        return ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    else:
        text = f"at most {high:g}"
    judged = row.get("corners") or CORNERS
    if set(judged) < set(corners):
        text += " at " + ", ".join(judged)
    if row.get("stretch"):
        text += " (stretch)"
    return text


def status_text(items, rows):
    states = []
    for name in rows:
        item = items.get(name)
        if item is None:
            raise MeasureError(f"the report has no spec item {name}")
        if item.get("pending"):
            states.append("open")
        elif item.get("stretch"):
            states.append(item["status"])
        else:
            states.append({"pass": "met", "fail": "missed"}.get(item["status"], item["status"]))
    for word in ("missed", "open", "failed", "error"):
        if word in states:
            return word
    return "met" if states else ""


def line_values(line, values, folder):
    """Each value of a line with its corner and sample, or an empty list when no row has one."""
    if line.figure:
        bench, name = line.figure.split(".")
        return [(corner, 0, read_printed(os.path.join(folder, "spec", bench, corner, "post.log"), name))
                for corner in line.corners]
    found = [(value.corner, value.sample, value.value) for value in values if value.row in line.rows]
    for corner, _, _ in found:
        if corner not in line.corners:
            raise MeasureError(f"{line.parameter}: a value at {corner}, which is not one of {', '.join(line.corners)}")
    if not found:
        return []
    for corner in line.corners:
        at_corner = [sample for where, sample, _ in found if where == corner]
        if not at_corner:
            raise MeasureError(f"{line.parameter}: no value at {corner}")
        if not line.samples and len(at_corner) != 1:
            raise MeasureError(f"{line.parameter}: {len(at_corner)} values at {corner}, expected one")
        if line.samples and (0 in at_corner or len(set(at_corner)) != len(at_corner)):
            raise MeasureError(f"{line.parameter}: samples at {corner} are {sorted(at_corner)}")
    return found


def span(line, found):
    """Least, typical and greatest value of a line: over corners, typical at tt; over samples, no typical."""
    numbers = [value for _, _, value in found]
    typical = None
    if not line.samples:
        typical = next(value for corner, _, value in found if corner == "tt") if "tt" in line.corners else None
    return min(numbers), typical, max(numbers)


def unit_of(line, values, limits):
    units = {value.unit for value in values if value.row in line.rows}
    if line.limit_row:
        units.add(limits.get(line.limit_row, {}).get("unit", ""))
    units.add(line.unit)
    units.discard("")
    if len(units) > 1:
        raise MeasureError(f"{line.parameter}: rows in {', '.join(sorted(units))}")
    return units.pop() if units else ""


def table_lines(lines, values, items, limits, folder):
    """The cells of each line: parameter, conditions, min, typ, max, unit, limit, netlist, sign-off."""
    cells = []
    for line in lines:
        rows = line.rows or ((line.limit_row,) if line.limit_row else ())
        limit_row = limits.get(line.limit_row or (line.rows[0] if line.rows else ""))
        if (line.limit_row or line.rows) and limit_row is None:
            raise MeasureError(f"{line.parameter}: the configuration has no row {line.limit_row or line.rows[0]}")
        found = line_values(line, values, folder)
        status = status_text(items, rows)
        unit = unit_of(line, values, limits)
        if not found:
            if not all(items.get(row, {}).get("pending") for row in line.rows):
                raise MeasureError(f"{line.parameter}: no value for {', '.join(line.rows)}, and it is not pending")
            numbers = ["not in this run", "", ""]
            unit = unit or limit_row.get("unit", "")
        else:
            numbers = ["" if number is None else f"{number:.{line.digits}f}" for number in span(line, found)]
        cells.append([line.parameter, line.conditions, *numbers, unit, limit_text(limit_row, line.corners), line.netlist, status])
    return cells


def rst_table(title, cells):
    header = ["parameter", "conditions", "min", "typ", "max", "unit", "limit", "netlist", "sign-off"]
    text = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 18 30 7 7 7 5 12 10 7", ""]
    for row in [header] + cells:
        text.append(f"   * - {row[0]}")
        text.extend(f"     - {cell}" if cell else "     -" for cell in row[1:])
    return text


def generate(folder, commit, config):
    report, items = read_report(os.path.join(folder, "report.json"))
    if report.get("name") != "kenduo":
        raise MeasureError(f"{folder}: the report is of {report.get('name')!r}, not kenduo")
    values = read_values(os.path.join(folder, "spec", "values.csv"))
    limits = read_limits(config)
    run = f"``signoff run signoff/kenduo.toml`` at commit {commit}"
    text = [
        f".. generated by scripts/datasheet_table.py from the run of commit {commit}; edit the script, not this file",
        "",
        f".. |run| replace:: {run}",
        "",
        f"The tables below are generated by scripts/datasheet_table.py from {run}, "
        f"whose verdict was SIGNOFF {report.get('verdict', '?')}. "
        "The minimum and maximum are taken over the tt, slow and fast corners, and the typical value is the one at tt. "
        "A row with mismatch samples gives the least and greatest sample instead.",
        "",
    ]
    text += rst_table(f"Electrical characteristics, {run}",
                      table_lines(ANALOG, values, items, limits, folder))
    text += [""]
    text += rst_table(f"Test logic, {run}", table_lines(LOGIC, values, items, limits, folder))
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run folder, such as build/signoff/kenduo")
    parser.add_argument("commit", help="the commit that the run was made from")
    parser.add_argument("--config", default="signoff/kenduo.toml")
    parser.add_argument("--output", help="the file to write; standard output if none")
    arguments = parser.parse_args()
    if not re.fullmatch(r"[0-9a-f]{7,40}", arguments.commit):
        parser.error(f"{arguments.commit!r} is not a commit")
    try:
        text = generate(arguments.run, arguments.commit, arguments.config)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    if arguments.output:
        with open(arguments.output, "w") as handle:
            handle.write(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()
