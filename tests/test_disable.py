import numpy as np
import pytest

from hipxo.measure import MeasurementError
from hipxo.post import analysis_seconds, reference_edge, stop_times

VDD = 1.2
PERIOD = 40e-9
STEP = 0.05e-9


def square(t, period, start, stop, high=0.5):
    """A clock of the given period whose pulses start from `start` on and end by `stop`."""
    phase = np.mod(t - start, period) / period
    running = (t >= start) & (t < stop)
    return np.where(running & (phase < high), VDD, 0.0)


def level_until(t, when):
    return np.where(t < when, VDD, 0.0)


@pytest.fixture
def stop_run():
    """en falls at 205 ns; clk pulses every 40 ns from 20 ns and stops after the pulse of 300 ns,
    which ends at 320 ns; on falls at 320.5 ns."""
    t = np.arange(0, 500e-9, STEP)
    return t, level_until(t, 205e-9), level_until(t, 320.5e-9), square(t, PERIOD, 20e-9, 330e-9)


def test_stop_times_of_a_known_stop(stop_run):
    fall, off, end = stop_times(*stop_run, VDD)
    assert fall == pytest.approx(205e-9, abs=STEP)
    assert off == pytest.approx(320.5e-9, abs=STEP)
    assert end == pytest.approx(320e-9, abs=STEP)


def test_last_pulse_before_en(stop_run):
    t, en, on, clk = stop_run
    clk = square(t, PERIOD, 20e-9, 175e-9)
    fall, _, end = stop_times(t, en, on, clk, VDD)
    assert end == pytest.approx(160e-9, abs=STEP)
    assert end < fall


def test_stop_that_fails_is_an_error(stop_run):
    t, en, on, clk = stop_run
    with pytest.raises(MeasurementError, match="on does not fall"):
        stop_times(t, en, np.full(t.size, VDD), clk, VDD)
    with pytest.raises(MeasurementError, match="on does not fall"):
        stop_times(t, en, level_until(t, 100e-9), clk, VDD)
    with pytest.raises(MeasurementError, match="en never falls"):
        stop_times(t, np.full(t.size, VDD), on, clk, VDD)
    with pytest.raises(MeasurementError, match="not low at the end"):
        stop_times(t, en, on, np.where(t > 400e-9, VDD, clk), VDD)


def test_garbled_waveform_fails(stop_run):
    t, en, on, clk = stop_run
    clk = clk.copy()
    clk[100] = np.nan
    with pytest.raises(MeasurementError):
        stop_times(t, en, on, clk, VDD)
    with pytest.raises(MeasurementError):
        stop_times(t[:-10], en, on, clk, VDD)


def test_reference_edge_is_the_last_with_a_period_to_spare():
    t = np.arange(0, 300e-9, STEP)
    clk_raw = square(t, PERIOD, 12e-9, 1)
    assert reference_edge(t, clk_raw, VDD, PERIOD, 120e-9, 200e-9) == pytest.approx(132e-9, abs=STEP)
    assert reference_edge(t, clk_raw, VDD, PERIOD, 120e-9, 213e-9) == pytest.approx(172e-9, abs=STEP)


def test_no_reference_edge_fails():
    t = np.arange(0, 300e-9, STEP)
    with pytest.raises(MeasurementError):
        reference_edge(t, square(t, PERIOD, 12e-9, 100e-9), VDD, PERIOD, 120e-9, 200e-9)

    # pulses that never reach the low rail give no full-swing edge
    runts = 0.3 * VDD + 0.7 * square(t, PERIOD, 12e-9, 1)
    with pytest.raises(MeasurementError):
        reference_edge(t, runts, VDD, PERIOD, 120e-9, 200e-9)


def test_analysis_seconds(tmp_path):
    log = tmp_path / "case.log"
    log.write_text("No. of Data Rows : 6358\nTotal analysis time (seconds) = 21.3924\n")
    assert analysis_seconds(log) == pytest.approx(21.3924)


@pytest.mark.parametrize("text", ["", "Total analysis time (seconds) = 1\n" * 2,
                                  "Total analysis time (seconds) = fast\n"])
def test_missing_or_garbled_analysis_time_fails(tmp_path, text):
    log = tmp_path / "case.log"
    log.write_text(text)
    with pytest.raises((MeasurementError, ValueError)):
        analysis_seconds(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        analysis_seconds(tmp_path / "none.log")
