"""Known-answer tests of tools/sndr.py."""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import loop  # noqa: E402
import sndr  # noqa: E402

FS = 512e3
N = 1 << 17
CYCLES = 25                      # 97.66 Hz, coherent in 2^17 clocks
F0 = CYCLES * FS / N


def tone(amplitude, cycles=CYCLES, n=N):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n)


def noise(variance, seed, n=N):
    return np.random.default_rng(seed).normal(0.0, np.sqrt(variance), n)


def variance_for(snr_db, band, fs=FS):
    """Variance of white noise that puts 0.125 V^2 (-6 dBFS) at snr_db over 0..band."""
    return 0.125 / 10 ** (snr_db / 10) * (fs / 2) / band


class SndrTest(unittest.TestCase):
    def test_tone_and_noise_wide_band(self):
        # 16384 bins in a 64 kHz band: the noise estimate of one record lies within about 0.05 dB
        x = tone(0.5) + noise(variance_for(70.0, 64e3), seed=7)
        r = sndr.sndr(x, FS, 64e3, F0)
        self.assertAlmostEqual(r["sndr_db"], 70.0, delta=0.2)
        self.assertAlmostEqual(r["tone_dbfs"], -6.02, delta=0.02)
        self.assertAlmostEqual(r["tone_hz"], F0, places=9)

    def test_tone_and_noise_500_hz_band(self):
        # 128 bins in the band spread one record's figure by about 0.4 dB, so the noise is averaged
        # over 64 seeded records (about 0.05 dB)
        variance = variance_for(85.0, 500.0)
        powers = [sndr.sndr(tone(0.5) + noise(variance, seed), FS, 500.0, F0)["noise_v2"] for seed in range(64)]
        self.assertAlmostEqual(10 * np.log10(0.125 / np.mean(powers)), 85.0, delta=0.2)

    def test_amplitude_scales_the_figure(self):
        # half the amplitude: 6.02 dB less signal over the same noise
        n = noise(variance_for(70.0, 64e3), seed=3)
        full = sndr.sndr(tone(0.5) + n, FS, 64e3, F0)
        half = sndr.sndr(tone(0.25) + n, FS, 64e3, F0)
        self.assertAlmostEqual(full["sndr_db"] - half["sndr_db"], 6.02, delta=0.05)
        self.assertAlmostEqual(half["tone_dbfs"], -12.04, delta=0.02)

    def test_harmonic_in_band_counts(self):
        # third harmonic at 293 Hz, 80 dB under the tone's power, noise 120 dB under it
        harmonic = tone(0.5 * 1e-4, 3 * CYCLES)
        x = tone(0.5) + harmonic + noise(variance_for(120.0, 500.0), seed=1)
        self.assertAlmostEqual(sndr.sndr(x, FS, 500.0, F0)["sndr_db"], 80.0, delta=0.2)

    def test_harmonic_above_band_is_left_out(self):
        # seventh harmonic at 684 Hz lies above the band
        clean = tone(0.5) + noise(variance_for(100.0, 500.0), seed=2)
        with_harmonic = clean + tone(0.5 * 1e-3, 7 * CYCLES)
        a = sndr.sndr(clean, FS, 500.0, F0)["sndr_db"]
        b = sndr.sndr(with_harmonic, FS, 500.0, F0)["sndr_db"]
        self.assertAlmostEqual(a, b, delta=0.05)

    def test_largest_tone_found_in_both_orders(self):
        n = noise(variance_for(100.0, 500.0), seed=4)
        for big, small in ((25, 61), (61, 25)):
            x = tone(0.5, big) + tone(0.05, small) + n
            r = sndr.sndr(x, FS, 500.0)
            self.assertAlmostEqual(r["tone_hz"], big * FS / N, places=9)
            # the small tone is 20 dB under the large one and counts as distortion
            self.assertAlmostEqual(r["sndr_db"], 20.0, delta=0.2)

    def test_bitstream_of_the_loop_equations(self):
        # the ideal second-order loop at -6 dBFS: quantization noise alone, far above the row
        v, _x1, _x2 = loop.simulate(tone(0.5))
        bits = ["1" if b > 0 else "0" for b in v]
        r = sndr.sndr(sndr.to_bipolar(bits), FS, 500.0, F0)
        self.assertGreater(r["sndr_db"], 110.0)
        self.assertAlmostEqual(r["tone_dbfs"], -6.02, delta=0.05)

    def test_bad_input_fails(self):
        with self.assertRaises(ValueError):
            sndr.to_bipolar(["1", "0", "2"])
        with self.assertRaises(ValueError):
            sndr.sndr(tone(0.5), FS, 500.0, F0 + 1.0)      # not coherent
        with self.assertRaises(ValueError):
            sndr.sndr(tone(0.5, 1, 1024), FS, 500.0)         # too few bins in the band
        x = tone(0.5)
        x[100] = np.nan
        with self.assertRaises(ValueError):
            sndr.sndr(x, FS, 500.0, F0)
        with tempfile.TemporaryDirectory() as d:
            garbled = Path(d) / "garbled.txt"
            garbled.write_text("1\n0\n1\nx\n" * 1000)
            empty = Path(d) / "empty.txt"
            empty.write_text("")
            for path in (garbled, empty, Path(d) / "missing.txt"):
                r = subprocess.run([sys.executable, str(ROOT / "tools/sndr.py"), str(path)],
                                   capture_output=True, text=True)
                self.assertNotEqual(r.returncode, 0, path.name)
                self.assertNotIn("sndr_db", r.stdout)

    def test_command_line(self):
        v, _x1, _x2 = loop.simulate(tone(0.5))
        with tempfile.TemporaryDirectory() as d:
            path = Path(d) / "bits.txt"
            path.write_text("\n".join("1" if b > 0 else "0" for b in v) + "\n")
            r = subprocess.run([sys.executable, str(ROOT / "tools/sndr.py"), str(path), "--tone", str(F0)],
                               capture_output=True, text=True, check=True)
        self.assertIn("tone_dbfs = -6.0", r.stdout)
        self.assertIn("sndr_db = ", r.stdout)


if __name__ == "__main__":
    unittest.main()
