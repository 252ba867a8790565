#!/usr/bin/env python3
"""Share of the offset bench's mismatch sigma by device group of the first integrator.

    python3 tools/mismatch_groups.py DIR [--samples N] [--groups NAME,...] [--jobs 3] [--reread]

DIR is the folder of `signoff sim signoff/dsm.toml offset --corner tt --samples N --out DIR`.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402

# kit devices whose models take the mm_ok switch, and those with no mismatch at all
SWITCHED = {
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "cap_cmim", "cap_rfcmim", "rppd", "rhigh", "rsil",
    "npn13g2", "npn13g2l", "npn13g2v", "npn13g2_5t", "npn13g2l_5t", "npn13g2v_5t",
}
UNSWITCHED = {"cparasitic", "ntap1", "ptap1", "dantenna", "dpantenna", "schottky_nbl1", "bondpad"}

INT1_CELLS = ("ota1", "cmfb", "sc1")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CHOPPER = {"CHA", "CHAB", "CHB", "CHBB"}
RESET = {"RST", "RSTB"}
FIGURES = ("vos_uv", "leak_uv", "checks_failed")


class Device:
    def __init__(self, name, cell, model, nets):
        self.name = name
        self.cell = cell
        self.model = model
        self.nets = [n.upper() for n in nets]

    @property
    def mos(self):
        return self.model in MOS

    @property
    def gate(self):
        return self.nets[1]

    @property
    def channel(self):
        return {self.nets[0], self.nets[2]}


def in_ota1_core(d):
    return d.cell == "ota1" and d.mos and d.gate not in CHOPPER


GROUPS = [
    ("input_chopper", lambda d: d.cell == "ota1" and d.mos and d.gate in CHOPPER
        and bool(d.channel & {"INP", "INN", "GA", "GB"})),
    ("output_chopper", lambda d: d.cell == "ota1" and d.mos and d.gate in CHOPPER
        and bool(d.channel & {"DA", "DB", "OUTP", "OUTN"})),
    ("ota1_core", in_ota1_core),
    ("top_plate", lambda d: d.cell == "sc1" and d.mos
        and d.gate in {"P1E", "P1EB", "P2E", "P2EB"}),
    ("bottom_plate", lambda d: d.cell == "sc1" and d.mos
        and d.gate in {"P1", "P1B", "DP", "DPB", "DN", "DNB"}),
    ("reset", lambda d: d.cell in ("sc1", "cmfb") and d.mos and d.gate in RESET),
    ("cmfb", lambda d: d.cell == "cmfb" and d.mos and d.gate not in RESET),
    ("capacitors", lambda d: d.cell in INT1_CELLS and d.model == "cap_cmim"),
    ("rest", lambda d: d.cell not in INT1_CELLS),
]
GROUP_NAMES = [name for name, _ in GROUPS]


def statements(lines):
    """Yield (first, last, text) for each statement, joining '+' continuation lines."""
    start = None
    parts = []
    for i, line in enumerate(lines):
        if line.startswith("+") and start is not None:
            parts.append(line[1:])
            continue
        if start is not None:
            yield start, i - 1, " ".join(parts)
        start, parts = i, [line]
    if start is not None:
        yield start, len(lines) - 1, " ".join(parts)


def strip_comment(text):
    for mark in (" $", ";"):
        if mark in text:
            text = text[:text.index(mark)]
    return text


def parse(lines, where):
    """Kit devices of a netlist: a list of (last line index, Device), with the subcircuits it
    defines and the instances of other subcircuits as (cell, target) pairs."""
    devices, defined, calls = [], set(), []
    cell = None
    control = False
    for first, last, text in statements(lines):
        words = strip_comment(text).split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".control":
            control = True
        elif key == ".endc":
            control = False
        if control or key.startswith("*"):
            continue
        if key == ".subckt":
            if len(words) < 2:
                raise ValueError(f"{where}:{first + 1}: .subckt without a name")
            cell = words[1].lower()
            defined.add(cell)
        elif key == ".ends":
            cell = None
        elif key.startswith("x"):
            positional = [w for w in words[1:] if "=" not in w]
            if not positional:
                raise ValueError(f"{where}:{first + 1}: instance without a subcircuit: {text}")
            model = positional[-1].lower()
            if model in SWITCHED:
                devices.append((last, Device(words[0], cell or "top", model, positional[:-1])))
            elif model not in UNSWITCHED:
                calls.append((cell or "top", model))
    return devices, defined, calls


def switch_off(lines, indexes):
    """Append mm_ok=0 to the statements that end on the given lines."""
    out = list(lines)
    for i in indexes:
        line = out[i].rstrip("\n")
        comment = ""
        for mark in (" $", ";"):
            if mark in line:
                line, comment = line[:line.index(mark)], line[line.index(mark):]
                break
        out[i] = line.rstrip() + " mm_ok=0" + (" " + comment if comment else "") + "\n"
    return out


def read_sample(folder):
    """The two netlists of a sample folder, each as (path, lines, devices)."""
    netlists = []
    defined, calls = set(), []
    for name in ("run.sp", "cells.spice"):
        path = Path(folder) / name
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        lines = path.read_text().splitlines(keepends=True)
        devices, own, used = parse(lines, path)
        netlists.append((path, lines, devices))
        defined |= own
        calls += used
    for cell, target in calls:
        if target not in defined:
            raise ValueError(f"{folder}: {cell} calls {target}, neither a kit device nor a "
                             "subcircuit of run.sp or cells.spice")
    cells = {d.cell for _, _, devices in netlists for _, d in devices}
    for cell in INT1_CELLS:
        if cell not in cells:
            raise ValueError(f"{folder}: no kit device in {cell}")
    return netlists


def assign(netlists):
    """Group name of every kit device, keyed by (file, line index). A device of ota1, cmfb or
    sc1 must fall in exactly one group."""
    groups = {}
    for path, _, devices in netlists:
        for last, d in devices:
            hits = [name for name, test in GROUPS if test(d)]
            if len(hits) != 1:
                raise ValueError(f"{path.name}: {d.name} of {d.cell} ({d.model}, "
                                 f"{' '.join(d.nets)}) falls in {len(hits)} groups: {hits}")
            groups[(path.name, last)] = hits[0]
    return groups


def write_group(sample, target, group):
    """Copy a sample folder with mm_ok=0 on every kit device outside the group."""
    netlists = read_sample(sample)
    groups = assign(netlists)
    target = Path(target)
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for f in Path(sample).iterdir():
        if f.is_file() and not f.name.startswith("run.log"):
            shutil.copy(f, target / f.name)
    for path, lines, devices in netlists:
        off = [last for last, _ in devices if groups[(path.name, last)] != group]
        (target / path.name).write_text("".join(switch_off(lines, off)))


def read_figures(text):
    """vos_uv, leak_uv and checks_failed from an offset log. A figure missing, printed twice or
    not a finite number, failed checks, or a stopped run raise ValueError."""
    why = model_params.failure(text, 0)
    if why:
        raise ValueError(f"the run cannot be used: {why}")
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise ValueError(f"{name} printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise ValueError(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {values[0]}")
        found[name] = value
    if found["checks_failed"] != 0:
        segments = re.findall(r"^\s*((?:seg\d|shift)_uv)\s*=\s*(\S+)\s*$", text, re.M)
        raise ValueError(f"{found['checks_failed']:g} sanity checks failed ("
                         + ", ".join(f"{k} {v}" for k, v in segments) + ")")
    return found


def mean_sigma(values):
    """Mean and sample standard deviation (n - 1); sigma is nan below two values."""
    n = len(values)
    if n == 0:
        return math.nan, math.nan
    mean = sum(values) / n
    if n < 2:
        return mean, math.nan
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))


def run_one(folder, spice_dir):
    """Run ngspice in a folder; returns (folder, figures or None, reason)."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice_dir))
    log = Path(folder) / "run.log"
    with open(log, "w") as out:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            stdout=out, stderr=subprocess.STDOUT).returncode
    return folder, *judge_log(log, rc)


