# ----------------------------------------------------------------------
# plots.py  datasheet curves from sign-off run folders
# ----------------------------------------------------------------------
"""Writes the datasheet's curves to doc/img:

    python3 -m gaucorr.plots --label "commit 3b11dd2 of 2026-12-20" RUNS...

RUNS are spec folders, build/signoff/gaucorr/spec of a sign-off run or
build/signoff/gaucorr.sim.BENCH/spec of one bench. Each plot reads its
bench from the first of them that holds it, at every corner found there."""

import argparse
import re
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import codes, frames, loop, noise, results, supply, waves  # noqa: E402

IMAGES = Path(__file__).resolve().parents[1] / "doc" / "img"
CORNERS = results.CORNERS
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
LINES = {"tt": "-", "slow_cold": "--", "fast_hot": ":"}
WIDE = (6, 3.5)
TALL = (6, 4.5)
CAPTION_INCHES = 0.22
DPI = 90
STARTUP_CASES = {"a": "1 us ramp", "b": "20 us ramp", "c": "from VDD", "d": "from ground", "e": "iref 5 us late"}
BAND_MV = 10
BIAS_UA = 10
BIAS_BAND_UA = 0.2


class PlotError(ValueError):
    pass


# ----------------------------------------------------------------------
# run folders
# ----------------------------------------------------------------------
def natural(path):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.name)]


def bench_runs(spec_folders, bench):
    """Run folders of a bench by corner, from the first spec folder holding it."""
    holder = next((Path(folder) / bench for folder in spec_folders if (Path(folder) / bench).is_dir()), None)
    if holder is None:
        raise PlotError(f"no run of {bench} in {', '.join(str(folder) for folder in spec_folders)}")

    found = {}
    for run in sorted((path for path in holder.iterdir() if path.is_dir()), key=natural):
        corner = next((name for name in CORNERS if run.name == name or run.name.startswith(name + "_")), None)
        if corner is None:
            raise PlotError(f"{run} is at none of the corners {', '.join(CORNERS)}")
        found.setdefault(corner, []).append(run)
    if not found:
        raise PlotError(f"{holder} holds no runs")
    return {corner: found[corner] for corner in CORNERS if corner in found}


def single(runs):
    """One run a corner, for the benches that have no samples."""
    for corner, folders in runs.items():
        if len(folders) != 1:
            raise PlotError(f"{len(folders)} runs at {corner} in {folders[0].parent}, the plot takes one")
    return {corner: folders[0] for corner, folders in runs.items()}


def netlist(run):
    """Whether the run simulated the drawn blocks from their extraction."""
    try:
        text = (run / "cells.spice").read_text()
    except OSError as error:
        raise PlotError(f"cannot read {run / 'cells.spice'}: {error.strerror}") from error
    listed = dict(re.findall(r"^\* (\w+)(, extracted by Magic)?$", text, re.MULTILINE))
    missing = [cell for cell in results.BLOCKS if cell not in listed]
    if missing:
        raise PlotError(f"{run / 'cells.spice'} does not name {', '.join(missing)}")
    return "extracted blocks" if all(listed[cell] for cell in results.BLOCKS) else "schematic"


def temperature(run):
    lines = [line.split() for line in (run / "run.sp").read_text().splitlines() if line.lower().startswith(".temp")]
    if len(lines) != 1 or len(lines[0]) != 2:
        raise PlotError(f"{run / 'run.sp'} has no single .temp line")
    return float(lines[0][1])


def limit(row, bound):
    rows = tomllib.loads(results.LIMITS.read_text())["spec"]
    entry = next((entry for entry in rows if entry["name"] == row), None)
    if entry is None or bound not in entry:
        raise PlotError(f"the limits have no {bound} for row {row}")
    return entry[bound]


def caption(bench, runs, label):
    sources = {netlist(run) for folders in runs.values() for run in folders}
    if len(sources) != 1:
        raise PlotError(f"the runs of {bench} mix {' and '.join(sorted(sources))}")
    return f"{bench} bench at {', '.join(runs)}, {sources.pop()}, run of {label}"


