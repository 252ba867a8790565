#!/usr/bin/env python3
"""seq_flow bench: rtl/seq.sv through the stock ORFS flow for ihp-sg13g2, then its routed checks."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow" / "seq"
CORNERS = ("slow", "fast")
DIGITS = 4

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
UNROUTED_LINE = re.compile(r"^unrouted nets (\d+)\s*$")
POWER_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")
DRC_LINE = re.compile(r"^\s*violation type:")
ROUTE_COUNT_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def sections(text):
    """The check log cut at its '== NAME' lines."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise ReportError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return {key: "\n".join(lines) for key, lines in found.items()}


def section(parts, name):
    if name not in parts:
        raise ReportError(f"section '{name}' missing")
    return parts[name]


def worst_slack(text):
    """Least slack of the paths that one report_checks printed, in ns."""
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"unparsed slack line: {line.strip()}")
        value = float(match.group(1))
        # A violation smaller than the last printed digit reads -0.0000: keep it negative.
        if match.group(2) == "VIOLATED" and value >= 0:
            value = -10.0 ** -DIGITS
        if match.group(2) == "MET" and value < 0:
            raise ReportError(f"negative slack marked MET: {line.strip()}")
        slacks.append(value)
    if not slacks:
        raise ReportError("no path with a slack")
    return min(slacks)


def corner_slacks(parts, check):
    """Worst slack of a check (setup or hold) at each corner."""
    return {corner: worst_slack(section(parts, f"{check} {corner}")) for corner in CORNERS}


def antenna_violations(parts):
    counts = ANTENNA_LINE.findall(section(parts, "antennas"))
    if len(counts) != 1:
        raise ReportError(f"expected one antenna count, found {len(counts)}")
    return int(counts[0])


def unrouted_nets(parts):
    counts = [UNROUTED_LINE.match(line) for line in section(parts, "unrouted").splitlines()]
    counts = [match for match in counts if match]
    if len(counts) != 1:
        raise ReportError(f"expected one unrouted-net count, found {len(counts)}")
    return int(counts[0].group(1))


def power_uw(parts):
    """Total of report_power at the typical corner, in uW."""
    totals = [POWER_LINE.match(line) for line in section(parts, "power typ").splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise ReportError(f"expected one power total, found {len(totals)}")
    try:
        return float(totals[0].group(4)) * 1e6
    except ValueError:
        raise ReportError(f"unparsed power total: {totals[0].group(0)}") from None


def drc_violations(report, route_log):
    """Detailed-route DRC count from its report, which must agree with the router's last count."""
    count = sum(1 for line in report.splitlines() if DRC_LINE.match(line))
    if count == 0 and report.strip():
        raise ReportError("DRC report holds text but no violation")
    logged = ROUTE_COUNT_LINE.findall(route_log)
    if not logged:
        raise ReportError("route log has no violation count")
    if int(logged[-1]) != count:
        raise ReportError(f"DRC report lists {count} violations, the route log {logged[-1]}")
    return count


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def run(command, cwd, log, env):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise ReportError(f"{command[0]} exited with {done.returncode} (log {log})")


def flow(work):
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise ReportError(f"missing tool: {tool}")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)

    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW_DIR}/config.mk",
         f"WORK_HOME={work}", "NUM_CORES=1"], work, work / "flow.log", env)

    results = work / "results" / "ihp-sg13g2" / "seq" / "base"
    env["SEQ_RESULTS"] = str(results)
    env["SEQ_SDC"] = str(FLOW_DIR / "constraint.sdc")
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
         str(FLOW_DIR / "check.tcl")], work, work / "check.log", env)
    return work


def figures(work):
    reports = work / "reports" / "ihp-sg13g2" / "seq" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "seq" / "base"
    check_log = read(work / "check.log")
    if re.search(r"^\[ERROR", check_log, re.M):
        raise ReportError("the check session logged an error")
    parts = sections(check_log)

    drc = drc_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    antennas = antenna_violations(parts)
    unrouted = unrouted_nets(parts)
    setup = corner_slacks(parts, "setup")
    hold = corner_slacks(parts, "hold")
    return {
        "drc": drc, "antennas": antennas, "unrouted": unrouted,
        "setup": setup, "hold": hold, "power_uw": power_uw(parts),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="flow folder (default: build/seq_flow, or orfs in "
                        "$SIGNOFF_DIR under signoff)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in the flow folder")
    args = parser.parse_args(argv)

    if args.work:
        work = Path(args.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "seq_flow"
    work = work.resolve()

    try:
        if not args.reports_only:
            flow(work)
        result = figures(work)
    except ReportError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    setup, hold = result["setup"], result["hold"]
    print(f"routed seq: {result['drc']} DRC, {result['antennas']} antenna nets, "
          f"{result['unrouted']} unrouted nets (flow folder {work})")
    for check, slacks in (("setup", setup), ("hold", hold)):
        print(f"worst {check} slack with the 5% derate: "
              + ", ".join(f"{slacks[c]:.4f} ns {c}" for c in CORNERS))
    print(f"violations = {result['drc'] + result['antennas'] + result['unrouted']}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"power_uw = {result['power_uw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
