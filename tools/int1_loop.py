#!/usr/bin/env python3
"""int1_loop bench: benches/int1_loop.sp on int1 opened at the OTA outputs (int1_open)."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_params  # noqa: E402

BENCH = "benches/int1_loop.sp"

# int1's ports in the order that the bench connects them
PORTS = ("VDDA VSS EN IB INP INN VREFP VREFN VCM OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB "
         "DP DPB DN DNB RST RSTB CHA CHAB CHB CHBB").split()

# the OTA side of each output, as the two extra ports of int1_open
SPLIT = {"outp": "X1PO", "outn": "X1NO"}
CHOPPER_PHASES = {"cha", "chab", "chb", "chbb"}
SWITCHES = 8

# inside the bench's 10 minutes, so that a time-out is reported here and not cut off by signoff
MINUTES = 9.5


# ---- int1 opened at the OTA outputs ----

def positional(words):
    return [w for w in words if "=" not in w]


def subckt(lines, name):
    """(ports, element lines) of the one subcircuit called name among logical lines."""
    found = []
    body = None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            body = None
            if len(words) > 1 and words[1].lower() == name:
                body = []
                found.append((positional(words[2:]), body))
        elif key == ".ends":
            body = None
        elif body is not None:
            body.append(line)
    if len(found) != 1:
        raise ValueError(f"the netlist has {len(found)} subcircuits {name}, one expected")
    return found[0]


def instances(elements, cell):
    """Indices of the instances of subcircuit cell among elements (lines split into words)."""
    return [k for k, words in enumerate(elements)
            if words[0][0].lower() == "x" and positional(words)[-1].lower() == cell.lower()]


def chopper_switches(elements):
    """(index, terminal) of every MOS whose gate is on a chopper phase and exactly one of whose
    drain and source is on OUTP or OUTN: the output chopper of a flat int1."""
    out = []
    for k, words in enumerate(elements):
        nodes = positional(words)
        if words[0][0].lower() not in "mx" or len(nodes) != 6 or not re.search(r"mos|fet", nodes[5].lower()):
            continue
        if nodes[2].lower() not in CHOPPER_PHASES:
            continue
        ends = [p for p in (1, 3) if nodes[p].lower() in SPLIT]
        if len(ends) == 1:
            out.append((k, ends[0]))
    return out


def split_terminals(elements):
    """The form of int1 and the (element, terminal) pairs that go to the OTA side."""
    ota = instances(elements, "ota1")
    if len(ota) > 1:
        raise ValueError(f"int1 has {len(ota)} instances of ota1, one expected")
    if ota:
        words = elements[ota[0]]
        terminals = [(ota[0], p) for p in range(1, len(positional(words)) - 1) if words[p].lower() in SPLIT]
        names = sorted(words[p].lower() for _k, p in terminals)
        if names != sorted(SPLIT):
            raise ValueError(f"the ota1 instance {words[0]} is not on OUTP and OUTN once each")
        return "hierarchical", terminals

    switches = chopper_switches(elements)
    if len(switches) != SWITCHES:
        raise ValueError(f"int1 holds no ota1 instance and {len(switches)} chopper switches on OUTP/OUTN, "
                         f"{SWITCHES} expected")
    for net in SPLIT:
        count = sum(1 for k, p in switches if elements[k][p].lower() == net)
        if count != SWITCHES // 2:
            raise ValueError(f"{count} of the output chopper's switches are on {net.upper()}, "
                             f"{SWITCHES // 2} expected")
    return "flat", switches


def int1_open(text):
    """The subcircuit int1_open from a netlist that holds int1, and int1's form there
    ("hierarchical" or "flat")."""
    ports, body = subckt(model_params.logical_lines(text), "int1")
    if [p.lower() for p in ports] != [p.lower() for p in PORTS]:
        raise ValueError(f"int1's ports are {' '.join(ports)}, the bench expects {' '.join(PORTS)}")
    elements = [line.split() for line in body]
    nets = {w.lower() for words in elements for w in positional(words)[1:]}
    taken = [name for name in SPLIT.values() if name.lower() in nets]
    if taken:
        raise ValueError(f"int1 already has a net {taken[0]}")

    form, terminals = split_terminals(elements)
    lines = list(body)
    for k, p in terminals:
        words = elements[k]
        words[p] = SPLIT[words[p].lower()]
        lines[k] = " ".join(words)
    head = f".subckt int1_open {' '.join(ports)} {' '.join(SPLIT.values())}"
    return "\n".join([f"* int1 with its OTA outputs on X1PO and X1NO ({form})", head, *lines,
                      ".ends int1_open", ""]), form


def open_deck(folder, header, netlist):
    """Write int1_open.spice into folder; return the bench deck that includes it, and the form."""
    folder = Path(folder).resolve()
    opened, form = int1_open(Path(netlist).read_text())
    (folder / "int1_open.spice").write_text(opened)
    return model_params.block_deck(BENCH, header, netlist, folder / "int1_open.spice"), form


# ---- the run ----

def spiceinit(folder, form):
    # An extracted int1 renames its devices, so drawn leaves the saturation check to the schematic.
    model_params.spiceinit(Path(folder), ["set drawn"] if form == "flat" else [], base=model_params.SPICE_BASE)


def relayed(text):
    """The lines of the log that signoff reads: figures, checks and notes."""
    keep = re.compile(r"^\s*(?:[A-Za-z_]\w*\s*=\s*\S+|check:.*|note:.*)\s*$")
    return [line.strip() for line in text.splitlines() if keep.match(line)]


def run(folder, header, netlist, minutes=MINUTES):
    folder = Path(folder)
    deck, form = open_deck(folder, header, netlist)
    spiceinit(folder, form)
    (folder / "int1_loop.sp").write_text(deck)
    (folder / "int1_loop_ac.txt").unlink(missing_ok=True)

    # signoff points ngspice at its own start-up file, which sets drawn for every run
    env = {k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"}
    with open(folder / "int1_loop.log", "w") as log:
        try:
            code = subprocess.run(["ngspice", "-b", "int1_loop.sp"], cwd=folder, env=env, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"no result within {minutes:g} minutes")
    text = (folder / "int1_loop.log").read_text(errors="replace")
    why = model_params.failure(text, code)
    if why:
        raise RuntimeError(f"{why}; see {folder / 'int1_loop.log'}")
    lines = relayed(text)
    if "pm_deg" not in model_params.figures("\n".join(lines)):
        raise RuntimeError(f"the deck printed no figures; see {folder / 'int1_loop.log'}")
    if not (folder / "int1_loop_ac.txt").is_file():
        raise RuntimeError("the deck wrote no int1_loop_ac.txt")
    return form, lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--minutes", type=float, default=MINUTES)
    args = ap.parse_args(argv)
    try:
        folder, header, netlist = (os.environ[k] for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    except KeyError as e:
        print(f"int1_loop: signoff's environment has no {e}", file=sys.stderr)
        return 1
    try:
        form, lines = run(folder, header, netlist, args.minutes)
    except (OSError, ValueError, RuntimeError) as e:
        print(f"int1_loop: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"note: int1 {form}, opened at the OTA outputs (int1_open.spice)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
