#!/usr/bin/env python3
"""Runs the real-number model (rtl/dsm_model.sv in benches/model_tb.sv) in Icarus and returns its bits.

Parameters go to iverilog as -Pmodel_tb.NAME=VALUE, so each run compiles its own bench.

    python3 tools/model_run.py FOLDER --clocks 400 --dc 0.1 [--param C1=0.25 ...]
"""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/dsm_model.sv", ROOT / "benches/model_tb.sv"]
PARAMETERS = {"SEED", "C1", "C2", "A1", "A2", "GAIN1", "GAIN1_SWING", "SWING1", "GAIN2", "GAIN2_SWING",
              "SWING2", "TAU1", "SLEW1", "TAU2", "SLEW2", "T_TRANSFER", "VOS", "NOISE", "VOS_COMP"}
MINUTES = 10


def run(params, folder, clocks, dc=0.0, amplitude=0.0, cycles=0, seed=1):
    """Bits ("0"/"1") of the model over `clocks` clocks after reset for u = dc + amplitude
    sin(2 pi cycles n / clocks). Raises RuntimeError when Icarus fails or the bits are not all there."""
    unknown = set(params) - PARAMETERS
    if unknown:
        raise ValueError(f"not parameters of the model: {', '.join(sorted(unknown))}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    settings = {"CLOCKS": int(clocks), "U_DC": float(dc), "AMPLITUDE": float(amplitude), "CYCLES": int(cycles),
                "SEED": int(seed), **{k: float(v) for k, v in params.items() if k != "SEED"}}
    command = ["iverilog", "-g2012", "-o", str(folder / "model.vvp")]
    command += [f"-Pmodel_tb.{k}={v:.17g}" if isinstance(v, float) else f"-Pmodel_tb.{k}={v}"
                for k, v in settings.items()]
    command += [str(s) for s in SOURCES]
    (folder / "compile.cmd").write_text(" ".join(command) + "\n")
    built = subprocess.run(command, capture_output=True, text=True, timeout=MINUTES * 60)
    if built.returncode != 0:
        raise RuntimeError(f"iverilog failed: {built.stderr.strip()[:500]}")

    bits_path = folder / "bits.txt"
    bits_path.unlink(missing_ok=True)
    ran = subprocess.run(["vvp", "-n", str(folder / "model.vvp"), f"+bits={bits_path}"], capture_output=True,
                         text=True, timeout=MINUTES * 60)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "$finish called" not in ran.stdout + ran.stderr:
        raise RuntimeError(f"the model did not finish; see {folder / 'run.log'}")
    if not bits_path.is_file():
        raise RuntimeError("the model wrote no bits")
    bits = bits_path.read_text().split()
    if len(bits) != clocks:
        raise RuntimeError(f"the model wrote {len(bits)} bits, not {clocks}")
    bad = [b for b in bits if b not in ("0", "1")]
    if bad:
        raise RuntimeError(f"the model wrote {len(bad)} bits that are neither 0 nor 1 (first {bad[0]!r})")
    return bits


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder")
    ap.add_argument("--clocks", type=int, default=400)
    ap.add_argument("--dc", type=float, default=0.0)
    ap.add_argument("--amplitude", type=float, default=0.0)
    ap.add_argument("--cycles", type=int, default=0)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--param", action="append", default=[], help="NAME=VALUE, repeated")
    args = ap.parse_args(argv)
    try:
        params = {k: float(v) for k, v in (p.split("=", 1) for p in args.param)}
        bits = run(params, args.folder, args.clocks, args.dc, args.amplitude, args.cycles, args.seed)
    except (ValueError, RuntimeError, OSError, subprocess.TimeoutExpired) as e:
        print(f"model_run: {e}", file=sys.stderr)
        return 1
    print("".join(bits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
