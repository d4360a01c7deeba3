# ----------------------------------------------------------------------
# plots.py  datasheet curves from sign-off run folders
# ----------------------------------------------------------------------
"""Writes doc/img/decode_tt.png and doc/img/noise_tt.png from the run
folders of a sign-off run: python3 -m gaucorr.plots RUNS, where RUNS is
build/signoff/gaucorr/spec."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import codes, frames, noise, waves  # noqa: E402

IMAGES = Path(__file__).resolve().parents[1] / "doc" / "img"


def decode_plot(folder, target):
    record = waves.read(folder / "frames.dat")
    decoded = frames.frame_values(record)
    result = frames.figures(decoded)
    cells = np.arange(codes.CELLS)
    error = (result["estimate"] - np.array(frames.UNEQUAL)) / frames.FULL_SCALE * 100

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    upper.bar(cells - 0.2, np.array(frames.UNEQUAL) * 1e9, 0.4, label="applied")
    upper.bar(cells + 0.2, result["estimate"] * 1e9, 0.4, label="decoded")
    upper.set_ylabel("current (nA)")
    upper.legend(loc="upper right", fontsize=8)
    lower.bar(cells, error, 0.6, color="tab:red")
    lower.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
    lower.axhline(-1.0, color="grey", linestyle="--", linewidth=0.8)
    lower.set_ylabel("error (% FS)")
    lower.set_xlabel("cell")
    lower.set_xticks(cells)
    figure.suptitle("Sixteen unequal currents, tt, frames bench (extracted leaves)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def noise_plot(folder, target):
    record = waves.read(folder / "noise.dat", ["onoise_spectrum"])
    frequency = waves.scale(record)
    density = record["onoise_spectrum"]
    weighted = density * np.sqrt(noise.cds_weight(frequency))

    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.loglog(frequency, density * 1e9, label="differential output")
    axis.loglog(frequency, weighted * 1e9, linewidth=0.6, alpha=0.7, label="after CDS weight")
    axis.set_xlim(1e3, 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise (nV/rtHz)")
    axis.legend(fontsize=8)
    axis.set_title("CTIA output noise, integrating phase, tt at 85 C (extracted leaves)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main(arguments):
    runs = Path(arguments[0]) if arguments else Path("build/signoff/gaucorr/spec")
    IMAGES.mkdir(parents=True, exist_ok=True)
    decode_plot(runs / "frames" / "tt", IMAGES / "decode_tt.png")
    noise_plot(runs / "noise" / "tt_temp_85", IMAGES / "noise_tt.png")


if __name__ == "__main__":
    main(sys.argv[1:])
