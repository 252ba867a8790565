"""Known-answer tests of tools/overload_post.py on made-up overload records."""
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import overload_post as op  # noqa: E402
import sinc2  # noqa: E402

T = 1.0 / 512e3
FIRST = 1e-6
VDDD = 1.2
CLOCKS = 160
PATTERN = [1, 1, 1, 0]   # a mean of 0.5 FS


def rise(k):
    return FIRST + k * T


def record(release, ready_up, trips, t_return, ready_down=(), bits=None):
    """A record of CLOCKS clocks: INT_RST falls 5 ns after rise `release` and is high for one clock
    from each rise in trips; READY rises 5 ns after each rise in ready_up and falls 5 ns after each
    rise in ready_down; the input steps from 0.95 to 0.5 FS at t_return. OUT carries bits[k] from
    a quarter clock before rise k, all ones unless given. x1 decays from -0.5 V to -48 mV
    through each reset clock."""
    t = np.arange(0, rise(CLOCKS) + T / 2, 5e-9)
    phase = (t - FIRST) % T
    clk = np.where((t >= FIRST) & (phase < T / 2), VDDD, 0.0)

    def high_between(pairs):
        y = np.zeros_like(t)
        for lo, hi in pairs:
            y[(t >= lo) & (t < hi)] = VDDD
        return y

    int_rst = high_between([(0, rise(release) + 5e-9)] + [(rise(k) + 5e-9, rise(k + 1) + 5e-9) for k in trips])
    edges = sorted([(rise(k) + 5e-9, 1) for k in ready_up] + [(rise(k) + 5e-9, 0) for k in ready_down])
    ready = np.zeros_like(t)
    for when, level in edges:
        ready[t >= when] = VDDD * level
    u = np.where(t < t_return, 0.95, 0.5)
    bits = [1] * (CLOCKS + 1) if bits is None else bits
    index = np.clip(np.floor((t - FIRST + T / 4) / T).astype(int), 0, len(bits) - 1)
    out = np.array(bits)[index] * VDDD
    x1 = np.full_like(t, -0.5)
    for k in trips:
        inside = (t >= rise(k)) & (t < rise(k + 1))
        x1[inside] = -0.5 + 0.452 * (t[inside] - rise(k)) / T
        x1[t >= rise(k + 1)] = -0.048
    x2 = np.where(int_rst > VDDD / 2, 0.0, 0.3)
    return {"time": t, "clk": clk, "out": out, "int_rst": int_rst, "ready": ready, "u": u,
            "x1": x1, "x2": x2}


def valid_bits(first):
    """All ones up to clock first, then the pattern."""
    return [1] * first + (PATTERN * CLOCKS)[:CLOCKS + 1 - first]


class OverloadPostTest(unittest.TestCase):
    def test_return_while_ready_is_low(self):
        # trip at 30, READY low 30..34, input back at 32.5: READY back two clocks later
        bits = valid_bits(35)
        f = op.figures(record(3, [6, 34], [30], rise(32.5), [30], bits), VDDD)
        self.assertEqual(f["trips_overload"], 1)
        self.assertEqual(f["trips_total"], 1)
        self.assertEqual(f["ready_low_before_return"], 1)
        self.assertEqual(f["ready_back_clocks"], 2)
        self.assertAlmostEqual(f["ready_back_us"], 1.5 * T * 1e6, delta=0.01)
        self.assertEqual(f["bits_after_ready"], CLOCKS - 34)
        self.assertAlmostEqual(f["mean_fs"], sinc2.mean(bits[35:CLOCKS + 1]), places=12)
        self.assertAlmostEqual(f["err_pct_fs"], abs(f["mean_fs"] - 0.5) * 100, places=9)
        self.assertLess(f["err_pct_fs"], 1.0)
        self.assertAlmostEqual(f["x1_at_reset_mv"], -500, delta=1)
        self.assertAlmostEqual(f["x1_after_reset_mv"], -48, delta=2)
        self.assertAlmostEqual(f["t_wake_release_us"], rise(3) * 1e6, delta=0.01)

    def test_trip_after_return(self):
        # input back at 25, the run goes on and trips at 30: READY back nine clocks later
        f = op.figures(record(3, [6, 34], [30], rise(25.5), [30], valid_bits(35)), VDDD)
        self.assertEqual(f["trips_overload"], 0)
        self.assertEqual(f["trips_total"], 1)
        self.assertEqual(f["ready_low_before_return"], 0)
        self.assertEqual(f["ready_back_clocks"], 9)

    def test_ready_high_through_return(self):
        # READY back at 34 from a trip at 30, input back at 40: the window starts at the return
        bits = valid_bits(41)
        f = op.figures(record(3, [6, 34], [30], rise(40.5), [30], bits), VDDD)
        self.assertEqual(f["ready_back_clocks"], 0)
        self.assertEqual(f["bits_after_ready"], CLOCKS - 40)
        self.assertAlmostEqual(f["mean_fs"], sinc2.mean(bits[41:CLOCKS + 1]), places=12)

    def test_overload_bits_spoil_the_mean(self):
        # ones left in the window (the loop not yet recovered) must show as an error
        bits = valid_bits(60)
        f = op.figures(record(3, [6, 34], [30], rise(32.5), [30], bits), VDDD)
        self.assertGreater(f["err_pct_fs"], 1.0)

    def test_ready_low_at_end_fails(self):
        with self.assertRaises(ValueError):
            op.figures(record(3, [6], [30], rise(32.5), [30]), VDDD)

    def test_no_step_fails(self):
        w = record(3, [6, 34], [30], rise(32.5), [30])
        w["u"][:] = 0.5
        with self.assertRaises(ValueError):
            op.figures(w, VDDD)

    def test_too_few_bits_fails(self):
        with self.assertRaises(ValueError):
            op.figures(record(3, [6, CLOCKS - 10], [CLOCKS - 14], rise(CLOCKS - 12), [CLOCKS - 14]), VDDD)

    def run_post(self, text):
        with tempfile.TemporaryDirectory() as d:
            if text is not None:
                Path(d, "overload.txt").write_text(text)
            env = dict(os.environ, SIGNOFF_VDDD="1.2")
            return subprocess.run([sys.executable, str(ROOT / "tools/overload_post.py"), d], env=env,
                                  capture_output=True, text=True)

    def test_missing_input_fails(self):
        self.assertNotEqual(self.run_post(None).returncode, 0)

    def test_garbled_input_fails(self):
        header = "time v(clk) v(out) v(int_rst) v(ready) u_in x1 x2\n"
        rows = "0 0 0 1.2 0 0.95 0 0\n1e-6 1.2 0 1.2 0 0.95 0 0\n1.5e-6 1.2 nan?? 0\n"
        r = self.run_post(header + rows)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("overload_post", r.stderr)

    def test_main_prints_figures(self):
        w = record(3, [6, 34], [30], rise(32.5), [30], valid_bits(35))
        names = ["time"] + op.NAMES
        text = "\n".join(" ".join(f"{w[n][i]:.9g}" for n in names) for i in range(w["time"].size))
        r = self.run_post(" ".join(names) + "\n" + text + "\n")
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("ready_back_clocks = 2", r.stdout)
        self.assertIn("trips_overload = 1", r.stdout)


if __name__ == "__main__":
    unittest.main()
