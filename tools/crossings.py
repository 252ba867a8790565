#!/usr/bin/env python3
"""Crossing runs of each block's shortest bench, written up in doc/crossings.md."""
import argparse
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/dsm.toml"
OUT = "build/crossings"
DOC = "doc/crossings.md"

BENCHES = ["bias_start", "int1_loop", "int1_settle", "int2_loop", "offset", "wake"]
# slowest first, so the two slots finish together
RUN_ORDER = ["wake", "int2_loop", "offset", "int1_loop", "int1_settle", "bias_start"]
BLOCKS = {
    "bias_start": "bias",
    "int1_loop": "ota1, cmfb, sc1",
    "int1_settle": "ota1, cmfb, sc1",
    "int2_loop": "ota2, cmfb, sc2",
    "offset": "int1",
    "wake": "whole macro",
}
# The offset row wants 30 mismatch samples; a crossing takes one run without mismatch.
BENCH_OPTIONS = {"offset": ["--samples", "0"]}


@dataclass(frozen=True)
class Crossing:
    name: str
    conditions: str
    corner: str
    at: tuple = ()
    passives: str = ""

    @property
    def base(self):
        """The signoff point whose deck this crossing runs, as a folder name."""
        if not self.passives:
            return self.name
        return self.corner


CROSSINGS = [
    Crossing("ss_cold", "ss, 0 C, VDDA = VDDD = 1.14 V", "ss_cold"),
    Crossing("ff_low_supply", "ff, 85 C, VDDA = VDDD = 1.14 V", "ff_hot",
             (("vdd", 1.14), ("vddd", 1.14))),
    Crossing("ss_passives_bcs", "MOS ss, resistors and capacitors bcs, 0 C, VDDA = VDDD = 1.14 V",
             "ss_cold", passives="bcs"),
    Crossing("ff_passives_wcs", "MOS ff, resistors and capacitors wcs, 85 C, VDDA = VDDD = 1.26 V",
             "ff_hot", passives="wcs"),
    Crossing("vdda_high", "tt, 27 C, VDDA 1.26 V, VDDD 1.14 V", "tt",
             (("vdd", 1.26), ("vddd", 1.14))),
    Crossing("vddd_high", "tt, 27 C, VDDA 1.14 V, VDDD 1.26 V", "tt",
             (("vdd", 1.14), ("vddd", 1.26))),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|failed)(?:\s|,|$)")
NGSPICE_ERROR = re.compile(
    r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|Unable to open input file|"
    r"^Undefined parameter|^Too (?:few|many) parameters for subcircuit", re.I)
MEASURE_FAILED = re.compile(r"^\s*(?:error: measure\s+\S+|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!)", re.I)


