#!/usr/bin/env python3
"""Parameters of the real-number model (rtl/dsm_model.sv) from block runs at one corner.

Run inside a signoff command bench: the corner's header and netlist come from $SIGNOFF_HEADER
and $SIGNOFF_NETLIST, and the runs go into a folder of $SIGNOFF_DIR.

    python3 tools/model_params.py [--folder DIR]   prints one `name = value` a line
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import clock  # noqa: E402
import sndr  # noqa: E402

BOLTZMANN = 1.380649e-23
FS = 1.0 / clock.PERIOD

# the block decks, each with the figures that the model takes from it
DECKS = {
    "int1_loop": ("benches/int1_loop.sp", ["ota_gain_db", "ota_gain_swing_db", "ugf_mhz"]),
    "int2_loop": ("benches/int2_loop.sp", ["ota_gain_db", "ota_gain_swing_db", "ugf_mhz", "x2_swing_v",
                                           "slew_v_us"]),
    "int1_settle": ("benches/int1_settle.sp", ["slew_v_us"]),
    "ota1_noise": ("benches/ota1_noise.sp", ["white_nv_rthz", "chopped_inband_v2"]),
    "offset": ("benches/offset.sp", ["vos_uv"]),
    "quant_offset": ("benches/quant_offset.sp", ["vos_comp_mv"]),
}

# The input offset lies at DC, outside the signal band, so the SNDR run leaves the offset deck out
# (it is the longest, and it stops resolving the offset when Cs1 is far too small); the
# agreement with the transistors' DC means takes it.
WITHOUT_OFFSET = [name for name in DECKS if name != "offset"]

# int1_loop runs its first state alone (P2, chopper A): the transfer, where gain, bandwidth and
# swing act on the integrator
SPICE_BASE = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
SPICEINIT = SPICE_BASE + ["set drawn", "set loop_states=1"]
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
PARALLEL = 2
DECK_MINUTES = 15


# ---- SPICE numbers and the netlist's capacitors ----

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number such as 6.4u, 2.8589e-16 or 3f (units after the suffix are ignored)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def logical_lines(text):
    """Lines of a netlist with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: [element lines split into words]} of a netlist."""
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            cells[name] = []
        elif key == ".ends":
            name = None
        elif name is not None:
            cells[name].append(words)
    return cells


def capacitors(elements):
    """Capacitors of one subcircuit: (net pair, kind, value), where kind "cmim" carries (w, l) in
    metres and kind "fixed" a capacitance in farads (extracted wiring, cparasitic)."""
    out = []
    for words in elements:
        head = words[0][0].lower()
        params = {w.split("=", 1)[0].lower(): w.split("=", 1)[1] for w in words if "=" in w}
        plain = [w for w in words if "=" not in w]
        if head == "x" and len(plain) >= 4 and plain[3] == "cap_cmim":
            out.append((frozenset(plain[1:3]), "cmim", (spice_number(params["w"]), spice_number(params["l"]))))
        elif head == "x" and len(plain) >= 4 and plain[3] == "cparasitic":
            out.append((frozenset(plain[1:3]), "fixed", spice_number(params["c"])))
        elif head == "c" and len(plain) >= 4:
            out.append((frozenset(plain[1:3]), "fixed", spice_number(plain[3])))
    return out


def between(caps, unit_values, a, b):
    """Total capacitance between nets a and b, in any case; unit_values maps a cmim (w, l) to
    farads."""
    pair = frozenset((a.lower(), b.lower()))
    total = 0.0
    for nets, kind, value in caps:
        if frozenset(n.lower() for n in nets) == pair:
            total += unit_values[value] if kind == "cmim" else value
    return total


# The plates of each capacitor that the loop coefficients take, by side, as the cells name them
PLATES = {
    "Cs1": ("sc1", ("tp", "bp"), ("tn", "bn")),
    "Ci1": ("sc1", ("VGN", "OUTP"), ("VGP", "OUTN")),
    "Cs2": ("sc2", ("tp", "bp"), ("tn", "bn")),
    "Ci2": ("sc2", ("VGN", "OUTP"), ("VGP", "OUTN")),
    "Cfu": ("ffsum", ("SP", "aup"), ("SN", "aun")),
    "Cf1": ("ffsum", ("SP", "a1p"), ("SN", "a1n")),
    "Cf2": ("ffsum", ("SP", "a2p"), ("SN", "a2n")),
}


# Cs1 and Ci1 in a flat int1, whose nets from sc1 carry its instance name
FLAT_INT1 = {
    "Cs1": ("int1", ("xsc_tp", "xsc_bp"), ("xsc_tn", "xsc_bn")),
    "Ci1": ("int1", ("vgn", "OUTP"), ("vgp", "OUTN")),
}


def flat_int1(cells):
    """True when the netlist's int1 is one flat subcircuit rather than ota1, cmfb and sc1 placed."""
    int1 = [name for name in cells if name.lower() == "int1"]
    if not int1:
        return False
    return not any(words[0][0].lower() == "x" and [w for w in words if "=" not in w][-1].lower() == "sc1"
                   for words in cells[int1[0]])


