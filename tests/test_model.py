# ----------------------------------------------------------------------
# test_model.py  model fits, model runs and figures on known answers
# ----------------------------------------------------------------------
import shutil

import numpy as np
import pytest

from conftest import write_record
from gaucorr import codes, frames, model, waves

CASES = __import__("pathlib").Path(__file__).parent / "cases"
REFERENCE = 0.71              # differential level of the dark reset, V

KNOWN = {"gain": 1.17e12, "curvature": 2.0e-3, "compression": -4.0e-3, "pedestal_time": 80e-9,
         "release_step": 1.5e-3, "dark_current": 6e-12, "lag_r": 2.6e-9, "lag_s": 3.1e-9,
         "inject_r": -30e-6, "follow_r": -5e-3, "inject_s": 12e-6, "follow_s": -4e-3,
         "memory": 4e-4, "noise_rms": 0.45e-3}


def synthetic_samples(parameters, levels=model.BLOCK_LEVELS):
    """Block samples of a channel that follows the model's equations exactly."""
    current = np.array(levels, dtype=float) * frames.FULL_SCALE
    samples = {"current": current, "pedestal": REFERENCE + 0.14e6 * current}
    for side, tick in (("r", model.SHR_TICK), ("s", model.SHS_TICK)):
        charge = model.charge_at(parameters, tick, current)
        samples[f"level_{side}"] = REFERENCE + model.swing(parameters, charge)
        samples[f"lag_{side}"] = parameters[f"lag_{side}"] * model.slope(parameters, charge, current)
        samples[f"held_{side}"] = REFERENCE + model.held(parameters, side, tick, current)
    previous = 0.0
    for k in range(len(current)):
        samples["held_s"][k] += parameters["memory"] * previous
        previous = samples["held_s"][k] - samples["held_r"][k]
    samples["value"] = samples["held_s"] - samples["held_r"]
    return samples


# ----------------------------------------------------------------------
# fits
# ----------------------------------------------------------------------
def test_fit_recovers_known_parameters():
    fitted, residual = model.fit(synthetic_samples(KNOWN))
    assert residual < 1e-9
    for name in model.PARAMETERS[:-1]:
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-4, abs=1e-15), name


def test_fit_follows_a_doubled_gain_and_memory():
    doubled = dict(KNOWN, gain=2 * KNOWN["gain"] * 0.65, memory=2 * KNOWN["memory"])
    fitted, _ = model.fit(synthetic_samples(doubled))
    assert fitted["gain"] == pytest.approx(doubled["gain"], rel=1e-6)
    assert fitted["memory"] == pytest.approx(8e-4, rel=1e-3)


def test_dark_offset_is_injection_and_dark_current():
    expected = (KNOWN["inject_s"] - KNOWN["inject_r"] + KNOWN["release_step"] * (KNOWN["follow_s"] - KNOWN["follow_r"])
                + KNOWN["gain"] * KNOWN["dark_current"] * 13 * frames.TICK)
    assert model.dark_offset(KNOWN) == pytest.approx(expected / (1 - KNOWN["memory"]), rel=0.02)


def test_swapped_sign_is_refused():
    samples = synthetic_samples(KNOWN)
    samples["current"] = -samples["current"]
    with pytest.raises(model.ModelError, match="wrong sign"):
        model.fit(samples)


def test_gain_far_from_cf_is_refused():
    with pytest.raises(model.ModelError, match="outside"):
        model.fit(synthetic_samples(dict(KNOWN, gain=0.5 * model.NOMINAL_GAIN)))


def test_bus_cells_give_the_level_in_chip_zero():
    for level in (-10, -2.5, 0, 1, 5, 10):
        bus = codes.matrix()[:, 0] @ model.bus_cells(level)
        assert bus == pytest.approx(level * frames.FULL_SCALE, abs=1e-18)
    assert np.all(np.abs(model.bus_cells(10)) <= frames.FULL_SCALE)


