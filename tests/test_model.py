import numpy as np
import pytest

from conftest import CASES, run_ngspice
from hipxo import model, model_bench
from hipxo.measure import MeasurementError

W = 2 * np.pi * 50e6
CRYSTAL = model.Crystal(lm=3.3773e-3, cm=3e-15, rm=80.0, c0=1.5e-12, lead=25e-9)
BENCH_CRYSTAL = CASES.parent.parent / "benches" / "crystal.sp"


# worked example of Section III of A Novel Triple Inverter Design for CMOS Clocks and Oscillators:
# gm1 = gm2 = 1.3 mS, ro1 = ro2 = 17 kohm, gm3 = 3.9 mS, RF = 5 kohm

def test_worked_example():
    assert model.first_gain(17e3, 5e3) == pytest.approx(-1.29, abs=0.01)
    assert model.center_gain(1.3e-3, 17e3, 5e3) == pytest.approx(-4.25, abs=0.01)
    assert model.ticf_transconductance(1.3e-3, 5e3, 3.9e-3) == pytest.approx(21e-3, rel=0.03)
    assert model.first_gain(17e3, 5e3) * model.center_gain(1.3e-3, 17e3, 5e3) * 3.9e-3 == pytest.approx(
        model.ticf_transconductance(1.3e-3, 5e3, 3.9e-3), rel=1e-9)


def test_worked_example_with_admittances():
    # at low frequency, with ro1 far above Zin2, the admittance form gives equations (4), (9) and (12)
    example = model.Ticf(gm1=1.3e-3, gm2=1.3e-3, gm3=3.9e-3, ya=1e-9, yb=1 / 17e3, yf=1 / 5e3,
                         y_in=0, y_out=0, y_bias=0)
    assert model.stage2_gain(example) == pytest.approx(-4.25, abs=0.01)
    assert 1 / model.stage2_input_admittance(example) == pytest.approx(
        model.center_input_impedance(1.3e-3, 17e3, 5e3), rel=0.05)
    assert model.stage1_gain(example).real == pytest.approx(-1.29, rel=0.05)
    assert model.transconductance(example).real == pytest.approx(21e-3, rel=0.06)

    # a finite ro1 loads node a and lowers the first stage's gain
    loaded = model.Ticf(**{**example.__dict__, "ya": 1 / 17e3})
    assert abs(model.stage1_gain(loaded)) < abs(model.stage1_gain(example)) * 0.97


def test_cf_pole_lags_gm():
    base = dict(gm1=2.5e-3, gm2=2.5e-3, gm3=7.5e-3, ya=1e-4, yb=1e-4, y_in=0, y_out=0, y_bias=0)
    plain = model.Ticf(yf=1 / 4e3, **base)
    with_cf = model.Ticf(yf=1 / 4e3 + 1j * W * 150e-15, **base)
    assert np.angle(model.transconductance(plain)) == pytest.approx(0, abs=1e-9)
    assert np.angle(model.transconductance(with_cf)) < -0.05


# Pierce network

def ideal_amplifier(gm, g_out=0.0):
    return np.array([[0, 0], [gm, g_out]], dtype=complex)


def test_pierce_against_closed_form():
    short_lead = model.Crystal(lm=CRYSTAL.lm, cm=CRYSTAL.cm, rm=80, c0=1.5e-12, lead=1e-15)
    for gm in (5e-3, 20e-3, 80e-3):
        rneg = model.negative_resistance(W, ideal_amplifier(gm), model.load_capacitors(W, 24e-12, 12e-12), short_lead)
        assert rneg == pytest.approx(model.pierce_closed_form(gm, 1.5e-12, 24e-12, 12e-12, W), rel=1e-5)
    assert model.pierce_closed_form(20e-3, 0, 24e-12, 12e-12, W) == pytest.approx(-20e-3 / (W ** 2 * 24e-12 * 12e-12))


def test_pierce_swapped_loads_differ():
    amplifier = ideal_amplifier(30e-3, g_out=1 / 2.6e3)
    first = model.negative_resistance(W, amplifier, model.load_capacitors(W, 24e-12, 12e-12), CRYSTAL)
    second = model.negative_resistance(W, amplifier, model.load_capacitors(W, 12e-12, 24e-12), CRYSTAL)
    assert first < 0 and second < 0
    assert abs(first - second) > 0.05 * abs(first)


