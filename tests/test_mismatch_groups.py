"""Known-answer tests of tools/mismatch_groups.py on a small extracted-style netlist and logs."""
import contextlib
import io
import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mismatch_groups as mg  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mismatch_groups"

# every kit device of the case with the mismatch switch, as (file, instance, cell)
ALL = {
    ("cells.spice", "X0", "ota1"), ("cells.spice", "X1", "ota1"), ("cells.spice", "X2", "ota1"),
    ("cells.spice", "X3", "ota1"), ("cells.spice", "X4", "ota1"), ("cells.spice", "X5", "ota1"),
    ("cells.spice", "X0", "cmfb"), ("cells.spice", "X1", "cmfb"), ("cells.spice", "X2", "cmfb"),
    ("cells.spice", "X0", "sc1"), ("cells.spice", "X1", "sc1"), ("cells.spice", "X2", "sc1"),
    ("cells.spice", "X3", "sc1"), ("cells.spice", "X4", "sc1"), ("cells.spice", "X5", "sc1"),
    ("cells.spice", "xm_n1", "bias"), ("cells.spice", "xr_s1", "bias"),
    ("run.sp", "xm_ib2", "top"), ("run.sp", "xc_s2p", "top"),
}


def switched_off(folder):
    """(file, instance, cell) of every statement in a written copy that carries mm_ok=0."""
    found = set()
    for name in ("run.sp", "cells.spice"):
        lines = (Path(folder) / name).read_text().splitlines(keepends=True)
        cell = "top"
        for _, _, text in mg.statements(lines):
            words = text.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
            elif words[0].lower() == ".ends":
                cell = "top"
            elif "mm_ok=0" in words:
                found.add((name, words[0], cell))
    return found


class Grouping(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def written(self, group):
        mg.write_group(CASES, self.tmp / group, group)
        return switched_off(self.tmp / group)

    def test_input_chopper_keeps_only_its_two_switches(self):
        kept = {("cells.spice", "X0", "ota1"), ("cells.spice", "X1", "ota1")}
        self.assertEqual(self.written("input_chopper"), ALL - kept)

    def test_reset_takes_the_cmfb_and_sc1_reset_switches(self):
        kept = {("cells.spice", "X0", "cmfb"), ("cells.spice", "X3", "sc1")}
        self.assertEqual(self.written("reset"), ALL - kept)

    def test_rest_takes_bias_and_bench_devices(self):
        kept = {("cells.spice", "xm_n1", "bias"), ("cells.spice", "xr_s1", "bias"),
                ("run.sp", "xm_ib2", "top"), ("run.sp", "xc_s2p", "top")}
        self.assertEqual(self.written("rest"), ALL - kept)

    def test_switch_goes_on_the_last_continuation_line(self):
        self.written("rest")
        text = (self.tmp / "rest" / "cells.spice").read_text()
        self.assertIn("+ pre_layout=0 mm_ok=0\n", text)
        self.assertNotIn("cparasitic c=100f mm_ok=0", (self.tmp / "rest" / "run.sp").read_text())

    def test_counts(self):
        groups = mg.assign(mg.read_sample(CASES))
        count = {g: list(groups.values()).count(g) for g in mg.GROUP_NAMES}
        self.assertEqual(count, {"input_chopper": 2, "output_chopper": 1, "ota1_core": 2,
                                 "top_plate": 1, "bottom_plate": 2, "reset": 2, "cmfb": 1,
                                 "capacitors": 4, "rest": 4})

    def edited(self, old, new):
        folder = self.tmp / "edited"
        shutil.copytree(CASES, folder)
        path = folder / "cells.spice"
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))
        return folder

    def test_device_in_no_group_fails(self):
        folder = self.edited("X5 VSS VSS cap_cmim", "X5 VSS VSS rppd")
        with self.assertRaisesRegex(ValueError, "falls in 0 groups"):
            mg.assign(mg.read_sample(folder))

    def test_device_in_two_groups_fails(self):
        folder = self.edited("X3 da CHB OUTP", "X3 INP CHB OUTP")
        with self.assertRaisesRegex(ValueError, "falls in 2 groups"):
            mg.assign(mg.read_sample(folder))

    def test_unknown_subcircuit_fails(self):
        folder = self.edited("xm_n1 ng ng VSS VSS sg13_lv_nmos", "xm_n1 ng ng sg13g2_inv_1")
        with self.assertRaisesRegex(ValueError, "sg13g2_inv_1"):
            mg.read_sample(folder)

    def test_missing_netlist_fails(self):
        folder = self.tmp / "empty"
        folder.mkdir()
        with self.assertRaises(FileNotFoundError):
            mg.read_sample(folder)


