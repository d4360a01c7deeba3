# ----------------------------------------------------------------------
# test_noise.py  CDS noise estimate and SNR on known spectra
# ----------------------------------------------------------------------
import numpy as np
import pytest

from conftest import write_record
from gaucorr import noise, waves

WINDOW = noise.WINDOW


def single_pole(density, corner, points=2000):
    frequency = np.logspace(2, 10, points)
    return frequency, density / np.sqrt(1 + (frequency / corner) ** 2)


def exact(density, corner, window=WINDOW):
    """Integral of S0^2 / (1 + (f/fc)^2) times 4 sin^2(pi f T) from 0 to infinity."""
    return np.sqrt(np.pi * corner * density ** 2 * (1 - np.exp(-2 * np.pi * corner * window)))


@pytest.mark.parametrize("corner", [3e5, 3.6e6, 4e7])
def test_single_pole_known_answer(corner):
    frequency, density = single_pole(100e-9, corner)
    assert noise.cds_noise(frequency, density) == pytest.approx(exact(100e-9, corner), rel=0.01)


def test_low_frequency_noise_is_cancelled():
    frequency = np.logspace(2, 10, 2000)
    flicker = 1e-6 * np.sqrt(1e3 / frequency) / np.sqrt(1 + (frequency / 1e7) ** 2)
    white = 1e-9 / np.sqrt(1 + (frequency / 1e7) ** 2)
    assert noise.cds_noise(frequency, flicker) < 60 * noise.cds_noise(frequency, white)


def test_weight_doubles_white_noise_at_high_frequency():
    frequency = np.linspace(1e9, 1e9 + 1000 / WINDOW, 100001)
    assert np.mean(noise.cds_weight(frequency)) == pytest.approx(2.0, rel=1e-3)


def test_narrow_spectrum_fails():
    frequency, density = single_pole(100e-9, 3e6)
    keep = frequency < 1e7
    with pytest.raises(noise.SpectrumError, match="span"):
        noise.cds_noise(frequency[keep], density[keep])


@pytest.mark.parametrize("bad", [np.nan, -1e-9])
def test_garbled_density_fails(bad):
    frequency, density = single_pole(100e-9, 3e6)
    density[500] = bad
    with pytest.raises(noise.SpectrumError):
        noise.cds_noise(frequency, density)


def test_snr_known_answer():
    assert noise.snr_db(50.8e-3, 0.45e-3) == pytest.approx(20 * np.log10(50.8 / (0.45 / 4)), abs=1e-9)
    assert noise.snr_db(50.8e-3, 0.45e-3) == pytest.approx(53.09, abs=0.01)
    assert noise.snr_db(50.8e-3, 0.90e-3) == pytest.approx(53.09 - 6.02, abs=0.01)


def test_snr_refuses_nonsense():
    with pytest.raises(ValueError):
        noise.snr_db(50.8e-3, 0.0)


def test_summing_node_check(tmp_path):
    good = {"time": np.zeros(1), "v(vcm)": np.array([0.936]), "v(sum_p)": np.array([0.950]), "v(sum_n)": np.array([0.930])}
    noise.check_summing_nodes(good)
    bad = dict(good, **{"v(sum_n)": np.array([0.870])})
    with pytest.raises(noise.SpectrumError, match="sum_n"):
        noise.check_summing_nodes(bad)


def test_main_reads_bench_files(tmp_path, capsys):
    frequency, density = single_pole(100e-9, 3.6e6)
    write_record(tmp_path / "noise.dat", {"frequency": frequency, "onoise_spectrum": density})
    write_record(tmp_path / "noise_op.dat", {"time": np.zeros(1), "v(vcm)": [0.93], "v(sum_p)": [0.93], "v(sum_n)": [0.93]})
    noise.main([str(tmp_path)])
    printed = capsys.readouterr().out
    value = float(printed.split("cds_noise_mv =")[1])
    assert value == pytest.approx(exact(100e-9, 3.6e6) * 1e3, rel=0.01)


def test_main_without_operating_point_fails(tmp_path):
    frequency, density = single_pole(100e-9, 3.6e6)
    write_record(tmp_path / "noise.dat", {"frequency": frequency, "onoise_spectrum": density})
    with pytest.raises(waves.RecordError):
        noise.main([str(tmp_path)])
