# ----------------------------------------------------------------------
# test_frames.py  decoder and frames figures on known signals
# ----------------------------------------------------------------------
import numpy as np
import pytest

from conftest import GAIN, chip_values, record_from, write_record
from gaucorr import codes, frames, waves

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def decoded_plan(values):
    return {frame: frames.decode(values[n * 16:(n + 1) * 16]) for n, frame in enumerate(frames.FRAMES)}


# ----------------------------------------------------------------------
# decoding
# ----------------------------------------------------------------------
def test_codes_orthogonal_and_capped():
    matrix = codes.matrix()
    assert np.allclose(matrix @ matrix.T, 16 * np.eye(16))
    assert codes.peak_cells() == 10
    assert codes.peak_cells(codes.matrix(scrambled=False)) == 16


def test_code_word_matches_matrix():
    assert codes.code_word(0) == 0x8777
    for chip in range(16):
        word = codes.code_word(chip)
        bits = np.array([(word >> cell) & 1 for cell in range(16)])
        assert np.array_equal(2 * bits - 1, codes.matrix()[:, chip])


def test_decode_recovers_unequal_currents():
    values = chip_values(plan=["unequal"])
    assert np.allclose(frames.decode(values) / GAIN, frames.UNEQUAL, rtol=0, atol=1e-15)


def test_ideal_channel_has_no_error():
    result = frames.figures(decoded_plan(chip_values(offset=np.linspace(-3e-3, 2e-3, 16))))
    assert result["decode_error_pct"] < 1e-9
    assert result["crosstalk_pct"] < 1e-9
    assert result["gain"] == pytest.approx(GAIN / 16 * 16)


def test_dark_offset_is_before_subtraction():
    offset = np.zeros(16)
    offset[0] = 16 * 0.01 * GAIN * frames.FULL_SCALE
    result = frames.figures(decoded_plan(chip_values(offset=offset)))
    assert result["dark_offset_pct"] == pytest.approx(1.0, rel=1e-6)
    assert result["decode_error_pct"] < 1e-9


def test_swapped_code_polarity_is_refused():
    values = chip_values(code_matrix=-codes.matrix())
    with pytest.raises(frames.FrameError, match="not positive"):
        frames.figures(decoded_plan(values))


def test_one_cell_with_swapped_polarity_fails_the_limit():
    matrix = codes.matrix()
    matrix[5] *= -1
    result = frames.figures(decoded_plan(chip_values(code_matrix=matrix)))
    assert result["decode_error_pct"] > 2.0
    assert result["worst_cell"] == 5


def test_reversed_code_order_fails_the_limit():
    reversed_bus = codes.matrix()[::-1]
    result = frames.figures(decoded_plan(chip_values(code_matrix=reversed_bus)))
    assert result["decode_error_pct"] > 2.0


def compressed(values, share):
    """Chip values of a channel whose gain falls by share at 0.5 V."""
    return values * (1 - share * (values / 0.5) ** 2)


def test_swing_frames_reach_ten_cells_both_ways():
    charge = codes.matrix().T @ np.array([frames.currents(frame) for frame in ("ten", "mixed")]).T / frames.FULL_SCALE
    assert charge[:, 0].max() == pytest.approx(10.0)
    assert charge[frames.SWUNG_CHIP, 1] == pytest.approx(-(10 - 21 / 16))
    assert frames.currents("ten").sum() == pytest.approx(10 * frames.FULL_SCALE)


def test_gain_compression_shows_in_the_ten_cell_frame():
    values = chip_values()
    mild = frames.figures(decoded_plan(compressed(values, 0.02)))
    assert mild["error_ten_pct"] > 3 * mild["error_unequal_pct"]
    assert mild["decode_error_pct"] == pytest.approx(max(mild[f"error_{frame}_pct"] for frame in frames.JUDGED))
    assert mild["decode_error_pct"] > 0.3


@pytest.mark.parametrize("worse", ["ten", "mixed"])
def test_worst_judged_frame_is_the_figure_in_either_order(worse):
    values = chip_values(gain=GAIN / 16)
    index = frames.FRAMES.index(worse)
    values[index * 16:(index + 1) * 16] *= 1.01
    result = frames.figures(decoded_plan(values))
    assert result["decode_error_pct"] == pytest.approx(result[f"error_{worse}_pct"])
    assert result["decode_error_pct"] > 0.3


def test_gain_error_removed_by_normalisation():
    result = frames.figures(decoded_plan(chip_values(gain=2 * GAIN)))
    assert result["decode_error_pct"] < 1e-9
    assert result["gain"] == pytest.approx(2 * GAIN)


