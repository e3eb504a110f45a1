import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from measure import MeasureError, print_figures, read_table  # noqa: E402

# as ngspice writes them with wr_singlescale and wr_vecnames
TRANSIENT = """ time                v(if_p)             v(if_n)            
 0.000000000000e+00  1.077125340497e+00  1.077125340497e+00 
 1.000000000000e-10  1.077125340497e+00  1.077125340000e+00 
 2.000000000000e-10  1.087125340497e+00  1.067125340000e+00 
"""
COMPLEX = """ frequency           i(vprobe)           i(vprobe)          
 1.000000000000e+03 -1.667785909376e-10 -1.452934398688e-05 
 1.122018454302e+03 -2.099606223416e-10 -1.630203617436e-05 
"""
UNNAMED = """ 0.0000000000e+00 -1.0993528769e-02 
 1.0000000000e-11 -1.0990000000e-02 
 2.5000000000e-11 -1.0980000000e-02 
"""


def read(text, **options):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "table.txt")
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)
        return read_table(path, **options)


class KnownTables(unittest.TestCase):

    def test_named_columns(self):
        table = read(TRANSIENT, header=("time", "v(if_p)", "v(if_n)"))
        self.assertEqual(table.shape, (3, 3))
        self.assertEqual(table[1, 0], 1e-10)
        self.assertEqual(table[2, 1], 1.087125340497)
        self.assertEqual(table[2, 2], 1.06712534)

    def test_complex_vector_named_twice(self):
        table = read(COMPLEX, header=["frequency", "i(vprobe)", "i(vprobe)"])
        self.assertEqual(table.shape, (2, 3))
        self.assertEqual(table[0, 2], -1.452934398688e-05)

    def test_unnamed_columns(self):
        table = read(UNNAMED, columns=2)
        self.assertEqual(table.shape, (3, 2))
        self.assertEqual(table[2, 0], 2.5e-11)
        self.assertEqual(table[0, 1], -1.0993528769e-02)

    def test_one_row_where_one_is_enough(self):
        text = " frequency v(x2.cm) v(x2.cm)\n 1e3 6.3e3 5.4e-2\n"
        table = read(text, header=("frequency", "v(x2.cm)", "v(x2.cm)"), minimum_rows=1)
        self.assertEqual(table.tolist(), [[1e3, 6.3e3, 5.4e-2]])

    def test_blank_lines_skipped(self):
        table = read("\n" + TRANSIENT.replace("\n 1.0", "\n\n 1.0"), header=("time", "v(if_p)", "v(if_n)"))
        self.assertEqual(table.shape, (3, 3))


class BadTables(unittest.TestCase):

    HEADER = ("time", "v(if_p)", "v(if_n)")

    def assertFails(self, text, message, **options):
        options = options or {"header": self.HEADER}
        with self.assertRaises(MeasureError) as caught:
            read(text, **options)
        self.assertIn(message, str(caught.exception))

    def test_missing_file(self):
        self.assertFails(None, "file not found")

    def test_empty_file(self):
        self.assertFails("", "empty file")
        self.assertFails("\n\n", "empty file")

    def test_header_only(self):
        self.assertFails(TRANSIENT.splitlines()[0] + "\n", "0 rows, expected at least 2")

    def test_too_few_rows(self):
        self.assertFails("\n".join(TRANSIENT.splitlines()[:2]) + "\n", "1 rows, expected at least 2")
        self.assertFails(TRANSIENT, "3 rows, expected at least 4", header=self.HEADER,
                         minimum_rows=4)

    def test_other_names(self):
        self.assertFails(TRANSIENT.replace("v(if_n)", "v(if_m)"), "columns are")
        self.assertFails(TRANSIENT, "columns are", header=("time", "v(if_n)", "v(if_p)"))

    def test_names_missing(self):
        self.assertFails(UNNAMED, "columns are", header=("time", "vdiff"))

    def test_names_where_none_are_written(self):
        self.assertFails(TRANSIENT, "not a number", columns=3)

    def test_row_cut_short(self):
        lines = TRANSIENT.splitlines()
        lines[2] = lines[2][:40]
        self.assertFails("\n".join(lines) + "\n", ":3: 2 columns, expected 3")

    def test_extra_column(self):
        self.assertFails(UNNAMED, "2 columns, expected 3", columns=3)

    def test_garbled_number(self):
        self.assertFails(TRANSIENT.replace("1.087125340497e+00", "1.087125340497x+00"),
                         ":4: not a number")

    def test_not_finite(self):
        for word in ("nan", "-nan", "inf"):
            with self.subTest(word=word):
                self.assertFails(TRANSIENT.replace("1.067125340000e+00", word), "not finite")

    def test_scale_must_rise(self):
        self.assertFails(TRANSIENT.replace("2.000000000000e-10", "1.000000000000e-10"),
                         "time does not increase")
        self.assertFails(TRANSIENT.replace("2.000000000000e-10", "0.500000000000e-10"),
                         "time does not increase")
        self.assertFails(UNNAMED.replace("2.5000000000e-11", "0.5000000000e-11"),
                         "scale does not increase", columns=2)

    def test_header_or_count(self):
        with self.assertRaises(ValueError):
            read(TRANSIENT)
        with self.assertRaises(ValueError):
            read(TRANSIENT, header=self.HEADER, columns=3)



class PrintedFigures(unittest.TestCase):
    def test_figures_printed_in_order(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            print_figures(lambda: [("cg_db", "8.872"), ("idd_ma", "6.04")])
        self.assertEqual(output.getvalue(), "cg_db = 8.872\nidd_ma = 6.04\n")

    def test_failure_prints_no_figure(self):
        def produce():
            raise MeasureError("no tone found")
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            with self.assertRaises(SystemExit) as stop:
                print_figures(produce)
        self.assertEqual(stop.exception.code, 1)
        self.assertEqual(output.getvalue(), "")
        self.assertIn("no tone found", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
