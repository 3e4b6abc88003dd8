import numpy as np
import pytest

from hipxo.measure import MeasurementError, large_signal_resistance, mean

F = 50e6
L = 3.3773e-3


def branch(resistance, cycles=20, points=400):
    t = np.linspace(0, cycles / F, cycles * points + 1)
    i = 2.3e-3 * np.sin(2 * np.pi * F * t)
    v = resistance * i + L * 2 * np.pi * F * 2.3e-3 * np.cos(2 * np.pi * F * t)
    return t, v, i


def test_resistor_branch_reads_its_resistance_negated():
    t, v, i = branch(80)
    assert large_signal_resistance(t, v, i, 2 / F, 12 / F) == pytest.approx(-80, rel=1e-4)


def test_sign_and_scale_are_caught():
    t, v, i = branch(80)
    assert large_signal_resistance(t, -v, i, 2 / F, 12 / F) == pytest.approx(80, rel=1e-4)
    t, v, i = branch(160)
    assert large_signal_resistance(t, v, i, 2 / F, 12 / F) == pytest.approx(-160, rel=1e-4)


def test_drive_power_of_a_sine():
    t, _, i = branch(80)
    assert 80 * mean(t, i ** 2, 2 / F, 12 / F) == pytest.approx(80 * 2.3e-3 ** 2 / 2, rel=1e-4)


def test_no_current_or_bad_window_fails():
    t, v, i = branch(80)
    with pytest.raises(MeasurementError):
        large_signal_resistance(t, v, np.zeros_like(i), 2 / F, 12 / F)
    with pytest.raises(MeasurementError):
        large_signal_resistance(t, v, i, 12 / F, 40 / F)
    i[5] = np.nan
    with pytest.raises(MeasurementError):
        mean(t, i, 2 / F, 12 / F)