def test_steady_gm_scale():
    t = model.Ticf(gm1=2.5e-3, gm2=2.5e-3, gm3=7.5e-3, ya=1e-4, yb=1e-4, yf=1 / 4e3, y_in=0,
                   y_out=1 / 3e3, y_bias=0)
    load = model.load_capacitors(W, 24e-12, 12e-12)
    scale = model.steady_gm_scale(W, t, load, CRYSTAL)
    assert 0 < scale < 1
    gm = scale * model.transconductance(t)
    assert model.negative_resistance(W, model.amplifier_admittance(t, gm), load, CRYSTAL) == pytest.approx(-80, rel=1e-6)


# amplitude and envelope

def test_steady_amplitude():
    amplitudes = np.array([0.01, 0.03, 0.1, 0.3])
    rneg = -8.0 / amplitudes
    assert model.steady_amplitude(amplitudes, rneg, 80) == pytest.approx(0.1)
    assert model.steady_amplitude(amplitudes, rneg, 40) == pytest.approx(0.2, rel=0.25)
    with pytest.raises(model.ModelError):
        model.steady_amplitude(amplitudes, rneg, 1000)
    with pytest.raises(model.ModelError):
        model.steady_amplitude(amplitudes, rneg, 10)


def test_envelope_against_exponential():
    amplitudes = np.array([1e-3, 1.0])
    t, curve_t, curve_a = model.envelope(1e-7, 0.03, amplitudes, [-500, -500], CRYSTAL)
    tau = 2 * CRYSTAL.lm / (500 - CRYSTAL.rm)
    assert t == pytest.approx(tau * np.log(0.03 / 1e-7), rel=1e-9)
    assert curve_a == pytest.approx(1e-7 * np.exp(curve_t / tau), rel=1e-6)


def test_envelope_stalls():
    with pytest.raises(model.ModelError):
        model.envelope(1e-7, 0.03, [1e-3, 1e-2, 1.0], [-500, -60, -40], CRYSTAL)


def test_thermal_amplitude():
    # sqrt(kT/Lm) is 1.1 nA rms at 27 C, 1.57 nA peak
    assert model.thermal_amplitude(CRYSTAL, 27, 1.0) == pytest.approx(1.566e-9, rel=2e-3)


def test_qualified_time():
    assert model.qualified_time(2e-6, 70e-6, 1028, 50e6) == pytest.approx(92.56e-6)


# pulling

def test_pulling_against_series_resonance():
    def frequency(added):
        c1, c2 = 24e-12 + added[0], 12e-12 + added[1]
        return model.oscillation_frequency(
            CRYSTAL, lambda w: 1 / (1j * w * CRYSTAL.c0 + 1 / (1 / (1j * w * c1) + 1 / (1j * w * c2))))
    cl = 8e-12
    expected = CRYSTAL.series_resonance * (1 + CRYSTAL.cm / (2 * (CRYSTAL.c0 + cl)))
    assert frequency(np.zeros(2)) == pytest.approx(expected, rel=2e-8)
    for node in (0, 1):
        assert model.pulling(frequency, node) == pytest.approx(
            model.series_resonance_pulling(CRYSTAL, 24e-12, 12e-12, node), rel=0.01)
    assert model.series_resonance_pulling(CRYSTAL, 24e-12, 12e-12, 0) == pytest.approx(-1.85, abs=0.01)
    assert model.series_resonance_pulling(CRYSTAL, 24e-12, 12e-12, 1) == pytest.approx(-7.39, abs=0.01)


def test_bench_crystal():
    crystal = model.read_crystal(BENCH_CRYSTAL, 0)
    assert crystal.series_resonance == pytest.approx(50e6, rel=1e-9)
    assert crystal.lm == pytest.approx(CRYSTAL.lm, rel=1e-4)
    assert (crystal.cm, crystal.rm, crystal.c0, crystal.lead) == pytest.approx((3e-15, 80, 1.5e-12, 25e-9))

    # 25 mhz, cm 4 ff, so lm 10.13 mh
    crystal = model.read_crystal(BENCH_CRYSTAL, 1)
    assert crystal.series_resonance == pytest.approx(25e6, rel=1e-9)
    assert crystal.lm == pytest.approx(10.13e-3, rel=1e-3)
    assert (crystal.cm, crystal.rm, crystal.c0, crystal.lead) == pytest.approx((4e-15, 80, 2e-12, 25e-9))


