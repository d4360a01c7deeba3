# ----------------------------------------------------------------------
# frames.py  frame plan, decoder and figures of the frames bench
# ----------------------------------------------------------------------
"""Decodes the held CDS levels of the frames bench. The value of chip k is
V_k = (vs_p - vs_n) - (vr_p - vr_n), read 30 ticks after ctia_rst opens,
and cell j decodes as D_j = (1/16) sum_k M[j, k] V_k."""

import os

import numpy as np

from . import codes, waves

TICK = 62.5e-9
CHIP_TICKS = 32
READ_TICK = 30
FULL_SCALE = 50e-9
FIRST_CHIP = 4.0e-6          # ctia_rst opens for chip 0 of the first frame
LEAD_IN = FIRST_CHIP - CHIP_TICKS * TICK   # the run's lead-in chip opens here

# frame plan
UNEQUAL = [FULL_SCALE * (1 + (7 * cell + 3) % 16) / 16 for cell in range(codes.CELLS)]
HOT_CELLS = (2, 10, 15)
PEAK_CHIP = 0                # ten cells push one way
SWUNG_CHIP = 3               # ten cells push the other way
FRAMES = ("dark", "full", "unequal", "ten", "mixed", *(f"hot{cell}" for cell in HOT_CELLS))
JUDGED = ("unequal", "ten", "mixed")

# the drawn channel's bench: each judged frame after a different one, whose
# last chip the held levels carry into the judged frame's first
LIT = {"lit10": (0, 5, 6, 7, 9, 10, 11, 13, 14, 15), "lit6": (1, 2, 3, 4, 8, 12)}
UNEVEN = [1e-9 * value for value in (0.6, 49.0, 48.8, 48.6, 48.4, 0.8, 1.0, 1.2,
                                     0.4, 49.6, 49.4, 49.2, 49.8, 50.0, 0.0, 0.2)]
CHANNEL_PLAN = ("dark", "full", "lit10", "uneven", "lit6", "hot2")
CHANNEL_JUDGED = ("uneven",)
CHANNEL_HOT = (2,)

GATES = ("rst_t", "rst_b", "shr_t", "shr_b", "shs_t", "shs_b")
HELD = ("vr_p", "vr_n", "vs_p", "vs_n")


class FrameError(ValueError):
    pass


def majority(chip):
    """Cells that push the output the way most cells do in a chip."""
    column = codes.matrix()[:, chip]
    return column == np.sign(column.sum())


def currents(frame):
    """Detector currents of one frame of the plan, in A. Frame ten lights
    the ten majority cells of one chip; frame mixed lights those of a
    chip of the other sign, with the six others at 1/16 to 6/16 of full
    scale, so the two frames swing the outputs to both ends."""
    if frame == "dark":
        return np.zeros(codes.CELLS)
    if frame == "full":
        return np.full(codes.CELLS, FULL_SCALE)
    if frame == "unequal":
        return np.array(UNEQUAL)
    if frame == "uneven":
        return np.array(UNEVEN)
    if frame in LIT:
        lit = np.zeros(codes.CELLS)
        lit[list(LIT[frame])] = FULL_SCALE
        return lit
    if frame == "ten":
        return FULL_SCALE * majority(PEAK_CHIP)
    if frame == "mixed":
        lit = majority(SWUNG_CHIP)
        mixed = FULL_SCALE * lit.astype(float)
        mixed[~lit] = FULL_SCALE * np.arange(1, 7) / 16
        return mixed
    if frame.startswith("hot") and int(frame[3:]) in range(codes.CELLS):
        lit = np.zeros(codes.CELLS)
        lit[int(frame[3:])] = FULL_SCALE
        return lit
    raise FrameError(f"no frame {frame!r} in the plan")


def decode(chip_values, code_matrix=None):
    """Decoded cell values from the sixteen CDS values of one frame."""
    chip_values = np.asarray(chip_values, dtype=float)
    if chip_values.shape != (codes.CHIPS,):
        raise FrameError(f"a frame has {codes.CHIPS} chips, not {chip_values.size}")
    code_matrix = codes.matrix() if code_matrix is None else code_matrix
    return code_matrix @ chip_values / codes.CHIPS


# ----------------------------------------------------------------------
# figures from decoded frames
# ----------------------------------------------------------------------
def normalisation(decoded, plan=FRAMES):
    """The dark frame and the gain, V/A, of the full-scale frame after it."""
    missing = [frame for frame in plan if frame not in decoded]
    if missing:
        raise FrameError(f"frames missing: {', '.join(missing)}")
    dark = np.asarray(decoded["dark"])
    gain = np.mean(np.asarray(decoded["full"]) - dark) / FULL_SCALE
    if not gain > 0:
        raise FrameError(f"full-scale frame decodes to gain {gain:.4g} V/A, not positive")
    return dark, gain


def dark_offset_pct(dark, gain):
    """Largest decoded dark value before subtraction, % of full scale."""
    return 100 * np.abs(dark).max() / gain / FULL_SCALE


def figures(decoded, plan=FRAMES, judged=JUDGED, hot=HOT_CELLS):
    """decoded maps frame name to its sixteen decoded values (V). The first
    judged frame is the one shown cell by cell."""
    dark, gain = normalisation(decoded, plan)

    def estimate(frame):
        return (np.asarray(decoded[frame]) - dark) / gain

    errors = {frame: np.abs(estimate(frame) - currents(frame)) / FULL_SCALE for frame in judged}
    crosstalk = [np.delete(np.abs(estimate(f"hot{cell}")), cell).max() / FULL_SCALE for cell in hot]
    return {
        "estimate": estimate(judged[0]),
        "dark": dark / gain,
        "decode_error_pct": 100 * max(value.max() for value in errors.values()),
        **{f"error_{frame}_pct": 100 * errors[frame].max() for frame in judged},
        "worst_cell": int(errors[judged[0]].argmax()),
        "crosstalk_pct": 100 * max(crosstalk),
        "dark_offset_pct": dark_offset_pct(dark, gain),
        "gain": gain,
    }


