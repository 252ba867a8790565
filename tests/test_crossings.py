"""Tests of tools/crossings.py on known logs, decks and failed runs."""
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings as cx  # noqa: E402

# the tail of a bias_start log at ss_cold
BIAS_LOG = """\
vsupa#branch                                 0


No. of Data Rows : 20070
case 4: start 0 s, final IB1 7.46439E-07 A, BOK 0 s
checks_failed = 0
t_start_us = 0.258968
i_out_ua = 0.746439
t_bok_us = 0.0143409
Note: Simulation executed from .control section
"""

# the head of a deck as signoff writes it
DECK = """\
* run at ss, 1.14 V, 0 C, res wcs, cap wcs, hbt wcs
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.lib /pdk/models/cornerCAP.lib cap_wcs
.lib /pdk/models/cornerHBT.lib hbt_wcs
.temp 0.0
.param vdd=1.14
"""


def folder_with(files):
    place = Path(tempfile.mkdtemp())
    for name, text in files.items():
        (place / name).write_text(text)
    return place


class Figures(unittest.TestCase):
    def test_known_log(self):
        figures = cx.read_figures(folder_with({"run.log": BIAS_LOG}))
        self.assertEqual(figures["t_start_us"], [0.258968])
        self.assertEqual(figures["i_out_ua"], [0.746439])
        self.assertEqual(figures["checks_failed"], [0.0])
        self.assertNotIn("case", figures)

    def test_meas_line_and_failed_measure(self):
        figures = cx.parse_figures("tp2_hold            =  2.991149e-06 at=  3.1e-06\nx1_09 = failed\n")
        self.assertEqual(figures["tp2_hold"], [2.991149e-06])
        self.assertTrue(math.isnan(figures["x1_09"][0]))

    def test_post_log_adds_figures(self):
        figures = cx.read_figures(folder_with({"run.log": "wake_deck_done = 1\n",
                                               "post.log": "t_ready_us = 11.726\n"}))
        self.assertEqual(figures["t_ready_us"], [11.726])

    def test_missing_log_fails(self):
        with self.assertRaisesRegex(cx.RunFailed, "missing"):
            cx.read_figures(folder_with({}))

    def test_empty_log_fails(self):
        with self.assertRaisesRegex(cx.RunFailed, "empty"):
            cx.read_figures(folder_with({"run.log": ""}))

    def test_garbled_log_fails(self):
        with self.assertRaisesRegex(cx.RunFailed, "no line"):
            cx.read_figures(folder_with({"run.log": "t_start_us 0.25\n\x00\x17garbage\n"}))

    def test_ngspice_error_fails(self):
        log = BIAS_LOG.replace("No. of", "doAnalyses: TRAN:  Timestep too small; time = 2.1e-05\nNo. of")
        with self.assertRaisesRegex(cx.RunFailed, "Timestep too small"):
            cx.read_figures(folder_with({"run.log": log}))

    def test_notes(self):
        place = folder_with({"run.log": BIAS_LOG, "post.log": "i_pd_ua_window2 = 0.00047\n"
                             "note: i_pd_ua not printed: windows differ by more than 5%\n"})
        self.assertEqual(cx.read_notes(place), ["note: i_pd_ua not printed: windows differ by more than 5%"])

    def test_missing_post_log_fails(self):
        with self.assertRaisesRegex(cx.RunFailed, "post.log is empty"):
            cx.read_figures(folder_with({"run.log": BIAS_LOG, "post.log": ""}))


class Signoff(unittest.TestCase):
    def test_summary_with_figures(self):
        out = ("bias_start ss_cold: t_start_us=0.25897, i_out_ua=0.74644\n"
               "row bias_start, met on the schematic: 0.258968 us (at most 10) at ss_cold\n")
        label, text = cx.summary_line(out, "bias_start")
        self.assertEqual(label, "ss_cold")
        self.assertEqual(cx.run_fault(text), "")

    def test_summary_of_failed_run(self):
        out = "wake ff_hot temp=85.0: ngspice: Timestep too small; see build/x/run.log\n"
        label, text = cx.summary_line(out, "wake")
        self.assertEqual(label, "ff_hot temp=85.0")
        self.assertIn("Timestep too small", cx.run_fault(text))

    def test_no_figures_is_a_fault(self):
        self.assertTrue(cx.run_fault("no line 'name = number' was printed"))

    def test_no_summary(self):
        self.assertEqual(cx.summary_line("SIGNOFF ERROR: at.vdd takes numbers\n", "wake"), (None, None))


