"""Known-answer tests of the dc bench's measurement (tools/dc.py): edges, reset release, bits."""
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import dc  # noqa: E402

T = 1.0  # clock period (arbitrary unit)


def wave(pattern, release_at=2.5, n=12):
    """CLK high in [k, k + 0.5), OUT changing only at CLK falls (k + 0.5 + 0.05) to pattern[k],
    INT_RST falling at release_at. Sampled finely with 0.01 steps."""
    t = np.arange(0, n, 0.01)
    clk = np.where((t % T) < 0.5, 1.2, 0.0)
    out = np.zeros_like(t)
    for k in range(n):
        out[t >= k + 0.55] = 1.2 * pattern[k % len(pattern)]
    rst = np.where(t < release_at, 1.2, 0.0)
    return {"time": t, "clk": clk, "out": out, "int_rst": rst}


class DcTest(unittest.TestCase):
    def test_crossings(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        y = np.array([0.0, 1.2, 1.2, 0.0])
        self.assertAlmostEqual(dc.crossings(t, y, 0.6, True)[0], 0.5)
        self.assertAlmostEqual(dc.crossings(t, y, 0.6, False)[0], 2.5)

    def test_bits_at_rising_edges_after_release(self):
        # OUT set at the fall of clock k is read at rise k+1: the first rise after the release at
        # 2.5 is at t = 3, where OUT holds pattern[2].
        pattern = [1, 1, 0, 1, 0, 0, 0, 1]
        bits, t_rel = dc.bits_after_reset(wave(pattern), 0.6, 5)
        self.assertAlmostEqual(t_rel, 2.5, delta=0.01)
        self.assertEqual(bits, [0, 1, 0, 0, 0])

    def test_too_few_edges_fails(self):
        with self.assertRaises(ValueError):
            dc.bits_after_reset(wave([1, 0]), 0.6, 50)
        w = wave([1, 0])
        w["int_rst"] = np.full_like(w["time"], 1.2)   # never released
        with self.assertRaises(ValueError):
            dc.bits_after_reset(w, 0.6, 2)

    def test_read_wrdata(self):
        with tempfile.TemporaryDirectory() as d:
            p = Path(d) / "w.txt"
            p.write_text(" time v(clk) v(out) v(int_rst)\n 0 0 1.2 1.2\n 1e-9 1.2 1.2 0\n")
            w = dc.read_wrdata(p, ["clk", "out", "int_rst"])
            self.assertEqual(list(w["clk"]), [0.0, 1.2])
            p.write_text(" 0 0 1.2\n")
            with self.assertRaises(ValueError):
                dc.read_wrdata(p, ["clk", "out", "int_rst"])
            p.write_text(" 0 0 1.2 1.2\n 1e-9 x 1.2 0\n")
            with self.assertRaises(ValueError):
                dc.read_wrdata(p, ["clk", "out", "int_rst"])
            with self.assertRaises(ValueError):
                dc.read_wrdata(Path(d) / "missing.txt", ["clk"])

    def test_runs_only_when_asked(self):
        for corner in ("tt", "ss_cold", "ff_hot"):
            with unittest.mock.patch.dict(dc.os.environ, {"SIGNOFF_CORNER": corner}, clear=True):
                with self.assertRaises(SystemExit) as stop:
                    dc.run([0.1], 400, 1)
            self.assertIn(f"not run at corner '{corner}'", str(stop.exception))

    def test_model_only_from_the_environment(self):
        called = []
        with unittest.mock.patch.object(dc, "run_model_only", lambda inputs, clocks: called.append((inputs, clocks))), \
                unittest.mock.patch.object(dc, "run", lambda *a: called.append("transistors")):
            with unittest.mock.patch.dict(dc.os.environ, {"DSM_DC_MODEL_ONLY": "1"}, clear=True):
                dc.main([])
            with unittest.mock.patch.dict(dc.os.environ, {}, clear=True):
                dc.main([])
        self.assertEqual(called, [([-0.4, 0.1, 0.5], 400), "transistors"])

    def test_path_with_capitals_stops(self):
        with self.assertRaises(SystemExit) as stop:
            dc.check_root_case(Path("/work/barG"))
        self.assertIn("capitals", str(stop.exception))
        dc.check_root_case(Path("/work/barg"))

    def test_incomplete_environment_stops(self):
        for corner in ("tt", "ss_cold", "ff_hot"):
            env = {"SIGNOFF_CORNER": corner, "DSM_DC_ALL_CORNERS": "1"}
            with unittest.mock.patch.dict(dc.os.environ, env, clear=True):
                with self.assertRaises(SystemExit) as stop:
                    dc.run([0.1], 400, 1)
            self.assertIn("environment is incomplete", str(stop.exception))

    def test_a_stop_ends_the_other_inputs(self):
        good = ([1, 0], 1e-6, 3.0)
        stop = ("stopped", "timestep too small; time = 1e-05")
        cancel = dc.threading.Event()

        def attempt(u, folder, header, netlist, clocks, minutes, vddd, cancel_event):
            return {"p0p50": stop, "p0p10": good}[folder.name]

        with unittest.mock.patch.object(dc, "attempt", attempt):
            result, why = dc.run_input(0.1, Path("/x"), "h", "n", 2, 1, 1.2, cancel)
            self.assertEqual(result, good)
            self.assertFalse(cancel.is_set())
            result, why = dc.run_input(0.5, Path("/x"), "h", "n", 2, 1, 1.2, cancel)
        self.assertIsNone(result)
        self.assertIn("p0p50", why)
        self.assertTrue(cancel.is_set())

    def test_failed_run_sets_cancel(self):
        cancel = dc.threading.Event()
        with unittest.mock.patch.object(dc, "attempt", lambda *a: ("failed", "ngspice ended with 1")):
            result, why = dc.run_input(-0.4, Path("/x"), "h", "n", 2, 1, 1.2, cancel)
        self.assertIsNone(result)
        self.assertIn("ended with 1", why)
        self.assertTrue(cancel.is_set())

    def test_cancel_stops_a_running_attempt(self):
        class Endless:
            killed = False

            def __init__(self, *args, **kwargs):
                pass

            def wait(self, timeout=None):
                if Endless.killed:
                    return -9
                raise dc.subprocess.TimeoutExpired("ngspice", timeout)

            def kill(self):
                Endless.killed = True

        cancel = dc.threading.Event()
        cancel.set()
        with tempfile.TemporaryDirectory() as tmp, \
                unittest.mock.patch.object(dc.subprocess, "Popen", Endless), \
                unittest.mock.patch.object(dc, "POLL_S", 0.01):
            outcome = dc.attempt(0.1, Path(tmp) / "p0p10", "h", "n", 4, 1, 1.2, cancel)
        self.assertEqual(outcome[0], "cancelled")
        self.assertTrue(Endless.killed)

    def test_deck_setting(self):
        text = dc.deck(0.1, "h.spice", "n.spice", 4)
        self.assertIn(f".include {dc.ROOT}/benches/step.inc", text)
        self.assertIn(" 0 5e-08 uic", text)
        step = (dc.ROOT / "benches/step.inc").read_text()
        self.assertIn(".options method=gear reltol=1e-4", step)

    def test_run_cost(self):
        # 400 clocks after reset and the 22 us before it: 400 + 2 + 11.264 clocks simulated
        clocks = dc.stop_time(400) / dc.TCLK
        self.assertAlmostEqual(clocks, 413.264, places=3)
        log = "Accepted timepoints = 5\nTotal analysis time (seconds) = 1239.792\n"
        self.assertAlmostEqual(dc.run_cost(log, 400), 3.0, places=3)
        # the last rusage print counts, not an earlier one
        self.assertAlmostEqual(dc.run_cost("Total analysis time (seconds) = 1\n" + log, 400), 3.0, places=3)
        for bad in ("", "Total analysis time (seconds) = nan\n", "Total analysis time (seconds) = 0\n"):
            with self.assertRaises(ValueError):
                dc.run_cost(bad, 400)

    def test_agreement_worst_in_both_orders(self):
        # differences 0.01 and 0.30 %FS; the worst is found whichever input carries it
        transistors = {-0.4: -0.4001, 0.5: 0.5001}
        for model, at in (({-0.4: -0.4000, 0.5: 0.5031}, 0.5), ({-0.4: -0.4031, 0.5: 0.5002}, -0.4)):
            worst, where = dc.agreement(transistors, model)
            self.assertAlmostEqual(worst, 0.30, places=9)
            self.assertEqual(where, at)

    def test_agreement_needs_the_same_inputs(self):
        with self.assertRaises(ValueError):
            dc.agreement({0.1: 0.1, 0.5: 0.5}, {0.1: 0.1})
        with self.assertRaises(ValueError):
            dc.agreement({}, {})
        with self.assertRaises(ValueError):
            dc.agreement({0.1: 0.1, 0.5: 0.5}, {0.1: float("nan"), 0.5: 0.5})

    def test_model_only_needs_signoff(self):
        with unittest.mock.patch.dict(dc.os.environ, {}, clear=True):
            with self.assertRaises(SystemExit) as stop:
                dc.run_model_only([0.1], 400)
        self.assertIn("environment is incomplete", str(stop.exception))

    def test_tags(self):
        self.assertEqual(dc.tag(-0.4), "m0p40")
        self.assertEqual(dc.tag(0.5), "p0p50")


if __name__ == "__main__":
    unittest.main()
