"""Tests of tools/model_params.py: the netlist's capacitors, the block figures, the parameters."""
import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_params as mp  # noqa: E402

UNITS = {(6.4e-6, 6.4e-6): 62.5e-15, (5.7e-6, 5.7e-6): 50e-15, (3.6e-6, 3.6e-6): 20e-15}

LOGS = {
    "int1_loop": "state p2 a: OTA output 0.499 V differential, gain 69.5 dB\n"
                 "state p2 a: OTA output -0.497 V differential, gain 69.4 dB\n"
                 "checks_failed = 0\nota_gain_db = 80\nota_gain_swing_db = 60\nugf_mhz = 5\n",
    "int2_loop": "checks_failed = 0\nota_gain_db = 60\nota_gain_swing_db = 40\nugf_mhz = 10\n"
                 "x2_swing_v = -0.48\nslew_v_us = 8\n",
    "int1_settle": "checks_failed = 0\nslew_v_us = 4\n",
    "ota1_noise": "checks_failed = 0\nwhite_nv_rthz = 40\nchopped_inband_v2 = 1e-12\n",
    "offset": "checks_failed = 0\nvos_uv = -50\n",
    "quant_offset": "checks_failed = 0\nvos_comp_mv = 0.1\n",
}

CAPS = {"Cs1": 0.5e-12, "Ci1": 2e-12, "Cs2": 0.1e-12, "Ci2": 0.2e-12, "Cfu": 20e-15, "Cf1": 160e-15,
        "Cf2": 160e-15}