@pytest.mark.parametrize("cells", [(3, 12), (12, 3)])
def test_worst_cell_picked_in_both_orders(cells):
    decoded = decoded_plan(chip_values())
    decoded["unequal"] = decoded["unequal"].copy()
    decoded["unequal"][cells[0]] += 0.008 * GAIN * frames.FULL_SCALE
    decoded["unequal"][cells[1]] -= 0.015 * GAIN * frames.FULL_SCALE
    result = frames.figures(decoded)
    assert result["decode_error_pct"] == pytest.approx(1.5, rel=1e-6)
    assert result["worst_cell"] == cells[1]


@pytest.mark.parametrize("order", [(2, 15), (15, 2)])
def test_worst_crosstalk_picked_in_both_orders(order):
    decoded = decoded_plan(chip_values())
    for leak, hot in zip((0.002, 0.004), order):
        decoded[f"hot{hot}"] = decoded[f"hot{hot}"].copy()
        decoded[f"hot{hot}"][7] += leak * GAIN * frames.FULL_SCALE
    assert frames.figures(decoded)["crosstalk_pct"] == pytest.approx(0.4, rel=1e-6)


def test_lag_one_memory_shows_as_crosstalk_for_cell_2():
    values = chip_values(memory=0.01)
    decoded = decoded_plan(values)
    leak = np.delete(np.abs(decoded["hot2"] - decoded["dark"]), 2).max() / (GAIN * frames.FULL_SCALE)
    assert leak > 0.005
    assert frames.figures(decoded)["crosstalk_pct"] > 0.5


def test_lag_one_memory_hides_from_cells_0_and_1():
    values = chip_values(plan=["dark", "dark", "hot0", "hot0", "hot1", "hot1"], memory=0.01)
    dark = frames.decode(values[16:32])
    for n, hot in ((3, 0), (5, 1)):
        decoded = frames.decode(values[n * 16:(n + 1) * 16]) - dark
        assert np.delete(np.abs(decoded), hot).max() < 1e-6 * GAIN * frames.FULL_SCALE


# ----------------------------------------------------------------------
# the bench record
# ----------------------------------------------------------------------
def test_record_decodes_to_plan(plan_record):
    decoded = frames.frame_values(plan_record)
    result = frames.figures(decoded)
    assert result["decode_error_pct"] < 1e-6
    assert np.allclose(decoded["full"] / GAIN, frames.FULL_SCALE)


def test_truncated_record_is_refused():
    values = chip_values()
    record = record_from(values, end_ticks=-4)
    with pytest.raises(frames.FrameError, match="before the last read"):
        frames.frame_values(record)


def test_record_out_of_step_with_stimulus_is_refused():
    with pytest.raises(frames.FrameError, match="stimulus expects"):
        frames.frame_values(record_from(chip_values(), late=2 * frames.CHIP_TICKS * frames.TICK))


@pytest.mark.parametrize("name", ["frames_stimulus.inc", "channel_stimulus.inc"])
def test_stimulus_changes_currents_inside_reset(name):
    from gaucorr import stimulus
    for moment in stimulus.change_times(stimulus.PLANS[name][0]):
        tick = round((moment - frames.FIRST_CHIP) / frames.TICK) % frames.CHIP_TICKS
        assert 17 < tick < 32 and tick + stimulus.RAMP / frames.TICK < 32


def test_missing_frame_is_refused():
    record = record_from(chip_values()[:-16])
    with pytest.raises(frames.FrameError, match="needs"):
        frames.frame_values(record)


def test_frame_start_out_of_step_is_refused(plan_record):
    plan_record["v(frame_start)"] = np.roll(plan_record["v(frame_start)"], 32 * 4 * 2)
    with pytest.raises(frames.FrameError, match="out of step"):
        frames.frame_values(plan_record)


def test_phase_gap_of_plan_is_one_tick(plan_record):
    assert frames.phase_gap(plan_record) == pytest.approx(62.5, abs=0.1)


def test_overlap_gives_negative_gap(plan_record):
    time = plan_record["time"]
    late = np.roll(plan_record["v(xdut.rst_t)"], 8)
    plan_record["v(xdut.rst_t)"] = np.where(time > 4e-6, late, plan_record["v(xdut.rst_t)"])
    assert frames.phase_gap(plan_record) < 0


def test_early_pmos_gate_narrows_gap(plan_record):
    shifted = np.roll(plan_record["v(xdut.shr_b)"], -2)
    plan_record["v(xdut.shr_b)"] = shifted
    assert frames.phase_gap(plan_record) == pytest.approx(62.5 - 2 * frames.TICK / 4 * 1e9, abs=0.1)