class Passives(unittest.TestCase):
    def test_switch(self):
        deck = cx.switch_passives(DECK, "bcs")
        self.assertIn("cornerRES.lib res_bcs\n", deck)
        self.assertIn("cornerCAP.lib cap_bcs\n", deck)
        self.assertIn("hbt_wcs", deck)
        self.assertIn("mos_ss", deck)
        self.assertTrue(deck.startswith("* run at ss, 1.14 V, 0 C, res bcs, cap bcs, hbt wcs"))
        self.assertEqual(deck.count("\n"), DECK.count("\n"))

    def test_deck_without_the_lines_fails(self):
        with self.assertRaisesRegex(cx.RunFailed, "cornerCAP"):
            cx.switch_passives(DECK.replace(".lib /pdk/models/cornerCAP.lib cap_wcs\n", ""), "bcs")

    def test_rerun_without_a_base_deck_fails(self):
        base = cx.Run("ss_cold", "wake", failure="ngspice: Timestep too small")
        crossing = cx.CROSSINGS[2]
        with tempfile.TemporaryDirectory() as place:
            run = cx.rerun(base, crossing, {}, "base", "again", root=Path(place))
        self.assertIn("made no deck", run.failure)
        self.assertIn("Timestep too small", run.failure)


class Judging(unittest.TestCase):
    def setUp(self):
        self.upper = cx.Row("bias_start", "bias_start", "t_start_us", high=10, unit="us")
        self.lower = cx.Row("int1_pm", "int1_loop", "pm_deg", low=60, unit="deg")
        self.band = cx.Row("offset", "offset", "vos_uv", low=-100, high=100, unit="uV")

    def test_worst_in_both_orders(self):
        self.assertEqual(self.upper.worst([3.0, 12.0]), 12.0)
        self.assertEqual(self.upper.worst([12.0, 3.0]), 12.0)
        self.assertEqual(self.lower.worst([59.0, 70.0]), 59.0)
        self.assertEqual(self.lower.worst([70.0, 59.0]), 59.0)
        self.assertEqual(self.band.worst([-120.0, 90.0]), -120.0)
        self.assertEqual(self.band.worst([90.0, -120.0]), -120.0)

    def test_limits(self):
        self.assertTrue(self.upper.met(10.0))
        self.assertFalse(self.upper.met(10.5))
        self.assertFalse(self.lower.met(59.9))
        self.assertFalse(self.band.met(-100.1))
        self.assertFalse(self.upper.met(math.nan))

    def test_rows_of_the_project(self):
        rows = {row.name: row for row in cx.load_rows()}
        self.assertEqual(rows["bias_start"].high, 10)
        self.assertEqual(rows["int1_pm"].low, 60)
        self.assertEqual(rows["int1_gain_swing_low_supply"].corners, ["ff_hot"])
        self.assertEqual((rows["offset"].low, rows["offset"].high), (-100, 100))


class Document(unittest.TestCase):
    def runs(self):
        good = cx.Run("ss_cold", "bias_start", ["signoff sim signoff/dsm.toml bias_start --corner ss_cold"],
                      figures={"t_start_us": [12.5], "i_out_ua": [0.75]}, schematic=["bias"])
        failed = cx.Run("ff_low_supply", "wake", ["signoff sim signoff/dsm.toml wake --corner ff_hot"],
                        failure="ngspice: Timestep too small; see run.log")
        return [good, failed]

    def write(self, runs):
        rows = [cx.Row("bias_start", "bias_start", "t_start_us", high=10, unit="us"),
                cx.Row("bias_level", "bias_start", "i_out_ua", low=0.1, unit="uA")]
        path = Path(tempfile.mkdtemp()) / "crossings.md"
        cx.write_doc(runs, rows, path, "python3 tools/crossings.py", "2000-01-01")
        return path.read_text(), rows

    def test_failed_run_is_listed(self):
        text, _ = self.write(self.runs())
        self.assertIn("| ff_low_supply | wake | ngspice: Timestep too small; see run.log |", text)
        self.assertIn("| wake | | | | | | | run failed |", text)
        self.assertIn("1 of 2 runs completed and 1 failed", text)

    def test_miss_is_listed(self):
        text, rows = self.write(self.runs())
        self.assertIn("| ss_cold | bias_start | t_start_us | 12.5 | <= 10 us | bias_start | every corner | missed |", text)
        self.assertIn("| bias_start | i_out_ua | 0.75 | >= 0.1 | uA | bias_level | every corner | met |", text)
        self.assertEqual(len(cx.misses(self.runs(), rows)), 1)

    def test_own_checks_are_listed(self):
        run = cx.Run("ss_cold", "offset", figures={"checks_failed": [5.0], "vos_uv": [999.0]})
        text, _ = self.write([run])
        self.assertIn("| ss_cold | offset | 5 |", text)
        self.assertEqual(cx.own_checks_failed([run]), [run])

    def test_figure_not_printed_is_a_miss(self):
        run = cx.Run("ss_cold", "bias_start", figures={"t_start_us": [0.2]})
        _, rows = self.write([run])
        found = cx.misses([run], rows)
        self.assertEqual([(r.bench, figure, status) for r, figure, _, _, status in found],
                         [("bias_start", "i_out_ua", "not printed")])


if __name__ == "__main__":
    unittest.main()