class NetlistTest(unittest.TestCase):
    def setUp(self):
        self.cells = mp.subcircuits((ROOT / "tests/cases/model_netlist.spice").read_text())

    def test_numbers(self):
        self.assertAlmostEqual(mp.spice_number("6.4u"), 6.4e-6)
        self.assertAlmostEqual(mp.spice_number("3f"), 3e-15)
        self.assertAlmostEqual(mp.spice_number("2.8589e-16"), 2.8589e-16)
        self.assertAlmostEqual(mp.spice_number("1meg"), 1e6)
        self.assertAlmostEqual(mp.spice_number("1m"), 1e-3)
        for bad in ("", "u6", "1..2", "x"):
            with self.assertRaises(ValueError):
                mp.spice_number(bad)

    def test_sizes_and_capacitors(self):
        self.assertEqual(mp.cmim_sizes(self.cells), sorted(UNITS))
        caps = mp.loop_capacitors(self.cells, UNITS)
        # Cs1: two units and 2 fF of wiring on the p side, two units on the n side; a unit written
        # bottom plate first counts too, wiring to VSS does not
        self.assertAlmostEqual(caps["Cs1"], (127e-15 + 125e-15) / 2)
        # Ci1: the n side has 4 fF of wiring, and a continuation line carries one unit's width
        self.assertAlmostEqual(caps["Ci1"], (125e-15 + 129e-15) / 2)
        self.assertAlmostEqual(caps["Cs2"] / caps["Ci2"], 0.5)
        self.assertAlmostEqual(caps["Cf1"] / caps["Cfu"], 2.0)
        self.assertAlmostEqual(caps["Cf2"] / caps["Cfu"], 1.0)

    def test_missing_side_or_cell_fails(self):
        cells = dict(self.cells)
        cells["sc1"] = [w for w in cells["sc1"] if "tn" not in w]
        with self.assertRaises(ValueError):
            mp.loop_capacitors(cells, UNITS)
        del cells["ffsum"]
        with self.assertRaises(ValueError):
            mp.cmim_sizes(cells)

    def test_flat_int1(self):
        # Cs1 and Ci1 come from a flat int1, with its wiring and in either case of a net; sc1 is gone
        cells = {name: words for name, words in self.cells.items() if name != "sc1"}
        cells.update(mp.subcircuits((ROOT / "tests/cases/int1_open/flat.spice").read_text()))
        self.assertTrue(mp.flat_int1(cells))
        self.assertEqual(mp.cmim_sizes(cells), sorted(list(UNITS) + [(7e-6, 7e-6)]))
        caps = mp.loop_capacitors(cells, UNITS)
        self.assertAlmostEqual(caps["Cs1"], (127e-15 + 125e-15) / 2)
        self.assertAlmostEqual(caps["Ci1"], (65.5e-15 + 62.5e-15) / 2)

    def test_hierarchical_int1_keeps_sc1(self):
        cells = dict(self.cells)
        cells["int1"] = mp.subcircuits((ROOT / "tests/cases/int1_open/hierarchical.spice").read_text())["int1"]
        self.assertFalse(mp.flat_int1(cells))
        caps = mp.loop_capacitors(cells, UNITS)
        self.assertAlmostEqual(caps["Cs1"], (127e-15 + 125e-15) / 2)

    def test_block_deck_drops_a_level_the_netlist_holds(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            with_int1 = Path(folder) / "with.spice"
            with_int1.write_text(".subckt INT1 a b\nr1 a b 1k\n.ends\n")
            without = Path(folder) / "without.spice"
            without.write_text(".subckt sc1 a b\nr1 a b 1k\n.ends\n")
            dropped = mp.block_deck("benches/int1_settle.sp", "head.spice", with_int1)
            kept = mp.block_deck("benches/int1_settle.sp", "head.spice", without)
        self.assertNotIn(".include circuits/int1.spice", dropped)
        self.assertIn(".include circuits/int1.spice", kept)
        self.assertIn(f".include {with_int1}", dropped)
        self.assertEqual(dropped.count("\n") + 1, kept.count("\n"))

    def test_cmim_deck(self):
        deck = mp.cmim_deck("/h.spice", [(6.4e-6, 6.4e-6), (1.6e-6, 1.6e-6)])
        self.assertIn(".include /h.spice", deck)
        self.assertIn("xc1 n1 0 cap_cmim w=1.6e-06 l=1.6e-06", deck)
        self.assertIn('echo "cmim_1 = $&c1"', deck)


class FiguresTest(unittest.TestCase):
    def test_figures_last_value_wins(self):
        found = mp.figures("a = 1\nnoise: x\n b = 2.5e-3 \na = 3\nc = 1 at= 2\nd = nan\n")
        self.assertEqual(found["a"], 3.0)
        self.assertEqual(found["b"], 2.5e-3)
        self.assertNotIn("c", found)
        self.assertTrue(math.isnan(found["d"]))

    def test_block_figures(self):
        blocks = mp.block_figures(LOGS)
        self.assertEqual(blocks["int1_loop"]["ota_gain_db"], 80.0)
        self.assertAlmostEqual(blocks["int1_loop"]["swing_v"], 0.497)

    def test_swing_is_the_smaller_in_both_orders(self):
        a = "OTA output 0.499 V differential\n"
        b = "OTA output -0.497 V differential\n"
        self.assertAlmostEqual(mp.int1_swing(a + b), 0.497)
        self.assertAlmostEqual(mp.int1_swing(b + a), 0.497)

    def test_failed_or_missing_figures_fail(self):
        for deck, text in (("offset", "checks_failed = 1\nvos_uv = 999\n"),
                           ("ota1_noise", "checks_failed = 0\nwhite_nv_rthz = 40\n"),
                           ("int1_settle", "checks_failed = 0\nslew_v_us = nan\n"),
                           ("int1_loop", "checks_failed = 0\nota_gain_db = 80\nota_gain_swing_db = 60\n"
                                         "ugf_mhz = 5\n")):
            logs = dict(LOGS, **{deck: text})
            with self.assertRaises(ValueError, msg=deck):
                mp.block_figures(logs)
        with self.assertRaises(ValueError):
            mp.block_figures({k: v for k, v in LOGS.items() if k != "quant_offset"})

    def test_run_failures(self):
        self.assertIsNone(mp.failure("x = 1\n", 0))
        self.assertIn("too small", mp.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-6", 0))
        self.assertIsNotNone(mp.failure("x = 1\n", 1))
        self.assertIsNotNone(mp.failure("Error: no such vector\n", 0))
        self.assertIsNotNone(mp.failure('Too few parameters for subcircuit type "int1_open"\n', 0))
        self.assertIsNotNone(mp.failure("Warning: v(x) is not a valid .nodeset line, ignored\n", 0))
        self.assertIsNone(mp.failure("state p2 a: transient output CM error -0.9 mV\n", 0))


class ParametersTest(unittest.TestCase):
    def test_known_answer(self):
        params, terms = mp.parameters(CAPS, mp.block_figures(LOGS), 27.0)
        self.assertAlmostEqual(params["C1"], 0.25)
        self.assertAlmostEqual(params["C2"], 0.5)
        self.assertAlmostEqual(params["A1"], 8.0)
        self.assertAlmostEqual(params["A2"], 8.0)
        self.assertAlmostEqual(params["GAIN1"], 1e4)
        self.assertAlmostEqual(params["GAIN1_SWING"], 1e3)
        self.assertAlmostEqual(params["GAIN2_SWING"], 1e2)
        self.assertAlmostEqual(params["SWING2"], 0.48)
        self.assertAlmostEqual(params["TAU1"], 1 / (2 * math.pi * 5e6))
        self.assertAlmostEqual(params["SLEW1"], 4e6)
        self.assertAlmostEqual(params["SLEW2"], 8e6)
        self.assertAlmostEqual(params["VOS"], -50e-6)
        # 0.1 mV at the comparator is 1.7 mV at the sum: Cfu is 1/17 of the array
        self.assertAlmostEqual(params["VOS_COMP"], 1.7e-3)
        # 4 kT / Cs at 300.15 K and 0.5 pF; 40 nV/rtHz over pi/2 x 5 MHz; 2e-13 V^2 of flicker
        # left in the 500 Hz band, as white noise over 256 kHz
        self.assertAlmostEqual(terms["ktc"], 3.3152e-8, delta=0.0005e-8)
        self.assertAlmostEqual(terms["ota_white"], 1.2566e-8, delta=0.0005e-8)
        self.assertAlmostEqual(terms["ota_flicker"], 1.024e-10, delta=0.001e-10)
        self.assertAlmostEqual(params["NOISE"] ** 2, sum(terms.values()))

    def test_without_offset(self):
        # the SNDR run leaves the offset deck out: its log is not needed and VOS is zero
        logs = {k: v for k, v in LOGS.items() if k != "offset"}
        blocks = mp.block_figures(logs, mp.WITHOUT_OFFSET)
        params, _ = mp.parameters(CAPS, blocks, 27.0)
        self.assertEqual(params["VOS"], 0.0)
        self.assertNotIn("offset", mp.WITHOUT_OFFSET)
        with self.assertRaises(ValueError):
            mp.block_figures(logs)

    def test_hot_and_small_cs1_raise_the_noise(self):
        base, _ = mp.parameters(CAPS, mp.block_figures(LOGS), 27.0)
        hot, _ = mp.parameters(CAPS, mp.block_figures(LOGS), 85.0)
        small, terms = mp.parameters(dict(CAPS, Cs1=CAPS["Cs1"] / 16), mp.block_figures(LOGS), 27.0)
        self.assertGreater(hot["NOISE"], base["NOISE"])
        self.assertAlmostEqual(terms["ktc"], 16 * 3.3152e-8, delta=16 * 0.0005e-8)
        self.assertAlmostEqual(small["C1"], 0.25 / 16)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            mp.parameters(CAPS, mp.block_figures(LOGS), None)
        logs = dict(LOGS, int1_settle="checks_failed = 0\nslew_v_us = -1\n")
        with self.assertRaises(ValueError):
            mp.parameters(CAPS, mp.block_figures(logs), 27.0)


if __name__ == "__main__":
    unittest.main()