def crystal_file(tmp_path, old, new):
    text = BENCH_CRYSTAL.read_text()
    assert old in text
    path = tmp_path / "crystal.sp"
    path.write_text(text.replace(old, new))
    return path


def test_crystal_missing_value(tmp_path):
    with pytest.raises(MeasurementError, match="xtal_cm"):
        model.read_crystal(crystal_file(tmp_path, ".param xtal_cm", "* .param xtal_cm"), 0)
    with pytest.raises(MeasurementError, match="lead"):
        model.read_crystal(crystal_file(tmp_path, "llead e xo", "* llead e xo"), 1)
    with pytest.raises(MeasurementError, match="does not exist"):
        model.read_crystal(tmp_path / "none.sp", 0)


@pytest.mark.parametrize("old, new", [
    ("{range == 1 ? 25e6 : 50e6}", "{range == 1 ? 25e6 : 2*25e6}"),
    ("{range == 1 ? 25e6 : 50e6}", "{range > 0 ? 25e6 : 50e6}"),
    ("{range == 1 ? 4f : 3f}", "{range == 1 ? 4f : 3f} xtal_q=1"),
    (".param xtal_c0", ".param xtal_fs = 50e6\n.param xtal_c0"),
    ("rm m2 m3 80", "rm m2 m3 {rm}"),
])
def test_crystal_garbled(tmp_path, old, new):
    with pytest.raises(MeasurementError):
        model.read_crystal(crystal_file(tmp_path, old, new), 0)


def test_crystal_plain_values(tmp_path):
    path = crystal_file(tmp_path, "{range == 1 ? 25e6 : 50e6}", "20meg")
    assert model.read_crystal(path, 1).series_resonance == pytest.approx(20e6, rel=1e-9)


# Leeson

def test_leeson():
    kt = model.BOLTZMANN * 300.15
    # F of 10 dB, 1 mW, half bandwidth ten times the offset, no flicker
    expected = 10 * np.log10(0.5 * 10 * kt / 1e-3 * 101)
    assert model.leeson(1e3, 50e6, 50e6 / 2e4, 10, 1e-3, 0, 27) == pytest.approx(expected, abs=1e-9)
    assert model.leeson(1e3, 50e6, 50e6 / 2e4, 10, 1e-3, 1e3, 27) == pytest.approx(expected + 10 * np.log10(2))
    assert model.leeson(1e3, 50e6, 1e9, 1, 1e-3, 0, 27) == pytest.approx(10 * np.log10(0.5 * kt / 1e-3), abs=1e-3)


def test_noise_factor_and_corner():
    kt = model.BOLTZMANN * 300.15
    assert model.noise_factor(np.sqrt(4 * kt * 80), 80, 27) == pytest.approx(2)
    freq = np.geomspace(1e2, 1e10, 81)
    noise = np.sqrt(1e-17 * (1 + 1e5 / freq + (freq / 1e9) ** 2))
    assert model.flicker_corner(freq, noise) == pytest.approx(1e5, rel=0.05)

    # still falling at the sweep's end, so no floor is seen
    with pytest.raises(model.ModelError):
        model.flicker_corner(freq, np.sqrt(1e-17 * (1 + 1e5 / freq)))


# the bench's readers

