"""Tests of tools/seq_tb.py: reading the benches' figure lines, and failing when a bench can't run."""
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import seq_tb  # noqa: E402


class FiguresTest(unittest.TestCase):
    def test_known_counts(self):
        log = ("5000.000 ns, pd pulses, after rise: ready = 1, expected 0\n"
               "longest_run_at_limit = 14\n"
               "failures = 2\n"
               "seq_tb.sv:294: $finish called at 115194394917 (1ps)\n")
        self.assertEqual(seq_tb.required(log, "failures"),
                         {"longest_run_at_limit": 14, "failures": 2})

    def test_zero_is_read(self):
        self.assertEqual(seq_tb.required("unknown_outputs = 0\n", "unknown_outputs"),
                         {"unknown_outputs": 0})

    def test_missing_line_fails(self):
        with self.assertRaises(ValueError):
            seq_tb.required("longest_run_at_limit = 11\n", "failures")
        with self.assertRaises(ValueError):
            seq_tb.required("", "unknown_outputs")

    def test_garbled_value_fails(self):
        for line in ("failures = x\n", "failures = -1\n", "failures = 3.5\n", "failures = 2z\n"):
            with self.assertRaises(ValueError, msg=line):
                seq_tb.required(line, "failures")

    def test_repeated_line_fails(self):
        with self.assertRaises(ValueError):
            seq_tb.required("failures = 0\nfailures = 3\n", "failures")


class RunTest(unittest.TestCase):
    def test_compile_error_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            bad = Path(folder) / "bad.sv"
            bad.write_text("module bad; initial begin $display(\"failures = 0\") end\nendmodule\n")
            with self.assertRaises(RuntimeError):
                seq_tb.simulate("bad", [str(bad)], Path(folder))

    def test_fatal_run_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            stop = Path(folder) / "stop.sv"
            stop.write_text("module stop; initial begin $display(\"failures = 0\");"
                            " $fatal(1, \"stopped\"); end\nendmodule\n")
            with self.assertRaises(RuntimeError):
                seq_tb.simulate("stop", [str(stop)], Path(folder))

    def test_clean_run_gives_output(self):
        with tempfile.TemporaryDirectory() as folder:
            good = Path(folder) / "good.sv"
            good.write_text("module good; initial begin $display(\"failures = 3\"); $finish;"
                            " end\nendmodule\n")
            output = seq_tb.simulate("good", [str(good)], Path(folder))
            self.assertEqual(seq_tb.required(output, "failures"), {"failures": 3})


if __name__ == "__main__":
    unittest.main()
