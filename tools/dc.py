#!/usr/bin/env python3
"""dc bench: the whole macro on transistors at three DC inputs, 400 clocks after reset each, and
the real-number model at the same inputs.

Run by signoff as a command bench (signoff/dsm.toml, bench "dc"), once a corner: it writes one
deck an input into $SIGNOFF_DIR (the corner's header and netlist from signoff, the project's
level-above netlists, benches/macro_tb.inc and the sequencer in co-simulation), runs the three as
single-thread ngspice runs side by side, reads OUT at each CLK rising edge after the integrator
reset is released, and prints for each input the sinc2-weighted mean of the first 400 bits
(tools/sinc2.py) and its error, then the largest error:

    mean_fs_<tag> = ...   err_pct_fs_<tag> = ...   err_pct_fs = ...   (whole circuit, transistors)

Alongside, it takes the model's parameters from block runs at the same corner (tools/model_params.py),
runs the model for the same 400 clocks at each input and prints the largest difference of the
two means, agree_pct_fs. It exits non-zero when a simulation fails or leaves fewer than 400 bits.

    python3 tools/dc.py [--inputs -0.4,0.1,0.5] [--clocks 400] [--model-only]

`make run` sets DSM_DC_INPUTS to one input and DSM_DC_CLOCKS to fewer clocks for a quick look;
signoff's dc bench leaves both unset, so the three inputs of the specification run for 400 clocks.
With benches/step.inc a run takes 70 to 90 CPU-minutes (10.4 to 13.4 CPU-seconds a clock,
2026-12-24), and signoff reaches the bench only after the offset bench's 30 samples, about 37
minutes into CI, so even the tt runs would take CI past 100 minutes on 8 cores. The bench therefore runs only where
DSM_DC_ALL_CORNERS=1 is set (make run, make sweep, and signoff sim outside CI).
--model-only (or DSM_DC_MODEL_ONLY=1 under signoff sim) runs the model part alone (a few
CPU-minutes) and prints its means without a comparison.
"""
import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import clock  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402
import sinc2  # noqa: E402

INPUTS = (-0.4, 0.1, 0.5)
TCLK = clock.PERIOD
T_RAMP = 1e-6           # supplies ramp from 0 with PD high: a defined start, no DC operating point
T_PD_RELEASE = 2e-6     # PD falls here; the sequence starts from it
T_WAKE_MAX = 20e-6      # the wake row's limit: by then the integrator reset must be released


# The step control of every whole-circuit bench is benches/step.inc. A stopped input is not run
# again with another setting, because signoff voids a run in whose output ngspice reports an
# error: the bench reports the stop, ends the other inputs' runs and fails.
STEP_CEILING = 50e-9


