"""Tests of tools/crossings_doc.py on copied runs."""
import datetime
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import crossings_doc  # noqa: E402

CASE = ROOT / "tests/cases/crossings"
COMMAND = "signoff sim signoff/dsm.toml bias_start --corner ss_cold -j 1 --out build/crossings/ss_cold/bias_start"


class Runs(unittest.TestCase):
    def setUp(self):
        self.build = Path(tempfile.mkdtemp())
        shutil.copytree(CASE, self.build, dirs_exist_ok=True)
        noon = datetime.datetime(2026, 12, 23, 12).timestamp()
        for path in (self.build / "ss_cold").iterdir():
            os.utime(path, (noon, noon))

    def tearDown(self):
        shutil.rmtree(self.build)

    def test_command_from_the_makefile(self):
        self.assertEqual(crossings_doc.command("build/crossings/ss_cold/bias_start.txt"), COMMAND)
        passives = crossings_doc.command("build/crossings/ff_passives_wcs/offset.txt")
        self.assertIn("crossings/passives.toml offset --corner ff_passives_wcs --samples 0", passives)

    def test_printed_text_is_copied(self):
        text = crossings_doc.run_text(self.build / "ss_cold", "bias_start", COMMAND)
        printed = (self.build / "ss_cold/bias_start.txt").read_text().rstrip()
        self.assertIn(f"```\n{printed}\n```", text)
        self.assertIn(f"`{COMMAND}`, 2026-12-23.", text)

    def test_failed_run_says_so(self):
        text = crossings_doc.run_text(self.build / "ss_cold", "wake", "signoff sim x")
        self.assertIn("exited non-zero", text)
        self.assertIn("Timestep too small", text)

    def test_missing_run_is_not_run(self):
        self.assertIn("not run", crossings_doc.run_text(self.build / "ss_cold", "int2_loop", "signoff sim x"))

    def test_empty_text_fails(self):
        with self.assertRaisesRegex(ValueError, "empty"):
            crossings_doc.run_text(self.build / "ss_cold", "offset", "signoff sim x")

    def test_markers(self):
        doc = f"# Crossings\n\nintro\n\n{crossings_doc.BEGIN} -->\nold\n{crossings_doc.END}\n"
        self.assertEqual(crossings_doc.replace_between_markers(doc, "new\n"),
                         f"# Crossings\n\nintro\n\n{crossings_doc.BEGIN} -->\n\nnew\n\n{crossings_doc.END}\n")
        with self.assertRaisesRegex(ValueError, "markers"):
            crossings_doc.replace_between_markers("# Crossings\n", "new\n")

    def test_main_fails_without_markers(self):
        (self.build / "ss_cold/offset.txt").unlink()
        (self.build / "crossings.md").write_text("# Crossings\n")
        self.assertEqual(crossings_doc.main(["--build", str(self.build), "--doc", str(self.build / "crossings.md")]), 1)
        self.assertEqual((self.build / "crossings.md").read_text(), "# Crossings\n")


if __name__ == "__main__":
    unittest.main()