class RunFailed(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    corners: list = field(default_factory=list)
    at: dict = field(default_factory=dict)
    stretch: bool = False
    samples: int = 0
    statistic: str = ""

    @property
    def limit(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}"
        if self.low is not None:
            return f">= {self.low:g}"
        return f"<= {self.high:g}"

    @property
    def everywhere(self):
        return not self.corners and not self.at and not self.samples

    @property
    def binds(self):
        # a row with samples runs at the typical corner unless it names its corners
        words = ", ".join(self.corners or ["tt"] * bool(self.samples)) or "every corner"
        if self.at:
            words += " at " + ", ".join(f"{k} {v}" for k, v in self.at.items())
        if self.samples:
            words += f", {self.statistic or 'every sample'} of {self.samples} samples"
        return words

    def worst(self, values):
        """The value farthest on the wrong side of the limit, nan if any value is missing."""
        if not values or any(math.isnan(v) for v in values):
            return math.nan

        def excess(v):
            return max((self.low - v) if self.low is not None else -math.inf,
                       (v - self.high) if self.high is not None else -math.inf)

        return max(values, key=excess)

    def met(self, value):
        if math.isnan(value):
            return False
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


def load_rows(root=ROOT, config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes."""
    rows = []
    pending = [root / config]
    while pending:
        path = pending.pop(0)
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
        includes = data.get("include", [])
        pending += [root / name for name in ([includes] if isinstance(includes, str) else includes)]
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows.append(Row(spec["name"], bench, figure.lower(), spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), spec.get("corners", []), spec.get("at", {}),
                            spec.get("stretch", False), spec.get("samples", 0),
                            spec.get("statistic", "")))
    return rows


def load_benches(root=ROOT, config=CONFIG):
    with open(root / config, "rb") as stream:
        return {bench["name"]: bench for bench in tomllib.load(stream).get("bench", [])}


def parse_figures(text):
    """{name: [values]} of the lines 'name = number' that a bench prints; a failed measure is nan."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = math.nan if match[2] == "failed" else float(match[2])
            found.setdefault(match[1].lower(), []).append(value)
    return found


def log_errors(text):
    return [line.strip()[:200] for line in text.splitlines()
            if NGSPICE_ERROR.search(line) and not MEASURE_FAILED.match(line)]


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise RunFailed(f"{path.name} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise RunFailed(f"{path.name} is empty")
    return text


def read_figures(folder):
    """The figures of one run folder: its deck's log, then its post script's log if it has one."""
    folder = Path(folder)
    text = read_log(folder / "run.log")
    if errors := log_errors(text):
        raise RunFailed(f"ngspice: {errors[0]}")
    figures = parse_figures(text)
    if (folder / "post.log").exists():
        post = read_log(folder / "post.log")
        figures.update(parse_figures(post))
    if not figures:
        raise RunFailed("no line 'name = number' was printed")
    return figures


def summary_line(stdout, bench):
    """signoff sim's line for the bench's run: (label, text)."""
    for line in stdout.splitlines():
        if line.startswith(bench + " ") and ": " in line and not line.startswith("row "):
            label, _, text = line.partition(": ")
            return label[len(bench) + 1:], text
    return None, None


def run_fault(text):
    """signoff's reason for a failed run, or '' where its summary lists figures."""
    if re.fullmatch(r"\w+=\S+(, \w+=\S+)*( and \d+ more)?", text.strip()):
        return ""
    return text.strip() or "signoff printed no summary"


def switch_passives(deck, corner):
    """The deck with its resistor and capacitor model sections set to this corner."""
    for kind in ("RES", "CAP"):
        pattern = rf"(?im)^(\.lib\s+\S*corner{kind}\.lib\s+){kind.lower()}_\w+\s*$"
        deck, count = re.subn(pattern, rf"\g<1>{kind.lower()}_{corner}", deck)
        if count != 1:
            raise RunFailed(f"the deck has {count} .lib lines of corner{kind}.lib, not one")
    return re.sub(r"(?m)^(\* .*res )\w+(, cap )\w+", rf"\g<1>{corner}\g<2>{corner}", deck, count=1)


def netlist_kinds(out):
    """(schematic cells, extracted cells) from signoff's netlists folder."""
    names = sorted(path.name for path in (Path(out) / "netlists").glob("*.spice"))
    schematic = [name.split(".")[0] for name in names if name.endswith(".schematic.spice")]
    extracted = [name.split(".")[0] for name in names if not name.endswith(".schematic.spice")]
    return schematic, extracted


@dataclass
class Run:
    crossing: str
    bench: str
    commands: list = field(default_factory=list)
    folder: str = ""
    figures: dict = field(default_factory=dict)
    failure: str = ""
    schematic: list = field(default_factory=list)
    extracted: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def read_notes(folder):
    """The lines 'note: ...' and 'check: ...' that a bench or its post script printed."""
    notes = []
    for name in ("run.log", "post.log"):
        path = Path(folder, name)
        if path.is_file():
            notes += [line.strip() for line in path.read_text(errors="replace").splitlines()
                      if line.startswith(("note:", "check:"))]
    return notes


def signoff_run(bench, corner, at, out, root=ROOT):
    """signoff sim of one bench at one point; returns the run with its figures or its failure."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    command += [*BENCH_OPTIONS.get(bench, []), "-j", "1", "--out", str(out)]
    run = Run("", bench, [" ".join(command)])
    log = Path(root, out).parent / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    label, text = summary_line(done.stdout, bench)
    if label is None:
        lines = (done.stderr or done.stdout).strip().splitlines()
        run.failure = f"signoff sim exited with {done.returncode}: " + (lines[-1] if lines else "no output")
        return run
    run.folder = str(Path(out, "spec", bench, re.sub(r"[^\w.+-]", "_", label)))
    run.schematic, run.extracted = netlist_kinds(Path(root, out))
    if fault := run_fault(text):
        run.failure = fault
        return run
    try:
        run.figures = read_figures(Path(root, run.folder))
    except RunFailed as error:
        run.failure = str(error)
    return run


def rerun(base, crossing, bench_settings, base_out, out, root=ROOT):
    """ngspice on a signoff run's own deck with the passives switched, then the bench's post script."""
    run = Run(crossing.name, base.bench, folder=str(out), schematic=base.schematic,
              extracted=base.extracted)
    if not base.folder or not Path(root, base.folder, "run.sp").is_file():
        run.failure = f"the {crossing.corner} run that it starts from made no deck: {base.failure}"
        return run
    source, target = Path(root, base.folder), Path(root, out)
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    for path in source.iterdir():
        if path.name == "cells.spice" or path.is_symlink():
            shutil.copy(path, target / path.name, follow_symlinks=False)
    try:
        deck = switch_passives((source / "run.sp").read_text(), crossing.passives)
    except RunFailed as error:
        run.failure = str(error)
        return run
    (target / "run.sp").write_text(deck)

    corner = dict(re.findall(r"(?m)^\.param (vddd?)=(\S+)$", deck))
    process = re.search(r"(?m)^\.lib \S*cornerMOSlv\.lib mos_(\w+)", deck)[1]
    temp = re.search(r"(?m)^\.temp (\S+)", deck)[1]
    environment = os.environ | {"SPICE_USERINIT_DIR": str(Path(root, base_out, "spice")),
                                "PDK": "ihp-sg13g2", "OPENBLAS_NUM_THREADS": "1"}
    command = ["ngspice", "-b", "run.sp"]
    run.commands.append(f"cd {out} && SPICE_USERINIT_DIR={base_out}/spice " + " ".join(command))
    with open(target / "run.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", *command], cwd=target, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        text = (target / "run.log").read_text(errors="replace")
        errors = log_errors(text)
        run.failure = f"ngspice exited with {done.returncode}" + (f": {errors[0]}" if errors else "")
        return run

    if post := bench_settings.get("post"):
        told = {"CORNER": f"{crossing.corner}_{crossing.passives}", "PROCESS": process,
                "VDD": corner["vdd"], "VDDD": corner.get("vddd", ""), "TEMP": temp,
                "RES": crossing.passives, "CAP": crossing.passives, "SEED": "",
                "DIR": str(target), "NETLIST": str(target / "cells.spice")}
        environment |= {f"SIGNOFF_{name}": value for name, value in told.items()}
        run.commands.append(f"SIGNOFF_DIR={out} SIGNOFF_VDD={told['VDD']} "
                            f"SIGNOFF_VDDD={told['VDDD']} {post}")
        with open(target / "post.log", "w") as log:
            done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=root,
                                  env=environment, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            lines = (target / "post.log").read_text(errors="replace").strip().splitlines()
            run.failure = f"post script exited with {done.returncode}" + (f": {lines[-1]}" if lines else "")
            return run
    try:
        run.figures = read_figures(target)
    except RunFailed as error:
        run.failure = str(error)
    return run


def run_all(out, jobs, benches=BENCHES, crossings=CROSSINGS, root=ROOT):
    """Every bench at every crossing, two signoff or ngspice runs at a time."""
    settings = load_benches(root)
    points = {}
    for crossing in crossings:
        points.setdefault(crossing.base, (crossing.corner, () if crossing.passives else crossing.at))

    def chain(bench, base):
        corner, at = points[base]
        base_out = Path(out, base, bench)
        first = signoff_run(bench, corner, at, base_out, root)
        done = []
        for crossing in crossings:
            if crossing.base != base:
                continue
            if crossing.passives:
                again = rerun(first, crossing, settings.get(bench, {}), base_out,
                              Path(out, crossing.name, bench), root)
                again.commands = first.commands + again.commands
                done.append(again)
            else:
                done.append(Run(**{**asdict(first), "crossing": crossing.name}))
        print(f"{bench} {base}: " + "; ".join(f"{run.crossing} {run.failure or 'ran'}" for run in done),
              flush=True)
        return done

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        ordered = sorted(benches, key=RUN_ORDER.index)
        futures = [pool.submit(chain, bench, base) for bench in ordered for base in points]
        return [run for future in futures for run in future.result()]


def judge(run, rows):
    """Lines (figure, value, limit, row, binds, status) for the figures that rows judge."""
    lines = []
    for row in rows:
        if row.bench != run.bench:
            continue
        values = run.figures.get(row.figure)
        if values is None:
            lines.append((row.figure, math.nan, row, "not printed" + " (stretch)" * row.stretch))
            continue
        value = row.worst(values)
        status = "met" if row.met(value) else "missed"
        lines.append((row.figure, value, row, status + " (stretch)" * row.stretch))
    return lines


def misses(runs, rows):
    found = []
    for run in runs:
        if run.failure:
            continue
        for figure, value, row, status in judge(run, rows):
            if status in ("missed", "not printed"):
                found.append((run, figure, value, row, status))
    return found


def own_checks_failed(runs):
    """The completed runs whose bench counted failed sanity checks of its own."""
    return [run for run in runs if not run.failure and any(value != 0 for value in run.figures.get("checks_failed", []))]


def plural(count, word):
    return f"{count} {word}" + "s" * (count != 1)


def number(value):
    return "none" if math.isnan(value) else f"{value:.4g}"


def write_doc(runs, rows, path, command, date, crossings=CROSSINGS):
    by_crossing = {crossing.name: [run for run in runs if run.crossing == crossing.name]
                   for crossing in crossings}
    failed = [run for run in runs if run.failure]
    text = [
        "# Crossings",
        "",
        "The locked corners pair slow devices with cold and low supply, and fast devices with hot "
        "and high supply. The crossings below run each block's shortest bench once at the other "
        "combinations that the specification's ranges allow, outside CI. They judge every figure "
        "against the limits of the rows in `signoff/dsm.limits.toml` and `signoff/dsm.toml`, "
        "including rows that bind only at other corners (the Binds column says where each row "
        "applies).",
        "",
        f"These results were made on {date} by `{command}`, which runs two simulations at a time "
        "and rewrites this file.",
        "",
        "## How each crossing was run",
        "",
        "Four crossings are plain `signoff sim` runs of the bench at a locked corner, with the "
        "supplies and temperature overridden by `--at` where they differ. The two passive "
        "crossings are not available through `--at`, so we take the deck and netlist that "
        "`signoff sim` generated at the nearest locked corner, switch the two `.lib` lines of "
        "`cornerRES.lib` and `cornerCAP.lib` (and the deck's title line), and run ngspice on it "
        "again in a folder of its own with signoff's start-up file. Where the bench has a post "
        "script, it is run on that folder with the same `SIGNOFF_*` variables. The HBT section "
        "is left at the corner's, because the macro has no bipolar device. Rerun with nothing "
        "switched, this path gave exactly the figures of `signoff sim` for int1_settle and "
        "int2_loop at ss_cold.",
        "",
        "| Crossing | Conditions | Run as |",
        "|---|---|---|",
    ]
    for crossing in crossings:
        if crossing.passives:
            how = (f"the `--corner {crossing.corner}` deck, rerun with `res_{crossing.passives}` "
                   f"and `cap_{crossing.passives}`")
        else:
            how = f"`--corner {crossing.corner}" + "".join(f" --at {n}={v}" for n, v in crossing.at) + "`"
        text.append(f"| {crossing.name} | {crossing.conditions} | {how} |")
    text += [
        "",
        "Note that ss_cold is the locked slow corner itself, so its table repeats what sign-off "
        "judges there. The offset bench runs with `--samples 0`, which gives one run without "
        "mismatch, so its figure is the systematic offset and not the row's 3-sigma statistic. "
        "Two further combinations were not run: slow devices hot (ss, 85 C, 1.14 V) and slow "
        "devices cold at the high supply (ss, 0 C, 1.26 V). The ota1_noise bench was not run "
        "at the crossings either.",
        "",
        "## Netlists",
        "",
        "The first integrator's cells (ota1, cmfb, sc1) are simulated from their extracted "
        "layouts, as in `signoff/dsm.toml`, and every other cell is simulated from its "
        "schematic. The table lists the netlists that signoff made for each bench.",
        "",
        "| Bench | Block | Extracted | Schematic |",
        "|---|---|---|---|",
    ]
    for bench in BENCHES:
        sample = next((run for run in runs if run.bench == bench and (run.schematic or run.extracted)), None)
        extracted = ", ".join(sample.extracted) if sample and sample.extracted else "none"
        schematic = ", ".join(sample.schematic) if sample and sample.schematic else "none"
        if sample is None:
            extracted = schematic = "unknown (no run got as far)"
        text.append(f"| {bench} | {BLOCKS.get(bench, '')} | {extracted} | {schematic} |")

    missed = misses(runs, rows)
    checked = own_checks_failed(runs)
    text += ["", "## Summary", ""]
    if not failed and not missed and not checked:
        text.append("Every run completed and every figure met its limit.")
    else:
        binding = [miss for miss in missed if miss[3].everywhere]
        others = len(missed) - len(binding)
        text.append(f"{len(runs) - len(failed)} of {len(runs)} runs completed and {len(failed)} failed. "
                    f"{plural(len(binding), 'figure')} missed a row that holds at every corner, and "
                    f"{others} missed or lacked a row that is set at other conditions.")
    if missed:
        text += ["", "| Crossing | Bench | Figure | Value | Limit | Row | Binds | Status |",
                 "|---|---|---|---|---|---|---|---|"]
        for run, figure, value, row, status in sorted(missed, key=lambda miss: not miss[3].everywhere):
            text.append(f"| {run.crossing} | {run.bench} | {figure} | {number(value)} | "
                        f"{row.limit} {row.unit} | {row.name} | {row.binds} | {status} |")
    if checked:
        text += ["", "Runs whose bench reported failed checks of its own (checks_failed above 0, "
                 "the checks are listed under each crossing):", "",
                 "| Crossing | Bench | checks_failed |", "|---|---|---|"]
        for run in checked:
            text.append(f"| {run.crossing} | {run.bench} | {number(max(run.figures['checks_failed']))} |")
    if failed:
        text += ["", "Failed runs, with the reason that signoff or ngspice gave:", "",
                 "| Crossing | Bench | Reason |", "|---|---|---|"]
        for run in failed:
            text.append(f"| {run.crossing} | {run.bench} | {run.failure.replace('|', '/')} |")

    for crossing in crossings:
        text += ["", f"## {crossing.name}: {crossing.conditions}", "",
                 "| Bench | Figure | Value | Limit | Unit | Row | Binds | Status |",
                 "|---|---|---|---|---|---|---|---|"]
        extra = []
        for run in sorted(by_crossing[crossing.name], key=lambda run: BENCHES.index(run.bench)):
            if run.failure:
                text.append(f"| {run.bench} | | | | | | | run failed |")
                continue
            judged = judge(run, rows)
            for figure, value, row, status in judged:
                text.append(f"| {run.bench} | {figure} | {number(value)} | {row.limit} | {row.unit} | "
                            f"{row.name} | {row.binds} | {status} |")
            free = [name for name in run.figures if name not in {line[0] for line in judged}]
            if free:
                extra.append(f"- {run.bench}: " + ", ".join(
                    f"{name} {'/'.join(number(v) for v in dict.fromkeys(run.figures[name]))}" for name in free))
        if extra:
            text += ["", "Figures without a row:", "", *extra]
        notes = [f"- {run.bench}: {note}" for run in by_crossing[crossing.name] for note in run.notes]
        if notes:
            text += ["", "Notes and checks that the benches printed:", "", *notes]

    text += ["", "## Commands", "",
             "Each run's command lines, from the project's root. A passive crossing lists the "
             "`signoff sim` run that made its deck, then the rerun.", ""]
    for crossing in crossings:
        text += [f"{crossing.name}:", "", "```"]
        for run in by_crossing[crossing.name]:
            text += run.commands
        text += ["```", ""]
    Path(path).write_text("\n".join(text).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=DOC)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="only this bench (the document then covers only these)")
    parser.add_argument("--collect", action="store_true",
                        help="write the document from the last run's records without simulating")
    args = parser.parse_args(argv)
    os.chdir(ROOT)
    records = Path(args.out, "runs.json")
    command = "python3 tools/crossings.py" + " --bench ".join([""] + (args.bench or [])).rstrip()
    if args.collect:
        saved = json.loads(records.read_text())
        runs = [Run(**run) for run in saved["runs"]]
        command, date = saved["command"], saved["date"]
    else:
        date = datetime.date.today().isoformat()
        runs = run_all(args.out, args.jobs, args.bench or BENCHES)
        records.parent.mkdir(parents=True, exist_ok=True)
        records.write_text(json.dumps({"command": command, "date": date,
                                       "runs": [asdict(run) for run in runs]}, indent=1))
    for run in runs:
        if run.folder and not run.notes:
            run.notes = read_notes(run.folder)
    rows = load_rows()
    write_doc(runs, rows, args.doc, command, date)
    failed = [run for run in runs if run.failure]
    missed = misses(runs, rows)
    for run in failed:
        print(f"failed: {run.crossing} {run.bench}: {run.failure}")
    for run, figure, value, row, status in missed:
        print(f"{status}: {run.crossing} {run.bench} {figure} = {number(value)} "
              f"({row.limit} {row.unit}, row {row.name}, binds at {row.binds})")
    print(f"{len(runs)} runs, {len(failed)} failed, {len(missed)} figures missed; written {args.doc}")
    for run in own_checks_failed(runs):
        print(f"checks failed: {run.crossing} {run.bench}: checks_failed = {max(run.figures['checks_failed']):g}")
    return 1 if failed or own_checks_failed(runs) or any(miss[3].everywhere for miss in missed) else 0


if __name__ == "__main__":
    sys.exit(main())
