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


def test_sampled_noise_known_answer():
    # kT/C of 0.5 pF at 85 C is 99.4 uV; two such samples add in power
    assert noise.sampled_noise([0.5e-12], 85) == pytest.approx(99.42e-6, rel=1e-3)
    assert noise.sampled_noise([0.5e-12, 0.5e-12], 85) == pytest.approx(99.42e-6 * np.sqrt(2), rel=1e-3)


def test_sampled_noise_scales_with_capacitance_and_temperature():
    assert noise.sampled_noise([1.0e-12], 85) == pytest.approx(noise.sampled_noise([0.5e-12], 85) / np.sqrt(2), rel=1e-9)
    cold, hot = noise.sampled_noise([0.5e-12], -40), noise.sampled_noise([0.5e-12], 85)
    assert hot / cold == pytest.approx(np.sqrt(358.15 / 233.15), rel=1e-9)


@pytest.mark.parametrize("capacitance", [0.0, -0.5e-12, np.nan])
def test_sampled_noise_refuses_bad_capacitance(capacitance):
    with pytest.raises(noise.SpectrumError):
        noise.sampled_noise([0.5e-12, capacitance], 85)


def test_sampled_noise_refuses_kelvin_for_celsius():
    with pytest.raises(noise.SpectrumError, match="temperature"):
        noise.sampled_noise([0.5e-12], 358.15)


def bench_files(folder, c_r=0.5e-12, c_s=0.5e-12):
    frequency, density = single_pole(100e-9, 3.6e6)
    write_record(folder / "noise.dat", {"frequency": frequency, "onoise_spectrum": density})
    write_record(folder / "noise_op.dat", {"time": np.zeros(1), "v(vcm)": [0.93], "v(sum_p)": [0.93], "v(sum_n)": [0.93]})
    write_record(folder / "noise_cap.dat", {"frequency": [1e6], "c_r": [c_r], "c_s": [c_s]})


def test_main_reads_bench_files(tmp_path, capsys):
    bench_files(tmp_path)
    noise.main([str(tmp_path)], {"SIGNOFF_TEMP": "85"})
    printed = capsys.readouterr().out
    value = float(printed.split("cds_noise_mv =")[1])
    expected = np.hypot(exact(100e-9, 3.6e6), 99.42e-6 * np.sqrt(2))
    assert value == pytest.approx(expected * 1e3, rel=0.01)


def test_main_counts_both_sample_capacitors(tmp_path, capsys):
    bench_files(tmp_path, c_s=1e-15)
    noise.main([str(tmp_path)], {"SIGNOFF_TEMP": "85"})
    value = float(capsys.readouterr().out.split("cds_noise_mv =")[1])
    assert value > 2.0


def test_main_without_temperature_fails(tmp_path):
    bench_files(tmp_path)
    with pytest.raises(noise.SpectrumError, match="SIGNOFF_TEMP"):
        noise.main([str(tmp_path)], {})


def test_main_without_capacitance_record_fails(tmp_path):
    bench_files(tmp_path)
    (tmp_path / "noise_cap.dat").unlink()
    with pytest.raises(waves.RecordError):
        noise.main([str(tmp_path)], {"SIGNOFF_TEMP": "85"})


def test_main_without_operating_point_fails(tmp_path):
    frequency, density = single_pole(100e-9, 3.6e6)
    write_record(tmp_path / "noise.dat", {"frequency": frequency, "onoise_spectrum": density})
    with pytest.raises(waves.RecordError):
        noise.main([str(tmp_path)])