def test_record_file_round_trip(tmp_path, plan_record):
    path = write_record(tmp_path / "frames.dat", plan_record)
    record = waves.read(path, ["v(vs_p)"])
    assert np.allclose(record["v(vs_p)"], plan_record["v(vs_p)"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(waves.RecordError, match="cannot read"):
        waves.read(tmp_path / "absent.dat")


@pytest.mark.parametrize("case", ["garbled_number.dat", "short_row.dat", "empty.dat"])
def test_garbled_record_fails(case):
    with pytest.raises(waves.RecordError):
        waves.read(CASES / case)


def test_missing_column_fails():
    with pytest.raises(waves.RecordError, match="lacks v"):
        waves.read(CASES / "missing_column.dat", ["v(vs_p)", "v(vs_n)"])


@pytest.mark.parametrize("name", ["frames_stimulus.inc", "channel_stimulus.inc"])
def test_committed_stimulus_is_current(name):
    from gaucorr import stimulus
    assert (stimulus.BENCHES / name).read_text() == stimulus.text(name)


# ----------------------------------------------------------------------
# the drawn channel's bench
# ----------------------------------------------------------------------
def channel_files(folder, offset=None, plan=frames.CHANNEL_PLAN, memory=0.0):
    write_record(folder / "frames.dat", record_from(chip_values(plan=plan, offset=offset, memory=memory)))


def figure(text, name):
    return float(next(line for line in text.splitlines() if line.startswith(f"{name} = ")).split("=")[1])


def test_channel_plan_judges_frames_after_different_ones():
    plan = frames.CHANNEL_PLAN
    for judged, before in (("uneven", "lit10"), ("hot2", "lit6")):
        assert plan[plan.index(judged) - 1] == before
        assert not np.allclose(frames.currents(judged), frames.currents(before))
    assert np.all(frames.currents("lit10") + frames.currents("lit6") == frames.FULL_SCALE)


def test_channel_bench_of_an_ideal_channel(tmp_path, capsys):
    channel_files(tmp_path)
    frames.main(["channel", str(tmp_path)])
    out = capsys.readouterr().out
    for name in ("decode_error_pct", "crosstalk_pct", "dark_offset_pct"):
        assert figure(out, name) < 1e-6


def test_channel_bench_dark_offset_known_answer(tmp_path, capsys):
    offset = np.zeros(16)
    offset[3] = 16 * 0.002 * GAIN * frames.FULL_SCALE
    channel_files(tmp_path, offset)
    frames.main(["channel", str(tmp_path)])
    out = capsys.readouterr().out
    assert "dark_offset_pct = 0.2\n" in out
    assert figure(out, "decode_error_pct") < 1e-6


def test_channel_bench_dark_offset_takes_the_larger_cell_in_either_order(tmp_path, capsys):
    for first, second in ((0.002, -0.003), (-0.003, 0.002)):
        cells = np.zeros(16)
        cells[0] = 16 * first * GAIN * frames.FULL_SCALE
        cells[5] = 16 * second * GAIN * frames.FULL_SCALE
        # chip offsets that decode to the two cells' values
        channel_files(tmp_path, codes.matrix().T @ cells / 16)
        frames.main(["channel", str(tmp_path)])
        assert "dark_offset_pct = 0.3\n" in capsys.readouterr().out


def test_channel_bench_shows_chip_to_chip_memory(tmp_path, capsys):
    """A memory of the previous chip's value carries the last chip of
    lit10 into the first of uneven, and the decoded error follows it."""
    channel_files(tmp_path, memory=0.005)
    frames.main(["channel", str(tmp_path)])
    out = capsys.readouterr().out
    values = chip_values(plan=frames.CHANNEL_PLAN, memory=0.005)
    decoded = {frame: frames.decode(values[n * 16:(n + 1) * 16]) for n, frame in enumerate(frames.CHANNEL_PLAN)}
    dark, gain = frames.normalisation(decoded, frames.CHANNEL_PLAN)
    error = np.abs((decoded["uneven"] - dark) / gain - frames.currents("uneven")).max() / frames.FULL_SCALE
    crosstalk = np.delete(np.abs((decoded["hot2"] - dark) / gain), 2).max() / frames.FULL_SCALE
    assert figure(out, "decode_error_pct") == pytest.approx(100 * error, rel=1e-4)
    assert figure(out, "crosstalk_pct") == pytest.approx(100 * crosstalk, rel=1e-4)
    assert 0.2 < figure(out, "decode_error_pct") < 5
    assert figure(out, "crosstalk_pct") > 0.1


def test_channel_bench_crosstalk_ignores_the_lit_cell(tmp_path, capsys):
    plan = list(frames.CHANNEL_PLAN)
    plan[plan.index("hot2")] = "hot10"
    channel_files(tmp_path, plan=plan)
    frames.main(["channel", str(tmp_path)])
    assert figure(capsys.readouterr().out, "crosstalk_pct") == pytest.approx(100.0, rel=1e-6)


def test_channel_bench_without_its_last_frame_fails(tmp_path):
    channel_files(tmp_path, plan=frames.CHANNEL_PLAN[:-1])
    with pytest.raises(frames.FrameError, match="needs"):
        frames.main(["channel", str(tmp_path)])

