#!/usr/bin/env python3
"""The datasheet's plots from the runs of the model, wake and int1_loop benches.

    python3 tools/plots.py [--model build/signoff/model_tt] [--wake build/signoff/wake_tt]
                           [--loop build/signoff/int1_loop_tt] [--out doc]

matplotlib is not on the machine, so each plot is drawn as an ImageMagick vector file (MVG) and
rendered to PNG by magick. Every plot carries the command and date of the run it comes from.
"""
import argparse
import datetime
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
import model_params  # noqa: E402
import model_run  # noqa: E402
import sndr  # noqa: E402
from dc import read_wrdata  # noqa: E402
from wake_post import NAMES as WAKE_NAMES  # noqa: E402

LEVELS_DBFS = [-80, -60, -40, -20, -10, -6, -3]
COLOURS = ["#1f5fa8", "#c0392b", "#2e8b57", "#7f7f7f"]
FONT = "DejaVu-Sans"


def run_date(path):
    return datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()


def quoted(text):
    return "'" + text.replace("\\", "\\\\").replace("'", "\\'") + "'"


def nice_ticks(low, high, count=6):
    step = 10 ** math.floor(math.log10((high - low) / count))
    for factor in (1, 2, 2.5, 5, 10):
        if (high - low) / (step * factor) <= count:
            step *= factor
            break
    first = math.ceil(low / step - 1e-9) * step
    return [first + k * step for k in range(int((high - first) / step + 1e-9) + 1)]


def tick_label(value):
    if value != 0 and (abs(value) >= 1e4 or abs(value) < 1e-2):
        exponent = int(math.floor(math.log10(abs(value)) + 1e-9))
        mantissa = value / 10 ** exponent
        return f"1e{exponent}" if abs(mantissa - 1) < 1e-9 else f"{mantissa:g}e{exponent}"
    return f"{value:g}"


class Figure:
    """A PNG of stacked panels sharing one x axis, written as MVG."""

    def __init__(self, width, height, title, footer):
        self.width, self.height = width, height
        self.lines = [f"viewbox 0 0 {width} {height}", "fill white", f"rectangle 0 0 {width} {height}",
                      f"font {FONT}"]
        self.text(width / 2, 22, title, size=14, anchor="middle")
        self.text(width / 2, height - 8, footer, size=10, anchor="middle", colour="#555555")

    def text(self, x, y, words, size=11, anchor="start", colour="black", rotate=0):
        self.lines += ["push graphic-context", "stroke none", f"fill {colour}", f"font-size {size}",
                       f"text-anchor {anchor}", f"translate {x:.1f},{y:.1f}", f"rotate {rotate}",
                       f"text 0,0 {quoted(words)}", "pop graphic-context"]

    def save(self, png):
        magick = shutil.which("magick")
        if magick is None:
            raise RuntimeError("ImageMagick's magick is not on the PATH")
        mvg = Path(png).with_suffix(".mvg")
        mvg.write_text("\n".join(self.lines) + "\n")
        done = subprocess.run([magick, "-size", f"{self.width}x{self.height}", f"mvg:{mvg}", "-strip",
                               "-depth", "8", f"PNG24:{png}"], capture_output=True, text=True)
        mvg.unlink()
        if done.returncode != 0 or not Path(png).is_file():
            raise RuntimeError(f"magick failed on {png}: {done.stderr.strip()[:300]}")
        print(f"wrote {png}")


