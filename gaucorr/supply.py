# ----------------------------------------------------------------------
# supply.py  supply rejection at the held CDS value
# ----------------------------------------------------------------------
"""Rejection of a VDD tone: the ratio of the tone on VDD to the tone on
the held CDS value (vs_p - vs_n) - (vr_p - vr_n), from AC records of real
and imaginary parts, at the 1 MHz tone and as the least over the band of
the code logic's noise (the chip rate's harmonics up to the 16 MHz
clock). The bench writes one record for each sign of the output swing,
and the worse one counts."""

import os

import numpy as np

from . import noise, waves

TONE = 1e6
BAND = (100e3, 16e6)
SIDES = ("high", "low")
PARTS = ("vdd", "held")


class RejectionError(ValueError):
    pass


def phasor(record, name, frequency):
    axis = waves.scale(record)
    if not axis[0] <= frequency <= axis[-1]:
        raise RejectionError(f"the record spans {axis[0]:.3g} to {axis[-1]:.3g} Hz, not {frequency:.3g} Hz")
    real = np.interp(frequency, axis, record[f"re_{name}"])
    imaginary = np.interp(frequency, axis, record[f"im_{name}"])
    return complex(real, imaginary)


def rejection_db(record, frequency=TONE):
    supply = phasor(record, "vdd", frequency)
    output = phasor(record, "held", frequency)
    if abs(supply) == 0:
        raise RejectionError("no tone on VDD")
    if abs(output) == 0:
        raise RejectionError("held value is exactly zero, so the record is not a simulation")
    return float(20 * np.log10(abs(supply) / abs(output)))


def rejection_curve(record):
    """Rejection at every frequency of the record, in dB."""
    frequency = waves.scale(record)
    supply = record["re_vdd"] + 1j * record["im_vdd"]
    output = record["re_held"] + 1j * record["im_held"]
    if np.any(supply == 0):
        raise RejectionError("no tone on VDD at some frequency")
    if np.any(output == 0):
        raise RejectionError("held value is exactly zero, so the record is not a simulation")
    return frequency, 20 * np.log10(np.abs(supply) / np.abs(output))


def band_db(record, band=BAND):
    """Least rejection from band[0] to band[1], both ends included."""
    low, high = band
    frequency, figure = rejection_curve(record)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise RejectionError(f"the record spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                             f"not {low:.3g} to {high:.3g} Hz")
    inside = (frequency > low) & (frequency < high)
    ends = [rejection_db(record, low), rejection_db(record, high)]
    return float(min(figure[inside].min(initial=np.inf), *ends))


def worst_curve(records):
    """The least rejection at each frequency over several records."""
    if not records:
        raise RejectionError("no records to take the worst of")
    curves = [rejection_curve(record) for record in records]
    frequency = curves[0][0]
    for axis, _ in curves[1:]:
        if axis.shape != frequency.shape or not np.allclose(axis, frequency, rtol=1e-9):
            raise RejectionError("the records have different frequencies")
    return frequency, np.min([figure for _, figure in curves], axis=0)


def check_swing(record, swing, tolerance=0.05):
    """The outputs must sit apart by twice the intended swing."""
    apart = abs(float(record["v(ctia_p)"][0]) - float(record["v(ctia_n)"][0]))
    print(f"* ctia_p - ctia_n = {apart:.4f} V")
    if abs(apart - 2 * swing) > tolerance:
        raise RejectionError(f"outputs are {apart:.3f} V apart, not {2 * swing:.3f} V")


def main(arguments, swing=0.39):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    needed = [f"{part}_{name}" for name in PARTS for part in ("re", "im")]
    figures, bands = [], []
    for side in SIDES:
        point = waves.read(os.path.join(folder, f"psrr_op_{side}.dat"),
                           ["v(vcm)", "v(sum_p)", "v(sum_n)", "v(ctia_p)", "v(ctia_n)"])
        noise.check_summing_nodes(point)
        check_swing(point, swing)
        record = waves.read(os.path.join(folder, f"psrr_{side}.dat"), needed)
        figure, band = rejection_db(record), band_db(record)
        print(f"rejection_{side}_db = {figure:.6g}")
        print(f"rejection_band_{side}_db = {band:.6g}")
        figures.append(figure)
        bands.append(band)
    print(f"rejection_db = {min(figures):.6g}")
    print(f"rejection_band_db = {min(bands):.6g}")


if __name__ == "__main__":
    waves.command("psrr", main, (RejectionError, noise.SpectrumError))