# ----------------------------------------------------------------------
# block record
# ----------------------------------------------------------------------
def block_record(samples_per_tick=8):
    """A record of the block run whose gates open on the ticks and whose
    outputs step to fixed levels, so the samples are known."""
    levels = model.BLOCK_LEVELS
    step = frames.TICK / samples_per_tick
    end = model.BLOCK_FIRST + len(levels) * model.CHIP
    time = np.arange(0, end, step)
    chip = np.floor((time - model.BLOCK_FIRST) / model.CHIP).astype(int)
    tick = np.floor((time - model.BLOCK_FIRST) / frames.TICK + 1e-9).astype(int) % 32
    active = (chip >= 0) & (chip < len(levels))
    level = np.where(active, np.take(np.array(levels, float), np.clip(chip, 0, len(levels) - 1)), 0.0)
    vdd = 1.8
    record = {"time": time, "v(vdd)": np.full_like(time, vdd)}
    record["v(rst_t)"] = np.where(active & (tick < 17), 0.0, vdd)
    record["v(shr_t)"] = np.where(active & (tick >= 1) & (tick < 3), vdd, 0.0)
    record["v(shs_t)"] = np.where(active & (tick >= 8) & (tick < 16), vdd, 0.0)
    elapsed = (time - model.BLOCK_FIRST) / frames.TICK - 32 * chip
    ramp = 0.05 * level * np.clip(elapsed, 0, 16) / 16
    record["v(ctia_p)"] = 0.9 + ramp
    record["v(ctia_n)"] = 0.9 - ramp
    reset = 0.05 * level * np.clip(elapsed, 0, 3) / 16
    record["v(vr_p)"] = 0.9 + reset
    record["v(vr_n)"] = 0.9 - reset
    record["v(vs_p)"] = record["v(ctia_p)"]
    record["v(vs_n)"] = record["v(ctia_n)"]
    return record


def test_block_samples_find_each_gate(tmp_path):
    path = tmp_path / "block.dat"
    write_record(path, block_record())
    samples = model.block_samples(waves.read(path))
    assert samples["current"][3] == pytest.approx(10 * frames.FULL_SCALE)
    assert samples["level_s"][3] == pytest.approx(2 * 0.05 * 10, rel=5e-3)
    assert samples["level_r"][5] == pytest.approx(-2 * 0.05 * 10 * 3 / 16, rel=0.03)
    assert samples["value"][7] == pytest.approx(2 * 0.05 * 5 * 13 / 16, rel=1e-3)
    assert np.allclose(samples["lag_s"], 0, atol=1e-12)


def test_block_record_without_a_gate_opening_fails():
    record = block_record()
    record["v(shs_t)"][record["time"] > model.BLOCK_FIRST + 5 * model.CHIP] = 0.0
    with pytest.raises(model.ModelError, match="openings of the s gate"):
        model.block_samples(record)


def test_truncated_block_record_fails():
    record = block_record()
    keep = record["time"] < model.BLOCK_FIRST + 9 * model.CHIP
    with pytest.raises(model.ModelError):
        model.block_samples({name: values[keep] for name, values in record.items()})


@pytest.mark.parametrize("case", ["garbled_number.dat", "short_row.dat", "empty.dat", "missing_column.dat"])
def test_garbled_simulation_output_fails(case):
    with pytest.raises(waves.RecordError):
        waves.read(CASES / case, ["v(vs_p)", "v(vs_n)", "v(ctia_p)"])


# ----------------------------------------------------------------------
# parameter file and model record
# ----------------------------------------------------------------------
def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.par"
    model.write_parameters(path, KNOWN, "test case")
    assert path.read_text().startswith("# Generated by python3 -m gaucorr.model")
    assert model.read_parameters(path) == pytest.approx(KNOWN, rel=1e-9)


@pytest.mark.parametrize("case, reason", [("model_missing.par", "lacks memory"),
                                          ("model_garbled.par", "not a number"),
                                          ("model_unknown.par", "not a parameter line")])