@pytest.fixture(scope="module")
def ports(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ports")
    run_ngspice(folder, (CASES / "model_ports.sp").read_text(), writes_raw=True)
    return folder


def test_admittances_and_ticf(ports):
    y, load = model_bench.admittances(ports, "out.raw", 50e6)
    yf = 1 / 4e3 + 1j * W * 150e-15
    t = model_bench.ticf(y)
    assert t.gm1 == pytest.approx(2.5e-3, rel=1e-3)
    assert t.gm2 == pytest.approx(2.4e-3, rel=1e-3)
    assert t.gm3 == pytest.approx(7.5e-3, rel=1e-3)
    assert t.yf == pytest.approx(yf, rel=1e-3)
    assert t.ya == pytest.approx(1 / 10e3 + 1j * W * 200e-15, rel=1e-3)
    assert t.yb == pytest.approx(1 / 8e3 + 1j * W * 600e-15, rel=1e-3)
    assert t.y_bias == pytest.approx(1 / 500e3, rel=1e-3)
    assert t.y_in == pytest.approx(1j * W * 250e-15, rel=1e-3)
    assert t.y_out == pytest.approx(1 / 3e3 + 1j * W * 190e-15, rel=1e-3)
    assert load == pytest.approx(np.array([[1 / 100e3 + 1j * W * 24e-12, 0], [0, 1j * W * 12e-12]]), rel=1e-3, abs=1e-12)


def test_truncated_admittances(ports, tmp_path):
    data = (ports / "out.raw").read_bytes()
    (tmp_path / "model_ac.raw").write_bytes(data[:len(data) * 2 // 3])
    with pytest.raises(MeasurementError):
        model_bench.admittances(tmp_path, "model_ac.raw", 50e6)


def test_missing_output(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.admittances(tmp_path, "model_ac.raw", 50e6)


def test_wrong_frequency(ports):
    with pytest.raises(MeasurementError, match="no point"):
        model_bench.admittances(ports, "out.raw", 40e6)


def test_noise_log_needs_sparse(tmp_path):
    with pytest.raises(MeasurementError, match="sparse"):
        model_bench.noise(tmp_path, "Matrix solver:\n  KLU\n", 50e6)


def test_core_current():
    assert model_bench.core_current("idd_core_ma = 1.1827152438e+00\n", "model_ac") == pytest.approx(1.1827152438)
    assert model_bench.core_current("idd_core_ma = 1.86e-02\n", "model_ac") == pytest.approx(0.0186)
    with pytest.raises(MeasurementError, match="not running"):
        model_bench.core_current("idd_core_ma = 3.1e-09\n", "model_noise")
    with pytest.raises(MeasurementError, match="prints no"):
        model_bench.core_current("Error: no such vector vddcore#branch\n", "model_noise")


def test_fundamental():
    t = np.linspace(0, 200e-9, 20001)
    v = 0.3 * np.sin(2 * np.pi * 50e6 * t - 0.5) + 0.1 * np.sin(2 * np.pi * 150e6 * t) + 0.4
    value = model_bench.fundamental(t, v, 50e6, 4)
    assert abs(value) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(value) == pytest.approx(-0.5 - np.pi / 2, abs=1e-3)
    with pytest.raises(MeasurementError):
        model_bench.fundamental(t, v, 50e6, 20)


def test_show_rejects_nan(capsys):
    with pytest.raises(MeasurementError):
        model_bench.show("rneg_model_ohm", float("nan"))
    model_bench.show("rneg_model_ohm", -1258.04)
    assert capsys.readouterr().out == "rneg_model_ohm = -1258.04\n"


def test_crystal_range(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param range=1.0\n")
    monkeypatch.setenv("SIGNOFF_RANGE", "1.0")
    assert model_bench.crystal_range(header) == (1, 25e6)
    monkeypatch.setenv("SIGNOFF_RANGE", "0")
    with pytest.raises(MeasurementError, match="header"):
        model_bench.crystal_range(header)
    monkeypatch.delenv("SIGNOFF_RANGE")
    header.write_text(".temp 27\n.param vdd=1.2\n")
    assert model_bench.crystal_range(header) == (0, 50e6)


def test_deck_takes_the_range(tmp_path):
    # a deck's own .param range=0 comes after the header and would win, so it must be rewritten
    path = model_bench.write_deck("model_noise", tmp_path, "header.spice", "cells.spice", {"range": 1, "freq": 25e6})
    lines = path.read_text().splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert [line for line in lines if line.lower().startswith(".param range")] == [".param range=1"]
    assert "let freq = 25000000" in lines
    assert any(line.startswith(".param xtal_c0") for line in lines)
    with pytest.raises(MeasurementError, match="range"):
        model_bench.write_deck("model_gm", tmp_path, "header.spice", "cells.spice", {"range": 1})
