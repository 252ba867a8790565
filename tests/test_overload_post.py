"""Known-answer tests of tools/overload_post.py on overload records made from the loop equations."""
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loop  # noqa: E402
import overload_post as op  # noqa: E402
import sinc2  # noqa: E402

T = 1.0 / 512e3
FIRST = 1e-6
VDDD = 1.2
CLOCKS = 160
K = 20
N_BLANK = 3
CASES = ROOT / "tests" / "cases" / "overload"


def rise(k):
    return FIRST + k * T


def scenario(t_return, release=3, clip=None, clocks=CLOCKS):
    """The ideal loop clock by clock with the sequencer's detector beside it.

    Clock k runs from rise k to rise k + 1. Its P1 holds the states xs[k] and samples the input,
    and its decision at the fall is read as bits[k + 1] at the next rise. A trip at rise j resets
    the integrators through clock j and READY is back at rise j + N_BLANK + 1."""
    bits = [0] * (clocks + 2)
    xs1, xs2 = np.zeros(clocks + 1), np.zeros(clocks + 1)
    x1 = x2 = 0.0
    same, last, trips = 0, None, []
    for k in range(clocks + 1):
        running = k >= release and k not in trips
        xs1[k], xs2[k] = x1, x2
        if not running:
            x1 = x2 = 0.0
        u = 0.95 if rise(k) + T / 2 < t_return else 0.5
        v = 1.0 if u + loop.A1 * x1 + loop.A2 * x2 >= 0 else -1.0
        bits[k + 1] = int(v > 0)
        if running:
            x1, x2 = x1 + loop.C1 * (u - v), x2 + loop.C2 * x1
            if clip is not None:
                x1, x2 = float(np.clip(x1, -clip, clip)), float(np.clip(x2, -clip, clip))
            same = same + 1 if same and bits[k + 1] == last else 1
            last = bits[k + 1]
            if same == K:
                trips.append(k + 1)
                same = 0
        else:
            same = 0
    return {"bits": bits, "x1": xs1, "x2": xs2, "trips": trips, "release": release,
            "t_return": t_return}


def record(s, ready_wake=6):
    """Waveforms of a scenario at 5 ns. CLK is high in the first half of each clock, INT_RST and
    READY move 5 ns after a rise, OUT and the states change a quarter clock after each fall, and
    in a reset clock the states fall linearly to zero by its end."""
    t = np.arange(0, rise(CLOCKS) + T / 2, 5e-9)
    phase = (t - FIRST) % T
    clk = np.where((t >= FIRST) & (phase < T / 2), VDDD, 0.0)
    index = np.clip(np.floor((t - FIRST + T / 4) / T).astype(int), 0, CLOCKS)

    int_rst = np.where(t < rise(s["release"]) + 5e-9, VDDD, 0.0)
    ready = np.zeros_like(t)
    edges = [(rise(ready_wake), 1)]
    for j in s["trips"]:
        int_rst[(t >= rise(j) + 5e-9) & (t < rise(j + 1) + 5e-9)] = VDDD
        edges += [(rise(j), 0), (rise(j + N_BLANK + 1), 1)]
    for when, level in sorted(edges):
        ready[t >= when + 5e-9] = VDDD * level

    out = np.array(s["bits"])[index] * VDDD
    x1, x2 = s["x1"][index], s["x2"][index]
    for j in s["trips"]:
        inside = (t >= rise(j)) & (t < rise(j + 1))
        left = 1 - (t[inside] - rise(j)) / T
        x1[inside] = s["x1"][j] * left
        x2[inside] = s["x2"][j] * left
    u = np.where(t < s["t_return"], 0.95, 0.5)
    return {"time": t, "clk": clk, "out": out, "int_rst": int_rst, "ready": ready, "u": u,
            "x1": x1, "x2": x2}


def write_record(w, path):
    names = ["time"] + op.NAMES
    rows = "\n".join(" ".join(f"{w[n][i]:.9g}" for n in names) for i in range(w["time"].size))
    Path(path).write_text(" ".join(names) + "\n" + rows + "\n")


# the input back 23 ns after the CLK fall of clock 47, twelve bits into the restarted run
RETURN = rise(47.5) + 23e-9