# ----------------------------------------------------------------------
# curves
# ----------------------------------------------------------------------
def decode_plot(runs):
    estimates = {}
    for corner, run in single(runs).items():
        decoded = frames.frame_values(waves.read(run / "frames.dat"))
        estimates[corner] = frames.figures(decoded)["estimate"]
    shown = "tt" if "tt" in estimates else next(iter(estimates))
    applied = np.array(frames.UNEQUAL)
    cells = np.arange(codes.CELLS)
    width = 0.8 / len(estimates)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=TALL, sharex=True)
    upper.bar(cells - 0.2, applied * 1e9, 0.4, label="applied")
    upper.bar(cells + 0.2, estimates[shown] * 1e9, 0.4, label=f"decoded, {shown}")
    upper.set_ylim(0, 1.35 * frames.FULL_SCALE * 1e9)
    upper.set_ylabel("current (nA)")
    upper.legend(loc="upper left", fontsize=8, ncol=2)
    largest = 0.0
    for number, (corner, estimate) in enumerate(estimates.items()):
        error = (estimate - applied) / frames.FULL_SCALE * 100
        largest = max(largest, np.abs(error).max())
        lower.bar(cells + (number - (len(estimates) - 1) / 2) * width, error, width,
                  color=COLOURS[corner], label=corner)

    # the limits show only when the errors come near them
    bounds = [limit(row, "max") for row in ("decode_error_typ", "decode_error")]
    for bound, style in zip(bounds, ("--", ":")):
        lower.axhline(bound, color="grey", linestyle=style, linewidth=0.8)
        lower.axhline(-bound, color="grey", linestyle=style, linewidth=0.8)
    span = 1.5 * max(largest, 1e-3)
    lower.set_ylim(-span, span)
    lower.text(0.01, 0.04, f"limits {bounds[0]:g}% at tt, {bounds[1]:g}% at every corner",
               transform=lower.transAxes, fontsize=7, color="dimgrey")
    lower.set_ylabel("error (% FS)")
    lower.set_xlabel("cell")
    lower.set_xticks(cells)
    lower.legend(loc="upper right", fontsize=7, ncol=len(estimates))
    figure.suptitle("Sixteen unequal currents, decoded", fontsize=10)
    return figure


