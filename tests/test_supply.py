# ----------------------------------------------------------------------
# test_supply.py  supply rejection on known AC records
# ----------------------------------------------------------------------
import numpy as np
import pytest

from conftest import write_record
from gaucorr import supply, waves


def ac_record(held, supply_tone=1.0, decades=(5, 7)):
    frequency = np.logspace(*decades, round(20 * (decades[1] - decades[0])) + 1)
    record = {"frequency": frequency}
    for name, value in (("vdd", supply_tone), ("held", held)):
        record[f"re_{name}"] = np.full_like(frequency, complex(value).real)
        record[f"im_{name}"] = np.full_like(frequency, complex(value).imag)
    return record


def operating_point(swing=0.39, vcm=0.93, sum_offset=0.0):
    return {"time": np.zeros(1), "v(vcm)": [vcm], "v(sum_p)": [vcm + sum_offset], "v(sum_n)": [vcm + sum_offset],
            "v(ctia_p)": [vcm + swing], "v(ctia_n)": [vcm - swing]}


def bench_files(folder, high=0.01, low=0.01, **point):
    for side, held in (("high", high), ("low", low)):
        write_record(folder / f"psrr_{side}.dat", band_record(held))
        write_record(folder / f"psrr_op_{side}.dat", operating_point(**point))


def test_known_rejection():
    assert supply.rejection_db(ac_record(0.01)) == pytest.approx(40.0, abs=1e-9)


def test_factor_of_two_moves_six_db():
    assert supply.rejection_db(ac_record(0.02)) == pytest.approx(40.0 - 6.0206, abs=1e-3)


def test_sign_and_phase_of_the_tone_do_not_count():
    assert supply.rejection_db(ac_record(-0.01)) == pytest.approx(40.0, abs=1e-9)
    assert supply.rejection_db(ac_record(0.01j)) == pytest.approx(40.0, abs=1e-9)
    assert supply.rejection_db(ac_record(0.006 + 0.008j)) == pytest.approx(40.0, abs=1e-9)


def test_supply_tone_scales_the_answer():
    assert supply.rejection_db(ac_record(0.01, supply_tone=0.5)) == pytest.approx(40.0 - 6.0206, abs=1e-3)


def test_only_the_tone_frequency_is_read():
    record = ac_record(0.01)
    record["re_held"] = np.where(record["frequency"] > 2e6, 0.5, record["re_held"])
    assert supply.rejection_db(record) == pytest.approx(40.0, abs=1e-6)


def test_tone_outside_record_fails():
    with pytest.raises(supply.RejectionError, match="spans"):
        supply.rejection_db(ac_record(0.01), 1e9)


def test_exactly_zero_output_fails():
    with pytest.raises(supply.RejectionError):
        supply.rejection_db(ac_record(0.0))


def band_record(held):
    """20 points a decade from 100 kHz to 31.6 MHz, which puts no point on 16 MHz."""
    return ac_record(held, decades=(5, 7.5))


def test_band_known_answer():
    assert supply.band_db(band_record(0.01)) == pytest.approx(40.0, abs=1e-9)


def test_band_takes_its_least_point():
    record = band_record(0.01)
    record["re_held"] = np.where(np.isclose(record["frequency"], 10 ** 6.5), 0.02, record["re_held"])
    assert supply.band_db(record) == pytest.approx(40.0 - 6.0206, abs=1e-3)


def test_band_reads_its_ends_between_points():
    record = band_record(0.01)
    frequency = record["frequency"]
    record["re_held"] = np.where(frequency > 16e6, 1.0, 0.01)
    # the 16 MHz end lies between two points, so it is interpolated
    span = frequency[frequency > 16e6][0] - frequency[frequency < 16e6][-1]
    share = (16e6 - frequency[frequency < 16e6][-1]) / span
    expected = -20 * np.log10(0.01 + share * 0.99)
    assert supply.band_db(record) == pytest.approx(expected, abs=1e-6)


