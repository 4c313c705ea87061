"""Plots of the datasheet, drawn from finished runs and tables."""

import argparse
import math
import re
import subprocess
import sys
from datetime import datetime
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import mc_report  # noqa: E402
import sndr  # noqa: E402

CONFIG = "signoff/cresmo.toml"
CODES = 32
FLIP_RESOLUTION_MV = 0.25
SNDR_AMPLITUDE_DBFS = -6
FULL_SCALE_V = 0.8
SETTLING_BAND = 0.002
SETTLED_LEAD = 1e-9
FIGURE_SIZE = (8, 5)
DPI = 100
INK = "#1f4e79"
LIGHT = "#9dbcd4"
MARK = "#c0392b"
GREY = "#555555"

FLIP_LINE = re.compile(r"^flip_code([0-9]+)_mv = (\S+)$")
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


class PlotError(Exception):
    pass


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)


def specs():
    try:
        return mc_report.load_specs((CONFIG,))
    except mc_report.ReportError as error:
        raise PlotError(str(error)) from None


def run_vdd(folder):
    deck = folder / "run.sp"
    if deck.is_file():
        match = re.search(r"^\.param vdd=(\S+)$", deck.read_text(errors="replace"), re.MULTILINE)
        try:
            return float(match[1])
        except (TypeError, ValueError):
            pass
    raise PlotError(f"{deck}: no .param vdd with a number")


def run_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder of {bench} at {corner}")
    return folder


def log_figures(path):
    if not path.is_file():
        raise PlotError(f"{path}: no log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise PlotError(f"{path}: '{line.strip()}' has no number") from None
    return figures


def git_commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, timeout=30, check=True).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        raise PlotError("git rev-parse --short HEAD failed") from None


# trim transfer

def read_flips(log):
    """Flip point of each trim code from the log of benches/trim_transfer.sp, in mV."""
    if not log.is_file():
        raise PlotError(f"{log}: no log")
    flips = {}
    for line in log.read_text(errors="replace").splitlines():
        text = line.strip()
        if text.startswith("error: code"):
            raise PlotError(f"{log}: {text}")
        match = FLIP_LINE.match(text)
        if not match:
            continue
        code = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{log}: '{text}' has no number") from None
        if code in flips or code >= CODES or not math.isfinite(value):
            raise PlotError(f"{log}: '{text}' is a second, out-of-range or infinite flip point")
        flips[code] = value
    missing = [code for code in range(CODES) if code not in flips]
    if missing:
        raise PlotError(f"{log}: no flip point for code {', '.join(map(str, missing))}")
    return np.array([flips[code] for code in range(CODES)])


def trim_transfer(run, png, table, corner="tt"):
    folder = run_folder(run, "trim_transfer", corner)
    log = folder / "run.log"
    flips = read_flips(log)
    steps = np.diff(flips)
    slope, offset = np.polyfit(np.arange(CODES), flips, 1)
    middle = CODES // 2
    trim_range = specs()[0]["trim_range"].minimum

    run_date = datetime.fromtimestamp(log.stat().st_mtime).strftime("%Y-%m-%d")
    lines = [f"# benches/trim_transfer.sp at {corner}, extracted comparator, no mismatch, run {run_date} "
             f"at commit {git_commit()} ({Path(run)})",
             f"# each flip point is the middle of a 0.5 mV bracket, so it is within {FLIP_RESOLUTION_MV} mV",
             "code bits flip_mv step_mv"]
    for code, flip in enumerate(flips):
        step = f"{steps[code - 1]:.2f}" if code else "-"
        lines.append(f"{code} {code:05b} {flip:.2f} {step}")
    Path(table).parent.mkdir(parents=True, exist_ok=True)
    Path(table).write_text("\n".join(lines) + "\n")

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    codes = np.arange(CODES)
    upper.plot(codes, flips, "o-", color=INK, markersize=4, linewidth=1.0)
    upper.plot(codes, offset + slope * codes, color=LIGHT, linewidth=0.8, zorder=0)
    for level in (-trim_range, trim_range):
        upper.axhline(level, color=GREY, linewidth=0.8, linestyle="--")
    upper.annotate(f"+-{trim_range:g} mV", (0, trim_range), xytext=(2, 3), textcoords="offset points",
                   fontsize=8, color=GREY)
    upper.set_ylabel("flip point (mV)")
    upper.set_title(f"trim transfer at {corner}: {flips[0]:.1f} to {flips[-1]:+.1f} mV, "
                    f"step {slope:.2f} mV, code {middle:05b} at {flips[middle]:+.2f} mV", fontsize=10)
    upper.grid(True, color="#dddddd", linewidth=0.5)

    # the staircase reads each flip point to a 0.5 mV bracket, so the deviation is shown with that band
    deviation = flips - (offset + slope * codes)
    lower.axhspan(-FLIP_RESOLUTION_MV, FLIP_RESOLUTION_MV, color="#e3eef8", linewidth=0)
    lower.plot(codes, deviation, "o-", color=INK, markersize=3, linewidth=0.8)
    lower.axhline(0, color=LIGHT, linewidth=0.8)
    lower.set_ylim(-1, 1)
    lower.set_ylabel("from line (mV)")
    lower.set_xlabel("trim code")
    lower.set_xticks(range(0, CODES, 4))
    lower.grid(True, color="#dddddd", linewidth=0.5)
    figure.tight_layout()
    save(figure, png)
    return flips, slope


