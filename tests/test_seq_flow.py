"""Known-answer tests of the report parsing in tools/seq_flow.py."""
import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import seq_flow as sf  # noqa: E402

CLEAN = (CASES / "seq_flow_check.log").read_text()
VIOLATED = (CASES / "seq_flow_check_violated.log").read_text()
DRC = (CASES / "seq_flow_drc.rpt").read_text()
ROUTE = (CASES / "seq_flow_route.log").read_text()
CLEAN_ROUTE = "[INFO DRT-0199]   Number of violations = 4.\n[INFO DRT-0199]   Number of violations = 0.\n"


def swap_corners(text, check):
    """The same report with the slow and fast sections of one check exchanged."""
    text = text.replace(f"== {check} slow", "== swap")
    text = text.replace(f"== {check} fast", f"== {check} slow")
    return text.replace("== swap", f"== {check} fast")


def flow_folder(base, check_log, drc, route_log):
    reports = base / "reports" / "ihp-sg13g2" / "seq" / "base"
    logs = base / "logs" / "ihp-sg13g2" / "seq" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (base / "check.log").write_text(check_log)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.log").write_text(route_log)


class Slack(unittest.TestCase):
    def test_clean_run(self):
        parts = sf.sections(CLEAN)
        self.assertEqual(sf.corner_slacks(parts, "setup"), {"slow": 1171.5226, "fast": 1171.7286})
        self.assertEqual(sf.corner_slacks(parts, "hold"), {"slow": 0.2909, "fast": 0.1224})

    def test_negative_slack_reads_negative(self):
        parts = sf.sections(VIOLATED)
        self.assertEqual(sf.corner_slacks(parts, "setup")["slow"], -0.11)
        self.assertEqual(sf.corner_slacks(parts, "hold")["fast"], -0.0412)

    def test_worse_corner_in_both_orders(self):
        for text, worst in ((VIOLATED, "fast"), (swap_corners(VIOLATED, "hold"), "slow")):
            hold = sf.corner_slacks(sf.sections(text), "hold")
            self.assertEqual(hold[worst], -0.0412)
            self.assertEqual(min(hold.values()), -0.0412)
        for text, worst in ((VIOLATED, "slow"), (swap_corners(VIOLATED, "setup"), "fast")):
            setup = sf.corner_slacks(sf.sections(text), "setup")
            self.assertEqual(setup[worst], -0.11)
            self.assertEqual(min(setup.values()), -0.11)

    def test_violation_below_the_last_digit_stays_negative(self):
        self.assertLess(sf.worst_slack("            -0.0000   slack (VIOLATED)\n"), 0)

    def test_garbled_slack_fails(self):
        with self.assertRaises(sf.ReportError):
            sf.worst_slack("          1171.5226   slack (MET\n")
        with self.assertRaises(sf.ReportError):
            sf.worst_slack("            -0.0412   slack (MET)\n")
        with self.assertRaises(sf.ReportError):
            sf.worst_slack("No paths found.\n")

    def test_missing_corner_fails(self):
        cut = CLEAN.split("== hold fast")[0]
        with self.assertRaises(sf.ReportError):
            sf.corner_slacks(sf.sections(cut), "hold")


class Counts(unittest.TestCase):
    def test_clean_run(self):
        parts = sf.sections(CLEAN)
        self.assertEqual(sf.antenna_violations(parts), 0)
        self.assertEqual(sf.unrouted_nets(parts), 0)
        self.assertAlmostEqual(sf.power_uw(parts), 0.296, places=6)

    def test_violations(self):
        parts = sf.sections(VIOLATED)
        self.assertEqual(sf.antenna_violations(parts), 2)
        self.assertEqual(sf.unrouted_nets(parts), 1)
        self.assertAlmostEqual(sf.power_uw(parts), 0.36, places=6)

    def test_drc(self):
        self.assertEqual(sf.drc_violations(DRC, ROUTE), 2)
        self.assertEqual(sf.drc_violations("", CLEAN_ROUTE), 0)

    def test_garbled_counts_fail(self):
        cases = [
            lambda: sf.antenna_violations(sf.sections("== antennas\nFound violations\n")),
            lambda: sf.unrouted_nets(sf.sections("== unrouted\nunrouted nets\n")),
            lambda: sf.power_uw(sf.sections(CLEAN.replace("Total   ", "Sum     "))),
            lambda: sf.power_uw(sf.sections("== power typ\nTotal  a b c 2.9x-07 100.0%\n")),
            lambda: sf.drc_violations("garbage\n", CLEAN_ROUTE),
            lambda: sf.drc_violations(DRC, CLEAN_ROUTE),
            lambda: sf.drc_violations("", ""),
            lambda: sf.sections(CLEAN + "== antennas\n"),
        ]
        for case in cases:
            with self.assertRaises(sf.ReportError):
                case()


class Script(unittest.TestCase):
    def run_main(self, base):
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            code = sf.main(["--work", str(base), "--reports-only"])
        return code, out.getvalue()

    def test_figures_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            flow_folder(Path(folder), VIOLATED, DRC, ROUTE)
            code, out = self.run_main(Path(folder))
        self.assertEqual(code, 0)
        self.assertIn("violations = 5\n", out)
        self.assertIn("setup_slack_ns = -0.1100\n", out)
        self.assertIn("hold_slack_ns = -0.0412\n", out)
        self.assertIn("power_uw = 0.3600\n", out)

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            flow_folder(Path(folder), CLEAN, "", CLEAN_ROUTE)
            (Path(folder) / "reports" / "ihp-sg13g2" / "seq" / "base" / "5_route_drc.rpt").unlink()
            code, out = self.run_main(Path(folder))
        self.assertEqual(code, 1)
        self.assertNotIn("violations =", out)

    def test_truncated_check_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            flow_folder(Path(folder), CLEAN.split("== antennas")[0], "", CLEAN_ROUTE)
            code, _ = self.run_main(Path(folder))
        self.assertEqual(code, 1)

    def test_logged_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            flow_folder(Path(folder), CLEAN + "[ERROR STA-0001] cannot read file\n", "",
                        CLEAN_ROUTE)
            code, _ = self.run_main(Path(folder))
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
