#!/usr/bin/env python3
"""SNDR of a bitstream in its signal band, from a Hann-windowed spectrum.

    python3 tools/sndr.py BITS_FILE [--fs 512e3] [--band 500] [--tone HZ]

BITS_FILE holds one bit (0 or 1) a line, taken as -1 and +1 in FS. The tone must be coherent
(a whole number of cycles in the record).
"""
import argparse
import sys

import numpy as np

FS = 512e3
BAND = 500.0

# Hann leaves a coherent tone in its own bin and the two beside it, and a DC offset in bins 0
# and 1. One more bin each side is taken with them, so a slightly disturbed tone stays whole.
TONE_HALF_WIDTH = 2
DC_BINS = 3
MIN_NOISE_BINS = 16


def to_bipolar(bits):
    """0/1 bits (ints or strings) as -1/+1; anything else is an error."""
    out = np.empty(len(bits))
    for i, b in enumerate(bits):
        s = str(b).strip()
        if s == "1":
            out[i] = 1.0
        elif s == "0":
            out[i] = -1.0
        else:
            raise ValueError(f"bit {i}: {s!r} is neither 0 nor 1")
    return out


def bin_power(x):
    """One-sided power of each bin, scaled so that the bins of a sine of amplitude A sum to A^2/2
    and those of white noise to its variance."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ValueError("samples must be a finite 1-D sequence")
    n = x.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    spectrum = np.fft.rfft(x * window)
    power = 2.0 * np.abs(spectrum) ** 2 / (n * np.sum(window ** 2))
    power[0] /= 2.0
    return power


def local_mean(power, counted, below, above, reach=6):
    """Mean power of the counted bins within reach of a group of bins left out."""
    near = [k for k in counted if below - reach < k <= below or above <= k < above + reach]
    return float(np.mean(power[near]))


def sndr(x, fs=FS, band=BAND, tone=None):
    """SNDR of samples x in the band 0..band, in dB, with the tone's level and frequency.

    Noise and distortion are the band's bins outside DC and the tone. The bins left out are
    filled with the mean of their neighbours, so that a white floor is not read low and a
    harmonic elsewhere in the band is not counted twice."""
    x = np.asarray(x, dtype=float)
    n = x.size
    if n < 64:
        raise ValueError(f"{n} samples are too few for a spectrum")
    if not (0 < band < fs / 2):
        raise ValueError("the band must lie between 0 and fs/2")
    power = bin_power(x)
    resolution = fs / n
    top = int(np.floor(band / resolution + 1e-9))

    if tone is None:
        inside = np.arange(DC_BINS + TONE_HALF_WIDTH, top + 1)
        if inside.size == 0:
            raise ValueError("no bins for a tone inside the band")
        centre = int(inside[np.argmax(power[inside])])
    else:
        place = tone / resolution
        centre = int(round(place))
        if abs(place - centre) > 1e-6:
            raise ValueError(f"tone {tone} Hz is not coherent: {place:.4f} cycles in the record")
        if centre - TONE_HALF_WIDTH < DC_BINS or centre > top:
            raise ValueError(f"tone {tone} Hz is not inside the band above DC")

    tone_bins = list(range(centre - TONE_HALF_WIDTH, centre + TONE_HALF_WIDTH + 1))
    signal = float(np.sum(power[tone_bins]))
    left_out = set(range(1, DC_BINS)) | set(tone_bins)
    counted = [k for k in range(1, top + 1) if k not in left_out]
    if len(counted) < MIN_NOISE_BINS:
        raise ValueError(f"only {len(counted)} noise bins in the band: the record is too short")
    noise = float(np.sum(power[counted]))
    noise += (DC_BINS - 1) * local_mean(power, counted, DC_BINS - 1, DC_BINS)
    noise += len(tone_bins) * local_mean(power, counted, tone_bins[0] - 1, tone_bins[-1] + 1)
    if signal <= 0 or noise <= 0:
        raise ValueError("no signal or no noise in the band")
    return {
        "sndr_db": 10 * np.log10(signal / noise),
        "tone_dbfs": 10 * np.log10(2 * signal),
        "tone_hz": centre * resolution,
        "noise_v2": noise,
        "band_bins": top,
    }


def read_bits(path):
    with open(path) as f:
        words = f.read().split()
    if not words:
        raise ValueError(f"{path}: no bits")
    return to_bipolar(words)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("bits", help="file with one bit (0 or 1) a line")
    ap.add_argument("--fs", type=float, default=FS)
    ap.add_argument("--band", type=float, default=BAND)
    ap.add_argument("--tone", type=float, help="tone frequency in Hz (default: the largest bin in the band)")
    args = ap.parse_args(argv)
    try:
        result = sndr(read_bits(args.bits), args.fs, args.band, args.tone)
    except (OSError, ValueError) as e:
        print(f"sndr: {e}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"tone_dbfs = {result['tone_dbfs']:.2f}")
    print(f"tone_hz = {result['tone_hz']:.4f}")
    print(f"noise_v2 = {result['noise_v2']:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
