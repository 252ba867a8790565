"""Known-answer tests of the whole-circuit benches' clock (tools/clock.py)."""
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import clock  # noqa: E402


class ClockTest(unittest.TestCase):
    def setUp(self):
        pts = clock.points(6e-6)
        self.t = np.array([p[0] for p in pts])
        self.v = np.array([p[1] for p in pts])

    def level(self, time):
        return float(np.interp(time, self.t, self.v))

    def test_edges_where_the_pulse_has_them(self):
        # first rise at 1 us, threshold at mid-edge; the fall half a period later
        self.assertAlmostEqual(self.level(1e-6 + 1e-9), 0.5, places=9)
        self.assertEqual(self.level(0.999e-6), 0.0)
        self.assertEqual(self.level(1.5e-6), 1.0)
        fall = 1e-6 + 2e-9 + clock.HIGH
        self.assertAlmostEqual(self.level(fall + 1e-9), 0.5, places=9)
        self.assertEqual(self.level(fall + 0.5e-6), 0.0)
        # the second rise one period later, not half a period
        self.assertAlmostEqual(self.level(1e-6 + clock.PERIOD + 1e-9), 0.5, places=9)
        self.assertEqual(self.level(1e-6 + clock.PERIOD / 2 + 0.2e-6), 0.0)

    def test_duty_cycle_half(self):
        grid = np.arange(1e-6, 1e-6 + 2 * clock.PERIOD, 0.05e-9)
        high = np.interp(grid, self.t, self.v) > 0.5
        self.assertAlmostEqual(high.mean(), 0.5, delta=0.001)

    def test_time_increases(self):
        self.assertTrue(np.all(np.diff(self.t) > 0))

    def test_plain_rise_same_waveform(self):
        pts = clock.points(6e-6, dense_rise=False)
        t = np.array([p[0] for p in pts])
        v = np.array([p[1] for p in pts])
        self.assertLess(len(pts), len(self.t) * 0.6)
        grid = np.arange(0, 6e-6, 0.05e-9)
        self.assertLess(np.max(np.abs(np.interp(grid, t, v) - np.interp(grid, self.t, self.v))), 1e-9)

    def test_file_and_bad_arguments(self):
        with tempfile.TemporaryDirectory() as d:
            out = Path(d) / "c.inc"
            self.assertEqual(clock.main(["5e-6", str(out)]), 0)
            self.assertIn("eclk clk_s 0 clk_n 0 {vddd}", out.read_text())
            self.assertEqual(clock.main(["soon", str(out)]), 2)
            self.assertEqual(clock.main(["-1", str(out)]), 2)
            self.assertEqual(clock.main([]), 2)


if __name__ == "__main__":
    unittest.main()
