#!/usr/bin/env python3
"""Figures of the overload bench (benches/overload.sp) from the overload.txt that its deck writes.

    python3 tools/overload_post.py [FOLDER]      (default $SIGNOFF_DIR)
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import sinc2  # noqa: E402
from dc import crossings, read_wrdata  # noqa: E402

NAMES = ["clk", "out", "int_rst", "ready", "u", "x1", "x2"]
MIN_BITS = 64
MIN_RUN_AT_RETURN = 8
STATE_LEAD = 10e-9
# The fitted coefficients must stay this close to C1 and C2, or the state term is not trusted.
FIT_TOLERANCE = 0.1
# smallest |x1| (V) of a clock whose x2 step enters the c2 fit
MIN_X1_FIT = 0.05


def at(t, y, when):
    return float(np.interp(when, t, y))


def state_term(x2, c1=loop.C1, c2=loop.C2):
    """What the sinc2 mean of N bits misses of a DC input, in FS, from x2 at N + 2 decisions.

    With x1[n+1] = x1[n] + c1 (u - v[n]) and x2[n+1] = x2[n] + c2 x1[n], every bit is
    v[n] = u - (x2[n+2] - 2 x2[n+1] + x2[n]) / (c1 c2). Summed with the triangle w, the second
    differences move onto w, whose own second difference s is +1 just outside each end and -1 or
    -2 at the peak, so u = mean + sum(s x2) / (c1 c2 sum(w)) exactly."""
    x2 = np.asarray(x2, dtype=float)
    n = x2.size - 2
    w = sinc2.weights(n)
    padded = np.concatenate(([0.0, 0.0], w, [0.0, 0.0]))
    s = padded[2:] - 2 * padded[1:-1] + padded[:-2]
    return float(np.dot(s, x2) / (c1 * c2 * np.sum(w)))


def fitted_coefficients(bits, u, x1, x2):
    """c1 and c2 from the states at the N + 1 decisions of a window of N bits. c1 is a least-squares
    fit, which a clock's misalignment of the states against the bits spoils. c2 is the median of
    the clocks' ratios, which passes over the few clocks in which ota2 clips."""
    v = 2.0 * np.asarray(bits, dtype=float) - 1.0
    x1, x2 = np.asarray(x1, dtype=float), np.asarray(x2, dtype=float)
    error = u - v
    c1 = np.dot(np.diff(x1[:v.size + 1]), error) / np.dot(error, error)
    held = x1[:v.size + 1]
    steps = np.diff(x2[:v.size + 2])
    large = np.abs(held) >= MIN_X1_FIT
    if not np.any(large):
        raise ValueError(f"x1 never reaches {MIN_X1_FIT} V in the window")
    c2 = np.median(steps[large] / held[large])
    return float(c1), float(c2)


def figures(w, vddd):
    """w holds time, clk, out, int_rst, ready, u (the input at the source, FS), x1 and x2.

    The input returns where it crosses half-way from its first to its last value, and a trip is
    an INT_RST rise after the wake-up release. OUT at a CLK rise is the bit decided at the CLK
    fall before it, from the states held in that clock's P1. READY is back at its last rise, or at
    the return if it never falls after it, and must be high at the return and at the end."""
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
    rises = crossings(t, w["clk"], half, rising=True)
    falls = crossings(t, w["clk"], half, rising=False)

    def bit(when):
        return 1 if at(t, w["out"], when) > half else 0

    def fall_before(when):
        earlier = falls[falls < when]
        return earlier[-1] if earlier.size else -np.inf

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

    # The return must meet a wound-up loop that the detector has not flagged yet: READY high
    # and a run of equal bits, decided on the old input, reaching it.
    if at(t, w["ready"], t_return) < half:
        raise ValueError("READY is low at the input's return")
    restart = releases[releases < t_return][-1]
    run_bits = [bit(r) for r in rises if r > restart and fall_before(r) < t_return]
    if not run_bits:
        raise ValueError("no bit between the last restart and the input's return")
    run = 1
    while run < len(run_bits) and run_bits[-run - 1] == run_bits[-1]:
        run += 1
    if run < MIN_RUN_AT_RETURN:
        raise ValueError(f"the run of equal bits at the return is {run} long, {MIN_RUN_AT_RETURN} needed")

    # READY's return
    if w["ready"][-1] < half:
        raise ValueError("READY is low at the end of the record")
    if ready_falls[ready_falls > t_return].size == 0:
        t_ready = t_return
    else:
        t_ready = ready_rises[-1]
    ready_back_clocks = int(np.count_nonzero((rises > t_return) & (rises <= t_ready)))

    # Window: bits after READY is back whose P1 sampled the new input. Each needs x2 at its own
    # decision, and the state term needs x2 at the two decisions after the last bit.
    window = [r for r, previous in zip(rises[1:], rises) if r > t_ready + 1e-9 and previous > t_return]
    if not window:
        raise ValueError("no CLK rise after READY is back")
    first = int(np.searchsorted(falls, window[0])) - 1
    if first < 0:
        raise ValueError("no CLK fall before the window")
    decisions = falls[first:]
    decisions = decisions[decisions - STATE_LEAD <= t[-1]]
    count = min(len(window), decisions.size - 2)
    if count < MIN_BITS:
        raise ValueError(f"only {max(count, 0)} bits after READY is back, {MIN_BITS} needed")
    window = np.array(window[:count])
    if not np.all((decisions[:count] < window) & (window < decisions[1:count + 1])):
        raise ValueError("CLK rises and falls do not alternate in the window")
    bits = [bit(r) for r in window]
    sample = decisions[:count + 2] - STATE_LEAD
    x1 = np.interp(sample, t, w["x1"])
    x2 = np.interp(sample, t, w["x2"])

    mean_raw = sinc2.mean(bits)
    term = state_term(x2)
    mean = mean_raw + term
    c1_fit, c2_fit = fitted_coefficients(bits, u_after, x1, x2)
    for name, fit, nominal in (("c1", c1_fit, loop.C1), ("c2", c2_fit, loop.C2)):
        if not abs(fit / nominal - 1) <= FIT_TOLERANCE:
            raise ValueError(f"{name} fitted from the window's states is {fit:.4g}, not {nominal}")

    out = {
        "t_wake_release_us": t_wake * 1e6,
        "t_ready_wake_us": ready_rises[0] * 1e6,
        "u_before_fs": u_before,
        "u_after_fs": u_after,
        "t_return_us": t_return * 1e6,
        "run_at_return_bits": run,
        "trips_overload": int(np.count_nonzero(trips < t_return)),
        "trips_total": int(trips.size),
        "ready_low_before_return": int(bool(np.any((ready_falls > t_wake) & (ready_falls < t_return)))),
        "ready_back_clocks": ready_back_clocks,
        "ready_back_us": (t_ready - t_return) * 1e6,
        "bits_after_ready": count,
        "mean_raw_fs": mean_raw,
        "state_term_fs": term,
        "mean_fs": mean,
        "err_raw_pct_fs": abs(mean_raw - u_after) * 100.0,
        "err_pct_fs": abs(mean - u_after) * 100.0,
        "x2_window_start_mv": x2[0] * 1e3,
        "c1_fit": c1_fit,
        "c2_fit": c2_fit,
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
