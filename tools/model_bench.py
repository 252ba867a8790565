#!/usr/bin/env python3
"""model bench: SNDR of the real-number model with the block parameters of signoff's corner.

Runs the block decks (tools/model_params.py, all but the offset deck), then the model for 2^17 clocks on a coherent
-6 dBFS tone near 100 Hz, and prints sndr_db (tools/sndr.py) with every parameter it used.
"""
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_params  # noqa: E402
import model_run  # noqa: E402
import sndr  # noqa: E402

CLOCKS = 1 << 17
AMPLITUDE = 0.5          # -6 dBFS
TONE_HZ = 100.0


def tone_cycles(clocks=CLOCKS, fs=model_params.FS, near=TONE_HZ):
    """The odd number of cycles in the record nearest to `near` Hz, so the tone is coherent and
    shares no factor with a power-of-two record."""
    k = near * clocks / fs
    return min((c for c in range(1, int(k) + 3) if c % 2), key=lambda c: abs(c - k))


def main():
    try:
        top = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("model: no $SIGNOFF_DIR: run it from signoff", file=sys.stderr)
        return 1
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    cycles = tone_cycles()
    try:
        params, terms, caps, blocks = model_params.from_corner(top / "model_params", model_params.WITHOUT_OFFSET)
        bits = model_run.run(params, top / "model", CLOCKS, amplitude=AMPLITUDE, cycles=cycles, seed=seed)
        result = sndr.sndr(sndr.to_bipolar(bits), model_params.FS, sndr.BAND, cycles * model_params.FS / CLOCKS)
    except (OSError, ValueError, RuntimeError) as e:
        print(f"model: {e}", file=sys.stderr)
        return 1

    osr = model_params.FS / 2 / sndr.BAND
    floor = 10 * math.log10(AMPLITUDE ** 2 / 2 / (params["NOISE"] ** 2 / osr))
    print("\n".join(model_params.report(params, terms, caps, blocks)))
    print(f"seed = {seed}")
    print(f"tone_hz = {result['tone_hz']:.4f}")
    print(f"tone_dbfs = {result['tone_dbfs']:.3f}")
    print(f"snr_noise_terms_db = {floor:.2f}")
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print("note: model (rtl/dsm_model.sv) with parameters from block runs at this corner; its noise is an "
          "estimate from .noise (ota1_noise) and kT/C of the netlist's Cs1, since devices are silent in "
          "transient; the input offset (a DC term, outside the band) is not run here and stays 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
