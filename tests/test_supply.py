# ----------------------------------------------------------------------
# test_supply.py  supply rejection on known AC records
# ----------------------------------------------------------------------
import numpy as np
import pytest

from conftest import write_record
from gaucorr import supply, waves


def ac_record(positive, negative, supply_tone=1.0):
    frequency = np.logspace(4, 8, 81)
    record = {"frequency": frequency}
    for name, value in (("vdd", supply_tone), ("ctia_p", positive), ("ctia_n", negative)):
        record[f"re_{name}"] = np.full_like(frequency, complex(value).real)
        record[f"im_{name}"] = np.full_like(frequency, complex(value).imag)
    return record


def test_known_rejection():
    assert supply.rejection_db(ac_record(0.005, -0.005)) == pytest.approx(40.0, abs=1e-9)


def test_factor_of_two_moves_six_db():
    assert supply.rejection_db(ac_record(0.01, -0.01)) == pytest.approx(40.0 - 6.0206, abs=1e-3)


def test_common_mode_tone_does_not_count():
    assert supply.rejection_db(ac_record(0.3 + 0.001, 0.3 - 0.001)) == pytest.approx(53.98, abs=0.01)


def test_swapped_output_sign_gives_same_rejection():
    assert supply.rejection_db(ac_record(-0.005, 0.005)) == pytest.approx(40.0, abs=1e-9)


def test_phase_counts():
    assert supply.rejection_db(ac_record(0.005j, -0.005j)) == pytest.approx(40.0, abs=1e-9)
    assert supply.rejection_db(ac_record(0.005j, 0.005)) == pytest.approx(43.01, abs=0.01)


def test_only_the_tone_frequency_is_read():
    record = ac_record(0.005, -0.005)
    record["re_ctia_p"] = np.where(record["frequency"] > 2e6, 0.5, record["re_ctia_p"])
    assert supply.rejection_db(record) == pytest.approx(40.0, abs=1e-6)


def test_tone_outside_record_fails():
    record = ac_record(0.005, -0.005)
    with pytest.raises(supply.RejectionError, match="spans"):
        supply.rejection_db(record, 1e9)


def test_exactly_zero_output_fails():
    with pytest.raises(supply.RejectionError):
        supply.rejection_db(ac_record(0.0, 0.0))


def test_main_needs_every_part(tmp_path):
    record = ac_record(0.005, -0.005)
    del record["im_ctia_n"]
    write_record(tmp_path / "psrr.dat", record)
    write_record(tmp_path / "psrr_op.dat", {"time": np.zeros(1), "v(vcm)": [0.93], "v(sum_p)": [0.93], "v(sum_n)": [0.93]})
    with pytest.raises(waves.RecordError, match="lacks"):
        supply.main([str(tmp_path)])


def test_main_prints_rejection(tmp_path, capsys):
    write_record(tmp_path / "psrr.dat", ac_record(0.005, -0.005))
    write_record(tmp_path / "psrr_op.dat", {"time": np.zeros(1), "v(vcm)": [0.93], "v(sum_p)": [0.93], "v(sum_n)": [0.93]})
    supply.main([str(tmp_path)])
    assert "rejection_db = 40" in capsys.readouterr().out
