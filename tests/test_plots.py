"""Known-answer tests of the figures that tools/plots.py reads off its runs."""
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


def two_pole_loop(f, dc_db, pole1, pole2):
    h = 10 ** (dc_db / 20) / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))
    return 20 * np.log10(np.abs(h)), np.degrees(np.unwrap(np.angle(h)))


class Crossover(unittest.TestCase):
    f = np.logspace(0, 9, 20 * 9 + 1)

    def test_two_pole_loop(self):
        # 100 dB at DC, poles at 100 Hz and 10 MHz: unity near 7.86 MHz, PM 51.8 deg
        gain, phase = two_pole_loop(self.f, 100, 100, 10e6)
        unity, margin = plots.crossover(self.f, gain, phase)
        self.assertAlmostEqual(unity / 7.862e6, 1, delta=0.01)
        self.assertAlmostEqual(margin, 51.8, delta=0.5)

    def test_second_pole_moves_margin_the_right_way(self):
        near = plots.crossover(self.f, *two_pole_loop(self.f, 100, 100, 5e6))[1]
        far = plots.crossover(self.f, *two_pole_loop(self.f, 100, 100, 50e6))[1]
        self.assertLess(near, far)
        self.assertGreater(far, 75)

    def test_no_crossing_fails(self):
        gain, phase = two_pole_loop(self.f, -10, 100, 10e6)
        with self.assertRaises(ValueError):
            plots.crossover(self.f, gain, phase)
        with self.assertRaises(ValueError):
            plots.crossover(self.f, -gain, phase)


class WindowAverages(unittest.TestCase):
    def test_uneven_points(self):
        # y = 2 t with dense points early on: the averages weigh time, not points
        t = np.array([0, 0.1, 0.2, 0.3, 1, 1.5, 2, 4.0])
        averages = plots.window_averages(t, 2 * t, np.array([0, 2, 4.0]))
        np.testing.assert_allclose(averages, [2, 6])

    def test_step_lands_in_its_window(self):
        t = np.array([0, 1, 1.000001, 3])
        y = np.array([0, 0, 5, 5.0])
        averages = plots.window_averages(t, y, np.array([0, 1, 3.0]))
        np.testing.assert_allclose(averages, [0, 5], atol=1e-5)


class ModelParameters(unittest.TestCase):
    log = "cs1_pf = 0.5\nparam_c1 = 0.25\nparam_c2 = 0.5\nparam_a1 = 8\nparam_a2 = 8\nparam_noise = 0.0002\n"

    def test_reads_printed_parameters(self):
        params = plots.model_parameters(self.log)
        self.assertEqual(params, {"C1": 0.25, "C2": 0.5, "A1": 8.0, "A2": 8.0, "NOISE": 0.0002})

    def test_missing_or_garbled_fails(self):
        for text in ("", self.log.replace("param_noise", "noise"), self.log + "param_c1 = x\n",
                     self.log + "param_gain9 = 1\n"):
            with self.subTest(text=text[-20:]):
                with self.assertRaises(ValueError):
                    plots.model_parameters(text)


if __name__ == "__main__":
    unittest.main()
