"""In-band harmonics of the model over draws of the DAC units' MIM mismatch.

Reads the block parameters of a model bench run, replaces the four DAC units by draws of the
kit's MIM mismatch at each unit size, scales Ci1 with them so that the charge ratio stays, runs
the model at each input amplitude and writes a record and a plot of the sum of the in-band
harmonics.

Run from the project's root:
python3 scripts/dac_sweep.py RUN_FOLDER OUT_FOLDER [--draws 200] [--jobs 6]
"""

import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sndr  # noqa: E402

# kit's cap_mim_m3_1: sigma(dC/C) = 0.47 %.um/sqrt(W L), 2.0 fF/um^2, square units
MISMATCH_PERCENT_UM = 0.47
AREA_F_PER_UM2 = 2.0e-15
UNITS_PF = (0.5, 1.0)
AMPLITUDES_DBFS = (-20.0, -12.0, -6.0, -2.0)
LIMIT_DBFS = -80.0

# 21 cycles in 16,384 clocks (51.3 kHz), so that the second and third harmonics lie in the band
LENGTH = 16384
STARTUP = 512
CYCLES = 21
DRAW_SEED = 20261221
NOISE_SEED = 5000


class SweepError(RuntimeError):
    pass


def unit_sigma(unit_pf):
    side_um = math.sqrt(unit_pf * 1e-12 / AREA_F_PER_UM2)
    return MISMATCH_PERCENT_UM / 100 / side_um, side_um


def read_parameters(path):
    parameters = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2:
            raise SweepError(f"{path}: line {number} is not a name and a number")
        try:
            parameters[fields[0]] = float(fields[1])
        except ValueError:
            raise SweepError(f"{path}: line {number}: '{fields[1]}' is not a number") from None
    for name in ("cdac0", "cdac1", "cdac2", "cdac3", "ci1"):
        if name not in parameters:
            raise SweepError(f"{path} has no {name}")
    return parameters


def find_parameters(folder):
    found = sorted(Path(folder).glob("spec/model/*/model_parameters.txt"))
    if len(found) != 1:
        raise SweepError(f"expected one model_parameters.txt under {folder}/spec/model, found {len(found)}")
    return found[0]


def unit_draws(draws):
    """Normal draws for the p and n side of each of the four units, shared by every unit size."""
    return np.random.default_rng(DRAW_SEED).standard_normal((draws, 4, 2))


def drawn_parameters(base, unit_pf, normals):
    """Parameters with the four units drawn at unit_pf: each unit is the mean of its two sides."""
    sigma, _ = unit_sigma(unit_pf)
    parameters = dict(base)
    nominal = sum(base[f"cdac{k}"] for k in range(4))
    units = unit_pf * 1e-12 * (1 + sigma * normals).mean(axis=1)
    for k in range(4):
        parameters[f"cdac{k}"] = float(units[k])
    parameters["ci1"] = base["ci1"] * 4 * unit_pf * 1e-12 / nominal
    return parameters


def run_model(image, parameters, amplitude, seed, folder):
    path = Path(folder) / f"parameters_{seed}_{amplitude:+.0f}.txt"
    stream = Path(folder) / f"stream_{seed}_{amplitude:+.0f}.txt"
    path.write_text("".join(f"{name} {value!r}\n" for name, value in parameters.items()))
    command = ["vvp", "-n", str(image), f"+parameters={path}", f"+out={stream}",
               f"+clocks={LENGTH + STARTUP}", f"+seed={seed}", f"+amplitude_dbfs={amplitude}",
               f"+signal_cycles={CYCLES}", f"+signal_period={LENGTH}"]
    completed = subprocess.run(command, capture_output=True, text=True)
    if completed.returncode != 0 or "FATAL" in completed.stdout or "ERROR" in completed.stdout:
        raise SweepError(f"model run failed: {completed.stdout.strip()} {completed.stderr.strip()}")
    result = sndr.estimate(sndr.read_stream(stream), skip=STARTUP)
    path.unlink()
    stream.unlink()
    if result.harmonics_dbfs is None:
        raise SweepError(f"no harmonic in the band at {amplitude} dBFS")
    return result.harmonics_dbfs, result.sndr_db


