"""Report page and histograms of a mismatch sweep (make mc)."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import date
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/cresmo.toml", "benches/cal_before.toml")
GENERATOR = "scripts/mc_report.py"
HEADER = ["row", "where", "value", "unit", "netlist"]
LOGS = ("run.log", "post.log", "command.log")

# rows of each run folder, and the figures that get a histogram
CAL_ROWS = ("residual_offset", "residual_offset_stretch", "decision_time", "cal_clocks", "offset_before_trim")
MODEL_ROWS = ("sndr", "sndr_stretch")
COMPARATORS = 4
HISTOGRAMS = (
    ("residual_offset", "residual offset after trim, worst of four (mV)", "samples"),
    ("offset_before_trim", "comparator offset before trim, code 10000 (mV)", "comparators"),
    ("decision_time", "decision time at 5 mV overdrive, worst of four (ns)", "samples"),
    ("sndr", "SNDR in 200 kHz at -6 dBFS (dB)", "samples"),
)

WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: sample (?P<sample>[1-9][0-9]*))?$")
FOLDER = re.compile(r"^(?P<corner>[A-Za-z0-9_]+?)_sample_(?P<sample>[1-9][0-9]*)$")
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class ReportError(Exception):
    pass


@dataclass
class Spec:
    name: str
    figure: str
    unit: str
    corners: list
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    locked: bool = False

    @property
    def kind(self):
        """binding or stretch for a row of the locked limits, project for the project's own rows"""
        if not self.locked:
            return "project"
        return "stretch" if self.stretch else "binding"

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit_text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " and ".join(parts)

    def passes(self, value):
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None:
            if value > self.maximum:
                return False
            # a lone max is met by a negative figure only within its own magnitude, as signoff holds it
            if self.minimum is None and value < -self.maximum:
                return False
        return True

    def worse(self, value, other):
        """True where value is further than other on the failing side of this row."""
        if self.maximum is not None and self.minimum is None:
            return value > other
        if self.minimum is not None and self.maximum is None:
            return value < other
        centre = (self.minimum + self.maximum) / 2
        return abs(value - centre) > abs(other - centre)


@dataclass
class Run:
    path: Path
    values: dict = field(default_factory=dict)
    units: dict = field(default_factory=dict)
    nominal: dict = field(default_factory=dict)
    folders: dict = field(default_factory=dict)


@dataclass
class Outcome:
    spec: Spec
    passed: dict
    total: dict
    failures: list
    worst: tuple


# limits

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def load_specs(paths, root=ROOT):
    """Rows and corner names of configurations, following their includes."""
    specs = {}
    corners = []
    seen = set()

    def visit(path):
        path = Path(path)
        if not path.is_absolute():
            path = root / path
        if path in seen:
            return
        seen.add(path)
        data = load_toml(path)
        if "include" in data:
            visit(data["include"])
        for corner in data.get("corner", []):
            if corner["name"] not in corners:
                corners.append(corner["name"])
        for entry in data.get("spec", []):
            name = entry["name"]
            if name in specs:
                raise ReportError(f"{path}: row {name} is defined twice")
            if "min" not in entry and "max" not in entry:
                raise ReportError(f"{path}: row {name} has no limit")
            specs[name] = Spec(
                name=name,
                figure=entry["figure"],
                unit=entry.get("unit", ""),
                corners=list(entry.get("corners", ["tt"])),
                minimum=entry.get("min"),
                maximum=entry.get("max"),
                stretch=bool(entry.get("stretch", False)),
                locked=path.name.endswith(".limits.toml"),
            )

    for path in paths:
        visit(path)
    return specs, corners


# run folders