class Panel:
    """One plot area of a Figure, with its own y axis."""

    def __init__(self, figure, box, xrange, yrange, xlog=False, xlabel="", ylabel="", xticks=True):
        self.figure, self.box = figure, box
        self.xrange, self.yrange, self.xlog = xrange, yrange, xlog
        left, top, right, bottom = box
        lines = figure.lines

        # grid and ticks
        lines += ["push graphic-context", "stroke #dddddd", "stroke-width 1", "fill none"]
        xs = self.xticks()
        ys = nice_ticks(*yrange)
        for x in xs:
            px = self.px(x)
            lines.append(f"line {px:.1f},{top} {px:.1f},{bottom}")
        for y in ys:
            py = self.py(y)
            lines.append(f"line {left},{py:.1f} {right},{py:.1f}")
        lines += ["stroke #333333", f"rectangle {left},{top} {right},{bottom}", "pop graphic-context"]
        if xticks:
            for x in xs:
                figure.text(self.px(x), bottom + 14, tick_label(x), size=10, anchor="middle")
        for y in ys:
            figure.text(left - 5, self.py(y) + 4, tick_label(y), size=10, anchor="end")
        if xlabel:
            figure.text((left + right) / 2, bottom + 30, xlabel, anchor="middle")
        if ylabel:
            figure.text(left - 42, (top + bottom) / 2, ylabel, anchor="middle", rotate=-90)

    def xticks(self):
        if not self.xlog:
            return nice_ticks(*self.xrange)
        low, high = (int(math.floor(math.log10(v) + 1e-9)) for v in self.xrange)
        return [10.0 ** k for k in range(low, high + 1) if self.xrange[0] <= 10.0 ** k <= self.xrange[1]]

    def px(self, x):
        left, _, right, _ = self.box
        if self.xlog:
            a, b, x = math.log10(self.xrange[0]), math.log10(self.xrange[1]), math.log10(x)
        else:
            a, b = self.xrange
        return left + (x - a) / (b - a) * (right - left)

    def py(self, y):
        _, top, _, bottom = self.box
        a, b = self.yrange
        return bottom - (min(max(y, a), b) - a) / (b - a) * (bottom - top)

    def curve(self, x, y, colour=COLOURS[0], width=1.2, dots=False):
        """A line through the points; it breaks where a point leaves the y range."""
        x, y = np.asarray(x, float), np.asarray(y, float)
        keep = np.isfinite(x) & np.isfinite(y) & (y >= self.yrange[0]) & (y <= self.yrange[1])
        if self.xlog:
            keep &= x > 0
        if not keep.any():
            raise ValueError("nothing to draw")
        lines = self.figure.lines
        lines += ["push graphic-context", f"stroke {colour}", f"stroke-width {width}", "fill none"]
        breaks = np.flatnonzero(np.diff(keep.astype(int))) + 1
        for part in np.split(np.arange(x.size), breaks):
            if keep[part[0]] and part.size > 1:
                lines.append("polyline " + " ".join(f"{self.px(a):.1f},{self.py(b):.1f}"
                                                    for a, b in zip(x[part], y[part])))
        if dots:
            lines.append(f"fill {colour}")
            for a, b in zip(x[keep], y[keep]):
                lines.append(f"circle {self.px(a):.1f},{self.py(b):.1f} {self.px(a) + 3:.1f},{self.py(b):.1f}")
        lines.append("pop graphic-context")

    def vline(self, x, colour="#888888"):
        _, top, _, bottom = self.box
        px = self.px(x)
        self.figure.lines += ["push graphic-context", f"stroke {colour}", "stroke-dasharray 4 3", "fill none",
                              f"line {px:.1f},{top} {px:.1f},{bottom}", "pop graphic-context"]

    def hline(self, y, colour="#888888"):
        left, _, right, _ = self.box
        py = self.py(y)
        self.figure.lines += ["push graphic-context", f"stroke {colour}", "stroke-dasharray 4 3", "fill none",
                              f"line {left},{py:.1f} {right},{py:.1f}", "pop graphic-context"]

    def label(self, x, y, words, colour="black", anchor="start"):
        self.figure.text(self.px(x), self.py(y), words, size=10, colour=colour, anchor=anchor)


def window_averages(t, y, edges):
    """Time averages of y between consecutive edges, by the trapezoid rule on the simulator's points."""
    area = np.concatenate(([0.0], np.cumsum((y[1:] + y[:-1]) / 2 * np.diff(t))))
    return np.diff(np.interp(edges, t, area)) / np.diff(edges)


def envelope(t, y, columns, t0, t1):
    """Least and greatest y in each of `columns` slices of t0..t1, so that spikes survive."""
    edges = np.linspace(t0, t1, columns + 1)
    index = np.searchsorted(t, edges)
    tt, low, high = [], [], []
    for k in range(columns):
        part = y[index[k]:max(index[k + 1], index[k] + 1)]
        if part.size:
            tt.append(edges[k])
            low.append(part.min())
            high.append(part.max())
    return np.array(tt), np.array(low), np.array(high)


# model spectrum and SNDR against level

def model_parameters(log_text):
    """The model's parameters as the model bench printed them (param_NAME = VALUE)."""
    params = {}
    for line in log_text.splitlines():
        if line.startswith("param_"):
            name, _, value = line.partition("=")
            params[name.strip()[len("param_"):].upper()] = float(value)
    unknown = set(params) - model_run.PARAMETERS
    if unknown or not {"C1", "C2", "A1", "A2", "NOISE"} <= set(params):
        raise ValueError("the model bench's log does not hold its parameters")
    return params


