"""Tests of the real-number model (rtl/dsm_model.sv through tools/model_run.py) against the same
equations written out in numpy, and of what each non-ideal term does to the bitstream."""
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loop  # noqa: E402
import model_bench  # noqa: E402
import model_run  # noqa: E402
import sinc2  # noqa: E402
import sndr  # noqa: E402

IDEAL = {"C1": 0.25, "C2": 0.5, "A1": 8.0, "A2": 8.0, "GAIN1": 1e30, "GAIN1_SWING": 1e30, "SWING1": 1e30,
         "GAIN2": 1e30, "GAIN2_SWING": 1e30, "SWING2": 1e30, "TAU1": 0.0, "SLEW1": 1e30, "TAU2": 0.0,
         "SLEW2": 1e30, "T_TRANSFER": 0.9e-6, "VOS": 0.0, "NOISE": 0.0, "VOS_COMP": 0.0}


def settle(step, tau, slew, t):
    if tau <= 0:
        return step
    size = abs(step)
    if size <= slew * tau:
        return step * (1 - math.exp(-t / tau))
    t_slew = size / slew - tau
    size = slew * t if t_slew >= t else size - slew * tau * math.exp(-(t - t_slew) / tau)
    return math.copysign(size, step)


def integrate(x, c, inp, gain, gain_swing, swing, tau, slew, t):
    level = min(x * x / (swing * swing), 1.0)
    inverse = 1 / gain + (1 / gain_swing - 1 / gain) * level
    target = ((1 + inverse) * x + c * inp) / (1 + (1 + c) * inverse)
    return min(max(x + settle(target - x, tau, slew, t), -swing), swing)


def reference(u, p):
    """The model's equations without noise, one bit a clock."""
    x1 = x2 = 0.0
    bits = []
    for un in u:
        y = un + p["A1"] * x1 + p["A2"] * x2 - p["VOS_COMP"]
        v = 1.0 if y >= 0 else -1.0
        bits.append("1" if v > 0 else "0")
        x1n = integrate(x1, p["C1"], un + p["VOS"] - v, p["GAIN1"], p["GAIN1_SWING"], p["SWING1"], p["TAU1"],
                        p["SLEW1"], p["T_TRANSFER"])
        x2n = integrate(x2, p["C2"], x1, p["GAIN2"], p["GAIN2_SWING"], p["SWING2"], p["TAU2"], p["SLEW2"],
                        p["T_TRANSFER"])
        x1, x2 = x1n, x2n
    return bits


class ModelTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.folder = Path(self.tmp.name)

    def tearDown(self):
        self.tmp.cleanup()

    def run_model(self, params, clocks, **kw):
        return model_run.run(params, self.folder, clocks, **kw)

    def test_ideal_is_the_loop_equations(self):
        n = 2000
        u = 0.5 * np.sin(2 * np.pi * 3 * np.arange(n) / n)
        v, _x1, _x2 = loop.simulate(u)
        self.assertEqual(self.run_model({}, n, amplitude=0.5, cycles=3), ["1" if b > 0 else "0" for b in v])

    def test_every_term_as_written(self):
        # a slow OTA that slews, a low gain that falls at the swing, a clip that the input reaches,
        # and both offsets: each changes the bits, and all together follow the numpy transcription
        p = dict(IDEAL, C1=0.26, C2=0.45, A1=7.5, A2=8.5, GAIN1=300.0, GAIN1_SWING=60.0, SWING1=0.4,
                 GAIN2=200.0, GAIN2_SWING=40.0, SWING2=0.35, TAU1=0.2e-6, SLEW1=0.5e6, TAU2=0.1e-6,
                 SLEW2=0.3e6, VOS=0.01, VOS_COMP=0.05)
        n = 3000
        u = 0.7 * np.sin(2 * np.pi * 5 * np.arange(n) / n)
        bits = self.run_model(p, n, amplitude=0.7, cycles=5)
        self.assertEqual(bits, reference(u, p))
        self.assertNotEqual(bits, reference(u, IDEAL))

    def test_offset_sign(self):
        # +10 mFS of input offset reads +10 mFS at a zero input (a swapped sign reads -10)
        bits = self.run_model({"VOS": 0.01}, 4000)
        self.assertAlmostEqual(sinc2.mean(bits), 0.01, delta=0.001)

    def test_noise_level_and_seed(self):
        # noise of 2.2e-3 rms a sample puts 2.2e-3^2 / 512 in the 500 Hz band: 71.2 dB under a
        # -6 dBFS tone, far above the loop's own 115 dB; half the rms would read 6 dB more
        n = 1 << 17
        cycles = model_bench.tone_cycles(n)
        noise = 2.2e-3
        bits = self.run_model({"NOISE": noise}, n, amplitude=0.5, cycles=cycles, seed=3)
        r = sndr.sndr(sndr.to_bipolar(bits), 512e3, 500.0, cycles * 512e3 / n)
        expected = 10 * np.log10(0.125 / (noise ** 2 / 512))
        self.assertAlmostEqual(r["sndr_db"], expected, delta=1.5)
        again = self.run_model({"NOISE": noise}, 400, seed=3)
        self.assertEqual(again, self.run_model({"NOISE": noise}, 400, seed=3))
        self.assertNotEqual(again, self.run_model({"NOISE": noise}, 400, seed=4))

    def test_tone_cycles(self):
        # 100 Hz is 25.6 cycles in 2^17 clocks at 512 kHz: the nearest odd number is 25
        self.assertEqual(model_bench.tone_cycles(1 << 17, 512e3, 100.0), 25)
        self.assertEqual(model_bench.tone_cycles(1 << 17, 512e3, 105.0), 27)

    def test_bad_parameters_fail(self):
        with self.assertRaises(ValueError):
            self.run_model({"GAIN": 1.0}, 10)


if __name__ == "__main__":
    unittest.main()