class Logs(unittest.TestCase):
    def read(self, name):
        return mg.read_figures((CASES / name).read_text())

    def test_figures(self):
        f = self.read("offset_good.log")
        self.assertAlmostEqual(f["vos_uv"], -9.575)
        self.assertAlmostEqual(f["leak_uv"], -19.025)
        self.assertEqual(f["checks_failed"], 0)

    def test_bad_logs_fail(self):
        for name, message in [("offset_garbled.log", "not a number"),
                              ("offset_missing.log", "leak_uv printed 0 times"),
                              ("offset_nan.log", "vos_uv = nan"),
                              ("offset_checks.log", "1 sanity checks failed"),
                              ("offset_stopped.log", "(?i)timestep too small"),
                              ("offset_error.log", "ngspice printed an error")]:
            with self.subTest(name=name), self.assertRaisesRegex(ValueError, message):
                self.read(name)

    def test_judge_log(self):
        self.assertIsNone(mg.judge_log(CASES / "offset_good.log", rc=1)[0])
        self.assertIsNone(mg.judge_log(CASES / "no_such.log")[0])
        self.assertAlmostEqual(mg.judge_log(CASES / "offset_good.log")[0]["vos_uv"], -9.575)

    def test_kind_of_failure(self):
        for name, kind in [("offset_stopped.log", mg.STOPPED), ("offset_error.log", mg.ERROR),
                           ("offset_checks.log", mg.CHECKS), ("offset_garbled.log", mg.FIGURE),
                           ("offset_missing.log", mg.FIGURE), ("offset_nan.log", mg.FIGURE),
                           ("no_such.log", mg.FIGURE)]:
            with self.subTest(name=name):
                figures, found, reason = mg.judge_log(CASES / name)
                self.assertIsNone(figures)
                self.assertEqual(found, kind)
                self.assertTrue(reason)
        self.assertEqual(mg.judge_log(CASES / "offset_good.log", rc=1)[1], mg.STOPPED)


class Statistics(unittest.TestCase):
    def test_mean_and_sample_sigma(self):
        mean, sigma = mg.mean_sigma([1.0, 2.0, 4.0, -3.0])
        self.assertAlmostEqual(mean, 1.0)
        self.assertAlmostEqual(sigma, math.sqrt(26.0 / 3.0))

    def test_short_lists(self):
        self.assertTrue(math.isnan(mg.mean_sigma([5.0])[1]))
        self.assertTrue(math.isnan(mg.mean_sigma([])[0]))