def test_bad_parameter_file_fails(case, reason):
    with pytest.raises(model.ModelError, match=reason):
        model.read_parameters(CASES / case)


def test_nan_parameter_is_not_written(tmp_path):
    with pytest.raises(model.ModelError, match="not finite"):
        model.write_parameters(tmp_path / "model.par", dict(KNOWN, gain=float("nan")), "test case")


@pytest.mark.parametrize("case", ["model_short_chips.txt", "model_disordered_chips.txt", "model_garbled_chips.txt"])
def test_bad_model_record_fails(case):
    with pytest.raises(model.ModelError):
        model.read_chips(CASES / case, 1)


# ----------------------------------------------------------------------
# the SystemVerilog model against its equations
# ----------------------------------------------------------------------
@pytest.fixture
def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus (iverilog, vvp) is not installed, so the model cannot run")


def test_model_in_icarus_follows_the_equations(tmp_path, icarus):
    parameters = tmp_path / "model.par"
    model.write_parameters(parameters, KNOWN, "test case")
    plan = [frames.UNEQUAL, frames.currents("ten"), frames.currents("mixed")]
    chips = model.run_model(tmp_path, parameters, plan, noisy=False)

    bus = np.concatenate([codes.matrix().T @ np.asarray(currents) for currents in plan])
    lead_in = float(model.predicted(KNOWN, bus[codes.CHIPS - 1:codes.CHIPS], np.array([0.0]))[0])
    expected, previous = [], lead_in
    for current in bus:
        previous = float(model.predicted(KNOWN, np.array([current]), np.array([previous]))[0])
        expected.append(previous)
    assert np.allclose(chips.ravel(), expected, rtol=0, atol=1e-9)


def test_model_noise_has_its_rms_and_seed(tmp_path, icarus):
    parameters = tmp_path / "model.par"
    model.write_parameters(parameters, dict(KNOWN, memory=0.0), "test case")
    quiet = model.run_model(tmp_path, parameters, [frames.UNEQUAL] * 100, noisy=False, name="quiet")
    noisy = model.run_model(tmp_path, parameters, [frames.UNEQUAL] * 100, seed=3, noisy=True, name="noisy")
    again = model.run_model(tmp_path, parameters, [frames.UNEQUAL] * 100, seed=3, noisy=True, name="again")
    spread = np.std(noisy - quiet)
    assert spread == pytest.approx(KNOWN["noise_rms"], rel=0.05)
    assert np.array_equal(noisy, again)


def test_missing_parameter_stops_the_model(tmp_path, icarus):
    with pytest.raises(model.ModelError, match="failed"):
        model.run_model(tmp_path, CASES / "model_missing.par", [frames.UNEQUAL])


# ----------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------
def alternating(rms, frames_count=400):
    """Decoded frames whose cells swing by exactly +-rms about a mean."""
    signs = np.where(np.arange(frames_count) % 2 == 0, 1.0, -1.0)
    return np.outer(signs, rms) + 0.02


def test_snr_known_answer():
    rms = np.full(codes.CELLS, 0.1e-3)
    snr = model.cell_snr(alternating(rms), 50e-3)
    exact = 20 * np.log10(50e-3 / (0.1e-3 * np.sqrt(400 / 399)))
    assert np.allclose(snr, exact, atol=1e-9)
    assert exact == pytest.approx(53.97, abs=0.01)


@pytest.mark.parametrize("noisy_cell", [0, 15])
def test_snr_worst_cell_in_both_orders(noisy_cell):
    rms = np.full(codes.CELLS, 0.1e-3)
    rms[noisy_cell] = 0.2e-3
    snr = model.cell_snr(alternating(rms), 50e-3)
    assert int(np.argmin(snr)) == noisy_cell
    assert snr.max() - snr.min() == pytest.approx(6.02, abs=0.01)