def noise_plot(runs):
    figure, axis = plt.subplots(figsize=WIDE)
    for corner, run in single(runs).items():
        record = waves.read(run / "noise.dat", ["onoise_spectrum"])
        frequency = waves.scale(record)
        density = record["onoise_spectrum"]
        weighted = density * np.sqrt(noise.cds_weight(frequency))
        colour = COLOURS[corner]
        axis.loglog(frequency, density * 1e9, color=colour, label=f"{corner} at {temperature(run):g} C")
        axis.loglog(frequency, weighted * 1e9, color=colour, linewidth=0.6, alpha=0.6)
    axis.set_xlim(1e3, 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise (nV/rtHz)")
    axis.legend(fontsize=8, title="thin: after CDS weight", title_fontsize=7)
    axis.set_title("CTIA differential output noise, integrating phase", fontsize=10)
    return figure


def rejection_plot(runs):
    needed = [f"{part}_{name}" for name in supply.PARTS for part in ("re", "im")]
    figure, axis = plt.subplots(figsize=WIDE)
    for corner, folders in runs.items():
        records = [waves.read(run / f"psrr_{side}.dat", needed) for run in folders for side in supply.SIDES]
        frequency, worst = supply.worst_curve(records)
        at_tone = min(supply.rejection_db(record) for record in records)
        axis.semilogx(frequency, worst, color=COLOURS[corner],
                      label=f"{corner}, {len(folders)} samples: {at_tone:.1f} dB at 1 MHz")
    least = limit("supply_rejection", "min")
    axis.axhline(least, color="grey", linestyle="--", linewidth=0.8, label=f"{least:g} dB limit")
    axis.axvline(supply.TONE, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.legend(fontsize=7)
    axis.set_title("VDD to held value, worst of the samples and both swings", fontsize=10)
    return figure


def loop_plot(runs, cases, row, title):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=TALL, sharex=True)
    least = limit(row, "min")
    for corner, run in single(runs).items():
        colour = COLOURS[corner]
        for (case, name), style in zip(cases, ("-", "--")):
            frequency, gain, phase = loop.read(run / name)
            crossover, margin = loop.margin(frequency, gain, phase)
            gain_axis.semilogx(frequency, gain, color=colour, linestyle=style,
                               label=f"{case}, {corner}: {margin:.1f} deg at {crossover / 1e6:.2f} MHz")
            gain_axis.plot(crossover, 0, "o", color=colour, markersize=4)
            phase_axis.semilogx(frequency, phase, color=colour, linestyle=style)
            phase_axis.vlines(crossover, -180, margin - 180, color=colour, linewidth=2.5)
    gain_axis.axhline(0, color="grey", linewidth=0.8)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.legend(fontsize=7, loc="lower left")
    phase_axis.axhline(-180, color="grey", linewidth=0.8)
    phase_axis.axhline(least - 180, color="grey", linestyle="--", linewidth=0.8)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    figure.suptitle(f"{title}; bars span the margin, grey dashes its {least:g} deg limit", fontsize=10)
    return figure


def ctia_loop_plot(runs):
    return loop_plot(runs, (("reset", "ctia_loop_reset.dat"), ("integrating", "ctia_loop_integrate.dat")),
                     "ctia_phase_margin", "CTIA loop gain")


def cmfb_loop_plot(runs):
    return loop_plot(runs, (("at vcm", "cmfb_loop_vcm.dat"), ("at swing", "cmfb_loop_swing.dat")),
                     "cmfb_phase_margin", "Common-mode loop gain")


def startup_plot(runs):
    figure, (common, bias) = plt.subplots(2, 1, figsize=TALL, sharex=True)
    for corner, run in single(runs).items():
        for case, colour in zip(STARTUP_CASES, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
            branches = ["bias_n", "bias_p"]
            record = waves.read(run / f"startup_{case}.dat", ["cm-target", *branches])
            time = waves.scale(record) * 1e6
            offsets = [record[branch] * 1e6 - BIAS_UA for branch in branches]
            worse = np.where(np.abs(offsets[0]) >= np.abs(offsets[1]), offsets[0], offsets[1])
            label = f"{case}: {STARTUP_CASES[case]}" if corner == next(iter(runs)) else None
            common.plot(time, record["cm-target"] * 1e3, color=colour, linestyle=LINES[corner], label=label)
            bias.plot(time, worse, color=colour, linestyle=LINES[corner])
    if len(runs) > 1:
        for corner in runs:
            common.plot([], [], color="black", linestyle=LINES[corner], label=corner)

    common.set_yscale("symlog", linthresh=BAND_MV)
    common.axhspan(-BAND_MV, BAND_MV, color="grey", alpha=0.2)
    common.set_ylabel("cm - vcm (mV)")
    common.legend(fontsize=7, ncol=2)
    bias.set_yscale("symlog", linthresh=BIAS_BAND_UA)
    bias.axhspan(-BIAS_BAND_UA, BIAS_BAND_UA, color="grey", alpha=0.2)
    bias.set_ylabel(f"bias - {BIAS_UA} uA (uA)")
    bias.set_xlabel("time (us)")
    for axis in (common, bias):
        axis.axvline(limit("startup", "max"), color="grey", linestyle="--", linewidth=0.8)
    figure.suptitle("Start-up, output common mode and the worse bias branch", fontsize=10)
    return figure


def read_sweep(path):
    """Corner, from the name linearity_CORNER.dat, and decoded sweep of a
    linearity record of the model: applied current, then each cell's."""
    found = re.fullmatch(r"linearity_(\w+)\.dat", Path(path).name)
    if found is None or found.group(1) not in CORNERS:
        raise PlotError(f"{path} is not named linearity_CORNER.dat for one of {', '.join(CORNERS)}")
    names = ["applied_nA"] + [f"cell{cell}_nA" for cell in range(codes.CELLS)]
    record = waves.read(path, names)
    return found.group(1), np.column_stack([record[name.lower()] for name in names])


def linearity_plot(sweeps):
    figure, axis = plt.subplots(figsize=WIDE)
    full_scale = frames.FULL_SCALE * 1e9
    for corner, table in sweeps.items():
        applied = table[:, 0]
        for cell in range(codes.CELLS):
            error = 100 * (table[:, 1 + cell] - applied) / full_scale
            axis.plot(applied, error, color=COLOURS[corner], linestyle=LINES[corner], linewidth=0.8,
                      label=corner if cell == 0 else None)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("applied current of the swept cell (nA)")
    axis.set_ylabel("decoded - applied (% of full scale)")
    axis.legend(fontsize=7)
    figure.suptitle("Model, decoded linearity of each cell, the others at half scale", fontsize=10)
    return figure


# a plot: its file name, its bench, and the function drawing it from the runs by corner
PLOTS = {
    "decode": ("frames", decode_plot),
    "noise": ("noise", noise_plot),
    "psrr": ("psrr", rejection_plot),
    "ctia_loop": ("ctia_stb", ctia_loop_plot),
    "cmfb_loop": ("cmfb_stb", cmfb_loop_plot),
    "startup": ("startup", startup_plot),
}


# ----------------------------------------------------------------------
# command
# ----------------------------------------------------------------------
def run_label(options):
    label = options.label
    if options.label_file:
        try:
            label = Path(options.label_file).read_text().strip().splitlines()[0]
        except (OSError, IndexError):
            raise PlotError(f"{options.label_file} holds no run label") from None
    if not label or not label.strip():
        raise PlotError("the run label is empty")
    return label.strip()


def arguments_parser():
    parser = argparse.ArgumentParser(prog="python3 -m gaucorr.plots")
    parser.add_argument("runs", nargs="*", help="spec folders of sign-off or bench runs")
    named = parser.add_mutually_exclusive_group(required=True)
    named.add_argument("--label", help="the run, as commit and date")
    named.add_argument("--label-file", help="file whose first line is the run label")
    parser.add_argument("--only", help=f"plots with commas between them, of {', '.join(PLOTS)}")
    parser.add_argument("--linearity", nargs="+", metavar="SWEEP",
                        help="decoded sweeps of make linearity, one a corner, for model_linearity")
    parser.add_argument("--out", default=str(IMAGES), help="folder for the PNG files")
    return parser


def main(arguments):
    options = arguments_parser().parse_args(arguments)
    label = run_label(options)
    names = options.only.split(",") if options.only else list(PLOTS) if options.runs else []
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise PlotError(f"no plot named {', '.join(unknown)}")
    if names and not options.runs:
        raise PlotError(f"{', '.join(names)} need run folders")
    if not names and not options.linearity:
        raise PlotError("nothing to draw: give run folders or --linearity")

    # every figure is drawn before any file is written
    drawn = {}
    for name in names:
        bench, draw = PLOTS[name]
        runs = bench_runs(options.runs, bench)
        text = caption(bench, runs, label)
        figure = draw(runs)
        figure.text(0.01, 0.01, text, fontsize=7, color="dimgrey")
        figure.tight_layout(rect=(0, CAPTION_INCHES / figure.get_figheight(), 1, 1))
        drawn[name] = (figure, text)

    if options.linearity:
        sweeps = dict(read_sweep(path) for path in options.linearity)
        if len(sweeps) != len(options.linearity):
            raise PlotError("two linearity sweeps at one corner")
        sweeps = {corner: sweeps[corner] for corner in CORNERS if corner in sweeps}
        text = f"linearity record of the model at {', '.join(sweeps)}, run of {label}"
        figure = linearity_plot(sweeps)
        figure.text(0.01, 0.01, text, fontsize=7, color="dimgrey")
        figure.tight_layout(rect=(0, CAPTION_INCHES / figure.get_figheight(), 1, 1))
        drawn["model_linearity"] = (figure, text)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, (figure, text) in drawn.items():
        figure.savefig(out / f"{name}.png", dpi=DPI)
        plt.close(figure)
        print(f"{out / name}.png: {text}")


if __name__ == "__main__":
    waves.command("plots", main, (PlotError, frames.FrameError, supply.RejectionError,
                                  loop.MarginError, noise.SpectrumError, OSError))
