import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import iip3  # noqa: E402
import tone  # noqa: E402
from measure import read_table  # noqa: E402
from simulate import run_model  # noqa: E402

PARAMETERS = {"PORT_GAIN": 0.9, "G1": 8e-3, "G3": 0.0, "EFFICIENCY": 0.5, "LOAD": 1000.0, "POLE": 100e6}


def tones(folder, **settings):
    output = os.path.join(folder, "tones.txt")
    run_model(folder, "kenduo_tones", dict(PARAMETERS, **settings), "tones", [f"+out={output}"])
    return read_table(output, columns=3).T


def gain_db(folder, **settings):
    time, difference, port = tones(folder, TONE_START=100e-9, STOP=350.01e-9, AMPLITUDE_2=0.0, **settings)
    output = tone.amplitude(time, difference, 20e6, 150e-9, 350e-9)
    return 20 * math.log10(output / tone.amplitude(time, port, 2.42e9, 150e-9, 350e-9))


class ConversionGain(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_equation(self):
        expected = 0.9 * 2 / math.pi * 0.5 * 8e-3 * 1000 / math.sqrt(1 + (20e6 / 100e6) ** 2)
        self.assertAlmostEqual(gain_db(self.folder), 20 * math.log10(expected), delta=0.05)

    def test_efficiency_scales_gain(self):
        self.assertAlmostEqual(gain_db(self.folder, EFFICIENCY=1.0) - gain_db(self.folder), 6.02, delta=0.05)

    def test_intercept_of_cubic(self):
        # gate intercept sqrt(4/3 G1/|G3|) = 0.4 V, so 0.444 V at the port: +2.95 dBm
        g3 = -4 / 3 * 8e-3 / 0.4 ** 2
        level = -25.0
        time, difference, _ = tones(self.folder, G3=g3, TONE_START=0.0, STOP=1.06e-6, WRITE_START=40e-9,
                                    AMPLITUDE_1=iip3.amplitude_of(level), AMPLITUDE_2=iip3.amplitude_of(level))
        intercepts = iip3.level_intercepts(level, iip3.if_levels(time, difference, 50e-9))
        expected = iip3.dbm(0.4 / 0.9)
        for value in intercepts:
            self.assertAlmostEqual(value, expected, delta=0.1)

    def test_missing_output_name_fails(self):
        with self.assertRaises(Exception):
            run_model(self.folder, "kenduo_tones", PARAMETERS, "tones")


class TestStates(unittest.TestCase):
    def test_sequence(self):
        with tempfile.TemporaryDirectory() as folder:
            program = os.path.join(folder, "states.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", program, os.path.join(ROOT, "model", "kenduo.sv"),
                            os.path.join(HERE, "cases", "kenduo_states_tb.sv")], check=True)
            lines = subprocess.run(["vvp", "-n", program], capture_output=True, text=True,
                                   check=True).stdout.splitlines()
        found = {line.split()[0] + (line.split()[1] if line.startswith("state") else ""): line.split()
                 for line in lines if line.split()}
        # unknown decisions before the first strobe, no IF difference without lo or offset
        self.assertEqual(found["idle"][3:], ["x", "x"])
        self.assertAlmostEqual(float(found["idle"][1]), 0.0, places=9)
        self.assertAlmostEqual(float(found["idle"][2]), 1.08, places=6)
        # (8 mS x 50 mV - 0.1 A/V^3 x (50 mV)^3) x 1 kohm, the switches static, so no efficiency
        for state, sign in ((0, 1), (1, -1), (2, -1), (3, 1)):
            words = found[f"state{state}"]
            self.assertAlmostEqual(float(words[2]), sign * 0.3875, delta=1e-3)
            self.assertEqual(words[4:], ["1", "0"] if sign > 0 else ["0", "1"])
        self.assertEqual(found["register"][1], "1001")


if __name__ == "__main__":
    unittest.main()
