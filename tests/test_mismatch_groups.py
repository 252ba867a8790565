"""Known-answer tests of tools/mismatch_groups.py on a small extracted-style netlist and logs."""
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


class Statistics(unittest.TestCase):
    def test_mean_and_sample_sigma(self):
        mean, sigma = mg.mean_sigma([1.0, 2.0, 4.0, -3.0])
        self.assertAlmostEqual(mean, 1.0)
        self.assertAlmostEqual(sigma, math.sqrt(26.0 / 3.0))

    def test_short_lists(self):
        self.assertTrue(math.isnan(mg.mean_sigma([5.0])[1]))
        self.assertTrue(math.isnan(mg.mean_sigma([])[0]))


if __name__ == "__main__":
    unittest.main()