def read_values(run):
    path = run.path / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{path}: no values table")
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise ReportError(f"{path}: first line is not the header {','.join(HEADER)}")

    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise ReportError(f"{path}: line {number} has {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, _ = fields
        match = WHERE.match(where)
        if not row or not match:
            raise ReportError(f"{path}: line {number}: '{where}' is not a corner or a corner's sample")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}: line {number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: line {number}: '{text}' is not a finite number")

        corner = match["corner"]
        if match["sample"] is None:
            run.nominal.setdefault(row, {})[corner] = value
            continue
        key = (corner, int(match["sample"]))
        row_values = run.values.setdefault(row, {})
        if key in row_values:
            raise ReportError(f"{path}: line {number}: a second value of {row} at {where}")
        row_values[key] = value
        run.units[row] = unit


def read_folders(run, bench):
    """Run folders of a bench's samples, by corner and sample."""
    folders = {}
    directory = run.path / "spec" / bench
    if directory.is_dir():
        for entry in sorted(directory.iterdir()):
            match = FOLDER.match(entry.name)
            if entry.is_dir() and match:
                folders[(match["corner"], int(match["sample"]))] = entry
    run.folders[bench] = folders


def open_run(path, benches):
    path = Path(path)
    if not path.is_dir():
        raise ReportError(f"{path}: no run folder")
    run = Run(path)
    read_values(run)
    for bench in benches:
        read_folders(run, bench)
    return run


def log_figures(folder):
    """Figures printed as 'name = number' in the logs of one run folder."""
    figures = {}
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    figures[match[1]] = float(match[2])
                except ValueError:
                    pass
    return figures


# judging

def sample_count(runs, requested=None):
    found = [sample for run in runs for row in run.values.values() for _, sample in row]
    found += [sample for run in runs for folders in run.folders.values() for _, sample in folders]
    if not found:
        raise ReportError("no mismatch samples in the run folders")
    if requested is None:
        return max(found)
    if max(found) > requested:
        raise ReportError(f"the run folders hold sample {max(found)}, beyond the {requested} asked for")
    return requested


def judge(spec, run, samples):
    values = run.values.get(spec.name, {})
    folders = run.folders.get(spec.bench, {})
    passed = {}
    total = {}
    failures = []
    worst = None
    for corner in spec.corners:
        passed[corner] = 0
        total[corner] = samples
        for sample in range(1, samples + 1):
            key = (corner, sample)
            if key not in values:
                reason = "no value" if key in folders else "no run"
                failures.append((corner, sample, None, reason))
                continue
            value = values[key]
            if spec.passes(value):
                passed[corner] += 1
            else:
                failures.append((corner, sample, value, "outside"))
            if worst is None or spec.worse(value, worst[2]):
                worst = (corner, sample, value)
    return Outcome(spec, passed, total, failures, worst)


def statistics(values):
    array = np.asarray(values, dtype=float)
    sigma = float(np.std(array, ddof=1)) if array.size > 1 else 0.0
    return {
        "count": int(array.size),
        "min": float(np.min(array)),
        "median": float(np.median(array)),
        "max": float(np.max(array)),
        "mean": float(np.mean(array)),
        "sigma": sigma,
    }


def comparator_offsets(run, samples, corners):
    """Offsets before trim of each comparator, by corner, and the samples whose logs lack them."""
    offsets = {corner: [] for corner in corners}
    unread = []
    folders = run.folders.get("cal_before", {})
    for corner in corners:
        for sample in range(1, samples + 1):
            folder = folders.get((corner, sample))
            figures = log_figures(folder) if folder else {}
            names = [f"offset_before{c}_mv" for c in range(COMPARATORS)]
            if all(name in figures for name in names):
                offsets[corner] += [figures[name] for name in names]
            else:
                unread.append((corner, sample))
    return offsets, unread


# page

def number(value, unit=""):
    if value is None:
        return ""
    if unit == "clocks":
        return f"{value:.0f}"
    return f"{value:.4g}"


def where_text(corner, sample):
    return f"{corner} sample {sample}"


def git_commit(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, timeout=30, check=True).stdout.strip()
        status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--untracked-files=no"],
                                cwd=root, capture_output=True, text=True, timeout=30, check=True).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return None
    return f"{commit} with uncommitted changes" if status else commit


