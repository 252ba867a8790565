#!/usr/bin/env python3
"""Bench clock for the whole-circuit benches (dc, wake, overload) and the offset bench: 512 kHz,
50 %, 2 ns edges, first rise at 1 us.

The waveform is the pulse that the bench asks for, written as a PWL with extra collinear points
along each edge and after it. They do not change the waveform; they hold the simulator's steps
short where the phases, the chopper and the comparator switch, because a rejected step there
restarts ngspice's Newton iteration from the rejected solution (doc/simulation.md). Two sets:

- edge (dc, wake, overload): 5 points along each edge, 0.5 ns apart, and 4 in the 2 ns after it.
  With xtrtol 20 in those decks a clock costs about 0.6 times what the drift set with xtrtol 7
  costs (doc/simulation.md has the runs of its bar).
- drift (--drift, the offset bench): 21 points along each edge, 0.1 ns apart, 4 in the 2 ns
  after it and one a nanosecond from 8 to 32 ns after it. The offset bench reads drifts of a few
  uV, and with the edge set and xtrtol 20 its first sample moved 1.1 uV from a run at a tighter
  setting (0.6 uV with the drift set).

    python3 tools/clock.py STOP_SECONDS OUT_FILE [--drift]
"""
import sys

PERIOD = 1.0 / 512e3
FIRST_RISE = 1e-6
EDGE = 2e-9
HIGH = PERIOD / 2 - EDGE            # from the end of the rise to the start of the fall
# (points along the edge, from its start; points after its end)
SETS = {
    "edge": ([i * 0.5e-9 for i in range(5)], [0.5e-9, 1e-9, 1.5e-9, 2e-9]),
    "drift": ([i * 0.1e-9 for i in range(21)], [0.5e-9, 1e-9, 1.5e-9, 2e-9] + [k * 1e-9 for k in range(8, 33)]),
}


def points(stop, dense_rise=True, drift=False):
    """(time, level from 0 to 1) pairs of the clock up to stop, with the edge set of points or,
    with drift, the drift set; the rising edges get them only with dense_rise."""
    RAMP, AFTER = SETS["drift" if drift else "edge"]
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


def write(stop, path, dense_rise=True, drift=False):
    pts = points(stop, dense_rise, drift)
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
    drift = "--drift" in argv
    argv = [a for a in argv if a != "--drift"]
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
    write(stop, argv[1], drift=drift)
    return 0


if __name__ == "__main__":
    sys.exit(main())