class StateTermTest(unittest.TestCase):
    """u = mean + state_term exactly on the loop equations, for windows cut anywhere."""

    CASES = ((0.5, (0.0, 0.0), 93), (0.5, (0.3, 0.45), 93), (0.5, (0.3, 0.45), 64),
             (-0.3, (0.0, 0.0), 64), (0.1234, (-0.2, 0.1), 400))

    def assert_exact(self, term):
        for u, x0, n in self.CASES:
            v, _, x2 = loop.simulate(np.full(n + 2, u), x0=x0)
            step = 2 / np.sum(sinc2.weights(n))
            mean = sinc2.mean((v[:n] > 0).astype(int)) + term(x2[:n + 2])
            self.assertLess(abs(mean - u), 1e-6 * step, (u, x0, n))

    def test_corrected_mean_is_the_input(self):
        self.assert_exact(op.state_term)

    def test_uncorrected_mean_is_not(self):
        # a wound-up start at 0.5 FS leaves the 93-bit mean 0.249 %FS low, almost three steps
        v, _, x2 = loop.simulate(np.full(95, 0.5), x0=(0.3, 0.45))
        raw = sinc2.mean((v[:93] > 0).astype(int))
        self.assertAlmostEqual(raw - 0.5, -0.0024898, delta=1e-6)
        self.assertAlmostEqual(op.state_term(x2), 0.0024898, delta=1e-6)

    def test_wrong_terms_fail(self):
        for wrong in (lambda x2: -op.state_term(x2), lambda x2: 2 * op.state_term(x2),
                      lambda x2: 0.5 * op.state_term(x2), lambda x2: op.state_term(np.roll(x2, 1))):
            with self.assertRaises(AssertionError):
                self.assert_exact(wrong)

    def test_known_weights(self):
        # N = 4: w = 1 2 2 1, sum 6, s = 1 0 -1 -1 0 1
        x2 = np.array([0.1, 0.7, 0.3, -0.2, 0.9, 0.4])
        expected = (0.1 - 0.3 + 0.2 + 0.4) / (loop.C1 * loop.C2 * 6)
        self.assertAlmostEqual(op.state_term(x2), expected, places=12)
        # N = 3: w = 1 2 1, sum 4, s = 1 0 -2 0 1
        x2 = np.array([0.1, 0.7, 0.3, -0.2, 0.9])
        self.assertAlmostEqual(op.state_term(x2), (0.1 - 0.6 + 0.9) / (loop.C1 * loop.C2 * 4), places=12)