def reread(folder):
    """The figures of a copy that has been run before; returns like run_one."""
    return folder, *judge_log(Path(folder) / "run.log")


def judge_log(log, rc=0):
    try:
        text = Path(log).read_text(errors="replace")
        why = model_params.failure(text, rc)
        if why:
            return None, why
        return read_figures(text), ""
    except (OSError, ValueError) as e:
        return None, str(e)


def sample_folders(root, count):
    base = Path(root) / "spec" / "offset"
    folders = [base / f"tt_sample_{k}" for k in range(1, count + 1)]
    missing = [str(f) for f in folders if not (f / "run.sp").is_file()]
    if missing:
        raise FileNotFoundError(f"no run.sp in {', '.join(missing)}")
    return folders


def table_row(name, devices, results):
    ok = [r for r in results if r is not None]
    vos = mean_sigma([r["vos_uv"] for r in ok])
    leak = mean_sigma([r["leak_uv"] for r in ok])
    return (f"{name:<16} {devices:>7} {len(ok):>4} {len(results) - len(ok):>6} "
            f"{vos[0]:>10.2f} {vos[1]:>10.2f} {leak[1]:>11.2f}"), vos[1]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("dir")
    ap.add_argument("--samples", type=int, default=8)
    ap.add_argument("--groups", default=",".join(GROUP_NAMES))
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--reread", action="store_true",
                    help="read the logs of the copies of an earlier run instead of running")
    args = ap.parse_args(argv)

    root = Path(args.dir).resolve()
    spice_dir = root / "spice"
    if not (spice_dir / ".spiceinit").is_file():
        sys.exit(f"{spice_dir}/.spiceinit is missing")
    chosen = args.groups.split(",")
    unknown = [g for g in chosen if g not in GROUP_NAMES]
    if unknown:
        sys.exit(f"unknown groups: {', '.join(unknown)} (known: {', '.join(GROUP_NAMES)})")
    samples = sample_folders(root, args.samples)

    # device count of each group, from the first sample
    groups = assign(read_sample(samples[0]))
    count = {g: sum(1 for v in groups.values() if v == g) for g in GROUP_NAMES}

    # copies, sample by sample so that a cut-short run still covers every group
    jobs = []
    for k, sample in enumerate(samples, 1):
        for g in chosen:
            target = root / "groups" / g / sample.name
            if not args.reread:
                write_group(sample, target, g)
            jobs.append((g, k, target))

    results = {g: {} for g in chosen}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        if args.reread:
            futures = [(g, k, pool.submit(reread, target)) for g, k, target in jobs]
        else:
            futures = [(g, k, pool.submit(run_one, target, spice_dir)) for g, k, target in jobs]
        for g, k, future in futures:
            _, figures, reason = future.result()
            results[g][k] = figures
            if figures is None:
                print(f"{g} sample {k}: FAILED, {reason}", flush=True)
            else:
                print(f"{g} sample {k}: vos_uv {figures['vos_uv']:.2f}, "
                      f"leak_uv {figures['leak_uv']:.2f}", flush=True)

    # the all-mismatch samples as signoff ran them
    every = []
    for k, sample in enumerate(samples, 1):
        figures, reason = judge_log(sample / "run.log")
        if figures is None:
            print(f"all sample {k}: FAILED, {reason}")
        every.append(figures)

    print()
    print(f"{'group':<16} {'devices':>7} {'runs':>4} {'failed':>6} "
          f"{'mean vos':>10} {'sigma vos':>10} {'sigma leak':>11}   (uV)")
    square = 0.0
    left_out = []
    for g in chosen:
        line, sigma = table_row(g, count[g], [results[g][k] for k in sorted(results[g])])
        if math.isnan(sigma):
            left_out.append(g)
        else:
            square += sigma ** 2
        print(line)
    line, sigma_all = table_row("all mismatch", sum(count.values()), every)
    print(line)
    print(f"root-sum-square of the group sigmas {math.sqrt(square):.2f} uV"
          + (f" (without {', '.join(left_out)}, under two samples read)" if left_out else "")
          + f", all-mismatch sigma {sigma_all:.2f} uV")

    failed = sum(1 for g in chosen for r in results[g].values() if r is None)
    failed += sum(1 for r in every if r is None)
    if failed:
        print(f"{failed} failed samples")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
