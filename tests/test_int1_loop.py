"""Tests of tools/int1_loop.py: int1 opened at the OTA outputs, its deck and the relayed figures."""
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import int1_loop  # noqa: E402
import model_params as mp  # noqa: E402

CASES = ROOT / "tests/cases/int1_open"


def read(name):
    return (CASES / name).read_text()


def body(text, name):
    """Element lines of a subcircuit, continuations joined."""
    return int1_loop.subckt(mp.logical_lines(text), name)[1]


def changed(before, after):
    """{line index: [(word index, old, new)]} between two equally long lists of lines."""
    out = {}
    for k, (a, b) in enumerate(zip(before, after)):
        words = [(p, x, y) for p, (x, y) in enumerate(zip(a.split(), b.split())) if x != y]
        if words or len(a.split()) != len(b.split()):
            out[k] = words
    return out


class OpenTest(unittest.TestCase):
    def test_hierarchical(self):
        text = read("hierarchical.spice")
        opened, form = int1_loop.int1_open(text)
        self.assertEqual(form, "hierarchical")
        head = mp.logical_lines(opened)[0].split()
        self.assertEqual(head[:2], [".subckt", "int1_open"])
        self.assertEqual(head[2:], int1_loop.PORTS + ["X1PO", "X1NO"])

        # xota's OUTP and OUTN, written across a continuation line, and nothing in xcmfb or xsc
        before, after = body(text, "int1"), body(opened, "int1_open")
        self.assertEqual(len(before), len(after))
        self.assertEqual(changed(before, after), {0: [(7, "OUTP", "X1PO"), (8, "OUTN", "X1NO")]})

    def test_flat(self):
        text = read("flat.spice")
        opened, form = int1_loop.int1_open(text)
        self.assertEqual(form, "flat")
        before, after = body(text, "int1"), body(opened, "int1_open")
        self.assertEqual(len(before), len(after))

        # the eight output switches, on whichever side they name the output, in any case and on a
        # continuation line; not the input chopper, the cmfb switch, the compensation or the wiring
        self.assertEqual(changed(before, after), {
            0: [(3, "OUTN", "X1NO")],
            1: [(3, "OUTN", "X1NO")],
            2: [(1, "OUTP", "X1PO")],
            3: [(1, "OUTP", "X1PO")],
            4: [(3, "outp", "X1PO")],
            5: [(3, "OUTP", "X1PO")],
            6: [(3, "OUTN", "X1NO")],
            7: [(1, "OUTN", "X1NO")],
        })

    def test_seven_switches_fail(self):
        with self.assertRaisesRegex(ValueError, "7 chopper switches"):
            int1_loop.int1_open(read("seven.spice"))

    def test_switches_split_unevenly_fail(self):
        text = read("flat.spice").replace("X7 OUTN CHBB", "X7 OUTP CHBB")
        with self.assertRaisesRegex(ValueError, "OUTP"):
            int1_loop.int1_open(text)

    def test_no_int1_fails(self):
        with self.assertRaisesRegex(ValueError, "0 subcircuits int1"):
            int1_loop.int1_open(read("no_int1.spice"))

    def test_two_ota1_fail(self):
        text = read("hierarchical.spice").replace("xcmfb VDDA", "xota2 VDDA VSS EN IB vgp vgn OUTP OUTN cmc vbc "
                                                               "CHA CHAB CHB CHBB ota1\nxcmfb VDDA")
        with self.assertRaisesRegex(ValueError, "2 instances of ota1"):
            int1_loop.int1_open(text)

    def test_other_port_order_fails(self):
        text = read("hierarchical.spice").replace("VCM OUTP OUTN P1 P1B P1E", "VCM OUTN OUTP P1 P1B P1E")
        with self.assertRaisesRegex(ValueError, "ports"):
            int1_loop.int1_open(text)


class DeckTest(unittest.TestCase):
    def test_open_deck(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = CASES / "hierarchical.spice"
            deck, form = int1_loop.open_deck(folder, "/h/header.spice", netlist)
            opened = Path(folder).resolve() / "int1_open.spice"
            self.assertEqual(form, "hierarchical")
            self.assertTrue(opened.is_file())
        lines = deck.splitlines()
        self.assertTrue(lines[0].startswith("int1_loop:"))
        self.assertEqual(lines[1:4], [".include /h/header.spice", f".include {netlist}", f".include {opened}"])
        self.assertIn("x1po x1no int1_open", deck)

    def test_relayed(self):
        log = ("Circuit: * run at tt\nstate p2 a: OTA output 0.5 V differential, gain 73.7 dB\n"
               "check: p1 a xm_in_a vds - vdsat = 0.7 mV\nchecks_failed = 1\nv(x1.mid) = 3.3e-01\n"
               "note: saturation check not run\npm_deg = 87.6\n")
        self.assertEqual(int1_loop.relayed(log), ["check: p1 a xm_in_a vds - vdsat = 0.7 mV", "checks_failed = 1",
                                                  "note: saturation check not run", "pm_deg = 87.6"])

    def run_tool(self, **env):
        full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        full.update(env)
        return subprocess.run([sys.executable, str(ROOT / "tools/int1_loop.py")], cwd=ROOT, env=full,
                              capture_output=True, text=True, timeout=60)

    def test_command_fails_before_ngspice(self):
        with tempfile.TemporaryDirectory() as folder:
            for netlist in ("no_int1.spice", "seven.spice", "missing.spice"):
                r = self.run_tool(SIGNOFF_DIR=folder, SIGNOFF_HEADER="/h/header.spice",
                                  SIGNOFF_NETLIST=str(CASES / netlist))
                self.assertNotEqual(r.returncode, 0, netlist)
                self.assertIn("int1_loop:", r.stderr)
                self.assertEqual(r.stdout, "")
            self.assertFalse((Path(folder) / "int1_loop.sp").exists())
        r = self.run_tool()
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("SIGNOFF_DIR", r.stderr)


if __name__ == "__main__":
    unittest.main()
