# ----------------------------------------------------------------------
# records.py  long model records: linearity and frame averaging
# ----------------------------------------------------------------------
"""Records too long for the sign-off, run on the real-number model with the
parameters that the model bench fitted at one corner:

    python3 -m gaucorr.records linearity PARAMETERS RESULTS
    python3 -m gaucorr.records averaging PARAMETERS RESULTS

Each writes RESULTS (text), prints its figures and exits 1 on a miss;
linearity also writes the decoded sweep beside it, linearity_CORNER.dat,
for the plot."""

import sys
from pathlib import Path

import numpy as np

from . import codes, frames, model

# linearity: every cell swept, the others held at half scale
SWEEP_STEPS = 41
HELD_CURRENT = frames.FULL_SCALE / 2
ERROR_LIMIT_PCT = 1.0         # the specification's worst cell error at typical

# averaging: noise of the mean of N frames against sigma / sqrt(N)
AVERAGED = (1, 2, 4, 8, 16, 32, 64)
GROUPS = 200
AVERAGING_TOLERANCE = 0.10


class RecordsError(ValueError):
    pass


# ----------------------------------------------------------------------
# linearity
# ----------------------------------------------------------------------
def sweep_plan(steps=SWEEP_STEPS):
    """Dark and full-scale frames, then each cell swept from 0 to full
    scale with the others held."""
    levels = np.linspace(0, frames.FULL_SCALE, steps)
    plan = [np.zeros(codes.CELLS), np.full(codes.CELLS, frames.FULL_SCALE)]
    for cell in range(codes.CELLS):
        for level in levels:
            currents = np.full(codes.CELLS, HELD_CURRENT)
            currents[cell] = level
            plan.append(currents)
    return levels, np.array(plan)


def estimates(levels, decoded):
    """Decoded current of each swept cell at each step, one column a cell,
    after dark subtraction and one gain normalisation, from decoded frames
    in the order of sweep_plan."""
    decoded = np.asarray(decoded, dtype=float)
    steps = len(levels)
    if steps < 33:
        raise RecordsError(f"a sweep of {steps} steps is shorter than 33")
    if decoded.shape != (2 + codes.CELLS * steps, codes.CELLS):
        raise RecordsError(f"decoded record has shape {decoded.shape}, the sweep needs {(2 + codes.CELLS * steps, codes.CELLS)}")
    dark, full = decoded[0], decoded[1]
    gain = np.mean(full - dark) / frames.FULL_SCALE
    if not gain > 0:
        raise RecordsError(f"full-scale frame decodes to gain {gain:.4g} V/A, not positive")
    swept = decoded[2:].reshape(codes.CELLS, steps, codes.CELLS)
    return np.column_stack([(swept[cell, :, cell] - dark[cell]) / gain for cell in range(codes.CELLS)])


def linearity(levels, decoded):
    """Per cell: INL against its best straight line and error against the
    true current, both in % of full scale."""
    estimate = estimates(levels, decoded)
    inl, error = np.zeros(codes.CELLS), np.zeros(codes.CELLS)
    for cell in range(codes.CELLS):
        line = np.polyval(np.polyfit(levels, estimate[:, cell], 1), levels)
        inl[cell] = 100 * np.max(np.abs(estimate[:, cell] - line)) / frames.FULL_SCALE
        error[cell] = 100 * np.max(np.abs(estimate[:, cell] - levels)) / frames.FULL_SCALE
    return inl, error


def parameter_corner(parameter_path):
    """Corner named in the parameter file's heading by the model bench."""
    for line in Path(parameter_path).read_text().splitlines():
        if line.startswith("# corner "):
            return line.split()[2].rstrip(",")
    raise RecordsError(f"{parameter_path} names no corner")


def sweep_lines(levels, decoded):
    """Decoded sweep as a record: a header of names, then the applied and
    decoded current of every cell at each step, in nA."""
    estimate = estimates(levels, decoded)
    lines = ["applied_nA " + " ".join(f"cell{cell}_nA" for cell in range(codes.CELLS))]
    for level, row in zip(levels, estimate):
        lines.append(f"{level * 1e9:.4f} " + " ".join(f"{value * 1e9:.6f}" for value in row))
    return lines