class FTest(unittest.TestCase):
    def test_closed_forms(self):
        # F(2, d2): P(F > f) = (1 + 2 f / d2) ** (-d2 / 2); F(1, 1): P(F <= f) = 2/pi atan(sqrt f)
        self.assertAlmostEqual(1 - mg.f_cdf(900.0, 2, 2), 1 / 901, places=12)
        self.assertAlmostEqual(1 - mg.f_cdf(5.0, 2, 7), (1 + 10 / 7) ** -3.5, places=12)
        self.assertAlmostEqual(mg.f_cdf(3.0, 1, 1), 2 / 3, places=12)

    def test_table_quantiles(self):
        # upper 2.5 % points of F from the usual tables
        for f, d1, d2 in [(4.99, 7, 7), (5.29, 5, 7), (6.85, 7, 5), (39.0, 2, 2)]:
            with self.subTest(d1=d1, d2=d2):
                self.assertAlmostEqual(1 - mg.f_cdf(f, d1, d2), 0.025, delta=0.0005)

    def test_two_sided_in_both_orders(self):
        self.assertAlmostEqual(mg.f_test(30.0, 3, 1.0, 3), 2 / 901, places=12)
        self.assertAlmostEqual(mg.f_test(1.0, 3, 30.0, 3), 2 / 901, places=12)
        self.assertAlmostEqual(mg.f_test(3.0, 6, 1.0, 8), mg.f_test(1.0, 8, 3.0, 6), places=12)
        self.assertEqual(mg.f_test(0.0, 4, 0.0, 4), 1.0)
        self.assertEqual(mg.f_test(2.0, 4, 0.0, 4), 0.0)

    def test_separated_in_both_orders(self):
        sigmas = {"big": (3, 30.0), "small": (3, 1.0), "close": (2, 30.0 * math.sqrt(2)),
                  "one": (1, math.nan)}
        expected = {("big", "small"), ("close", "small")}
        for order in (list(sigmas), list(reversed(sigmas))):
            with self.subTest(order=order):
                pairs = mg.separated({g: sigmas[g] for g in order})
                self.assertEqual({(a, b) for a, b, _ in pairs}, expected)

    def test_equal_sigmas_at_few_samples_are_not_separated(self):
        # 4.5 is under the 5 % two-sided point of F(7, 7), 4.99
        self.assertEqual(mg.separated({"a": (8, math.sqrt(4.5)), "b": (8, 1.0)}), [])
        self.assertEqual(len(mg.separated({"a": (8, math.sqrt(5.5)), "b": (8, 1.0)})), 1)


# logs of the reread tree: the group copies and the all-mismatch samples, sample by sample;
# None leaves the log out
TREE = {
    "ota1_core": ["offset_plus30.log", "offset_minus30.log", "offset_zero.log",
                  "offset_stopped.log"],
    "cmfb": ["offset_plus1.log", "offset_minus1.log", "offset_zero.log", "offset_checks.log"],
    "input_chopper": ["offset_plus30.log", "offset_minus30.log", "offset_error.log",
                      "offset_garbled.log"],
    "reset": ["offset_plus30.log", None, "offset_nan.log", "offset_checks.log"],
    "all": ["offset_plus30.log", "offset_minus30.log", "offset_zero.log", "offset_stopped.log"],
}


