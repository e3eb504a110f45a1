import json
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_table  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "datasheet_table.py")
CONFIG = os.path.join(ROOT, "signoff", "kenduo.toml")
PENDING = ("model_iip3", "model_agreement", "logic_bench", "logic_reset",
           "logic_setup_slack", "logic_hold_slack", "logic_route_violations")


def nominal(row, unit, tt, slow, fast):
    return [(row, "tt", tt, unit), (row, "slow", slow, unit), (row, "fast", fast, unit)]


def sampled(row, unit, corner, values):
    return [(row, f"{corner} sample {number}", value, unit) for number, value in enumerate(values, 1)]


def run_values(gain=(8.5, 7.25, 9.75), rejection_samples=(36.0, 31.5, 44.0)):
    return (
        nominal("conversion_gain", "dB", *gain)
        + [("conversion_gain_typical", "tt", gain[0], "dB")]
        + nominal("lo_rejection", "dB", 70.0, 72.0, 55.5)
        + sampled("lo_rejection_mismatch", "dB", "tt", rejection_samples)
        + [("if_offset", "tt, sigma of 30 samples", 7.0, "mV")]
        + [("if_offset_corners", "slow, sigma of 30 samples", 7.5, "mV"),
           ("if_offset_corners", "fast, sigma of 30 samples", 6.5, "mV")]
        + [("supply_current", "tt", 6.0, "mA")]
        + nominal("powerup_if_cm", "mV", 0.02, 0.6, 0.1)
        + nominal("cmfb_stability", "deg", 92.0, 94.0, 90.0)
        + nominal("startup_fast_ramp", "", 1.0, 0.98, 1.0)
        + nominal("startup_slow_ramp", "", 1.0, 1.0, 1.02)
        + nominal("lo_gate_high", "V", 1.8, 1.6, 2.0)
        + nominal("lo_gate_crossing", "V", 1.1, 0.9, 1.2)
        + nominal("lo_gate_crossing_q", "V", 1.1, 0.85, 1.25)
        + sampled("test_states", "", "tt", [4, 4, 4])
        + sampled("test_states_corners", "", "slow", [4, 3, 4])
        + sampled("test_states_corners", "", "fast", [4, 4, 4])
        + nominal("noise_figure", "dB", 18.5, 17.5, 20.0)
    )


def items(pending=PENDING):
    names = {row for row, _, _, _ in run_values()} | set(PENDING)
    listed = []
    for name in sorted(names):
        if name == "noise_figure":
            continue
        item = {"name": name, "status": "pass", "text": "..."}
        if name in pending:
            item = {"name": name, "status": "fail", "text": "no bench yet", "pending": "not built yet"}
        listed.append(item)
    return listed


def report(spec_items=None, name="kenduo"):
    return {
        "name": name, "verdict": "OPEN",
        "checks": {"spec": {"status": "open", "items": items() if spec_items is None else spec_items,
                            "notes": ["stretch row noise_figure, missed on the schematic: 20 dB (at most 15) at fast"]}},
    }


def write_run(folder, values=None, report_text=None, csv_text=None, idd=(6.0, 3.5, 9.9), if_cm=(1.08, 0.97, 1.18)):
    os.makedirs(os.path.join(folder, "spec"))
    if report_text is None:
        report_text = json.dumps(report())
    if report_text is not False:
        with open(os.path.join(folder, "report.json"), "w") as handle:
            handle.write(report_text)
    if csv_text is None:
        lines = ["row,where,value,unit,netlist"]
        for row, where, value, unit in run_values() if values is None else values:
            where = f'"{where}"' if "," in where else where
            lines.append(f"{row},{where},{value},{unit},schematic")
        csv_text = "\n".join(lines) + "\n"
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write(csv_text)
    for corner, current, mode in zip(datasheet_table.CORNERS, idd, if_cm):
        os.makedirs(os.path.join(folder, "spec", "conv", corner))
        with open(os.path.join(folder, "spec", "conv", corner, "post.log"), "w") as handle:
            handle.write("cg_db = 8.8\n" + (f"idd_ma = {current}\n" if current is not None else "")
                         + f"if_cm_v = {mode}\nif_drift_mv = 0.0\n")


def cells_of(folder):
    """The analog table's cells by parameter."""
    _, spec_items = datasheet_table.read_report(os.path.join(folder, "report.json"))
    values = datasheet_table.read_values(os.path.join(folder, "spec", "values.csv"))
    limits = datasheet_table.read_limits(CONFIG)
    cells = datasheet_table.table_lines(datasheet_table.ANALOG, values, spec_items, limits, folder)
    return {cell[0]: cell[1:] for cell in cells}


def table(**options):
    with tempfile.TemporaryDirectory() as folder:
        write_run(folder, **options)
        return cells_of(folder)


def script(**options):
    with tempfile.TemporaryDirectory() as folder:
        write_run(folder, **options)
        return subprocess.run([sys.executable, SCRIPT, folder, "8a2fa1e", "--config", CONFIG],
                              capture_output=True, text=True, cwd=ROOT)