def sweep(base, image, draws, jobs, folder):
    """Harmonics of every draw at every amplitude, and of the units as drawn in base."""
    normals = unit_draws(draws)
    tasks = {}
    nominal = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for amplitude in AMPLITUDES_DBFS:
            nominal[amplitude] = pool.submit(run_model, image, base, amplitude, NOISE_SEED, folder)
        for unit_pf in UNITS_PF:
            for draw in range(draws):
                parameters = drawn_parameters(base, unit_pf, normals[draw])
                for amplitude in AMPLITUDES_DBFS:
                    future = pool.submit(run_model, image, parameters, amplitude, NOISE_SEED + draw, folder)
                    tasks[future] = (unit_pf, draw, amplitude)
        harmonics = {unit_pf: np.zeros((draws, len(AMPLITUDES_DBFS))) for unit_pf in UNITS_PF}
        for future in concurrent.futures.as_completed(tasks):
            unit_pf, draw, amplitude = tasks[future]
            column = AMPLITUDES_DBFS.index(amplitude)
            harmonics[unit_pf][draw, column] = future.result()[0]
        reference = [nominal[amplitude].result()[0] for amplitude in AMPLITUDES_DBFS]
    return harmonics, reference


def three_sigma_dbfs(levels_dbfs):
    """Mean plus three standard deviations of the harmonics' amplitude over the draws, in dBFS."""
    amplitude = 10 ** (np.asarray(levels_dbfs) / 20)
    return 20 * math.log10(float(np.mean(amplitude) + 3 * np.std(amplitude, ddof=1)))


def summary(harmonics):
    rows = []
    for unit_pf, levels in harmonics.items():
        worst = levels.max(axis=1)
        rows.append({
            "unit_pf": unit_pf,
            "per_amplitude": [(float(np.median(levels[:, k])), three_sigma_dbfs(levels[:, k]),
                               float(levels[:, k].max())) for k in range(levels.shape[1])],
            "three_sigma": three_sigma_dbfs(worst),
            "worst": float(worst.max()),
            "over_limit": int(np.sum(worst > LIMIT_DBFS)),
        })
    return rows


def git_state():
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    changed = [line[3:] for line in changed if line.strip()]
    if not changed:
        return f"commit {commit}, no uncommitted changes"
    return f"commit {commit} with uncommitted changes in {len(changed)} files ({', '.join(changed)})"


