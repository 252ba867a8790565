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

# what a failed run did, as the table counts it
STOPPED, ERROR, CHECKS, FIGURE = "stopped", "error", "checks", "figure"
KINDS = (STOPPED, ERROR, CHECKS, FIGURE)

# pairs of groups are ranked only where a two-sided F-test of their variance ratio rejects
# equal variances at this level
SEPARATION_LEVEL = 0.05


class RunFailed(ValueError):
    def __init__(self, kind, reason):
        super().__init__(reason)
        self.kind = kind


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


def read_figures(text, code=0):
    """vos_uv, leak_uv and checks_failed from an offset log. A stopped run, an ngspice error, a
    figure missing, printed twice or not a finite number, or failed checks raise RunFailed."""
    why = model_params.failure(text, code)
    if why:
        kind = ERROR if why == "ngspice printed an error" else STOPPED
        raise RunFailed(kind, f"the run cannot be used: {why}")
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise RunFailed(FIGURE, f"{name} printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise RunFailed(FIGURE, f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(value):
            raise RunFailed(FIGURE, f"{name} = {values[0]}")
        found[name] = value
    if found["checks_failed"] != 0:
        segments = re.findall(r"^\s*((?:seg\d|shift)_uv)\s*=\s*(\S+)\s*$", text, re.M)
        raise RunFailed(CHECKS, f"{found['checks_failed']:g} sanity checks failed ("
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


def beta_fraction(a, b, x):
    """Continued fraction of the incomplete beta function (modified Lentz)."""
    tiny = 1e-300
    c, d = 1.0, 1.0 - (a + b) * x / (a + 1.0)
    d = 1.0 / (d if abs(d) > tiny else tiny)
    h = d
    for m in range(1, 500):
        for numerator in (m * (b - m) * x / ((a + 2 * m - 1) * (a + 2 * m)),
                          -(a + m) * (a + b + m) * x / ((a + 2 * m) * (a + 2 * m + 1))):
            d = 1.0 + numerator * d
            d = 1.0 / (d if abs(d) > tiny else tiny)
            c = 1.0 + numerator / c
            c = c if abs(c) > tiny else tiny
            h *= d * c
        if abs(d * c - 1.0) < 1e-14:
            return h
    raise ArithmeticError(f"incomplete beta ({a}, {b}, {x}) did not converge")


def incomplete_beta(a, b, x):
    """Regularized incomplete beta function I_x(a, b)."""
    if x <= 0.0:
        return 0.0
    if x >= 1.0:
        return 1.0
    front = math.exp(math.lgamma(a + b) - math.lgamma(a) - math.lgamma(b)
                     + a * math.log(x) + b * math.log1p(-x))
    if x < (a + 1.0) / (a + b + 2.0):
        return front * beta_fraction(a, b, x) / a
    return 1.0 - front * beta_fraction(b, a, 1.0 - x) / b


def f_cdf(f, d1, d2):
    """P(F <= f) of the F distribution with d1 and d2 degrees of freedom."""
    if f <= 0.0:
        return 0.0
    if math.isinf(f):
        return 1.0
    return incomplete_beta(d1 / 2.0, d2 / 2.0, d1 * f / (d1 * f + d2))


def f_test(sigma_a, n_a, sigma_b, n_b):
    """Two-sided F-test of equal variances of two normal samples; returns its p-value."""
    if sigma_a == 0.0 and sigma_b == 0.0:
        return 1.0
    if sigma_b == 0.0:
        return 0.0
    lower = f_cdf(sigma_a ** 2 / sigma_b ** 2, n_a - 1, n_b - 1)
    return min(1.0, 2.0 * min(lower, 1.0 - lower))


def separated(sigmas):
    """Pairs (larger, smaller, p) of groups whose sigmas the F-test separates at
    SEPARATION_LEVEL; sigmas maps a group to (samples read, sigma), and a group with under two
    samples read is never ranked."""
    names = [g for g, (n, _) in sigmas.items() if n >= 2]
    pairs = []
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            (n_a, s_a), (n_b, s_b) = sigmas[a], sigmas[b]
            p = f_test(s_a, n_a, s_b, n_b)
            if p < SEPARATION_LEVEL:
                pairs.append((a, b, p) if s_a > s_b else (b, a, p))
    return pairs


def run_one(folder, spice_dir):
    """Run ngspice in a folder; returns (folder, figures or None, kind of failure, reason)."""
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
    """(figures, "", "") of a usable log, else (None, kind of failure, reason). A log that
    cannot be read counts as a missing figure."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as e:
        return None, FIGURE, f"no log: {e}"
    try:
        return read_figures(text, rc), "", ""
    except RunFailed as e:
        return None, e.kind, str(e)


def sample_folders(root, count):
    base = Path(root) / "spec" / "offset"
    folders = [base / f"tt_sample_{k}" for k in range(1, count + 1)]
    missing = [str(f) for f in folders if not (f / "run.sp").is_file()]
    if missing:
        raise FileNotFoundError(f"no run.sp in {', '.join(missing)}")
    return folders


class Row:
    """The runs of one group (or of the all-mismatch samples): a list of figures or kinds of
    failure, one per sample run."""

    def __init__(self, name, devices, outcomes):
        self.name = name
        self.devices = devices
        self.runs = len(outcomes)
        ok = [r for r in outcomes if isinstance(r, dict)]
        self.read = len(ok)
        self.failed = {k: sum(1 for r in outcomes if r == k) for k in KINDS}
        if self.read + sum(self.failed.values()) != self.runs:
            raise ValueError(f"{name}: an outcome is neither figures nor a kind of failure")
        self.mean, self.sigma = mean_sigma([r["vos_uv"] for r in ok])
        self.sigma_leak = mean_sigma([r["leak_uv"] for r in ok])[1]

    def line(self):
        def number(v):
            return f"{'n/a':>10}" if math.isnan(v) else f"{v:>10.2f}"
        counts = " ".join(f"{self.failed[k]:>7}" for k in KINDS)
        return (f"{self.name:<16} {self.devices:>7} {self.runs:>4} {self.read:>4} {counts} "
                f"{number(self.mean)} {number(self.sigma)} {number(self.sigma_leak):>11}")


def header():
    kinds = " ".join(f"{k:>7}" for k in KINDS)
    return (f"{'group':<16} {'devices':>7} {'runs':>4} {'read':>4} {kinds} "
            f"{'mean vos':>10} {'sigma vos':>10} {'sigma leak':>11}   (uV)")


def summary(rows, every, not_run):
    """Lines of the table and of the root-sum-square, with the groups left out of it, and the
    pairs that the F-test separates."""
    lines = [header()] + [r.line() for r in rows] + [every.line(), ""]
    kinds = ", ".join(KINDS)
    lines.append(f"failed runs by kind ({kinds}): a stop, aborted run or non-zero exit; an "
                 "ngspice error line; the bench's checks failed; a figure missing or unreadable")

    short = [f"{r.name} {r.read} of {r.runs}" for r in rows + [every] if r.read < r.runs]
    if short:
        lines.append("sigma over fewer samples than were run: " + ", ".join(short))

    within = [r for r in rows if r.read >= 2]
    square = math.sqrt(sum(r.sigma ** 2 for r in within))
    missing = [f"{r.name} (under two samples read)" for r in rows if r.read < 2]
    missing += [f"{g} (not run)" for g in not_run]
    lines.append(f"root-sum-square of the group sigmas {square:.2f} uV, a lower bound"
                 + (f" without {', '.join(missing)}" if missing else ""))
    lines.append("Switching one group on at a time loses the cross terms between groups (the "
                 "core's offset times the chopper's asymmetry), so the all-mismatch sigma can "
                 "exceed the root-sum-square.")
    lines.append(f"all-mismatch sigma {every.sigma:.2f} uV over {every.read} of {every.runs} "
                 "samples")

    pairs = separated({r.name: (r.read, r.sigma) for r in rows})
    test = f"two-sided F-test of the variance ratio at {100 * (1 - SEPARATION_LEVEL):.0f} %"
    if pairs:
        lines.append(f"separated by a {test}: "
                     + ", ".join(f"{a} above {b} (p {p:.2g})" for a, b, p in pairs)
                     + "; no other pair is ranked")
    else:
        lines.append(f"no pair of groups is separated by a {test}")
    return lines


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
            _, figures, kind, reason = future.result()
            results[g][k] = figures if figures is not None else kind
            if figures is None:
                print(f"{g} sample {k}: FAILED ({kind}), {reason}", flush=True)
            else:
                print(f"{g} sample {k}: vos_uv {figures['vos_uv']:.2f}, "
                      f"leak_uv {figures['leak_uv']:.2f}", flush=True)

    # the all-mismatch samples as signoff ran them
    every = []
    for k, sample in enumerate(samples, 1):
        figures, kind, reason = judge_log(sample / "run.log")
        if figures is None:
            print(f"all sample {k}: FAILED ({kind}), {reason}")
        every.append(figures if figures is not None else kind)

    rows = [Row(g, count[g], [results[g][k] for k in sorted(results[g])]) for g in chosen]
    every = Row("all mismatch", sum(count.values()), every)
    print()
    for line in summary(rows, every, [g for g in GROUP_NAMES if g not in chosen]):
        print(line)

    failed = sum(sum(r.failed.values()) for r in rows + [every])
    if failed:
        print(f"{failed} failed runs of {sum(r.runs for r in rows + [every])}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