def test_band_ignores_what_lies_beyond_it():
    record = band_record(0.01)
    record["re_held"] = np.where(record["frequency"] > 18e6, 1.0, 0.01)
    assert supply.band_db(record) == pytest.approx(40.0, abs=1e-9)


def test_band_outside_record_fails():
    record = ac_record(0.01)
    with pytest.raises(supply.RejectionError, match="spans"):
        supply.band_db(record)


@pytest.mark.parametrize("high, low", [(0.01, 0.001), (0.001, 0.01)])
def test_worse_side_counts_in_either_order(tmp_path, capsys, high, low):
    bench_files(tmp_path, high=high, low=low)
    supply.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "rejection_db = 40\n" in out
    assert "rejection_band_db = 40\n" in out


def test_outputs_not_swung_fail(tmp_path):
    bench_files(tmp_path, swing=0.0)
    with pytest.raises(supply.RejectionError, match="apart"):
        supply.main([str(tmp_path)])


def test_half_the_swing_fails(tmp_path):
    bench_files(tmp_path, swing=0.195)
    with pytest.raises(supply.RejectionError, match="apart"):
        supply.main([str(tmp_path)])


def test_summing_node_off_vcm_fails(tmp_path):
    bench_files(tmp_path, sum_offset=-0.06)
    with pytest.raises(Exception, match="off vcm"):
        supply.main([str(tmp_path)])


def test_main_needs_every_part(tmp_path):
    bench_files(tmp_path)
    record = ac_record(0.01)
    del record["im_held"]
    write_record(tmp_path / "psrr_low.dat", record)
    with pytest.raises(waves.RecordError, match="lacks"):
        supply.main([str(tmp_path)])


def test_main_needs_both_sides(tmp_path):
    bench_files(tmp_path)
    (tmp_path / "psrr_op_low.dat").unlink()
    with pytest.raises(waves.RecordError):
        supply.main([str(tmp_path)])


# ----------------------------------------------------------------------
# rejection against frequency
# ----------------------------------------------------------------------
def rising_record(held_at_tone, supply_tone=1.0):
    """Held tone growing 20 dB a decade through held_at_tone at 1 MHz."""
    record = ac_record(held_at_tone, supply_tone)
    ratio = record["frequency"] / supply.TONE
    record["re_held"] = record["re_held"] * ratio
    record["im_held"] = record["im_held"] * ratio
    return record


def test_curve_known_answer():
    frequency, figure = supply.rejection_curve(rising_record(0.01))
    assert np.allclose(figure, 40.0 - 20 * np.log10(frequency / 1e6), atol=1e-9)
    assert figure[0] == pytest.approx(60.0, abs=1e-9)
    assert figure[-1] == pytest.approx(20.0, abs=1e-9)


def test_curve_agrees_with_the_tone_figure():
    record = rising_record(0.006 + 0.008j, supply_tone=0.5)
    frequency, figure = supply.rejection_curve(record)
    assert np.interp(supply.TONE, frequency, figure) == pytest.approx(supply.rejection_db(record), abs=1e-9)


def test_curve_zero_output_fails():
    record = ac_record(0.01)
    record["re_held"][5] = record["im_held"][5] = 0.0
    with pytest.raises(supply.RejectionError, match="zero"):
        supply.rejection_curve(record)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_curve_in_either_order(order):
    flat, rising = ac_record(0.002), rising_record(0.01)
    frequency, worst = supply.worst_curve([flat, rising][::order])
    assert worst[0] == pytest.approx(53.979, abs=1e-3)
    assert worst[-1] == pytest.approx(20.0, abs=1e-9)


def test_worst_curve_needs_matching_frequencies():
    shifted = ac_record(0.01)
    shifted["frequency"] = shifted["frequency"] * 1.01
    with pytest.raises(supply.RejectionError, match="different frequencies"):
        supply.worst_curve([ac_record(0.01), shifted])


def test_worst_curve_of_nothing_fails():
    with pytest.raises(supply.RejectionError):
        supply.worst_curve([])