def plot(harmonics, reference, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=100)
    colours = {0.5: "#1f4e79", 1.0: "#7f7f7f"}
    for unit_pf, levels in harmonics.items():
        colour = colours.get(unit_pf, "#000000")
        for k, amplitude in enumerate(AMPLITUDES_DBFS):
            offset = -0.25 if unit_pf == UNITS_PF[0] else 0.25
            axes.scatter(np.full(levels.shape[0], amplitude + offset), levels[:, k], s=3, color=colour,
                         alpha=0.35, linewidths=0)
        axes.plot(AMPLITUDES_DBFS, [three_sigma_dbfs(levels[:, k]) for k in range(levels.shape[1])],
                  color=colour, marker="o", label=f"{unit_pf:g} pF units, mean + 3 sigma")
    axes.plot(AMPLITUDES_DBFS, reference, color="#000000", linestyle=":", marker="x",
              label="units of the run, no draw")
    axes.axhline(LIMIT_DBFS, color="#c0392b", linestyle="--", linewidth=1.0, label=f"{LIMIT_DBFS:g} dBFS")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("in-band harmonics, sum (dBFS)")
    axes.grid(True, color="#dddddd", linewidth=0.5)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def record(rows, reference, draws, base_path, command, path, png_name):
    lines = [
        "# DAC unit mismatch sweep",
        "",
        f"The model was run with the four DAC units drawn {draws} times from the kit's MIM mismatch,",
        f"sigma(dC/C) = {MISMATCH_PERCENT_UM} %.um/sqrt(W L) at {AREA_F_PER_UM2 * 1e15:g} fF/um2, each unit the mean of",
        "its two sides. Ci1 was scaled with the units, so the charge ratio stayed, and the model's kT/C",
        "followed the drawn capacitance. Every other parameter, the noise of the integrating network",
        "included, came from the block decks of the run below. Each draw ran at every amplitude with",
        f"its own noise seed, {LENGTH:,} clocks after {STARTUP} of start-up, {CYCLES} cycles of the input.",
        "The harmonics are the sum of the in-band harmonics that `scripts/sndr.py` prints, which holds",
        "the noise in their bins as well. The 3-sigma level is the mean plus three standard deviations",
        "of their amplitude over the draws, at the worst amplitude of each draw. The last row of the",
        "second table is the model with the units of the run itself, at the first draw's noise seed,",
        "which shows the harmonics that the loop makes without unit mismatch.",
        "",
        "| Unit | Side (um) | sigma(dC/C) (%) | Mean + 3 sigma (dBFS) | Worst of the draws (dBFS) | Draws above "
        f"{LIMIT_DBFS:g} dBFS |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        sigma, side = unit_sigma(row["unit_pf"])
        lines.append(f"| {row['unit_pf']:g} pF | {side:.1f} | {100 * sigma:.4f} | {row['three_sigma']:.1f} | "
                     f"{row['worst']:.1f} | {row['over_limit']} of {draws} |")
    lines += ["", "Per amplitude, median, mean + 3 sigma and worst (dBFS):", "",
              "| Unit | " + " | ".join(f"{amplitude:g} dBFS" for amplitude in AMPLITUDES_DBFS) + " |",
              "|---|" + "---|" * len(AMPLITUDES_DBFS)]
    for row in rows:
        cells = [f"{median:.1f}, {three:.1f}, {worst:.1f}" for median, three, worst in row["per_amplitude"]]
        lines.append(f"| {row['unit_pf']:g} pF | " + " | ".join(cells) + " |")
    lines.append("| units of the run | " + " | ".join(f"{level:.1f}" for level in reference) + " |")
    lines += ["", f"![harmonics against amplitude]({png_name})", "",
              f"Made by `{command}` from the parameters in `{base_path}`, at {git_state()}.", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dac_sweep.py", description=__doc__.split("\n")[0])
    parser.add_argument("run", help="model bench run folder (signoff sim --out)")
    parser.add_argument("out", help="folder for README.md and harmonics.png")
    parser.add_argument("--draws", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=6)
    options = parser.parse_args(argv)
    if options.draws < 2 or options.jobs < 1:
        print("dac_sweep.py: at least 2 draws and 1 job", file=sys.stderr)
        return 2

    try:
        base_path = find_parameters(options.run)
        base = read_parameters(base_path)
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(prefix="dac_sweep_") as folder:
            image = Path(folder) / "cresmo_model.vvp"
            compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "model" / "cresmo_model.sv")],
                                      capture_output=True, text=True)
            if compiled.returncode != 0:
                raise SweepError(f"model does not compile: {compiled.stderr.strip()}")
            harmonics, reference = sweep(base, image, options.draws, options.jobs, folder)
        rows = summary(harmonics)
        plot(harmonics, reference, out / "harmonics.png")
        command = " ".join(["python3", "scripts/dac_sweep.py"] + (argv if argv is not None else sys.argv[1:]))
        record(rows, reference, options.draws, os.path.relpath(base_path, ROOT), command, out / "README.md", "harmonics.png")
    except (SweepError, sndr.StreamError) as error:
        print(f"dac_sweep.py: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"harmonics_3sigma_dbfs_{str(row['unit_pf']).replace('.', 'p')} = {row['three_sigma']:.2f}")
        print(f"harmonics_worst_dbfs_{str(row['unit_pf']).replace('.', 'p')} = {row['worst']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