def model_spectrum(run, out):
    folder = Path(run) / "spec/model/tt"
    bits = sndr.read_bits(folder / "model/bits.txt")
    cycles = model_bench.tone_cycles()
    tone = cycles * model_params.FS / model_bench.CLOCKS
    result = sndr.sndr(bits, model_params.FS, sndr.BAND, tone)
    power = sndr.bin_power(bits)
    frequency = np.arange(power.size) * model_params.FS / bits.size

    shown = frequency >= 10
    f, p = frequency[shown], power[shown]

    date = run_date(folder / "command.log")
    figure = Figure(760, 440, f"Model spectrum at tt, -6 dBFS at {tone:.2f} Hz, 2^17 clocks: "
                    f"SNDR {result['sndr_db']:.2f} dB in 500 Hz",
                    f"model (rtl/dsm_model.sv, block parameters at tt): signoff sim signoff/dsm.toml model "
                    f"--corner tt, {date}")
    panel = Panel(figure, (80, 40, 730, 370), (10, 256e3), (-180, 0), xlog=True,
                  xlabel="frequency (Hz)", ylabel="power a bin (dBFS, Hann)")
    panel.curve(f, 10 * np.log10(2 * p + 1e-30), width=0.8)
    panel.vline(sndr.BAND)
    panel.label(sndr.BAND * 1.1, -170, "500 Hz band edge", colour="#555555")
    figure.save(out)
    return result


def sndr_against_level(run, out, work):
    folder = Path(run) / "spec/model/tt"
    params = model_parameters((folder / "command.log").read_text())
    cycles = model_bench.tone_cycles()
    tone = cycles * model_params.FS / model_bench.CLOCKS
    levels, values = [], []
    for level in LEVELS_DBFS:
        amplitude = 10 ** (level / 20)
        bits = model_run.run(params, Path(work) / f"level_{-level}", model_bench.CLOCKS,
                             amplitude=amplitude, cycles=cycles, seed=1)
        result = sndr.sndr(sndr.to_bipolar(bits), model_params.FS, sndr.BAND, tone)
        print(f"level {level} dBFS: sndr_db = {result['sndr_db']:.2f}")
        levels.append(level)
        values.append(result["sndr_db"])

    date = datetime.date.today().isoformat()
    figure = Figure(640, 420, "Model SNDR against input level at tt, 500 Hz band, 2^17 clocks",
                    f"model with the parameters of the model bench at tt ({run_date(folder / 'command.log')}): "
                    f"tools/plots.py, {date}")
    panel = Panel(figure, (70, 40, 610, 350), (-85, 0), (-10, 100), xlabel="input level (dBFS)",
                  ylabel="SNDR (dB)")
    panel.curve(levels, values, dots=True)
    panel.hline(84, colour="#c0392b")
    panel.label(-84, 86, "84 dB row at -6 dBFS", colour="#c0392b")
    for level, value in zip(levels, values):
        panel.label(level + 1, value - 4, f"{value:.1f}")
    figure.save(out)
    return dict(zip(levels, values))


# wake-up

