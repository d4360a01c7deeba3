# ----------------------------------------------------------------------
# noise.py  CDS-weighted noise and decoded SNR
# ----------------------------------------------------------------------
"""ngspice has no periodic noise analysis, so the noise after CDS is an
estimate from .noise of the integrating phase: the output density S(f)
weighted by the CDS transfer 4 sin^2(pi f T), T the sample spacing, plus
the kT/C that each sample capacitor takes when its switch opens."""

import os

import numpy as np

from . import waves

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
WINDOW = 812.5e-9
DENSE_STEPS = 40
AVERAGE_FROM = 40


class SpectrumError(ValueError):
    pass


def cds_weight(frequency, window=WINDOW):
    return 4 * np.sin(np.pi * frequency * window) ** 2


def cds_noise(frequency, density, window=WINDOW):
    """RMS noise after CDS from an output density in V/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 10:
        raise SpectrumError("spectrum needs matching frequency and density of 10 points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise SpectrumError("frequencies must be positive and rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise SpectrumError("density must be finite and not negative")
    if frequency[0] > 0.01 / window or frequency[-1] < 100 / window:
        raise SpectrumError(f"spectrum must span {0.01 / window:.3g} Hz to {100 / window:.3g} Hz")

    # dense linear grid below the corner, average weight above
    corner = AVERAGE_FROM / window
    grid = np.arange(frequency[0], corner, 1 / (DENSE_STEPS * window))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2 + 1e-300)))
    low = np.trapezoid(power * cds_weight(grid, window), grid)
    upper = frequency >= corner
    high_f = np.concatenate(([corner], frequency[upper]))
    high_p = np.concatenate(([power[-1]], density[upper] ** 2))
    high = np.trapezoid(2 * high_p, high_f)
    return float(np.sqrt(low + high))


def sampled_noise(capacitances, celsius):
    """RMS of the kT/C charges left on the held capacitors, in V."""
    capacitances = np.atleast_1d(np.asarray(capacitances, dtype=float))
    if capacitances.size == 0 or not np.all(np.isfinite(capacitances)) or np.any(capacitances <= 0):
        raise SpectrumError("sample capacitances must be finite and positive")
    if not -60 <= celsius <= 200:
        raise SpectrumError(f"temperature {celsius} C is not a die temperature")
    return float(np.sqrt(np.sum(BOLTZMANN * (celsius + KELVIN) / capacitances)))


def decoded_noise(chip_noise, chips=16):
    """Noise of one decoded cell: sixteen chips weighted +-1/16."""
    return chip_noise / np.sqrt(chips)


def snr_db(full_scale, chip_noise, chips=16):
    """Decoded per-cell SNR, full scale per chip over decoded rms noise."""
    if full_scale <= 0 or chip_noise <= 0:
        raise ValueError("full scale and noise must be positive")
    return float(20 * np.log10(full_scale / decoded_noise(chip_noise, chips)))


def check_summing_nodes(record, limit=0.05):
    """The operating point of .noise must sit at vcm at both summing nodes."""
    vcm = float(record["v(vcm)"][0])
    for node in ("v(sum_p)", "v(sum_n)"):
        off = float(record[node][0]) - vcm
        print(f"* {node} - vcm = {off * 1e3:.2f} mV")
        if abs(off) > limit:
            raise SpectrumError(f"{node} is {off * 1e3:.1f} mV off vcm, beyond {limit * 1e3:.0f} mV")


def deck_temperature(environment=os.environ):
    try:
        return float(environment["SIGNOFF_TEMP"])
    except KeyError:
        raise SpectrumError("SIGNOFF_TEMP is not set, so the kT/C term has no temperature") from None
    except ValueError:
        raise SpectrumError(f"SIGNOFF_TEMP is {environment['SIGNOFF_TEMP']!r}, not a number") from None


def main(arguments, environment=os.environ):
    folder = arguments[0] if arguments else environment.get("SIGNOFF_DIR", ".")
    check_summing_nodes(waves.read(os.path.join(folder, "noise_op.dat"), ["v(vcm)", "v(sum_p)", "v(sum_n)"]))
    record = waves.read(os.path.join(folder, "noise.dat"), ["onoise_spectrum"])
    held = waves.read(os.path.join(folder, "noise_cap.dat"), ["c_r", "c_s"])
    amplifier = cds_noise(waves.scale(record), record["onoise_spectrum"])
    sampled = sampled_noise([held["c_r"][0], held["c_s"][0]], deck_temperature(environment))
    print(f"* C_R {held['c_r'][0] * 1e12:.4f} pF, C_S {held['c_s'][0] * 1e12:.4f} pF differential")
    print(f"* amplifier {amplifier * 1e3:.4f} mV, sampled kT/C {sampled * 1e3:.4f} mV")
    print(f"cds_noise_mv = {np.hypot(amplifier, sampled) * 1e3:.6g}")


if __name__ == "__main__":
    waves.command("noise", main, (SpectrumError,))
