"""Known-answer tests of tools/results_table.py."""
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import results_table  # noqa: E402

CASE = ROOT / "tests/cases/results_table"
CONFIG = CASE / "config.toml"

EXPECTED = """\
| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| sndr | min 84 dB |  |  |  | not measured |
| pd_current_stretch (stretch) | max 0.2 uA |  |  | 0.1032 | met on the schematic (stretch) |
| offset | -100 to 100 uV | -934 / 1043 (3sigma of 30 samples) |  |  | missed on the schematic |
| int1_pm | min 60 deg | 90.04 | 90.88 | 86.55 | met on the schematic |
| int1_gain_swing_low_supply | min 60 dB |  |  | 45.49 (vdd=1.14) | missed on the schematic |"""


class ResultsTable(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        for name in ("table.md", "values.csv"):
            shutil.copy(CASE / name, self.folder / name)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def table(self):
        return results_table.results_table(self.folder, CONFIG)

    def edit(self, name, old, new):
        path = self.folder / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1))

    def test_known_table(self):
        self.assertEqual(self.table(), EXPECTED)

    def test_corners_keep_their_columns(self):
        self.edit("values.csv", "int1_pm,ss_cold,90.8803", "int1_pm,ss_cold,61.5")
        row = [l for l in self.table().splitlines() if l.startswith("| int1_pm ")][0]
        self.assertEqual(row, "| int1_pm | min 60 deg | 90.04 | 61.5 | 86.55 | met on the schematic |")

    def test_missing_files_fail(self):
        for name in ("table.md", "values.csv"):
            with self.subTest(name=name):
                shutil.copy(CASE / name, self.folder / name)
                (self.folder / name).unlink()
                with self.assertRaises(OSError):
                    self.table()
                shutil.copy(CASE / name, self.folder / name)

    def test_garbled_inputs_fail(self):
        cases = [
            ("table.md", "| Row | Limit |", "| Rows | Limit |"),
            ("table.md", "| at least 84 |  | dB |", "| at least 84 | dB |"),
            ("table.md", "| first-integrator differential", "| second-integrator differential"),
            ("table.md", "| 86.55 | 90.88 | met on the schematic |", "| 86.55 | 90.88 |  |"),
            ("values.csv", "int1_pm,tt,90.036", "int1_pm,tt,ninety"),
            ("values.csv", "int1_pm,tt,90.036", "int1_pm,typ,90.036"),
            ("values.csv", "int1_pm,tt,90.036", "int1_pn,tt,90.036"),
            ("values.csv", "row,where,value", "row,corner,value"),
            ("values.csv", "int1_pm,tt,90.036,deg,schematic", "int1_pm,tt,90.036"),
            ("values.csv", "pd_current_stretch,ff_hot,0.10318,uA,schematic\n", ""),
        ]
        for name, old, new in cases:
            with self.subTest(new=new):
                self.edit(name, old, new)
                with self.assertRaises(ValueError):
                    self.table()
                shutil.copy(CASE / name, self.folder / name)

    def test_row_count_must_match(self):
        lines = (self.folder / "table.md").read_text().splitlines()
        (self.folder / "table.md").write_text("\n".join(lines[:-1]) + "\n")
        with self.assertRaises(ValueError):
            self.table()

    def test_into_replaces_between_markers(self):
        document = self.folder / "sheet.md"
        document.write_text(f"# Sheet\n\n{results_table.BEGIN}, old run -->\n\n| stale |\n\n"
                            f"{results_table.END}\n\nAfter.\n")
        done = subprocess.run([sys.executable, str(ROOT / "tools/results_table.py"), str(self.folder),
                               "--config", str(CONFIG), "--into", str(document), "--run", "new run"],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        text = document.read_text()
        self.assertIn(f"{results_table.BEGIN}, new run -->\n\n{EXPECTED}\n\n{results_table.END}", text)
        self.assertNotIn("stale", text)
        self.assertTrue(text.endswith("After.\n"))

    def test_command_fails_without_markers_or_folder(self):
        document = self.folder / "sheet.md"
        document.write_text("# Sheet\n")
        for arguments in ([str(self.folder), "--into", str(document)], [str(self.folder / "absent")]):
            with self.subTest(arguments=arguments):
                done = subprocess.run([sys.executable, str(ROOT / "tools/results_table.py"), *arguments,
                                       "--config", str(CONFIG)], capture_output=True, text=True)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn("results_table:", done.stderr)


if __name__ == "__main__":
    unittest.main()