def tag(u):
    return ("m" if u < 0 else "p") + f"{abs(u):.2f}".replace(".", "p")


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale: time, then one per name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    rows = []
    for n, line in enumerate(path.read_text().splitlines()):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            if n == 0:   # header line of wr_vecnames
                continue
            raise ValueError(f"{path}:{n + 1}: not a number row: {line[:60]!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    width = {len(r) for r in rows}
    if width != {len(names) + 1}:
        raise ValueError(f"{path}: expected {len(names) + 1} columns, found {sorted(width)}")
    data = np.array(rows)
    return {"time": data[:, 0], **{name: data[:, i + 1] for i, name in enumerate(names)}}


def crossings(t, y, level, rising):
    """Times where y crosses level upwards (rising) or downwards, by linear interpolation."""
    t, y = np.asarray(t), np.asarray(y)
    above = y >= level
    idx = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    t0, t1, y0, y1 = t[idx], t[idx + 1], y[idx], y[idx + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def bits_after_reset(wave, level, count):
    """OUT at each CLK rising edge after INT_RST has fallen, as 0/1, the first `count` of them."""
    t = wave["time"]
    release = crossings(t, wave["int_rst"], level, rising=False)
    if release.size == 0:
        raise ValueError("the integrator reset is never released")
    t_rel = release[-1]
    edges = crossings(t, wave["clk"], level, rising=True)
    edges = edges[edges > t_rel + 1e-9]
    if edges.size < count:
        raise ValueError(f"only {edges.size} CLK edges after the reset release, {count} needed")
    edges = edges[:count]
    out = np.interp(edges, t, wave["out"])
    return [1 if v > level else 0 for v in out], t_rel


def stop_time(clocks):
    return T_PD_RELEASE + T_WAKE_MAX + (clocks + 2) * TCLK


def deck(u, header, netlist, clocks):
    tstop = stop_time(clocks)
    return f"""* dc: whole macro at u = {u:+.3f} FS, {clocks} clocks after reset (written by tools/dc.py)
.include {header}
.include {netlist}
.include {ROOT}/circuits/int2.spice
.include {ROOT}/circuits/dsm_core.spice
.param u_fs={u}
.model seqm d_cosim simulation="ivlng" sim_args=["{ROOT}/build/seq.vvp"]
vdda_s vdda 0 pwl(0 0 {T_RAMP} {{vdd}})
vddd_s vddd 0 pwl(0 0 {T_RAMP} {{vddd}})
vpd_s pd_s 0 pwl(0 0 {T_RAMP} {{vddd}} {T_PD_RELEASE} {{vddd}} {T_PD_RELEASE + 2e-9} 0)
.include clock.inc
.include {ROOT}/benches/macro_tb.inc
.include {ROOT}/benches/step.inc
.control
set wr_singlescale
set wr_vecnames
set xtrtol=7
save v(CLK) v(OUT) v(INT_RST)
tran 20n {tstop:.6e} 0 {STEP_CEILING:g} uic
rusage time accept rejected
wrdata wave.txt v(CLK) v(OUT) v(INT_RST)
quit
.endc
.end
"""


def check_root_case(root):
    """ngspice reads the deck in lower case, so d_cosim's path to build/seq.vvp is lowered too;
    in a folder whose path has capitals the sequencer is not found. This stops the dc bench before
    its hour-long runs; the wake and overload decks, whose path signoff writes as $ROOT, fail the
    same way through their missing figures."""
    if str(root) != str(root).lower():
        raise SystemExit(f"dc: the project's path {root} has capitals, which ngspice lowers in the "
                         f"sequencer's path: run it from a path in lower case")


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {pdk}/{m}.osdi" for m in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def model_means(inputs, clocks, top):
    """sinc2-weighted means of the model at each input, with the corner's block parameters."""
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        params, _terms, _caps, _blocks = model_params.from_corner(top / "model_params")
        means = {u: sinc2.mean(model_run.run(params, top / "model" / tag(u), clocks, dc=u, seed=seed))
                 for u in inputs}
    except (OSError, ValueError, RuntimeError) as e:
        raise SystemExit(f"dc: model: {e}")
    return means, params


def agreement(transistors, model):
    """Largest |model - transistors| over the inputs, in percent of FS, and the input it came at.
    Both are {input: mean}; an input missing from either is an error."""
    if not transistors or set(transistors) != set(model):
        raise ValueError("the model and the transistors were not run at the same inputs")
    differences = [(abs(model[u] - transistors[u]) * 100.0, u) for u in transistors]
    for difference, u in differences:
        if not np.isfinite(difference):
            raise ValueError(f"non-finite mean at input {u}")
    return max(differences)


def environment():
    env = os.environ
    try:
        return Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as e:
        raise SystemExit(f"dc: signoff's environment is incomplete: {e}")


def run_cost(log_text, clocks):
    """CPU seconds a clock of one run, from the analysis time that ngspice's rusage printed,
    spread over the clocks simulated (the wake-up included)."""
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)", log_text, re.M)
    if not found:
        raise ValueError("no analysis time in the ngspice log")
    seconds = float(found[-1])
    simulated = stop_time(clocks) / TCLK
    if not (seconds > 0 and np.isfinite(seconds)):
        raise ValueError(f"analysis time {found[-1]!r} is not a positive time")
    return seconds / simulated


def run_model_only(inputs, clocks):
    top, _header, _netlist, _vddd = environment()
    means, params = model_means(inputs, clocks, top)
    for u, m in means.items():
        print(f"mean_model_fs_{tag(u)} = {m:.5f}")
    print(f"param_noise = {params['NOISE']:.6g}")
    print("note: the model alone (rtl/dsm_model.sv), block parameters from this corner; no transistor run, "
          "so no agree_pct_fs")


def attempt(u, folder, header, netlist, clocks, minutes, vddd, cancel=None):
    """One ngspice run of one input in its own folder: (bits, reset release, cost) or
    ("stopped", why), ("failed", why) or ("cancelled", why) once cancel is set."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    clock.write(stop_time(clocks) + TCLK, folder / "clock.inc")
    (folder / "run.sp").write_text(deck(u, header, netlist, clocks))
    with open(folder / "run.log", "w") as log:
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        code = None
        for _tick in range(int(minutes * 60 / POLL_S) + 1):
            try:
                code = proc.wait(timeout=POLL_S)
                break
            except subprocess.TimeoutExpired:
                if cancel is not None and cancel.is_set():
                    proc.kill()
                    proc.wait()
                    return "cancelled", f"{folder.name} ended because another input's run stopped or failed"
        if code is None:
            proc.kill()
            proc.wait()
            code = "time-out"
    text = (folder / "run.log").read_text(errors="replace")
    stopped = re.search(r"timestep too small; time = \S+", text, re.I)
    if stopped:
        return "stopped", stopped.group(0)
    if code != 0 or "aborted" in text or re.search(r"^\s*error", text, re.M | re.I) or "interrupted" in text:
        return "failed", f"ngspice ended with {code}; see {folder / 'run.log'}"
    try:
        wave = read_wrdata(folder / "wave.txt", ["clk", "out", "int_rst"])
        bits, t_rel = bits_after_reset(wave, vddd / 2, clocks)
        cost = run_cost(text, clocks)
    except ValueError as e:
        return "failed", str(e)
    (folder / "bits.txt").write_text("\n".join(str(b) for b in bits) + "\n")
    return bits, t_rel, cost


POLL_S = 5


def run_input(u, top, header, netlist, clocks, minutes, vddd, cancel):
    """One input's run; a stop or failure sets cancel, which ends the other inputs' runs.
    Returns (result or None, why)."""
    result = attempt(u, top / tag(u), header, netlist, clocks, minutes, vddd, cancel)
    if result[0] in ("stopped", "failed"):
        cancel.set()
        return None, f"{result[1]} ({tag(u)})"
    if result[0] == "cancelled":
        return None, result[1]
    return result, ""


def run(inputs, clocks, minutes):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if os.environ.get("DSM_DC_ALL_CORNERS") != "1":
        raise SystemExit(f"dc: not run at corner {corner!r} in CI: three 400-clock runs of the whole circuit "
                         f"take about 80 minutes each and would start about 40 minutes into CI, beyond its "
                         f"100 (DSM_DC_ALL_CORNERS=1 runs it)")
    top, header, netlist, vddd = environment()
    if not (ROOT / "build/seq.vvp").is_file():
        raise SystemExit("dc: build/seq.vvp is missing: run make first")
    check_root_case(ROOT)
    # The model's block runs go alongside the transistor runs: they take minutes, the longest
    # transistor run sets the bench's time, and signoff ends the bench after 115 minutes.
    model_pool = ThreadPoolExecutor(max_workers=1)
    model_future = model_pool.submit(model_means, inputs, clocks, top)
    cancel = threading.Event()
    with ThreadPoolExecutor(max_workers=len(inputs)) as pool:
        outcomes = list(pool.map(lambda u: (u, *run_input(u, top, header, netlist, clocks, minutes, vddd, cancel)),
                                 inputs))
    failed = []
    results = []
    for u, result, why in outcomes:
        if result is None:
            failed.append(f"u={u}: {why}")
            continue
        bits, t_rel, cost = result
        results.append((u, sinc2.mean(bits), t_rel, cost))
    if failed:
        for f in failed:
            print(f"dc: {f}", file=sys.stderr)
        raise SystemExit(1)
    print(f"inputs_run = {len(results)}")
    print(f"clocks = {clocks}")
    for u, m, t_rel, cost in results:
        print(f"reset_release_us_{tag(u)} = {t_rel * 1e6:.3f}")
        print(f"cpu_s_per_clock_{tag(u)} = {cost:.2f}")
        print(f"mean_fs_{tag(u)} = {m:.5f}")
        print(f"err_pct_fs_{tag(u)} = {abs(m - u) * 100:.4f}")
    worst, at = sinc2.worst_error([(u, m) for u, m, _t, _c in results])
    print(f"err_pct_fs = {worst:.4f}")

    model, _params = model_future.result()
    model_pool.shutdown()
    transistors = {u: m for u, m, _t, _c in results}
    for u in inputs:
        print(f"mean_model_fs_{tag(u)} = {model[u]:.5f}")
    try:
        agree, agree_at = agreement(transistors, model)
    except ValueError as e:
        raise SystemExit(f"dc: {e}")
    print(f"agree_pct_fs = {agree:.4f}")
    print(f"note: err_pct_fs from the whole circuit on transistors, worst input "
          f"{at:+.2f} FS; agree_pct_fs against the model with block parameters from this corner, worst input "
          f"{agree_at:+.2f} FS")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--inputs", default=os.environ.get("DSM_DC_INPUTS", ",".join(str(u) for u in INPUTS)))
    ap.add_argument("--clocks", type=int, default=int(os.environ.get("DSM_DC_CLOCKS") or 400))
    ap.add_argument("--minutes", type=float, default=110)
    ap.add_argument("--model-only", action="store_true", default=os.environ.get("DSM_DC_MODEL_ONLY") == "1",
                    help="the model part alone, at any corner (also DSM_DC_MODEL_ONLY=1, for signoff sim)")
    args = ap.parse_args(argv)
    try:
        inputs = [float(x) for x in args.inputs.split(",")]
    except ValueError:
        ap.error("--inputs: comma-separated numbers in FS")
    if not inputs or any(abs(u) > 1 for u in inputs) or args.clocks < 2:
        ap.error("inputs must lie within -1..1 FS and clocks be at least 2")
    if args.model_only:
        run_model_only(inputs, args.clocks)
    else:
        run(inputs, args.clocks, args.minutes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
