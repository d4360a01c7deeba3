# ----------------------------------------------------------------------
# conftest.py  shared builders of synthetic bench records
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gaucorr import codes, frames  # noqa: E402

VDD = 1.8
GAIN = 1.0e6          # V per A of decoded value, about the channel's


def chip_values(plan=frames.FRAMES, gain=GAIN, code_matrix=None, memory=0.0, offset=None):
    """CDS values of an ideal channel running the frame plan, chip after chip."""
    code_matrix = codes.matrix() if code_matrix is None else code_matrix
    offset = np.zeros(codes.CHIPS) if offset is None else offset
    values, previous = [], 0.0
    for frame in plan:
        for chip in range(codes.CHIPS):
            value = gain * code_matrix[:, chip] @ frames.currents(frame) + offset[chip] + memory * previous
            values.append(value)
            previous = value
    return np.array(values)


def record_from(values, end_ticks=40, step=frames.TICK / 4, late=0.0):
    """A bench record whose held levels step to each chip value before its
    read, after a lead-in chip that repeats the last chip of the plan."""
    values = np.concatenate([np.asarray(values)[-1:], values])
    chips = len(values)
    start = frames.LEAD_IN + late
    time = np.arange(0, start + (chips * frames.CHIP_TICKS + end_ticks) * frames.TICK, step)
    tick = np.floor((time - start) / frames.TICK + 1e-9).astype(int)
    chip = np.where(time >= start, tick // frames.CHIP_TICKS, -1)
    phase = tick % frames.CHIP_TICKS
    active = (chip >= 0) & (chip < chips)

    record = {"time": time, "v(vdd)": np.full_like(time, VDD)}
    record["v(xdut.rst_t)"] = np.where(active & (phase < 17), 0.0, VDD)
    record["v(xdut.shr_t)"] = np.where(active & (phase >= 1) & (phase < 3), VDD, 0.0)
    record["v(xdut.shs_t)"] = np.where(active & (phase >= 8) & (phase < 16), VDD, 0.0)
    for gate in ("rst", "shr", "shs"):
        record[f"v(xdut.{gate}_b)"] = VDD - record[f"v(xdut.{gate}_t)"]
    record["v(frame_start)"] = np.where(active & (chip % codes.CHIPS == 1), VDD, 0.0)

    held = np.where(active & (phase >= 16), np.take(values, np.clip(chip, 0, chips - 1)), 0.0)
    record["v(vs_p)"] = 0.9 + held / 2
    record["v(vs_n)"] = 0.9 - held / 2
    record["v(vr_p)"] = np.full_like(time, 0.93)
    record["v(vr_n)"] = np.full_like(time, 0.93)
    return record


def write_record(path, record):
    names = list(record)
    table = np.column_stack([record[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="")
    return path


@pytest.fixture
def plan_record():
    return record_from(chip_values())
