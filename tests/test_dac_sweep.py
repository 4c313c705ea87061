import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import dac_sweep  # noqa: E402

BASE = {"cdac0": 1e-12, "cdac1": 1e-12, "cdac2": 1e-12, "cdac3": 1e-12, "ci1": 8e-12, "cs2": 0.25e-12}


class Mismatch(unittest.TestCase):
    def test_unit_sigma(self):
        # 0.5 pF at 2 fF/um^2 is 15.81 um square: 0.47 / 15.81 % = 0.0297 %
        sigma, side = dac_sweep.unit_sigma(0.5)
        self.assertAlmostEqual(side, 15.811, places=3)
        self.assertAlmostEqual(100 * sigma, 0.02973, places=5)
        self.assertAlmostEqual(dac_sweep.unit_sigma(1.0)[0] / sigma, 1 / math.sqrt(2), places=9)

    def test_drawn_units_and_ratio(self):
        normals = np.array([[1.0, 1.0], [-1.0, -1.0], [2.0, 0.0], [0.0, 0.0]])
        sigma, _ = dac_sweep.unit_sigma(0.5)
        parameters = dac_sweep.drawn_parameters(BASE, 0.5, normals)
        self.assertAlmostEqual(parameters["cdac0"] / 0.5e-12 - 1, sigma, places=12)
        self.assertAlmostEqual(parameters["cdac1"] / 0.5e-12 - 1, -sigma, places=12)
        self.assertAlmostEqual(parameters["cdac2"] / 0.5e-12 - 1, sigma, places=12)
        self.assertAlmostEqual(parameters["cdac3"], 0.5e-12, places=20)
        self.assertAlmostEqual(parameters["ci1"], 4e-12, places=20)
        self.assertEqual(parameters["cs2"], BASE["cs2"])
        self.assertEqual(BASE["cdac0"], 1e-12)

    def test_draws_fixed(self):
        self.assertTrue(np.array_equal(dac_sweep.unit_draws(5), dac_sweep.unit_draws(5)))
        self.assertEqual(dac_sweep.unit_draws(5).shape, (5, 4, 2))

    def test_three_sigma(self):
        # amplitudes 1e-4 and 3e-4: mean 2e-4, sample deviation 1.414e-4, 3 sigma at 6.243e-4
        levels = [20 * math.log10(1e-4), 20 * math.log10(3e-4)]
        self.assertAlmostEqual(dac_sweep.three_sigma_dbfs(levels), 20 * math.log10(6.2426e-4), places=3)
        self.assertGreater(dac_sweep.three_sigma_dbfs([-90.0, -80.0]), dac_sweep.three_sigma_dbfs([-90.0, -85.0]))
        self.assertGreater(dac_sweep.three_sigma_dbfs([-80.0, -90.0]), dac_sweep.three_sigma_dbfs([-85.0, -90.0]))


class Reading(unittest.TestCase):
    def test_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_parameters.txt"
            path.write_text("".join(f"{name} {value}\n" for name, value in BASE.items()))
            self.assertEqual(dac_sweep.read_parameters(path), BASE)

    def test_garbled_parameters_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_parameters.txt"
            path.write_text("cdac0 1e-12\ncdac1 one pF\n")
            with self.assertRaises(dac_sweep.SweepError):
                dac_sweep.read_parameters(path)
            path.write_text("cdac0 1e-12\n")
            with self.assertRaisesRegex(dac_sweep.SweepError, "has no cdac1"):
                dac_sweep.read_parameters(path)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(dac_sweep.SweepError, "found 0"):
                dac_sweep.find_parameters(folder)

    def test_command_refuses_too_few_draws(self):
        self.assertEqual(dac_sweep.main(["nowhere", "nowhere", "--draws", "1"]), 2)


if __name__ == "__main__":
    unittest.main()