class KnownRun(unittest.TestCase):

    def test_gain_over_corners(self):
        cells = table()["Conversion gain"]
        self.assertEqual(cells[1:8], ["7.25", "8.50", "9.75", "dB", "at least 6", "extracted core", "met"])

    def test_extremes_in_either_order(self):
        cells = table(values=run_values(gain=(8.5, 9.75, 7.25)))["Conversion gain"]
        self.assertEqual(cells[1:4], ["7.25", "8.50", "9.75"])

    def test_offset_sigma_from_two_rows(self):
        cells = table()["IF offset, standard deviation"]
        self.assertEqual(cells[1:5], ["6.50", "7.00", "7.50", "mV"])

    def test_worst_sample_in_either_order(self):
        for samples in ((36.0, 31.5, 44.0), (44.0, 36.0, 31.5)):
            cells = table(values=run_values(rejection_samples=samples))["1.22 GHz rejection with mismatch"]
            self.assertEqual(cells[1:4], ["31.5", "", "44.0"])

    def test_test_states_least_sample(self):
        cells = table()["Test states with the expected sign"]
        self.assertEqual(cells[1:4], ["3", "", "4"])

    def test_supply_current_from_post_logs(self):
        cells = table()["Supply current"]
        self.assertEqual(cells[1:6], ["3.50", "6.00", "9.90", "mA", "at most 11 at tt"])
        cells = table(idd=(6.0, 9.9, 3.5))["Supply current"]
        self.assertEqual(cells[1:4], ["3.50", "6.00", "9.90"])

    def test_if_common_mode_has_no_limit(self):
        cells = table()["IF common mode"]
        self.assertEqual(cells[1:8], ["0.970", "1.080", "1.180", "V", "", "extracted core", ""])

    def test_startup_range_limit(self):
        cells = table()["Bias start-up ratio, fast ramp"]
        self.assertEqual(cells[1:8], ["0.980", "1.000", "1.000", "", "0.9 to 1.1", "bias schematic", "met"])

    def test_stretch_row_missed(self):
        cells = table()["DSB noise figure (estimate, stretch)"]
        self.assertEqual(cells[5:8], ["at most 15 (stretch)", "extracted core", "missed"])

    def test_pending_model_row(self):
        cells = table()["IIP3"]
        self.assertEqual(cells[1:8], ["not in this run", "", "", "dBm", "at least -8", "model", "open"])

    def test_script_writes_both_tables(self):
        result = script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("generated by scripts/datasheet_table.py", result.stdout)
        self.assertIn("at commit 8a2fa1e", result.stdout)
        self.assertEqual(result.stdout.count(".. list-table::"), 2)


class BadRuns(unittest.TestCase):

    def assert_fails(self, message, **options):
        result = script(**options)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_report(self):
        self.assert_fails("report.json: file not found", report_text=False)

    def test_garbled_report(self):
        self.assert_fails("not a sign-off report", report_text='{"name": "kenduo", "checks": {}}')
        self.assert_fails("report.json", report_text="SIGNOFF OPEN")

    def test_report_of_another_design(self):
        self.assert_fails("not kenduo", report_text=json.dumps(report(name="kenduo_core")))

    def test_missing_values(self):
        self.assert_fails("header is None", csv_text="")

    def test_garbled_value(self):
        values = run_values()
        values[0] = ("conversion_gain", "tt", "8.5 dB", "dB")
        self.assert_fails("not a number", values=values)

    def test_garbled_where(self):
        values = run_values()
        values[0] = ("conversion_gain", "tt at 1.8 V", 8.5, "dB")
        self.assert_fails("cannot read row", values=values)

    def test_missing_corner(self):
        values = [value for value in run_values() if value[:2] != ("lo_rejection", "slow")]
        self.assert_fails("no value at slow", values=values)

    def test_corner_twice(self):
        self.assert_fails("2 values at tt", values=run_values() + [("cmfb_stability", "tt", 91.0, "deg")])

    def test_row_missing_and_not_pending(self):
        values = [value for value in run_values() if value[0] != "cmfb_stability"]
        self.assert_fails("CMFB phase margin: no value for cmfb_stability", values=values)

    def test_model_row_missing_once_no_longer_pending(self):
        self.assert_fails("IIP3: no value for model_iip3", report_text=json.dumps(report(items(pending=PENDING[1:]))))

    def test_missing_post_log_figure(self):
        self.assert_fails("0 values of idd_ma", idd=(6.0, None, 9.9))

    def test_not_a_commit(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder)
            result = subprocess.run([sys.executable, SCRIPT, folder, "HEAD", "--config", CONFIG],
                                    capture_output=True, text=True, cwd=ROOT)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("is not a commit", result.stderr)


class Reading(unittest.TestCase):

    def test_where_forms(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "values.csv")
            with open(path, "w") as handle:
                handle.write('row,where,value,unit,netlist\na,tt,1.5,dB,schematic\n'
                             'b,slow sample 12,2,,schematic\nc,"fast, sigma of 30 samples",7.25,mV,schematic\n')
            values = datasheet_table.read_values(path)
        self.assertEqual([(value.row, value.corner, value.sample, value.statistic, value.value) for value in values],
                         [("a", "tt", 0, "", 1.5), ("b", "slow", 12, "", 2.0), ("c", "fast", 0, "sigma", 7.25)])

    def test_printed_value_once(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "post.log")
            with open(path, "w") as handle:
                handle.write("idd_ma = 6.0409\nidd_ma = 6.1\n")
            with self.assertRaisesRegex(MeasureError, "2 values of idd_ma"):
                datasheet_table.read_printed(path, "idd_ma")

    def test_limits_include_the_locked_file(self):
        limits = datasheet_table.read_limits(CONFIG)
        self.assertEqual(limits["conversion_gain"]["min"], 6)
        self.assertEqual(datasheet_table.limit_text(limits["startup_fast_ramp"]), "0.9 to 1.1")
        self.assertEqual(datasheet_table.limit_text(limits["supply_current"]), "at most 11 at tt")


if __name__ == "__main__":
    unittest.main()
