#!/usr/bin/env python3
"""Bench clock for the whole-circuit benches (wake, dc): 512 kHz, 50 %, 2 ns edges, first rise at 1 us.

The waveform is the pulse that the bench asks for, written as a PWL with extra collinear points
along each edge and through the 32 ns after it. They do not change the waveform; they hold the
simulator's steps short where the phases, the chopper and the comparator switch, because a
rejected step there restarts ngspice's Newton iteration from the rejected solution
(doc/failures.md).

    python3 tools/clock.py STOP_SECONDS OUT_FILE
"""
import sys

PERIOD = 1.0 / 512e3
FIRST_RISE = 1e-6
EDGE = 2e-9
HIGH = PERIOD / 2 - EDGE            # from the end of the rise to the start of the fall
RAMP = [i * 0.1e-9 for i in range(21)]
AFTER = [0.5e-9, 1e-9, 1.5e-9, 2e-9] + [k * 1e-9 for k in range(8, 33)]


def points(stop, dense_rise=True):
    """(time, level from 0 to 1) pairs of the clock up to stop; the rising edges get the dense
    points only with dense_rise."""
    pts = [(0.0, 0.0)]
    k = 0
    while FIRST_RISE + k * PERIOD <= stop:
        rise = FIRST_RISE + k * PERIOD
        if dense_rise:
            pts += [(rise + r, r / EDGE) for r in RAMP]
            pts += [(rise + EDGE + s, 1.0) for s in AFTER]
        else:
            pts += [(rise, 0.0), (rise + EDGE, 1.0)]
        fall = rise + EDGE + HIGH
        pts += [(fall + r, 1.0 - r / EDGE) for r in RAMP]
        pts += [(fall + EDGE + s, 0.0) for s in AFTER]
        k += 1
    return pts


def write(stop, path, dense_rise=True):
    pts = points(stop, dense_rise)
    for (t0, _), (t1, _) in zip(pts, pts[1:]):
        if not t1 > t0:
            raise ValueError(f"clock points out of order at {t0}")
    lines = ["* bench clock, written by tools/clock.py", "vclk_n clk_n 0 pwl("]
    lines += [f"+ {t:.12g} {v:.6g}" for t, v in pts]
    lines += ["+ )", "eclk clk_s 0 clk_n 0 {vddd}"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return len(pts)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        stop = float(argv[0])
    except ValueError:
        print(f"clock: not a time: {argv[0]!r}", file=sys.stderr)
        return 2
    if not 0 < stop < 1e-2:
        print("clock: stop must lie between 0 and 10 ms", file=sys.stderr)
        return 2
    write(stop, argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main())
