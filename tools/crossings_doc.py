#!/usr/bin/env python3
"""Copies what signoff sim printed for each crossing run (make crossings) into doc/crossings.md."""
import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = "<!-- runs: copied by tools/crossings_doc.py from build/crossings"
END = "<!-- end of the copied runs -->"

CROSSINGS = [
    ("ss_cold", "ss, 0 C, VDDA = VDDD = 1.14 V"),
    ("ff_low_supply", "ff, 85 C, VDDA = VDDD = 1.14 V"),
    ("ss_passives_bcs", "MOS ss, resistors and capacitors bcs, 0 C, VDDA = VDDD = 1.14 V"),
    ("ff_passives_wcs", "MOS ff, resistors and capacitors wcs, 85 C, VDDA = VDDD = 1.26 V"),
    ("vdda_high", "tt, 27 C, VDDA 1.26 V, VDDD 1.14 V"),
    ("vddd_high", "tt, 27 C, VDDA 1.14 V, VDDD 1.26 V"),
    ("ss_hot", "ss, 85 C, VDDA = VDDD = 1.14 V"),
    ("ss_high_supply", "ss, 0 C, VDDA = VDDD = 1.26 V"),
]
BENCHES = ["int2_loop", "int1_loop", "int1_settle", "bias_start", "offset", "ota1_noise", "wake"]


def command(target, root=ROOT):
    """The signoff sim command that the Makefile gives for one run."""
    done = subprocess.run(["make", "-n", "-B", "--no-print-directory", target], cwd=root,
                          capture_output=True, text=True)
    found = re.search(r"signoff sim .*? --out \S+", done.stdout)
    if done.returncode != 0 or not found:
        raise ValueError(f"the Makefile gives no signoff sim command for {target}: {done.stderr.strip()}")
    return re.sub(r" +", " ", found[0])


def run_text(folder, bench, run_command):
    """Markdown for one run: its command, date and printed text, or why there is none."""
    finished = folder / f"{bench}.txt"
    failed = folder / f"{bench}.txt.failed"
    if finished.is_file():
        path, exit_words = finished, ""
    elif failed.is_file():
        path, exit_words = failed, ", and signoff sim exited non-zero"
    else:
        return f"**{bench}**: not run (`{run_command}`).\n"
    printed = path.read_text(errors="replace").rstrip()
    if not printed:
        raise ValueError(f"{path} is empty")
    date = datetime.datetime.fromtimestamp(path.stat().st_mtime).date().isoformat()
    return f"**{bench}**: `{run_command}`, {date}{exit_words}.\n\n```\n{printed}\n```\n"


def runs_section(build, root=ROOT):
    parts = []
    for name, conditions in CROSSINGS:
        parts.append(f"### {name}: {conditions}\n")
        for bench in BENCHES:
            run_command = command(f"build/crossings/{name}/{bench}.txt", root)
            parts.append(run_text(Path(build) / name, bench, run_command))
    return "\n".join(parts)


def replace_between_markers(text, section):
    start, end = text.find(BEGIN), text.find(END)
    if start < 0 or end < start:
        raise ValueError("the document has no pair of run markers")
    head = text[:start] + BEGIN + " -->\n\n"
    return head + section + "\n" + text[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=str(ROOT / "build/crossings"))
    parser.add_argument("--doc", default=str(ROOT / "doc/crossings.md"))
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    try:
        doc.write_text(replace_between_markers(doc.read_text(), runs_section(args.build)))
    except (OSError, ValueError) as error:
        print(f"crossings_doc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