def run_linearity(parameter_path, results, folder):
    levels, plan = sweep_plan()
    decoded = model.decode_all(model.run_model(folder, parameter_path, plan, noisy=False, name="linearity"))
    inl, error = linearity(levels, decoded)
    # the plot takes the corner from the sweep's name
    sweep = results.parent / f"linearity_{parameter_corner(parameter_path)}.dat"
    sweep.write_text("\n".join(sweep_lines(levels, decoded)) + "\n")
    worst = max(inl.max(), error.max())
    verdict = "pass" if worst <= ERROR_LIMIT_PCT else "FAIL"
    lines = [f"# Written by python3 -m gaucorr.records linearity from {parameter_path}",
             f"# {SWEEP_STEPS} steps of 0 to {frames.FULL_SCALE * 1e9:g} nA a cell, others at {HELD_CURRENT * 1e9:g} nA, noise off",
             "# cell  inl_pct   error_pct"]
    lines += [f"{cell:6d}  {inl[cell]:8.5f}  {error[cell]:9.5f}" for cell in range(codes.CELLS)]
    lines += [f"worst_inl_pct = {inl.max():.6g}",
              f"worst_error_pct = {error.max():.6g}",
              f"verdict = {verdict} (limit {ERROR_LIMIT_PCT:g}% of full scale)"]
    return lines, verdict == "pass"


# ----------------------------------------------------------------------
# averaging
# ----------------------------------------------------------------------
def averaging(decoded, averaged=AVERAGED):
    """RMS of the decoded cells over the means of N frames, pooled over
    the cells, and its ratio to the single-frame rms over sqrt(N)."""
    decoded = np.asarray(decoded, dtype=float)
    if decoded.ndim != 2 or decoded.shape[1] != codes.CELLS:
        raise RecordsError("averaging needs decoded frames of 16 cells")
    rows = []
    for count in averaged:
        groups = len(decoded) // count
        if groups < GROUPS:
            raise RecordsError(f"{len(decoded)} frames give {groups} means of {count}, fewer than {GROUPS}")
        means = decoded[:groups * count].reshape(groups, count, codes.CELLS).mean(axis=1)
        rows.append((count, float(np.sqrt(np.mean(means.var(axis=0, ddof=1))))))
    single = rows[0][1]
    if not single > 0:
        raise RecordsError("the record has no noise")
    return [(count, rms, rms * np.sqrt(count) / single) for count, rms in rows]


def run_averaging(parameter_path, results, folder):
    count = max(AVERAGED) * GROUPS
    chips = model.run_model(folder, parameter_path, [frames.UNEQUAL] * count, noisy=True, name="averaging")
    decoded = model.decode_all(chips)
    quiet = model.decode_all(model.run_model(folder, parameter_path,
                                             [np.zeros(codes.CELLS), np.full(codes.CELLS, frames.FULL_SCALE)],
                                             noisy=False, name="averaging_scale"))
    scale = model.full_scale(quiet[0], quiet[1])
    rows = averaging(decoded)
    worst = max(abs(ratio - 1) for _, _, ratio in rows)
    verdict = "pass" if worst <= AVERAGING_TOLERANCE else "FAIL"
    lines = [f"# Written by python3 -m gaucorr.records averaging from {parameter_path}",
             f"# {count} frames of the unequal currents, noise on, seed {model.SEED}",
             "# frames  noise_uV  snr_db  ratio_to_1/sqrt(N)"]
    lines += [f"{n:8d}  {rms * 1e6:8.3f}  {20 * np.log10(scale / rms):6.2f}  {ratio:6.3f}" for n, rms, ratio in rows]
    lines += [f"worst_departure_pct = {100 * worst:.3g}",
              f"verdict = {verdict} (noise within {100 * AVERAGING_TOLERANCE:g}% of sigma / sqrt(N))"]
    return lines, verdict == "pass"


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in ("linearity", "averaging"):
        raise RecordsError("usage: python3 -m gaucorr.records linearity|averaging PARAMETERS RESULTS")
    task, parameter_path, results = arguments[0], Path(arguments[1]).resolve(), Path(arguments[2])
    model.read_parameters(parameter_path)
    folder = results.parent / f"{results.stem}_run"
    folder.mkdir(parents=True, exist_ok=True)
    lines, passed = (run_linearity if task == "linearity" else run_averaging)(parameter_path, results, folder)
    results.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if not passed:
        print(f"{task}: FAIL, see {results}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordsError, model.ModelError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
