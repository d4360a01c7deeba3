# ----------------------------------------------------------------------
# loop.py  crossover and phase margin of a loop gain
# ----------------------------------------------------------------------
"""The crossover is the first fall of the loop gain through 0 dB, by
linear interpolation as ngspice's meas finds it, and the margin is 180
degrees plus the phase there. A loop that is positive at DC starts at
-180 degrees, so its margin reads negative."""

import numpy as np

from . import waves

NAMES = ("loop_db", "loop_deg")


class MarginError(ValueError):
    pass


def margin(frequency, gain_db, phase_deg):
    """Crossover frequency and phase margin in degrees."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    phase_deg = np.asarray(phase_deg, dtype=float)
    if not frequency.shape == gain_db.shape == phase_deg.shape or frequency.size < 2:
        raise MarginError("loop gain needs matching frequency, gain and phase of 2 points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MarginError("frequencies must be positive and rise")

    falls = waves.crossings(frequency, gain_db, 0.0, rising=False)
    if falls.size == 0:
        raise MarginError(f"the loop gain never falls through 0 dB between "
                          f"{frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    crossover = float(falls[0])
    return crossover, float(180 + np.interp(crossover, frequency, phase_deg))


def read(path):
    """Frequency, gain and phase from a record of the stability benches."""
    record = waves.read(path, NAMES)
    return waves.scale(record), record["loop_db"], record["loop_deg"]