def plates(cells):
    """PLATES, with Cs1 and Ci1 read from int1 when the netlist's int1 is flat."""
    if not flat_int1(cells):
        return PLATES
    int1 = next(name for name in cells if name.lower() == "int1")
    return dict(PLATES, **{name: (int1, p, n) for name, (_cell, p, n) in FLAT_INT1.items()})


def cmim_sizes(cells):
    sizes = set()
    for cell, _p, _n in plates(cells).values():
        if cell not in cells:
            raise ValueError(f"the netlist has no subcircuit {cell}")
        sizes |= {value for _nets, kind, value in capacitors(cells[cell]) if kind == "cmim"}
    return sorted(sizes)


def loop_capacitors(cells, unit_values):
    """Each capacitor of PLATES in farads, as the mean of its two sides; both sides must be there."""
    out = {}
    for name, (cell, side_p, side_n) in plates(cells).items():
        caps = capacitors(cells[cell])
        p, n = between(caps, unit_values, *side_p), between(caps, unit_values, *side_n)
        if p <= 0 or n <= 0:
            raise ValueError(f"{name}: no capacitor between {side_p} or {side_n} in {cell}")
        out[name] = (p + n) / 2
    return out


def cmim_deck(header, sizes):
    """ngspice deck that prints the capacitance of one cap_cmim of each size at 1 MHz."""
    lines = [f"* capacitance of the netlist's cap_cmim sizes", f".include {header}", "vdrive a 0 dc 0 ac 1"]
    for k, (w, l) in enumerate(sizes):
        lines += [f"vsense{k} a n{k} 0", f"xc{k} n{k} 0 cap_cmim w={w:.6g} l={l:.6g}"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for k in range(len(sizes)):
        lines.append(f"let c{k} = abs(imag(i(vsense{k}))) / (2 * pi * 1e6)")
        lines.append(f'echo "cmim_{k} = $&c{k}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ---- running decks ----

def spiceinit(folder, extra=(), base=SPICEINIT):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = list(base) + list(extra) + [f"osdi {osdi}/{m}.osdi" for m in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def block_deck(path, header, netlist, *more):
    """A bench deck with the corner's header, netlist and any more files included after its
    title line. The deck's own include of a level that the netlist already holds (int1 drawn
    whole) is dropped, as signoff does for plain decks, so that the extracted one is simulated."""
    title, _, body = (ROOT / path).read_text().partition("\n")
    held = {name.lower() for name in subcircuits(Path(netlist).read_text())}
    kept = []
    for line in body.splitlines(keepends=True):
        words = line.split()
        if (len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("circuits/")
                and Path(words[1]).stem.lower() in held):
            continue
        kept.append(line)
    includes = "".join(f".include {name}\n" for name in (header, netlist, *more))
    return f"{title}\n{includes}{''.join(kept)}"


def figures(text):
    """The last value printed under each name as `name = number`."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            continue
    return out


# messages after which ngspice goes on with a deck other than the one written
BROKEN = re.compile(r"^\s*fatal|no such command|is not a valid .* line, ignored|^\s*undefined parameter|"
                    r"unable to open input file|^\s*too (?:few|many) parameters for subcircuit", re.M | re.I)


def failure(text, code):
    """Why a finished ngspice run cannot be used, or None."""
    stopped = re.search(r"timestep too small[^\n]*", text, re.I)
    if stopped:
        return stopped.group(0)
    if "aborted" in text or "interrupted" in text:
        return "the run was aborted"
    if code != 0:
        return f"ngspice ended with {code}"
    if re.search(r"^\s*error", text, re.M | re.I) or BROKEN.search(text):
        return "ngspice printed an error"
    return None


def run_decks(jobs, parallel=PARALLEL, minutes=DECK_MINUTES):
    """Run (name, folder) jobs whose folder holds run.sp, `parallel` at a time. Returns
    {name: log text}; raises RuntimeError listing every run that failed."""
    pending, running, logs, failed = list(jobs), [], {}, []
    while pending or running:
        while pending and len(running) < parallel:
            name, folder = pending.pop(0)
            log = open(folder / "run.log", "w")
            proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            running.append((name, folder, log, proc, time.monotonic()))
        time.sleep(0.2)
        for job in list(running):
            name, folder, log, proc, start = job
            code = proc.poll()
            if code is None and time.monotonic() - start > minutes * 60:
                proc.kill()
                code = proc.wait()
                failed.append(f"{name}: no result within {minutes} minutes")
            elif code is None:
                continue
            log.close()
            running.remove(job)
            text = (folder / "run.log").read_text(errors="replace")
            why = failure(text, code)
            if why:
                failed.append(f"{name}: {why}; see {folder / 'run.log'}")
            else:
                logs[name] = text
    if failed:
        raise RuntimeError("; ".join(failed))
    return logs


def int1_swing(text):
    """Smallest |OTA output| at which int1_loop read the gain at the swing edge."""
    levels = [abs(float(v)) for v in re.findall(r"OTA output (\S+) V differential", text)]
    if not levels:
        raise ValueError("int1_loop printed no gain at the swing edge")
    return min(levels)


def block_figures(logs, decks=tuple(DECKS)):
    """{deck: {figure: value}} of the figures that DECKS lists for the named decks; a missing or
    unusable figure is an error."""
    out = {}
    for name in decks:
        _path, wanted = DECKS[name]
        if name not in logs:
            raise ValueError(f"{name}: no run")
        found = figures(logs[name])
        if found.get("checks_failed", 0) != 0:
            raise ValueError(f"{name}: {found['checks_failed']:g} of its sanity checks failed")
        missing = [f for f in wanted if f not in found or not math.isfinite(found[f])]
        if missing:
            raise ValueError(f"{name}: no {', '.join(missing)} in its output")
        out[name] = {f: found[f] for f in wanted}
    out["int1_loop"]["swing_v"] = int1_swing(logs["int1_loop"])
    return out


# ---- the model's parameters ----

def parameters(caps, blocks, temp_c):
    """Model parameters (rtl/dsm_model.sv names) from the loop capacitors in farads, the block
    figures and the temperature. Also returns the noise terms, in V^2 per sample."""
    if temp_c is None or not -60 < temp_c < 200:
        raise ValueError(f"temperature {temp_c} C is out of range")
    loop1, loop2 = blocks["int1_loop"], blocks["int2_loop"]
    noise = blocks["ota1_noise"]
    c1 = caps["Cs1"] / caps["Ci1"]
    ugf1 = loop1["ugf_mhz"] * 1e6

    # Noise per sample, referred to the input. kT/C of Cs1 is sampled twice a clock on each side.
    # The OTA's white noise is sampled at the end of the transfer through the closed loop, whose
    # noise bandwidth is pi/2 times its crossover; its flicker noise, moved to fs/2 by the
    # chopper, leaves in the band what its density there has above the white floor.
    kt = BOLTZMANN * (temp_c + 273.15)
    white = (noise["white_nv_rthz"] * 1e-9) ** 2
    terms = {
        "ktc": 4 * kt / caps["Cs1"],
        "ota_white": white * math.pi / 2 * ugf1,
        "ota_flicker": max(0.0, noise["chopped_inband_v2"] - white * sndr.BAND) * (FS / 2) / sndr.BAND,
    }

    params = {
        "C1": c1,
        "C2": caps["Cs2"] / caps["Ci2"],
        "A1": caps["Cf1"] / caps["Cfu"],
        "A2": caps["Cf2"] / caps["Cfu"],
        "GAIN1": 10 ** (loop1["ota_gain_db"] / 20),
        "GAIN1_SWING": 10 ** (loop1["ota_gain_swing_db"] / 20),
        "SWING1": loop1["swing_v"],
        "TAU1": 1 / (2 * math.pi * ugf1),
        "SLEW1": blocks["int1_settle"]["slew_v_us"] * 1e6,
        "GAIN2": 10 ** (loop2["ota_gain_db"] / 20),
        "GAIN2_SWING": 10 ** (loop2["ota_gain_swing_db"] / 20),
        "SWING2": abs(loop2["x2_swing_v"]),
        "TAU2": 1 / (2 * math.pi * loop2["ugf_mhz"] * 1e6),
        "SLEW2": loop2["slew_v_us"] * 1e6,
        "VOS": blocks["offset"]["vos_uv"] * 1e-6 if "offset" in blocks else 0.0,
        "NOISE": math.sqrt(sum(terms.values())),
        # the comparator sees the sum through the adder, Cfu of the whole array on its node
        "VOS_COMP": blocks["quant_offset"]["vos_comp_mv"] * 1e-3 * (caps["Cfu"] + caps["Cf1"] + caps["Cf2"])
                    / caps["Cfu"],
    }
    for name, value in params.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    for name in ("C1", "C2", "A1", "A2", "GAIN1", "GAIN1_SWING", "SWING1", "TAU1", "SLEW1", "GAIN2",
                 "GAIN2_SWING", "SWING2", "TAU2", "SLEW2", "NOISE"):
        if params[name] <= 0:
            raise ValueError(f"{name} = {params[name]:g} is not positive")
    return params, terms


def from_corner(folder, decks=tuple(DECKS)):
    """Run the named block decks at signoff's corner in folder and return (params, terms, caps,
    blocks)."""
    import int1_loop  # it imports this module
    env = os.environ
    try:
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        temp_c = float(env["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as e:
        raise ValueError(f"signoff's environment is incomplete: {e}")
    cells = subcircuits(Path(netlist).read_text())
    sizes = cmim_sizes(cells)

    folder = Path(folder)
    jobs = []
    for name, (path, _wanted) in [("cmim", (None, None))] + [(name, DECKS[name]) for name in decks]:
        run = folder / name
        run.mkdir(parents=True, exist_ok=True)
        spiceinit(run)
        if name == "cmim":
            text = cmim_deck(header, sizes)
        elif name == "int1_loop":
            text, _form = int1_loop.open_deck(run, header, netlist)
        else:
            text = block_deck(path, header, netlist)
        (run / "run.sp").write_text(text)
        jobs.append((name, run))
    logs = run_decks(jobs)

    values = figures(logs["cmim"])
    try:
        unit_values = {size: values[f"cmim_{k}"] for k, size in enumerate(sizes)}
    except KeyError as e:
        raise ValueError(f"the cap_cmim run printed no {e}")
    caps = loop_capacitors(cells, unit_values)
    blocks = block_figures(logs, decks)
    params, terms = parameters(caps, blocks, temp_c)
    return params, terms, caps, blocks


def report(params, terms, caps, blocks):
    """Lines `name = value` of what the model takes, for a bench's output."""
    lines = [f"{name.lower()}_pf = {value * 1e12:.5f}" for name, value in caps.items()]
    for deck, found in blocks.items():
        lines += [f"{deck}_{name} = {value:.6g}" for name, value in found.items()]
    lines += [f"noise_{name}_v2 = {value:.4e}" for name, value in terms.items()]
    lines += [f"param_{name.lower()} = {value:.6g}" for name, value in params.items()]
    return lines


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--folder", help="where the runs go (default: $SIGNOFF_DIR/model_params)")
    ap.add_argument("--without-offset", action="store_true", help="leave the offset deck out (VOS = 0)")
    args = ap.parse_args(argv)
    folder = args.folder or (os.environ.get("SIGNOFF_DIR") and Path(os.environ["SIGNOFF_DIR"]) / "model_params")
    if not folder:
        ap.error("no --folder and no $SIGNOFF_DIR")
    try:
        result = from_corner(folder, WITHOUT_OFFSET if args.without_offset else tuple(DECKS))
    except (OSError, ValueError, RuntimeError) as e:
        print(f"model_params: {e}", file=sys.stderr)
        return 1
    print("\n".join(report(*result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