def histogram(path, title, counted, series, limits, corners):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    colours = ["#1f4e79", "#2e86c1", "#c0392b", "#d68910", "#7d3c98", "#117a65"]
    everything = np.concatenate([np.asarray(series[corner], dtype=float) for corner in corners if series[corner]])
    low, high = float(np.min(everything)), float(np.max(everything))
    for limit, _ in limits:
        low, high = min(low, limit), max(high, limit)
    pad = 0.05 * (high - low) if high > low else max(abs(high), 1.0) * 0.05
    edges = np.linspace(low - pad, high + pad, 41)

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for index, corner in enumerate(corners):
        if series[corner]:
            axes.hist(series[corner], bins=edges, histtype="step", linewidth=1.4,
                      color=colours[index % len(colours)], label=f"{corner} ({len(series[corner])})")
    for limit, label in limits:
        axes.axvline(limit, color="#555555", linewidth=1.0, linestyle="--")
        axes.annotate(label, (limit, 1.0), xycoords=("data", "axes fraction"), xytext=(3, -12),
                      textcoords="offset points", fontsize=8, color="#555555")
    axes.set_xlabel(title)
    axes.set_ylabel(counted)
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.grid(True, color="#dddddd", linewidth=0.5)
    axes.legend(fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def limit_lines(*specs):
    return [(bound, f"{spec.name} {bound:g}") for spec in specs if spec is not None
            for bound in (spec.minimum, spec.maximum) if bound is not None]


def build_report(run_cal, run_model, out_dir, samples=None, configs=CONFIGS, root=ROOT):
    specs, all_corners = load_specs(configs, root)
    for name in CAL_ROWS + MODEL_ROWS:
        if name not in specs:
            raise ReportError(f"row {name} is in none of {', '.join(map(str, configs))}")

    cal = open_run(run_cal, ("cal", "cal_before"))
    model = open_run(run_model, ("model",))
    count = sample_count([cal, model], samples)
    runs = {name: cal for name in CAL_ROWS}
    runs.update({name: model for name in MODEL_ROWS})
    for name, run in runs.items():
        if not run.values.get(name):
            raise ReportError(f"{run.path}: row {name} has no sampled values")

    corners = [corner for corner in all_corners if any(corner in specs[name].corners for name in runs)]
    outcomes = {name: judge(specs[name], runs[name], count) for name in runs}

    # statistics per figure, shared by the rows that judge it
    figures = {}
    for name in runs:
        figures.setdefault(specs[name].figure, []).append(name)
    stats = {}
    for figure, names in figures.items():
        values = runs[names[0]].values[names[0]]
        for corner in corners:
            found = [value for (where, _), value in sorted(values.items()) if where == corner]
            if found:
                stats[(figure, corner)] = statistics(found)

    offsets, unread = comparator_offsets(cal, count, specs["offset_before_trim"].corners)
    if not any(offsets.values()):
        raise ReportError(f"{cal.path}: no cal_before run printed offset_before0_mv to offset_before3_mv")
    trim_range = specs["offset_before_trim"].maximum

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    pictures = []
    for name, title, counted in HISTOGRAMS:
        spec = specs[name]
        path = out_dir / f"{name}.png"

        # the row holds the worst of four, so the histogram shows every comparator with its sign
        if name == "offset_before_trim":
            series = {corner: offsets.get(corner, []) for corner in corners}
            limits = [(-trim_range, f"-{trim_range:g}"), (trim_range, f"+{trim_range:g}")]
        else:
            values = runs[name].values[name]
            series = {corner: [value for (where, _), value in sorted(values.items()) if where == corner]
                      for corner in corners}
            stretch = specs.get(f"{name}_stretch")
            limits = limit_lines(spec, stretch)
        histogram(path, title, counted, series, limits, corners)
        pictures.append((title, path.name))

    page = render(cal, model, count, corners, specs, outcomes, figures, stats, offsets, unread, trim_range,
                  pictures, git_commit(root))
    (out_dir / "README.md").write_text(page)
    return outcomes


def render(cal, model, count, corners, specs, outcomes, figures, stats, offsets, unread, trim_range,
           pictures, commit):
    lines = ["# Mismatch sweep", ""]
    lines.append(
        f"The calibration bench (`cal`, with `cal_before` on the same mismatch draw) and the model bench "
        f"(`model`) were run by `make mc` over {count} mismatch samples at each corner. "
        f"This page is generated by `{GENERATOR}` from the run folders `{cal.path}` and `{model.path}` "
        f"on {date.today().isoformat()}"
        + (f", at commit {commit}." if commit else ", outside a readable git work tree."))
    lines.append("")
    lines.append("Every sample that gave no value counts as a failure. The limits are those of the "
                 "specification, read from the sign-off configurations.")
    lines += ["", "## Samples", ""]

    lines.append("| Bench | Run folder | " + " | ".join(corners) + " |")
    lines.append("|---|---|" + "---|" * len(corners))
    for bench, run in (("cal", cal), ("cal_before", cal), ("model", model)):
        cells = []
        for corner in corners:
            found = sum(1 for (where, _) in run.folders.get(bench, {}) if where == corner)
            cells.append(f"{found} of {count}")
        lines.append(f"| `{bench}` | `{run.path}` | " + " | ".join(cells) + " |")

    lines += ["", "## Figures", ""]
    lines.append("| Figure | Rows | Corner | Samples | Min | Median | Max | Mean | Sigma | Unit |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|")
    for figure, names in figures.items():
        unit = specs[names[0]].unit
        for corner in corners:
            if (figure, corner) not in stats:
                continue
            s = stats[(figure, corner)]
            rows = ", ".join(f"`{name}`" for name in names)
            lines.append(f"| `{figure}` | {rows} | {corner} | {s['count']} | {number(s['min'], unit)} | "
                         f"{number(s['median'], unit)} | {number(s['max'], unit)} | {number(s['mean'], unit)} | "
                         f"{number(s['sigma'])} | {unit} |")

    lines += ["", "## Yield", ""]
    lines.append("Each cell gives the samples that met the row against the samples run.")
    lines.append("")
    lines.append("| Row | Kind | Limit | " + " | ".join(corners) + " | All | Worst | Where |")
    lines.append("|---|---|---|" + "---|" * len(corners) + "---|---|---|")
    for name, outcome in outcomes.items():
        spec = outcome.spec
        cells = [f"{outcome.passed[c]}/{outcome.total[c]}" if c in outcome.total else "" for c in corners]
        cells.append(f"{sum(outcome.passed.values())}/{sum(outcome.total.values())}")
        worst = outcome.worst
        lines.append(f"| `{name}` | {spec.kind} | "
                     f"{spec.limit_text()} {spec.unit} | " + " | ".join(cells) + " | "
                     + (f"{number(worst[2], spec.unit)} | {where_text(worst[0], worst[1])} |" if worst else "| |"))

    lines += ["", "### Failing samples of the binding rows", ""]
    binding_failures = False
    for name, outcome in outcomes.items():
        if outcome.spec.kind != "binding" or not outcome.failures:
            continue
        binding_failures = True
        entries = []
        for corner, sample, value, reason in outcome.failures:
            detail = f"{number(value, outcome.spec.unit)} {outcome.spec.unit}".strip() if value is not None else reason
            entries.append(f"{where_text(corner, sample)} ({detail})")
        lines.append(f"- `{name}`: " + ", ".join(entries) + ".")
    if not binding_failures:
        lines.append("Every sample met every binding row.")

    lines += ["", "## Offsets before trim", ""]
    total = sum(len(values) for values in offsets.values())
    outside = {corner: sum(1 for value in values if abs(value) > trim_range) for corner, values in offsets.items()}
    lines.append(f"{sum(outside.values())} of {total} comparators read lay outside the trim range of "
                 f"+-{trim_range:g} mV at code 10000 (`offset_before_trim`).")
    lines.append("")
    lines.append("| Corner | Comparators read | Outside +-%g mV |" % trim_range)
    lines.append("|---|---|---|")
    for corner, values in offsets.items():
        lines.append(f"| {corner} | {len(values)} | {outside[corner]} |")

    lines += ["", "## Missing and failed runs", ""]
    problems = []
    for name, outcome in outcomes.items():
        for corner, sample, value, reason in outcome.failures:
            if value is None:
                text = "no run folder" if reason == "no run" else "run gave no value"
                problems.append(f"- `{name}` at {where_text(corner, sample)}: {text}.")
    for corner, sample in unread:
        problems.append(f"- `cal_before` at {where_text(corner, sample)}: the per-comparator offsets "
                        f"were not in its logs.")
    for run, names in ((cal, CAL_ROWS), (model, MODEL_ROWS)):
        for row, values in sorted(run.nominal.items()):
            if row not in names:
                continue
            places = ", ".join(sorted(values))
            problems.append(f"- `{row}` in `{run.path}` has values without mismatch at {places}, "
                            f"which are left out of this page.")
    lines += problems if problems else ["Every run gave its values."]

    lines += ["", "## Histograms", ""]
    for title, name in pictures:
        lines += [f"![{title}]({name})", ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mc_report.py", description=__doc__.split("\n")[0])
    parser.add_argument("run_cal", help="run folder of the benches cal and cal_before")
    parser.add_argument("run_model", help="run folder of the bench model")
    parser.add_argument("out_dir", help="folder for README.md and the histograms")
    parser.add_argument("--samples", type=int, help="samples per corner that were asked for "
                        "(default: the highest sample found)")
    options = parser.parse_args(argv)
    if options.samples is not None and options.samples < 1:
        parser.error("--samples must be at least 1")

    try:
        outcomes = build_report(options.run_cal, options.run_model, options.out_dir, options.samples)
    except ReportError as error:
        print(f"mc_report.py: {error}", file=sys.stderr)
        return 1

    for name, outcome in outcomes.items():
        passed = sum(outcome.passed.values())
        total = sum(outcome.total.values())
        kind = outcome.spec.kind
        print(f"{name}: {passed}/{total} met ({kind}, {outcome.spec.limit_text()} {outcome.spec.unit})")
    print(f"wrote {Path(options.out_dir) / 'README.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