def test_snr_needs_200_noisy_frames():
    with pytest.raises(model.ModelError, match="200"):
        model.cell_snr(alternating(np.full(16, 1e-4), 100), 50e-3)
    with pytest.raises(model.ModelError, match="no noise"):
        model.cell_snr(np.zeros((300, 16)), 50e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_takes_the_largest_difference(order):
    transistors = np.linspace(1e-3, 40e-3, 16)
    model_values = transistors.copy()
    model_values[3] += order * 0.1e-3
    model_values[12] -= order * 0.2e-3
    assert model.agreement(model_values, transistors, 50e-3) == pytest.approx(0.4, rel=1e-9)


def test_full_scale_must_be_positive():
    assert model.full_scale(np.zeros(16), np.full(16, 47e-3)) == pytest.approx(47e-3)
    with pytest.raises(model.ModelError, match="not positive"):
        model.full_scale(np.full(16, 47e-3), np.zeros(16))


# ----------------------------------------------------------------------
# long records
# ----------------------------------------------------------------------
def swept(gain=1e6, bow=0.0, sign=1.0):
    """Decoded sweep frames of a channel whose cells bow by bow x full
    scale at mid-sweep."""
    from gaucorr import records
    levels, plan = records.sweep_plan()
    share = plan / frames.FULL_SCALE
    values = gain * (plan + bow * frames.FULL_SCALE * 4 * share * (1 - share)) * sign
    return levels, values


def test_linearity_known_bow():
    from gaucorr import records
    levels, values = swept(bow=0.004)
    inl, error = records.linearity(levels, values)
    assert error.max() == pytest.approx(0.4, rel=1e-6)
    assert inl.max() == pytest.approx(0.4 * 2 / 3, rel=0.03)
    assert records.linearity(*swept())[0].max() < 1e-9


def test_linearity_refuses_swapped_sign_and_short_sweeps():
    from gaucorr import records
    with pytest.raises(records.RecordsError, match="not positive"):
        records.linearity(*swept(sign=-1.0))
    levels, values = swept()
    with pytest.raises(records.RecordsError, match="33"):
        records.linearity(levels[:20], values)


def test_averaging_follows_white_noise_and_catches_repeats():
    from gaucorr import records
    generator = np.random.default_rng(5)
    white = generator.normal(0, 1e-4, (64 * 200, 16))
    rows = records.averaging(white)
    assert all(abs(ratio - 1) < 0.06 for _, _, ratio in rows)
    repeated = np.repeat(white[:32 * 200], 2, axis=0)
    rows = records.averaging(repeated)
    assert rows[1][2] == pytest.approx(np.sqrt(2), rel=0.05)


def test_averaging_needs_enough_frames():
    from gaucorr import records
    with pytest.raises(records.RecordsError, match="fewer than"):
        records.averaging(np.ones((1000, 16)))


def test_sweep_plots_and_refusals(tmp_path, capsys):
    from gaucorr import plots, records
    levels, values = swept(bow=0.004)
    sweep = tmp_path / "linearity_tt.dat"
    sweep.write_text("\n".join(records.sweep_lines(levels, values)) + "\n")
    corner, table = plots.read_sweep(sweep)
    assert corner == "tt" and table.shape == (len(levels), 17)
    assert np.max(np.abs(table[:, 1] - levels * 1e9)) == pytest.approx(0.004 * 50, rel=1e-3)
    plots.main(["--label", "commit 0000000, test", "--out", str(tmp_path / "img"), "--linearity", str(sweep)])
    assert "linearity record of the model at tt" in capsys.readouterr().out
    (tmp_path / "linearity_no_such_corner.dat").write_text(sweep.read_text())
    with pytest.raises(plots.PlotError, match="CORNER"):
        plots.read_sweep(tmp_path / "linearity_no_such_corner.dat")
    with pytest.raises(plots.PlotError, match="nothing to draw"):
        plots.main(["--label", "commit 0000000, test", "--out", str(tmp_path / "img")])