# ----------------------------------------------------------------------
# reading the bench record
# ----------------------------------------------------------------------
def chip_starts(time, reset_gate, vdd):
    """Times at which ctia_rst opens, checked for the 2 us chip period."""
    starts = waves.crossings(time, reset_gate, vdd / 2, rising=False)
    period = np.diff(starts)
    if np.any(np.abs(period - CHIP_TICKS * TICK) > 2e-9):
        raise FrameError(f"chip period off: {period.min() * 1e9:.2f} to {period.max() * 1e9:.2f} ns")
    return starts


def chip_values(record, needed):
    """CDS values of the first needed chips of a bench record after the
    run's lead-in chip, each read READ_TICK ticks after ctia_rst opens,
    with frame_start checked."""
    time = waves.scale(record)
    vdd = float(np.median(record["v(vdd)"]))
    starts = chip_starts(time, record["v(xdut.rst_t)"], vdd)
    if len(starts) < needed + 1:
        raise FrameError(f"record holds {len(starts)} chips, the plan needs {needed} after the lead-in")

    if abs(starts[0] - LEAD_IN) > TICK:
        raise FrameError(f"lead-in chip opens at {starts[0] * 1e6:.4f} us, the stimulus expects {LEAD_IN * 1e6:g} us")
    reads = starts[:needed + 1] + READ_TICK * TICK
    if reads[-1] > time[-1]:
        raise FrameError(f"record ends at {time[-1] * 1e6:.3f} us, before the last read at {reads[-1] * 1e6:.3f} us")

    def at(name):
        return np.interp(reads, time, record[name])

    value = at("v(vs_p)") - at("v(vs_n)") - (at("v(vr_p)") - at("v(vr_n)"))
    first = at("v(frame_start)") > vdd / 2
    expected = np.arange(-1, needed) % codes.CHIPS == 0
    if np.any(first != expected):
        raise FrameError("frame_start is out of step with the chips of the record")
    return value[1:]


def frame_values(record, plan=FRAMES):
    """Decoded values of each frame in the plan, from the bench record."""
    value = chip_values(record, len(plan) * codes.CHIPS)
    return {frame: decode(value[n * codes.CHIPS:(n + 1) * codes.CHIPS]) for n, frame in enumerate(plan)}


def intervals(time, state):
    """(start, end) of each run where state is true."""
    change = np.diff(state.astype(int))
    starts = list(time[1:][change > 0])
    ends = list(time[1:][change < 0])
    if state[0]:
        starts.insert(0, time[0])
    if state[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def phase_gap(record):
    """Least gap in ns between the on-intervals of reset, shr and shs at the
    switch gates, negative where two overlap. A pair counts as on where its
    NMOS gate is above 10% of VDD or its PMOS gate below 90%."""
    time = waves.scale(record)
    vdd = float(np.median(record["v(vdd)"]))
    runs = []
    for phase in ("rst", "shr", "shs"):
        state = (record[f"v(xdut.{phase}_t)"] > 0.1 * vdd) | (record[f"v(xdut.{phase}_b)"] < 0.9 * vdd)
        runs += intervals(time, state)
    runs.sort()
    if len(runs) < 3:
        raise FrameError("fewer than three phase pulses in the record")

    latest_end, gaps = runs[0][1], []
    for start, end in runs[1:]:
        gaps.append(start - latest_end)
        latest_end = max(latest_end, end)
    return min(gaps) * 1e9


def channel_main(arguments):
    """The drawn channel's bench: dark and full frames, then two judged
    frames, each after a different frame."""
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    needed = ["v(vdd)", "v(frame_start)", *(f"v({name})" for name in HELD), "v(xdut.rst_t)"]
    record = waves.read(os.path.join(folder, "frames.dat"), needed)
    results = figures(frame_values(record, CHANNEL_PLAN), CHANNEL_PLAN, CHANNEL_JUDGED, CHANNEL_HOT)
    estimate, dark = results["estimate"], results["dark"]
    print(f"* gain {results['gain'] * 1e-6:.4f} mV per nA, worst cell of uneven {results['worst_cell']}")
    for cell in range(codes.CELLS):
        print(f"* cell {cell:2d}  dark {dark[cell] * 1e9:7.4f} nA  uneven true {UNEVEN[cell] * 1e9:5.2f} nA"
              f"  decoded {estimate[cell] * 1e9:7.3f} nA")
    for name in ("decode_error_pct", "crosstalk_pct", "dark_offset_pct"):
        print(f"{name} = {results[name]:.6g}")


def main(arguments):
    if arguments and arguments[0] == "channel":
        return channel_main(arguments[1:])
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    needed = ["v(vdd)", "v(frame_start)", *(f"v({name})" for name in HELD), *(f"v(xdut.{gate})" for gate in GATES)]
    record = waves.read(os.path.join(folder, "frames.dat"), needed)
    decoded = frame_values(record)
    results = figures(decoded)
    results["phase_gap_ns"] = phase_gap(record)

    estimate = results.pop("estimate")
    results.pop("dark")
    print(f"* gain {results.pop('gain') * 1e-6:.4f} mV per nA, worst cell {results.pop('worst_cell')}")
    for cell in range(codes.CELLS):
        print(f"* cell {cell:2d}  true {UNEQUAL[cell] * 1e9:6.2f} nA  decoded {estimate[cell] * 1e9:7.3f} nA")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    waves.command("frames", main, (FrameError,))
