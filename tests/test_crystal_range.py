import pytest

from hipxo import measure, post


@pytest.mark.parametrize("value, frequency", [(None, 50e6), ("0", 50e6), ("1", 25e6), ("1.0", 25e6), ("0.0", 50e6)])
def test_frequency_of_each_range(monkeypatch, value, frequency):
    if value is None:
        monkeypatch.delenv("SIGNOFF_RANGE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_RANGE", value)
    assert post.crystal_frequency() == frequency


@pytest.mark.parametrize("value", ["2", "0.5", "one", ""])
def test_unknown_range_fails(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_RANGE", value)
    with pytest.raises(measure.MeasurementError):
        post.crystal_frequency()
