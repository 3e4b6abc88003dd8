import importlib.util
import json
from pathlib import Path

import pytest

from conftest import CASES

SCRIPT = Path(__file__).parent.parent / "scripts" / "datasheet.py"
loader = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(loader)
loader.loader.exec_module(datasheet)
DatasheetError = datasheet.DatasheetError

CASE = CASES / "datasheet"
SPECS = [
    {"name": "rneg", "figure": "rneg.rneg_ohm", "max": -400, "unit": "Ohm",
     "about": "Negative resistance at 50 MHz (transistors)"},
    {"name": "slack", "figure": "flow.setup_slack_ns", "min": 0, "unit": "ns"},
    {"name": "duty", "figure": "duty.duty_pct", "min": 45, "max": 55, "unit": "%"},
]


def config(corners=("tt", "slow", "fast"), specs=SPECS):
    return {"name": "demo", "corners": list(corners), "spec": specs, "cell": []}


def table(configuration, values=None):
    values = datasheet.read_values(CASE / "values.csv") if values is None else values
    lines = datasheet.characteristics(configuration, values, lambda spec, measured: "bench")
    return {line.name: line for line in lines}


def reversed_values(tmp_path):
    header, *rows = (CASE / "values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join([header] + rows[::-1]) + "\n")
    return datasheet.read_values(path)


# worst corner

@pytest.mark.parametrize("corners", [("tt", "slow", "fast"), ("fast", "slow", "tt")])
@pytest.mark.parametrize("flip", [False, True])
def test_worst_corner(tmp_path, corners, flip):
    lines = table(config(corners), reversed_values(tmp_path) if flip else None)
    assert (lines["rneg"].worst, lines["rneg"].where, lines["rneg"].typical) == ("-900", "slow", "-1200")
    assert (lines["slack"].worst, lines["slack"].where) == ("1.25", "slow")
    assert (lines["duty"].worst, lines["duty"].where) == ("48.8", "fast")
    assert {line.status for line in lines.values()} == {"met"}
    assert lines["rneg"].about == "Negative resistance at 50 MHz"


@pytest.mark.parametrize("spec, better, worse", [
    ({"name": "rneg", "max": -400}, ("tt", -1200.0), ("slow", -900.0)),
    ({"name": "slack", "min": 0}, ("tt", 3.5), ("slow", 1.25)),
])
def test_worst_in_both_orders(spec, better, worse):
    assert datasheet.worst(spec, [better, worse]) == worse
    assert datasheet.worst(spec, [worse, better]) == worse


def test_missed_and_stretch_rows():
    specs = [{**SPECS[0], "max": -1000}, *SPECS[1:], {"name": "noise", "figure": "model.pn_dbc", "max": -135,
                                                      "unit": "dBc/Hz", "stretch": True}]
    lines = table(config(specs=specs))
    assert lines["rneg"].status == "missed"
    assert lines["noise"].status == "stretch, not measured"


# missing and unexpected values

def test_missing_row_fails():
    specs = SPECS + [{"name": "wake", "figure": "wake.bias_err_pct", "max": 5, "unit": "%"}]
    with pytest.raises(DatasheetError, match="no value for rows wake"):
        table(config(specs=specs))


def test_missing_corner_fails():
    with pytest.raises(DatasheetError, match="rneg has no value at hot"):
        table(config(("tt", "slow", "fast", "hot")))


def test_row_not_in_configuration_fails():
    with pytest.raises(DatasheetError, match="rows duty"):
        table(config(specs=SPECS[:2]))


# strict parsers

def test_post_log():
    figures = datasheet.read_figures(CASE / "post.log")
    assert figures["drive_uw"] == 202.38
    assert figures["rneg_large_ohm"] == -81.062


@pytest.mark.parametrize("line", ["duty_pct = 49.6x", "freq_mhz 49.99", "idd_ma = nan", "drive_uw = 202.38",
                                  "note: settled after 40 us"])
def test_garbled_post_log_fails(tmp_path, line):
    path = tmp_path / "post.log"
    path.write_text((CASE / "post.log").read_text() + line + "\n")
    with pytest.raises(DatasheetError, match="post.log:9"):
        datasheet.read_figures(path)


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASE / "values.csv").read_text() + "rneg,hot,-1.2k,Ohm,layout\n")
    with pytest.raises(DatasheetError, match="values.csv:11"):
        datasheet.read_values(path)


def test_model():
    model = datasheet.read_model(CASE / "model.json")
    assert model["pulling_ppm"][1][0] == 4.3


@pytest.mark.parametrize("key", ["threshold_v", "envelope_v", "pulling_ppm"])
def test_broken_model_fails(tmp_path, key):
    model = json.loads((CASE / "model.json").read_text())
    if isinstance(model[key], list):
        model[key] = model[key][:-1]
    else:
        del model[key]
    path = tmp_path / "model.json"
    path.write_text(json.dumps(model))
    with pytest.raises(DatasheetError, match=key):
        datasheet.read_model(path)


def test_mismatch_log(tmp_path):
    lines = ["duty tt: duty_pct=49.654, freq_mhz=49.99",
             "duty tt mismatch: duty_pct=49.239..49.922(sigma 0.2), freq_mhz=49.99..49.991(sigma 0.000338)",
             "row duty_mismatch, met on the schematic: 49.2391 % (at least 45, at most 55) at tt sample 5; "
             "20 values from 49.239 to 49.922",
             "Not a sign-off. Schematic of hipxo_bias; runs in build/signoff/duty-mismatch/spec"]
    path = tmp_path / "duty-mismatch.log"
    path.write_text("\n".join(lines) + "\n")
    assert datasheet.read_mismatch_log(path) == ({"tt": 49.654}, {"tt": (49.239, 49.922, 0.2)}, 20)

    path.write_text("\n".join(lines + ["duty ss_cold mismatch: duty_pct=49.8..(sigma 0.3)"]) + "\n")
    with pytest.raises(DatasheetError, match="duty-mismatch.log:5"):
        datasheet.read_mismatch_log(path)