def wake_plot(run, out, window=None, average_over=0.25):
    """The wake record, whole or over window (start, stop in seconds); the currents are averaged
    over average_over clocks."""
    folder = Path(run) / "spec/wake/tt"
    w = read_wrdata(folder / "wake.txt", WAKE_NAMES)
    t = w["time"]
    start, stop = window or (t[0], t[-1])
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start}..{stop} lies outside the wake record")
    date = run_date(folder / "wake.txt")
    what = "whole record" if window is None else f"{start * 1e6:.0f} to {stop * 1e6:.0f} us"
    figure = Figure(820, 560, f"Wake bench at tt, {what}: VDDA current, bias current, PD and READY",
                    f"whole circuit on transistors, int1 extracted, sequencer in Icarus: signoff sim "
                    f"signoff/dsm.toml wake --corner tt, {date}")
    span = (start * 1e6, stop * 1e6)
    left = span[0] + 0.01 * (span[1] - span[0])
    edges = np.arange(start, stop, average_over / model_params.FS)
    steps = np.repeat(edges, 2)[1:-1] * 1e6
    clocks = f"{average_over / model_params.FS * 1e9:.0f} ns"

    top = Panel(figure, (80, 40, 790, 220), span, (-5, 60), ylabel="VDDA (uA)", xticks=False)
    top.curve(steps, np.repeat(window_averages(t, w["idda"], edges), 2), colour=COLOURS[0], width=1)
    top.label(left, 52, f"VDDA current, averaged over {clocks}", colour=COLOURS[0])

    middle = Panel(figure, (80, 235, 790, 365), span, (0, 1.6), ylabel="IB1 (uA)", xticks=False)
    middle.curve(steps, np.repeat(window_averages(t, np.abs(w["ib"]), edges), 2), colour=COLOURS[2])
    middle.label(left, 1.4, f"bias current into ota1, averaged over {clocks}", colour=COLOURS[2])

    bottom = Panel(figure, (80, 380, 790, 500), span, (-0.1, 1.4), xlabel="time (us)", ylabel="logic (V)")
    for name, scale, colour in (("pd", 1.0, COLOURS[1]), ("ready", 0.9, COLOURS[0])):
        tt, _, high = envelope(t, w[name], 1400, start, stop)
        bottom.curve(tt * 1e6, high * scale, colour=colour)
    bottom.label(left, 1.28, "PD", colour=COLOURS[1])
    bottom.label(left + 0.05 * (span[1] - span[0]), 1.28, "READY (drawn at 0.9 of its level)", colour=COLOURS[0])
    figure.save(out)


# int1 loop gain

def crossover(f, gain_db, phase_deg):
    """Unity-gain frequency and phase margin at the first downward crossing of 0 dB, interpolated
    as the deck does (gain linear in log f, phase linear in the same share)."""
    f, gain_db, phase_deg = (np.asarray(v, float) for v in (f, gain_db, phase_deg))
    crossing = np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))
    if crossing.size == 0:
        raise ValueError("the loop gain never crosses unity")
    k = crossing[0]
    share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    unity = f[k] * (f[k + 1] / f[k]) ** share
    return unity, 180 + phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])


def loop_plot(run, out):
    folder = Path(run) / "spec/int1_loop/tt"
    data = read_wrdata(folder / "int1_loop_ac.txt", ["gain_db", "phase_deg"])
    f, gain, phase = data["time"], data["gain_db"], data["phase_deg"]
    unity, margin = crossover(f, gain, phase)
    date = run_date(folder / "int1_loop_ac.txt")
    figure = Figure(720, 520, f"int1 differential loop gain, P2 chopper state A, tt: "
                    f"{unity / 1e6:.2f} MHz, PM {margin:.1f} deg",
                    f"extracted int1 and bias: signoff sim signoff/int1.toml int1_loop --corner tt, {date}")
    span = (1e-3, 1e9)
    upper = Panel(figure, (80, 40, 690, 250), span, (-60, 160), xlog=True, ylabel="gain (dB)", xticks=False)
    upper.curve(f, gain)
    upper.hline(0)
    upper.vline(unity)
    lower = Panel(figure, (80, 265, 690, 455), span, (-270, 0), xlog=True, xlabel="frequency (Hz)",
                  ylabel="phase (deg)")
    lower.curve(f, phase, colour=COLOURS[1])
    lower.hline(-180)
    lower.vline(unity)
    figure.save(out)
    return unity, margin


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--model", default="build/signoff/model_tt")
    ap.add_argument("--wake", default="build/signoff/wake_tt")
    ap.add_argument("--loop", default="build/signoff/int1_loop_tt")
    ap.add_argument("--out", default="doc")
    ap.add_argument("--only", choices=["spectrum", "level", "wake", "loop"], action="append")
    args = ap.parse_args(argv)
    out = Path(args.out)
    chosen = args.only or ["spectrum", "level", "wake", "loop"]
    try:
        if "spectrum" in chosen:
            result = model_spectrum(args.model, out / "model_spectrum.png")
            print(f"spectrum: sndr_db = {result['sndr_db']:.2f}")
        if "level" in chosen:
            sndr_against_level(args.model, out / "model_sndr_level.png", ROOT / "build/plots")
        if "wake" in chosen:
            wake_plot(args.wake, out / "wake.png")
            wake_plot(args.wake, out / "wake_release.png", (102e-6, 120e-6), average_over=1 / 16)
        if "loop" in chosen:
            unity, margin = loop_plot(args.loop, out / "int1_loop_gain.png")
            print(f"loop: unity {unity / 1e6:.3f} MHz, pm_deg = {margin:.2f}")
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as e:
        print(f"plots: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