class OverloadPostTest(unittest.TestCase):
    def test_second_trip_after_return(self):
        s = scenario(RETURN)
        self.assertEqual(s["trips"], [29, 56])
        f = op.figures(record(s), VDDD)
        self.assertEqual(f["trips_overload"], 1)
        self.assertEqual(f["trips_total"], 2)
        self.assertEqual(f["ready_low_before_return"], 1)
        self.assertEqual(f["run_at_return_bits"], 12)
        # READY low at 56, back at 60: rises 48 to 60
        self.assertEqual(f["ready_back_clocks"], 13)
        self.assertAlmostEqual(f["ready_back_us"], (rise(60) + 5e-9 - RETURN) * 1e6, delta=0.01)
        # bits from rise 61 to 158, the last whose two following decisions are in the record
        self.assertEqual(f["bits_after_ready"], 98)
        self.assertAlmostEqual(f["mean_raw_fs"], sinc2.mean(s["bits"][61:159]), places=12)
        self.assertAlmostEqual(f["state_term_fs"], op.state_term(s["x2"][60:160]), places=12)
        self.assertAlmostEqual(f["mean_fs"], 0.5, delta=1e-9)
        self.assertAlmostEqual(f["err_raw_pct_fs"], 0.0408163, delta=1e-6)
        self.assertLess(f["err_pct_fs"], 1e-7)
        self.assertAlmostEqual(f["c1_fit"], loop.C1, places=9)
        self.assertAlmostEqual(f["c2_fit"], loop.C2, places=9)
        self.assertAlmostEqual(f["t_restart_reset_us"], (rise(56) + 5e-9) * 1e6, delta=0.01)
        self.assertAlmostEqual(f["x1_at_reset_mv"], s["x1"][56] * 1e3, delta=1)
        self.assertAlmostEqual(f["x2_at_reset_mv"], s["x2"][56] * 1e3, delta=1)
        self.assertAlmostEqual(f["x1_after_reset_mv"], 0, delta=5)
        self.assertAlmostEqual(f["t_wake_release_us"], (rise(3) + 5e-9) * 1e6, delta=0.01)

    def test_second_trip_at_58_fits_the_run(self):
        # The deck's stop at 250.05 us leaves exactly 64 bits after a second trip at rise 58
        # (READY back at 62), and a stop at 249.5 us would leave 63.
        s = scenario(rise(49.5) + 23e-9, release=5)
        self.assertEqual(s["trips"], [31, 58])
        w = record(s)
        keep = w["time"] <= 250.05e-6
        f = op.figures({k: v[keep] for k, v in w.items()}, VDDD)
        self.assertEqual(f["ready_back_clocks"], 13)
        self.assertEqual(f["bits_after_ready"], 64)
        self.assertAlmostEqual(f["mean_fs"], 0.5, delta=1e-9)
        keep = w["time"] <= 249.5e-6
        with self.assertRaisesRegex(ValueError, "only 63 bits"):
            op.figures({k: v[keep] for k, v in w.items()}, VDDD)

    def test_recovery_without_a_trip(self):
        # with the states clipped at 0.5 V the run ends at 17 bits and READY stays high
        s = scenario(RETURN, clip=0.5)
        self.assertEqual(s["trips"], [29])
        f = op.figures(record(s), VDDD)
        self.assertEqual(f["trips_total"], 1)
        self.assertEqual(f["ready_back_clocks"], 0)
        self.assertEqual(f["ready_back_us"], 0)
        # the bit at rise 48 was decided in clock 47's P1 on the old input
        self.assertEqual(f["bits_after_ready"], 110)
        self.assertAlmostEqual(f["mean_raw_fs"], sinc2.mean(s["bits"][49:159]), places=12)
        self.assertAlmostEqual(f["state_term_fs"], op.state_term(s["x2"][48:160]), places=12)

    def test_ready_low_at_return_fails(self):
        # the return of the old bench: 2.5 clocks after the first trip, inside the blanking
        with self.assertRaisesRegex(ValueError, "READY is low"):
            op.figures(record(scenario(rise(31.5) + 23e-9)), VDDD)

    def test_short_run_at_return_fails(self):
        # back at 34.5: five bits after the restart at 30, READY high from 33; back at 42.5:
        # seven bits of the run
        for back in (34.5, 42.5):
            with self.assertRaisesRegex(ValueError, "run of equal bits"):
                op.figures(record(scenario(rise(back) + 23e-9)), VDDD)

    def test_run_of_eight_passes(self):
        # bits at rises 37 to 44 decided on the old input
        f = op.figures(record(scenario(rise(43.5) + 23e-9)), VDDD)
        self.assertEqual(f["run_at_return_bits"], 8)

    def test_states_in_the_wrong_clock_fail(self):
        # states sampled a clock late, or x2 of the wrong sign or scale, are caught by the fit
        s = scenario(RETURN)
        w = record(s)
        clock = int(round(T / 5e-9))
        late = dict(w, x1=np.roll(w["x1"], clock), x2=np.roll(w["x2"], clock))
        for bad in (late, dict(w, x2=np.roll(w["x2"], clock)), dict(w, x2=-w["x2"]),
                    dict(w, x2=2 * w["x2"]), dict(w, x1=2 * w["x1"])):
            with self.assertRaisesRegex(ValueError, "fitted"):
                op.figures(bad, VDDD)

    def test_ready_low_at_end_fails(self):
        w = record(scenario(RETURN))
        w["ready"][-10:] = 0
        with self.assertRaisesRegex(ValueError, "end of the record"):
            op.figures(w, VDDD)

    def test_no_step_fails(self):
        w = record(scenario(RETURN))
        w["u"][:] = 0.5
        with self.assertRaises(ValueError):
            op.figures(w, VDDD)

    def test_too_few_bits_fails(self):
        w = record(scenario(RETURN))
        keep = w["time"] < rise(122)
        with self.assertRaisesRegex(ValueError, "bits after READY"):
            op.figures({k: v[keep] for k, v in w.items()}, VDDD)

    def run_post(self, source):
        with tempfile.TemporaryDirectory() as d:
            if source is not None:
                Path(d, "overload.txt").write_bytes(Path(source).read_bytes())
            env = dict(os.environ, SIGNOFF_VDDD="1.2")
            return subprocess.run([sys.executable, str(ROOT / "tools/overload_post.py"), d], env=env,
                                  capture_output=True, text=True)

    def test_missing_input_fails(self):
        self.assertNotEqual(self.run_post(None).returncode, 0)

    def test_garbled_input_fails(self):
        r = self.run_post(CASES / "garbled.txt")
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("overload_post", r.stderr)

    def test_main_prints_figures(self):
        with tempfile.TemporaryDirectory() as d:
            write_record(record(scenario(RETURN)), Path(d, "record.txt"))
            r = self.run_post(Path(d, "record.txt"))
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("ready_back_clocks = 13", r.stdout)
        self.assertIn("trips_overload = 1", r.stdout)
        self.assertIn("run_at_return_bits = 12", r.stdout)
        self.assertIn("err_pct_fs = ", r.stdout)


if __name__ == "__main__":
    unittest.main()
