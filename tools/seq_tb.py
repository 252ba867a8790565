#!/usr/bin/env python3
"""The sequencer's benches in Icarus: benches/seq_tb.sv with the model, and the reset test.

    python3 tools/seq_tb.py      (works in $SIGNOFF_DIR, or build/seq_tb without it)

Prints failures (seq_tb) and unknown_outputs (seq_reset_tb) with the other figures the benches
print. Exits 1 when a tool is missing, a compile or a run fails, or a figure line is missing.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")
NUMBER = re.compile(r"^\d+$")

BENCHES = [
    ("seq_tb", ["benches/seq_tb.sv", "rtl/seq.sv", "rtl/dsm_model.sv"], "failures"),
    ("seq_reset_tb", ["benches/seq_reset_tb.sv", "rtl/seq_cosim.sv", "rtl/seq.sv"],
     "unknown_outputs"),
]


def figures(text):
    """The 'name = count' lines of a log as a dict; a value that is not a count is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise ValueError(f"unreadable figure line: {line.strip()!r}")
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = int(value)
    return found


def required(text, name):
    """figures(text), which must hold name."""
    found = figures(text)
    if name not in found:
        raise ValueError(f"no line '{name} = N' in the log")
    return found


def simulate(top, sources, folder):
    """Compile and run one bench; return its output. Raises on any failure."""
    program = folder / f"{top}.vvp"
    paths = [str(ROOT / s) for s in sources]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program), *paths],
                              capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on {top} (exit {compiled.returncode})")
    ran = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.stderr.write(ran.stdout[-4000:] + ran.stderr)
        raise RuntimeError(f"vvp failed on {top} (exit {ran.returncode})")
    return ran.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_tb")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        for top, sources, name in BENCHES:
            output = simulate(top, sources, folder)
            for line in output.splitlines():
                if not FIGURE.match(line.strip()):
                    sys.stderr.write(line + "\n")
            for key, value in required(output, name).items():
                print(f"{key} = {value}")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"seq_tb: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
