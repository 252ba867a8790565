#!/usr/bin/env python3
"""Figures of the overload bench (benches/overload.sp) from the overload.txt that its deck writes.

    python3 tools/overload_post.py [FOLDER]      (default $SIGNOFF_DIR)
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sinc2  # noqa: E402
from dc import crossings, read_wrdata  # noqa: E402

NAMES = ["clk", "out", "int_rst", "ready", "u", "x1", "x2"]
MIN_BITS = 64
STATE_LEAD = 10e-9


def at(t, y, when):
    return float(np.interp(when, t, y))


def figures(w, vddd):
    """w holds time, clk, out, int_rst, ready, u (the input at the source, FS), x1 and x2.

    The input returns where it crosses half-way from its first to its last value, and a trip is
    an INT_RST rise after the wake-up release. READY is back at its last rise, or at the return if
    it never falls after it, and must be high at the end. The mean is taken over OUT at every CLK
    rise after that."""
    t = w["time"]
    half = vddd / 2

    # wake-up release and trips
    releases = crossings(t, w["int_rst"], half, rising=False)
    if releases.size == 0:
        raise ValueError("the integrator reset is never released")
    t_wake = releases[0]
    trips = crossings(t, w["int_rst"], half, rising=True)
    trips = trips[trips > t_wake]
    ready_rises = crossings(t, w["ready"], half, rising=True)
    ready_falls = crossings(t, w["ready"], half, rising=False)
    if ready_rises.size == 0 or ready_rises[0] < t_wake:
        raise ValueError("READY does not rise after the wake-up release")

    # the input step
    u_before, u_after = float(w["u"][0]), float(w["u"][-1])
    if abs(u_after - u_before) < 0.05:
        raise ValueError(f"no input step in the record ({u_before:.3f} to {u_after:.3f} FS)")
    steps = crossings(t, w["u"], (u_before + u_after) / 2, rising=u_after > u_before)
    if steps.size != 1:
        raise ValueError(f"expected one input step, found {steps.size}")
    t_return = steps[0]
    if not t_wake < t_return:
        raise ValueError("the input returns before the macro has woken")

    # READY's return
    if w["ready"][-1] < half:
        raise ValueError("READY is low at the end of the record")
    if ready_falls[ready_falls > t_return].size == 0 and at(t, w["ready"], t_return) > half:
        t_ready = t_return
    else:
        t_ready = ready_rises[-1]
    clock = crossings(t, w["clk"], half, rising=True)
    ready_back_clocks = int(np.count_nonzero((clock > t_return) & (clock <= t_ready)))

    # bits after READY is back
    edges = clock[clock > t_ready + 1e-9]
    if edges.size < MIN_BITS:
        raise ValueError(f"only {edges.size} CLK rises after READY is back, {MIN_BITS} needed")
    bits = [1 if v > half else 0 for v in np.interp(edges, t, w["out"])]
    mean = sinc2.mean(bits)

    out = {
        "t_wake_release_us": t_wake * 1e6,
        "t_ready_wake_us": ready_rises[0] * 1e6,
        "u_before_fs": u_before,
        "u_after_fs": u_after,
        "t_return_us": t_return * 1e6,
        "trips_overload": int(np.count_nonzero(trips < t_return)),
        "trips_total": int(trips.size),
        "ready_low_before_return": int(bool(np.any((ready_falls > t_wake) & (ready_falls < t_return)))),
        "ready_back_clocks": ready_back_clocks,
        "ready_back_us": (t_ready - t_return) * 1e6,
        "bits_after_ready": len(bits),
        "mean_fs": mean,
        "err_pct_fs": abs(mean - u_after) * 100.0,
    }

    # the reset that the loop last restarted from
    last = trips[trips < t_ready]
    if last.size:
        start = last[-1]
        ends = releases[releases > start]
        if ends.size == 0:
            raise ValueError("the last overload reset is never released")
        # read the states just before INT_RST moves, clear of the CLK edge's kick
        before, after = start - STATE_LEAD, ends[0] - STATE_LEAD
        out["t_restart_reset_us"] = start * 1e6
        out["x1_at_reset_mv"] = at(t, w["x1"], before) * 1e3
        out["x2_at_reset_mv"] = at(t, w["x2"], before) * 1e3
        out["x1_after_reset_mv"] = at(t, w["x1"], after) * 1e3
        out["x2_after_reset_mv"] = at(t, w["x2"], after) * 1e3
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", ""))
    try:
        vddd = float(os.environ["SIGNOFF_VDDD"])
        f = figures(read_wrdata(folder / "overload.txt", NAMES), vddd)
    except (KeyError, ValueError) as e:
        print(f"overload_post: {e}", file=sys.stderr)
        return 1
    for k, v in f.items():
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
