# ----------------------------------------------------------------------
# supply.py  supply rejection at the differential output
# ----------------------------------------------------------------------
"""Rejection of a VDD tone: the ratio of the tone on VDD to the tone on
ctia_p - ctia_n at one frequency, from an AC record of real and imaginary
parts. A common-mode tone does not count."""

import os

import numpy as np

from . import noise, waves

TONE = 1e6
PARTS = ("vdd", "ctia_p", "ctia_n")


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
    output = phasor(record, "ctia_p", frequency) - phasor(record, "ctia_n", frequency)
    if abs(supply) == 0:
        raise RejectionError("no tone on VDD")
    if abs(output) == 0:
        raise RejectionError("differential output is exactly zero, so the record is not a simulation")
    return float(20 * np.log10(abs(supply) / abs(output)))


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    noise.check_summing_nodes(waves.read(os.path.join(folder, "psrr_op.dat"), ["v(vcm)", "v(sum_p)", "v(sum_n)"]))
    needed = [f"{part}_{name}" for name in PARTS for part in ("re", "im")]
    record = waves.read(os.path.join(folder, "psrr.dat"), needed)
    print(f"rejection_db = {rejection_db(record):.6g}")


if __name__ == "__main__":
    waves.command("psrr", main, (RejectionError, noise.SpectrumError))
