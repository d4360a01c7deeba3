# ----------------------------------------------------------------------
# test_loop.py  crossover and phase margin on known loops
# ----------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from conftest import write_record
from gaucorr import loop, waves

CASES = Path(__file__).parent / "cases"


def delayed_integrator(unity, margin, points_per_decade=50):
    """Loop gain unity/(j f) * exp(-j 2 pi f tau): 0 dB exactly at unity."""
    frequency = np.logspace(3, 9, 6 * points_per_decade + 1)
    delay = (90 - margin) / (360 * unity)
    gain = unity / (1j * frequency) * np.exp(-2j * np.pi * frequency * delay)
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def one_pole(dc_gain, pole):
    frequency = np.logspace(1, 9, 401)
    gain = dc_gain / (1 + 1j * frequency / pole)
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))


@pytest.mark.parametrize("unity, margin", [(1e6, 60.0), (3.9e6, 76.0), (2e5, 35.0)])
def test_delayed_integrator_known_answer(unity, margin):
    crossover, found = loop.margin(*delayed_integrator(unity, margin))
    assert crossover == pytest.approx(unity, rel=2e-3)
    assert found == pytest.approx(margin, abs=0.2)


def test_one_pole_crosses_at_gain_bandwidth():
    crossover, found = loop.margin(*one_pole(1000, 1e3))
    assert crossover == pytest.approx(1e3 * np.sqrt(1000 ** 2 - 1), rel=2e-3)
    assert found == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(1000 ** 2 - 1))), abs=0.05)


def test_loop_positive_at_dc_reads_negative():
    frequency, gain, phase = one_pole(1000, 1e3)
    _, stable = loop.margin(frequency, gain, phase)
    _, found = loop.margin(frequency, gain, phase - 180)
    assert found == pytest.approx(stable - 180, abs=1e-9)
    assert found < 0


def test_rising_edge_is_not_the_crossover():
    frequency = np.logspace(3, 9, 601)
    gain = 40 - 40 * np.abs(np.log10(frequency) - 6)
    phase = -np.log10(frequency) * 20
    crossover, found = loop.margin(frequency, gain, phase)
    assert crossover == pytest.approx(1e7, rel=2e-3)
    assert found == pytest.approx(180 - 140, abs=0.05)


def test_first_fall_counts():
    frequency = np.logspace(3, 9, 601)
    gain = np.where(frequency < 1e5, 20.0, np.where(frequency < 1e6, -10.0, np.where(frequency < 1e7, 10.0, -20.0)))
    crossover, _ = loop.margin(frequency, gain, np.full_like(frequency, -90.0))
    assert 1e5 > crossover > 0.97e5


def test_loop_that_never_falls_through_zero_fails():
    frequency, gain, phase = one_pole(1000, 1e3)
    with pytest.raises(loop.MarginError, match="never falls"):
        loop.margin(frequency[:100], gain[:100], phase[:100])


def test_frequencies_out_of_order_fail():
    frequency, gain, phase = one_pole(1000, 1e3)
    with pytest.raises(loop.MarginError, match="rise"):
        loop.margin(frequency[::-1], gain, phase)


def test_record_round_trip(tmp_path):
    frequency, gain, phase = delayed_integrator(1e6, 60.0)
    path = write_record(tmp_path / "loop.dat", {"frequency": frequency, "loop_db": gain, "loop_deg": phase})
    crossover, found = loop.margin(*loop.read(path))
    assert crossover == pytest.approx(1e6, rel=2e-3)
    assert found == pytest.approx(60.0, abs=0.2)


def test_record_without_phase_fails(tmp_path):
    frequency, gain, _ = delayed_integrator(1e6, 60.0)
    path = write_record(tmp_path / "loop.dat", {"frequency": frequency, "loop_db": gain})
    with pytest.raises(waves.RecordError, match="lacks loop_deg"):
        loop.read(path)


@pytest.mark.parametrize("name", ["garbled_number.dat", "short_row.dat", "empty.dat"])
def test_broken_record_fails(name):
    with pytest.raises(waves.RecordError):
        loop.read(CASES / name)


def test_missing_record_fails(tmp_path):
    with pytest.raises(waves.RecordError, match="cannot read"):
        loop.read(tmp_path / "ctia_loop_reset.dat")
