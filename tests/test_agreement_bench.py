import math
import os
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import agreement_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

RF_START = 100e-9
PORT = 9.9e-3


def write_run(folder, if_amplitude, drift=0.0):
    """A conv transient: port tone from 100 ns, IF tone at 20 MHz with a ramp of `drift` V
    from the first half of the 150 to 350 ns window to the second."""
    time = numpy.arange(0, RF_START + 250e-9 + 1e-12, 4e-12)
    ramp = 2 * drift * (time - RF_START - 50e-9) / 200e-9
    vif = 2e-3 + if_amplitude * numpy.sin(2 * math.pi * 20e6 * time + 0.7) + ramp
    vrf = PORT * numpy.sin(2 * math.pi * 2.42e9 * (time - RF_START)) * (time > RF_START)
    columns = numpy.column_stack([time, vif, numpy.full_like(time, 1.08), vrf, numpy.full_like(time, -6e-3)])
    numpy.savetxt(os.path.join(folder, "conv_wanted.txt"), columns)
    with open(os.path.join(folder, "conv_values.txt"), "w") as handle:
        handle.write(f"rf_start {RF_START:g}\n")


class TransistorGain(unittest.TestCase):
    def test_known_gain(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, PORT * 10 ** (8.87 / 20))
            gain, drift = agreement_bench.read_transistor_gain(folder)
        self.assertAlmostEqual(gain, 8.87, delta=0.01)
        self.assertLess(abs(drift), 1e-6)

    def test_drifting_if_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, PORT * 10 ** (8.87 / 20), drift=0.3e-3)
            with self.assertRaises(MeasureError):
                agreement_bench.read_transistor_gain(folder)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                agreement_bench.read_transistor_gain(folder)


class Error(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(agreement_bench.gain_error(9.13, 8.87), 0.26, places=9)
        self.assertAlmostEqual(agreement_bench.gain_error(8.87, 9.13), 0.26, places=9)


if __name__ == "__main__":
    unittest.main()