# first integrator step

def read_wave(path, names):
    if not path.is_file():
        raise PlotError(f"{path}: no wave table")
    with open(path) as handle:
        header = handle.readline().split()
    missing = [name for name in ["time"] + names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: rows do not match the header or hold a non-number")
    return {name: data[:, header.index(name)] for name in ["time"] + names}


def crossing(times, values, level, rising, after):
    above = values >= level
    start = int(np.searchsorted(times, after))
    for i in range(max(start, 1), len(times)):
        if above[i] != above[i - 1] and above[i] == rising:
            fraction = (level - values[i - 1]) / (values[i] - values[i - 1])
            return times[i - 1] + fraction * (times[i] - times[i - 1])
    return None


def integrating_windows(wave, vdd):
    """phi2 windows with the integrators out of reset: phi2 rising, phi2d rising, phi2 at 90 % falling."""
    times, phase2, phase2d, reset = wave["time"], wave["phase2"], wave["phase2d"], wave["reset"]
    windows = []
    t = times[0]
    while True:
        rise = crossing(times, phase2, vdd / 2, True, t)
        if rise is None:
            break
        fall = crossing(times, phase2, vdd / 2, False, rise)
        if fall is None:
            break
        t = fall
        if np.interp((rise + fall) / 2, times, reset) > vdd / 2:
            continue
        edge = crossing(times, phase2d, vdd / 2, True, rise)
        hold = crossing(times, phase2, 0.9 * vdd, False, rise)
        if edge is None or hold is None or edge >= hold:
            raise PlotError(f"phi2d does not rise inside the phi2 that starts at {rise * 1e9:.2f} ns")
        windows.append((rise, edge, hold))
    return windows


def int1_step(run, png, step, corner="ss_hot"):
    folder = run_folder(run, "int1", corner)
    wave = read_wave(folder / "int1_wave.txt", ["x1", "phase2", "phase2d", "reset"])
    figures = log_figures(folder / "post.log")
    for name in ("settle_ns", "window_ns"):
        if name not in figures:
            raise PlotError(f"{folder / 'post.log'}: no {name}")
    settle_ns, window_ns = figures["settle_ns"], figures["window_ns"]
    limit_ns = specs()[0]["int1_settling"].maximum
    vdd = run_vdd(folder)

    windows = integrating_windows(wave, vdd)
    if not 1 <= step <= len(windows):
        raise PlotError(f"step {step} asked for, {len(windows)} integrating phi2 windows found")
    rise, edge, hold = windows[step - 1]
    times, x1 = wave["time"], wave["x1"]

    # the step's phi2 is stretched, and x1 is read as settled 1 ns before phi2 starts to fall
    settled = float(np.interp(hold - SETTLED_LEAD, times, x1))
    start = float(np.interp(rise, times, x1))
    swing = settled - start
    if abs(abs(swing) - FULL_SCALE_V / 2) > 0.05 * FULL_SCALE_V:
        raise PlotError(f"phi2 window {step} moves x1 by {swing:.3f} V, not a full-scale step")
    band_mv = 1e3 * SETTLING_BAND * abs(swing)

    shown = (times >= rise - 2e-9) & (times <= edge + 1.6 * limit_ns * 1e-9)
    t_ns = (times[shown] - edge) * 1e9
    phase2 = wave["phase2"][shown] > vdd / 2

    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [1, 1]})
    for axes in (upper, lower):
        axes.fill_between(t_ns, 0, 1, where=phase2, transform=axes.get_xaxis_transform(),
                          color="#e3eef8", linewidth=0, label="phi2")
        axes.axvline(0, color=GREY, linewidth=0.8, linestyle=":")
        axes.axvline(limit_ns, color=MARK, linewidth=0.8, linestyle="--")
        axes.axvline(window_ns, color=GREY, linewidth=0.8, linestyle="-.")
        axes.grid(True, color="#dddddd", linewidth=0.5)
    upper.plot(t_ns, x1[shown], color=INK, linewidth=1.2, label="x1")
    upper.set_ylabel("x1, differential (V)")
    upper.legend(fontsize=8, loc="center right")
    upper.set_title(f"first integrator at {corner}, x1 step of {swing:+.3f} V after a full-scale DAC step "
                    f"(run's settle_ns {settle_ns:g})", fontsize=10)

    error_mv = 1e3 * (x1[shown] - settled)
    lower.axhspan(-band_mv, band_mv, color="#f5d5d0", linewidth=0, label="0.2 % of the settled step")
    lower.plot(t_ns, error_mv, color=INK, linewidth=1.2)
    lower.set_ylim(-6 * band_mv, 6 * band_mv)
    lower.set_ylabel("x1 - settled (mV)")
    lower.set_xlabel("time from phi2d rising (ns)")
    lower.legend(fontsize=8, loc="lower left")
    ymin, ymax = lower.get_ylim()
    lower.annotate(f"{limit_ns:g} ns", (limit_ns, ymin), xytext=(3, 4), textcoords="offset points",
                   fontsize=8, color=MARK)
    lower.annotate("end of a 40 MHz phi2", (window_ns, ymax), xytext=(3, -12),
                   textcoords="offset points", fontsize=8, color=GREY)
    figure.tight_layout()
    save(figure, png)
    return {"rise_ns": rise * 1e9, "edge_ns": edge * 1e9, "hold_ns": hold * 1e9, "swing_v": swing,
            "band_mv": band_mv, "settle_ns": settle_ns, "window_ns": window_ns, "windows": len(windows)}