class Table(unittest.TestCase):
    def setUp(self):
        self.tmp = Path(tempfile.mkdtemp())
        (self.tmp / "spice").mkdir()
        (self.tmp / "spice" / ".spiceinit").write_text("")
        for k in range(1, 5):
            sample = self.tmp / "spec" / "offset" / f"tt_sample_{k}"
            sample.mkdir(parents=True)
            for name in ("run.sp", "cells.spice"):
                shutil.copy(CASES / name, sample / name)
            for group, logs in TREE.items():
                folder = sample if group == "all" else self.tmp / "groups" / group / sample.name
                folder.mkdir(parents=True, exist_ok=True)
                if logs[k - 1]:
                    shutil.copy(CASES / logs[k - 1], folder / "run.log")

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def run_table(self, groups="ota1_core,cmfb,input_chopper,reset"):
        out = io.StringIO()
        with contextlib.redirect_stdout(out):
            code = mg.main([str(self.tmp), "--samples", "4", "--groups", groups, "--jobs", "1",
                            "--reread"])
        return code, out.getvalue()

    def rows(self, text):
        found = {}
        for line in text.splitlines():
            words = line.rsplit(None, 10)
            if len(words) == 11 and words[1].isdigit():
                found[words[0].strip()] = words[1:]
        self.assertIn("all mismatch", found)
        return found

    def test_failed_runs_are_counted_by_kind(self):
        code, text = self.run_table()
        self.assertEqual(code, 1)
        rows = self.rows(text)
        # devices, runs, read, stopped, error, checks, figure
        self.assertEqual(rows["ota1_core"][:7], ["2", "4", "3", "1", "0", "0", "0"])
        self.assertEqual(rows["cmfb"][:7], ["1", "4", "3", "0", "0", "1", "0"])
        self.assertEqual(rows["input_chopper"][:7], ["2", "4", "2", "0", "1", "0", "1"])
        self.assertEqual(rows["reset"][:7], ["2", "4", "1", "0", "0", "1", "2"])
        self.assertEqual(rows["all mismatch"][:7], ["19", "4", "3", "1", "0", "0", "0"])
        self.assertIn("8 failed runs of 20", text)
        self.assertIn("sigma over fewer samples than were run: ota1_core 3 of 4, cmfb 3 of 4, "
                      "input_chopper 2 of 4, reset 1 of 4, all mismatch 3 of 4", text)

    def test_sigmas(self):
        rows = self.rows(self.run_table()[1])
        # mean, sigma vos, sigma leak
        self.assertEqual(rows["ota1_core"][7:], ["0.00", "30.00", "3.00"])
        self.assertEqual(rows["cmfb"][7:], ["0.00", "1.00", "0.50"])
        self.assertEqual(rows["input_chopper"][7:], ["0.00", "42.43", "4.24"])
        self.assertEqual(rows["reset"][7:], ["30.00", "n/a", "n/a"])
        self.assertEqual(rows["all mismatch"][7:], ["0.00", "30.00", "3.00"])

    def test_root_sum_square_is_a_lower_bound_naming_what_it_leaves_out(self):
        text = self.run_table()[1]
        self.assertIn("root-sum-square of the group sigmas 51.97 uV, a lower bound without "
                      "reset (under two samples read), output_chopper (not run), top_plate (not "
                      "run), bottom_plate (not run), capacitors (not run), rest (not run)\n", text)
        self.assertIn("loses the cross terms", text)
        self.assertIn("all-mismatch sigma 30.00 uV over 3 of 4 samples", text)

    def test_only_separated_groups_are_ranked(self):
        text = self.run_table()[1]
        line = next(x for x in text.splitlines() if x.startswith("separated by a two-sided F-test"))
        self.assertIn("ota1_core above cmfb (p 0.0022)", line)
        self.assertIn("input_chopper above cmfb", line)
        self.assertNotIn("input_chopper above ota1_core", line)
        self.assertNotIn("ota1_core above input_chopper", line)
        self.assertNotIn("reset", line)

    def test_group_order_does_not_change_the_table(self):
        forward = self.rows(self.run_table("ota1_core,cmfb,input_chopper,reset")[1])
        backward = self.rows(self.run_table("reset,input_chopper,cmfb,ota1_core")[1])
        self.assertEqual(forward, backward)
        text = self.run_table("cmfb,ota1_core")[1]
        self.assertIn("ota1_core above cmfb (p 0.0022)", text)
        self.assertIn("root-sum-square of the group sigmas 30.02 uV, a lower bound", text)

    def test_missing_spiceinit_fails(self):
        (self.tmp / "spice" / ".spiceinit").unlink()
        with self.assertRaises(SystemExit):
            self.run_table()

    def test_missing_sample_fails(self):
        (self.tmp / "spec" / "offset" / "tt_sample_3" / "run.sp").unlink()
        with self.assertRaisesRegex(FileNotFoundError, "tt_sample_3"):
            self.run_table()

    def test_unknown_group_fails(self):
        with self.assertRaises(SystemExit):
            self.run_table("ota1_core,chopper")


class Summary(unittest.TestCase):
    def rows(self):
        read = {n: mg.judge_log(CASES / n)[0] for n in
                ("offset_plus30.log", "offset_minus30.log", "offset_zero.log")}
        outcomes = [read["offset_plus30.log"], read["offset_minus30.log"],
                    read["offset_zero.log"]]
        return [mg.Row("ota1_core", 2, outcomes), mg.Row("cmfb", 1, outcomes[:2])]

    def test_label_stays_with_every_group_read(self):
        rows = self.rows()
        lines = mg.summary(rows, rows[0], [])
        rss = next(x for x in lines if x.startswith("root-sum-square"))
        self.assertEqual(rss, "root-sum-square of the group sigmas 51.96 uV, a lower bound")
        self.assertFalse(any(x.startswith("sigma over fewer") for x in lines))

    def test_garbled_outcome_fails(self):
        with self.assertRaisesRegex(ValueError, "neither figures nor a kind"):
            mg.Row("cmfb", 1, [{"vos_uv": 1.0, "leak_uv": 0.0}, "timestep"])


if __name__ == "__main__":
    unittest.main()