# SNDR against amplitude

def read_amplitude_table(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no table")
    rows = []
    header_seen = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if not header_seen and not rows and fields == ["amplitude_dbfs", "sndr_db"]:
            header_seen = True
            continue
        if len(fields) != 2:
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, not 2")
        try:
            amplitude, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise PlotError(f"{path}: line {number} is not two numbers") from None
        if not (math.isfinite(amplitude) and math.isfinite(value)) or amplitude > 0:
            raise PlotError(f"{path}: line {number}: amplitude {fields[0]} dBFS or SNDR {fields[1]} dB "
                            f"is out of range")
        rows.append((amplitude, value))
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows, at least 2 needed")
    amplitudes = [amplitude for amplitude, _ in rows]
    if len(set(amplitudes)) != len(amplitudes):
        raise PlotError(f"{path}: an amplitude is given twice")
    rows.sort()
    return np.array([row[0] for row in rows]), np.array([row[1] for row in rows])


def sndr_amplitude(table, png, title=None):
    amplitudes, values = read_amplitude_table(table)
    rows = specs()[0]
    binding, stretch = rows["sndr"].minimum, rows["sndr_stretch"].minimum

    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(amplitudes, values, "o-", color=INK, markersize=4, linewidth=1.2)
    for level, label in ((binding, "sndr"), (stretch, "sndr_stretch")):
        axes.axhline(level, color=GREY, linewidth=0.8, linestyle="--")
        axes.annotate(f"{label} {level:g} dB", (amplitudes[0], level), xytext=(2, 3),
                      textcoords="offset points", fontsize=8, color=GREY)
    axes.axvline(SNDR_AMPLITUDE_DBFS, color=MARK, linewidth=0.8, linestyle=":")
    axes.annotate(f"{SNDR_AMPLITUDE_DBFS:g} dBFS", (SNDR_AMPLITUDE_DBFS, 0), xycoords=("data", "axes fraction"),
                  xytext=(-3, 4), textcoords="offset points", fontsize=8, color=MARK, ha="right")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 200 kHz (dB)")
    axes.set_title(title or f"SNDR against input amplitude, {Path(table).name}", fontsize=10)
    axes.grid(True, color="#dddddd", linewidth=0.5)
    figure.tight_layout()
    save(figure, png)


# model spectrum

def log_average(frequencies, power, low, high, count):
    """Mean power in logarithmically spaced frequency bins, so the shaped noise reads as a line."""
    edges = np.geomspace(low, high, count + 1)
    centres, means = [], []
    for lower, upper in zip(edges[:-1], edges[1:]):
        inside = (frequencies >= lower) & (frequencies < upper)
        if np.any(inside):
            centres.append(math.sqrt(lower * upper))
            means.append(float(np.mean(power[inside])))
    return np.array(centres), np.array(means)


def spectrum(stream, png, skip=512, title=None):
    try:
        result = sndr.measure(stream, skip=skip)
    except sndr.StreamError as error:
        raise PlotError(str(error)) from None

    window = sndr.blackman_harris(result.length)
    enbw_bins = len(window) * np.sum(window ** 2) / np.sum(window) ** 2
    nbw_hz = enbw_bins * result.fs / result.length
    level = 10 * np.log10(np.maximum(result.power * enbw_bins / sndr.FULL_SCALE_POWER, 1e-30))
    frequencies = result.frequencies[1:]
    level = level[1:]

    # the raw bins above the band are thinned, because 30,000 of them fill the plot as a solid area
    above = frequencies > result.band
    raw = ~above | (np.arange(len(frequencies)) % 8 == 0)
    centres, means = log_average(frequencies[above], result.power[1:][above] * enbw_bins,
                                 result.band, result.fs / 2, 60)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.axvspan(frequencies[0], result.band, color="#e3eef8", linewidth=0, zorder=0)
    axes.semilogx(frequencies[raw], level[raw], color=LIGHT, linewidth=0.5)
    axes.semilogx(frequencies[~above], level[~above], color=INK, linewidth=0.7)
    axes.semilogx(centres, 10 * np.log10(means / sndr.FULL_SCALE_POWER), color=INK, linewidth=1.4)
    axes.axvline(result.band, color=MARK, linewidth=0.8, linestyle="--")
    axes.annotate(f"{result.band / 1e3:g} kHz", (result.band, 0), xytext=(3, -12), textcoords="offset points",
                  fontsize=8, color=MARK)
    axes.set_xlim(frequencies[0], result.fs / 2)
    axes.set_ylim(max(float(np.min(level)), -180.0) - 5, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(f"dBFS (NBW {nbw_hz / 1e3:.2f} kHz)")
    axes.set_title(title or f"SNDR {result.sndr_db:.1f} dB, signal {result.signal_dbfs:.1f} dBFS at "
                   f"{result.signal_hz / 1e3:.1f} kHz, {result.length} clocks", fontsize=10)
    axes.grid(True, which="both", color="#dddddd", linewidth=0.5)
    figure.tight_layout()
    save(figure, png)
    return result


# residual offsets

def residual_offsets(run):
    """Every comparator's offset after trim, by corner, from the post logs of a cal run."""
    folders = sorted((Path(run) / "spec" / "cal").glob("*_sample_*"))
    if not folders:
        raise PlotError(f"{run}: no sampled cal runs under spec/cal")
    offsets = {}
    for folder in folders:
        corner = folder.name.rsplit("_sample_", 1)[0]
        figures = log_figures(folder / "post.log")
        names = [f"offset_after{index}_mv" for index in range(4)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise PlotError(f"{folder / 'post.log'}: no {', '.join(missing)}")
        offsets.setdefault(corner, []).extend(figures[name] for name in names)
    return offsets


def residual_histogram(run, png, title=None):
    offsets = residual_offsets(run)
    limit = specs()[0]["residual_offset"].maximum
    everything = np.concatenate([np.array(values) for values in offsets.values()])
    edges = np.arange(-2.5, 2.5001, 0.25)

    plt = pyplot()
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    bottom = np.zeros(len(edges) - 1)
    colours = ("#1f4e79", "#4f81bd", "#9dbcd4", "#c9d9e8")
    for colour, corner in zip(colours, sorted(offsets)):
        counts, _ = np.histogram(offsets[corner], bins=edges)
        axes.bar(edges[:-1], counts, width=np.diff(edges), bottom=bottom, align="edge", color=colour,
                 edgecolor="white", linewidth=0.5, label=corner)
        bottom += counts
    for level in (-limit, limit):
        axes.axvline(level, color=MARK, linewidth=0.8, linestyle="--")
    axes.set_xlabel("offset after trim (mV)")
    axes.set_ylabel("comparators")
    axes.set_title(title or f"{len(everything)} comparators, worst {np.max(np.abs(everything)):.2f} mV",
                   fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(True, axis="y", color="#dddddd", linewidth=0.5)
    figure.tight_layout()
    save(figure, png)
    return everything


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot_datasheet.py", description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)

    trim = commands.add_parser("trim", help="flip point against trim code from a trim_transfer run")
    trim.add_argument("run", help="run folder of signoff sim with the bench trim_transfer")
    trim.add_argument("--corner", default="tt")
    trim.add_argument("--png", required=True)
    trim.add_argument("--table", required=True)

    int1 = commands.add_parser("int1", help="x1 around one full-scale step of an int1 run")
    int1.add_argument("run", help="run folder of signoff sim with the bench int1")
    int1.add_argument("--corner", default="ss_hot")
    int1.add_argument("--step", type=int, default=5, help="integrating phi2 window, from 1 (5)")
    int1.add_argument("--png", required=True)

    amplitude = commands.add_parser("amplitude", help="SNDR against input amplitude from a table")
    amplitude.add_argument("table", help="two columns, amplitude_dbfs sndr_db")
    amplitude.add_argument("--png", required=True)
    amplitude.add_argument("--title")

    model = commands.add_parser("spectrum", help="spectrum of a model output stream")
    model.add_argument("stream")
    model.add_argument("--skip", type=int, default=512, help="start-up clocks to drop (512)")
    model.add_argument("--png", required=True)
    model.add_argument("--title")

    residual = commands.add_parser("residual", help="histogram of offsets after trim from a cal run")
    residual.add_argument("run", help="folder holding spec/cal/CORNER_sample_N/post.log")
    residual.add_argument("--png", required=True)
    residual.add_argument("--title")

    options = parser.parse_args(argv)
    try:
        if options.command == "trim":
            flips, slope = trim_transfer(options.run, options.png, options.table, options.corner)
            print(f"flip_code0_mv = {flips[0]:.2f}")
            print(f"flip_code{CODES // 2}_mv = {flips[CODES // 2]:.2f}")
            print(f"flip_code{CODES - 1}_mv = {flips[-1]:.2f}")
            print(f"step_mv = {slope:.3f}")
            print(f"step_min_mv = {np.min(np.diff(flips)):.2f}")
            print(f"step_max_mv = {np.max(np.diff(flips)):.2f}")
        elif options.command == "int1":
            figures = int1_step(options.run, options.png, options.step, options.corner)
            for name, value in figures.items():
                print(f"{name} = {value:.4g}")
        elif options.command == "residual":
            values = residual_histogram(options.run, options.png, options.title)
            print(f"comparators = {len(values)}")
            print(f"worst_mv = {np.max(np.abs(values)):.3f}")
            print(f"rms_mv = {np.sqrt(np.mean(values ** 2)):.3f}")
        elif options.command == "amplitude":
            sndr_amplitude(options.table, options.png, options.title)
        else:
            result = spectrum(options.stream, options.png, options.skip, options.title)
            print(sndr.report(result))
    except (PlotError, mc_report.ReportError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
