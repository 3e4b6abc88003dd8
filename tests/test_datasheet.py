import importlib.util
import json
import shutil
from itertools import product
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
    assert datasheet.read_mismatch_log(path) == ({("tt", 0): 49.654}, {("tt", 0): (49.239, 49.922, 0.2)}, 20)

    path.write_text("\n".join(lines + ["duty ss_cold mismatch: duty_pct=49.8..(sigma 0.3)"]) + "\n")
    with pytest.raises(DatasheetError, match="duty-mismatch.log:5"):
        datasheet.read_mismatch_log(path)


# both crystal ranges

RANGE_CONFIG = CASE / "signoff" / "hipxo.toml"
CORNERS = ("tt", "slow", "fast")


def range_table(values=None):
    configuration = datasheet.load_config(RANGE_CONFIG.relative_to(CASE), CASE)
    values = datasheet.read_values(CASE / "values_range.csv") if values is None else values
    return table(configuration, values)


def test_where_of_rows_with_conditions():
    where = datasheet.expected_where
    assert where({"at": {"range": 1}}, CORNERS) == ["tt range=1", "slow range=1", "fast range=1"]
    assert where({"corners": ["tt"], "at": {"range": [0, 1], "cpad": 2e-12}}, CORNERS) == [
        "tt cpad=2e-12 range=0", "tt cpad=2e-12 range=1"]
    assert where({"samples": 2, "at": {"range": 1}}, CORNERS) == ["tt range=1 sample 1", "tt range=1 sample 2"]
    assert datasheet.run_folder("tt cpad=2e-12 range=0") == "tt_cpad_2e-12_range_0"
    assert datasheet.run_folder("ff_hot range=1.0") == "ff_hot_range_1.0"


@pytest.mark.parametrize("where", ["tt range", "tt range=1 range=0", "tt, range=1", "range=1"])
def test_garbled_where_fails(where):
    with pytest.raises(DatasheetError, match="row demo"):
        datasheet.parse_where(where, "row demo")


@pytest.mark.parametrize("flip", [False, True])
def test_range_rows(tmp_path, flip):
    if flip:
        header, *rows = (CASE / "values_range.csv").read_text().splitlines()
        path = tmp_path / "values.csv"
        path.write_text("\n".join([header] + rows[::-1]) + "\n")
    lines = range_table(datasheet.read_values(path) if flip else None)
    found = {name: (line.typical, line.worst, line.where) for name, line in lines.items()}
    assert found["rneg"] == ("-1244.3", "-1050.2", "slow")
    assert found["rneg_range1"] == ("-1409", "-1182.5", "slow range=1")
    assert found["duty_range1"] == ("48.581", "47.903", "fast range=1")
    assert found["power_down_range1"] == ("0.013", "0.66", "fast range=1")
    assert found["rneg_pads"] == ("-1464.7 to -1208.9", "-1012.3", "slow cpad=2e-12 range=0")
    assert found["disable_glitches"] == ("0", "0", "tt range=0")
    assert lines["rneg_range1"].about == "Range 1: negative resistance at 25 MHz"


@pytest.mark.parametrize("spec, better, worse", [
    ({"name": "rneg_range1", "max": -400}, ("tt range=1", -1409.0), ("ff_hot range=1", -1182.5)),
    ({"name": "duty_range1", "min": 45, "max": 55}, ("tt range=1", 48.581), ("fast range=1", 47.903)),
    ({"name": "duty_range1", "min": 45, "max": 55}, ("tt range=1", 51.2), ("fast range=1", 53.9)),
])
def test_range_worst_in_both_orders(spec, better, worse):
    assert datasheet.worst(spec, [better, worse]) == worse
    assert datasheet.worst(spec, [worse, better]) == worse


@pytest.mark.parametrize("line, message", [
    ("rneg_range1,slow range=1", "rneg_range1 has no value at slow range=1"),
    ("rneg_pads,fast cpad=2e-12 range=1", "rneg_pads has no value at fast cpad=2e-12 range=1"),
])
def test_missing_range_value_fails(tmp_path, line, message):
    text = (CASE / "values_range.csv").read_text()
    kept = [row for row in text.splitlines() if not row.startswith(line + ",")]
    assert len(kept) == len(text.splitlines()) - 1
    path = tmp_path / "values.csv"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(DatasheetError, match=message):
        range_table(datasheet.read_values(path))


def test_value_at_range_not_asked_for_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASE / "values_range.csv").read_text() + "rneg_range1,tt range=0,-1244.3,Ohm,schematic\n")
    with pytest.raises(DatasheetError, match="rneg_range1 has a value at tt range=0"):
        range_table(datasheet.read_values(path))


def test_mismatch_log_at_both_ranges(tmp_path):
    nominal, spread, count = datasheet.read_mismatch_log(CASE / "duty-mismatch.log")
    assert count == 120
    assert set(nominal) == set(spread) == {(corner, number) for corner in CORNERS for number in (0, 1)}
    assert nominal["fast", 1] == 47.903
    assert spread["tt", 1] == (48.102, 49.017, 0.24)
    assert spread["tt", 0] == (49.239, 49.922, 0.2)


def test_mismatch_log_with_a_figure_that_every_sample_shares(tmp_path):
    label = "duty tt range=1.0 mismatch: "
    lines = [text for text in (CASE / "duty-mismatch.log").read_text().splitlines() if not text.startswith(label)]
    path = tmp_path / "duty-mismatch.log"
    path.write_text("\n".join(lines + [label + "duty_pct=48.552..48.962(sigma 0.127), freq_mhz=25.001"]) + "\n")
    assert datasheet.read_mismatch_log(path)[1]["tt", 1] == (48.552, 48.962, 0.127)
    path.write_text("\n".join(lines + [label + "duty_pct=48.7, freq_mhz=25.001"]) + "\n")
    assert datasheet.read_mismatch_log(path)[1]["tt", 1] == (48.7, 48.7, 0.0)


@pytest.mark.parametrize("line, message", [
    ("duty tt: duty_pct=49.654", "duty at tt, range 0 is given twice"),
    ("duty tt range=2.0: duty_pct=49.654", "range 2.0 is not one of 0, 1"),
    ("duty tt cpad=2e-12 range=0.0: duty_pct=49.654", "not a corner and a range"),
    ("duty tt range=1.0 mismatch: 2 of 20 runs failed: no line 'duty_pct = number' was printed",
     "unreadable ranges"),
    ("duty fast range=1.0: duty_pct=none, freq_mhz=24.998", "'none' is not a number"),
])
def test_garbled_mismatch_log_fails(tmp_path, line, message):
    # the line takes the place of the log's own line for its corner and range
    label = line.split(": ")[0] + ": "
    lines = [text for text in (CASE / "duty-mismatch.log").read_text().splitlines() if not text.startswith(label)]
    path = tmp_path / "duty-mismatch.log"
    path.write_text("\n".join(lines + [line]) + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_mismatch_log(path)


# a sign-off tree of the case configuration, with the run folders that its rows ask for

def make_tree(root):
    shutil.copytree(CASE / "signoff", root / "signoff")
    (root / "runs").mkdir()
    shutil.copy(CASE / "duty-mismatch.log", root / "runs")
    shutil.copy(CASE / "c0-sweep.log", root / "runs")
    spec_folder = root / "build" / "hipxo" / "spec"
    spec_folder.mkdir(parents=True)
    shutil.copy(CASE / "values_range.csv", spec_folder / "values.csv")
    core = root / "build" / "hipxo_core" / "spec"
    core.mkdir(parents=True)
    (core / "values.csv").write_text("row,where,value,unit,netlist\n"
                                     + "".join(f"rneg,{corner},-1200,Ohm,layout\n" for corner in CORNERS))

    configuration = datasheet.load_config("signoff/hipxo.toml", root)
    values = datasheet.read_values(spec_folder / "values.csv")
    for spec in configuration["spec"]:
        bench = spec["figure"].split(".")[0]
        for where in datasheet.expected_where(spec, CORNERS):
            folder = spec_folder / bench / datasheet.run_folder(where)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(".subckt hipxo_core vdd vss xi xo\n.ends\n")
            if bench == "idle":
                value = values[spec["name"]][where][0]
                (folder / "run.log").write_text(f"Note: no compatibility mode selected!\nipd_ua = {value:g}\n")

    # each duty run prints what its line in the mismatch log gives
    for text in (CASE / "duty-mismatch.log").read_text().splitlines():
        if text.startswith("duty ") and " mismatch: " not in text:
            where, figures = text[len("duty "):].split(": ")
            corner, number = where.split(" range=")
            folder = datasheet.run_folder(corner if number == "0.0" else f"{corner} range=1")
            post = figures.replace("=", " = ").replace(", ", "\n") + "\n"
            (spec_folder / "duty" / folder / "post.log").write_text(post)

    for corner, number in product(CORNERS, (0, 1)):
        folder = spec_folder / "model" / datasheet.run_folder(corner if number == 0 else f"{corner} range=1")
        suffix = "_range1" if number else ""
        model = json.loads((CASE / f"model{suffix}.json").read_text())
        (folder / "model.json").write_text(json.dumps(model | {"corner": corner}))
        shutil.copy(CASE / f"command{suffix}.log", folder / "command.log")
    return root / "build"


@pytest.fixture
def tree(tmp_path):
    return make_tree(tmp_path)


def test_datasheet_at_both_ranges(tree):
    text, pictures = datasheet.build("test run", tree, tree.parent)
    assert ".. list-table:: Figures at each corner, range 0, 50 MHz crystal" in text
    assert ".. list-table:: Figures at each corner, range 1, 25 MHz crystal" in text
    assert "   * - ``rneg_pads``" in text and "     - slow cpad=2e-12 range=0" in text
    assert "     - extracted core with schematic blocks" in text
    assert set(pictures) == {"datasheet_rneg.png", "datasheet_startup.png", "datasheet_pulling.png",
                             "datasheet_duty.png", "datasheet_c0.png"}
    assert "up to a C0 of 3.5 pF at range 0, 50 MHz crystal and beyond 4 pF at range 1" in text
    for data in pictures.values():
        assert data.startswith(b"\x89PNG") and len(data) < 80_000


def drop_line(path, name):
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(name + " ")]
    assert len(kept) == len(lines) - 1
    path.write_text("\n".join(kept) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda spec: shutil.rmtree(spec / "duty" / "slow_range_1"), "slow_range_1/post.log"),
    (lambda spec: shutil.rmtree(spec / "idle" / "fast_range_1"), "fast_range_1/run.log"),
    (lambda spec: (spec / "model" / "tt_range_1" / "model.json").unlink(), "tt_range_1/model.json"),
    (lambda spec: drop_line(spec / "duty" / "fast_range_1" / "post.log", "drive_uw"), "no drive_uw"),
    (lambda spec: drop_line(spec / "model" / "slow_range_1" / "command.log", "pulling_c2_ppm_per_pf"),
     "no pulling_c2_ppm_per_pf"),
    (lambda spec: drop_line(spec / "model" / "tt_range_1" / "command.log", "f_crystal_mhz"), "no f_crystal_mhz"),
    (lambda spec: shutil.copy(spec / "model" / "fast" / "model.json", spec / "model" / "fast_range_1"),
     "holds fast, range 0"),
])
def test_missing_range_run_fails(tree, change, message):
    change(tree / "hipxo" / "spec")
    with pytest.raises(DatasheetError, match=message):
        datasheet.build("test run", tree, tree.parent)


def test_missing_range_row_fails(tree):
    # model_agreement_range1 held at tt alone leaves no model run at range 1 elsewhere
    config = tree.parent / "signoff" / "hipxo.toml"
    config.write_text(config.read_text().replace('name = "model_agreement_range1"\n',
                                                 'name = "model_agreement_range1"\ncorners = ["tt"]\n'))
    values = tree / "hipxo" / "spec" / "values.csv"
    dropped = ("model_agreement_range1,slow", "model_agreement_range1,fast")
    values.write_text("\n".join(line for line in values.read_text().splitlines() if not line.startswith(dropped)) + "\n")
    with pytest.raises(DatasheetError, match="no row runs bench model at slow, range 1"):
        datasheet.build("test run", tree, tree.parent)


@pytest.mark.parametrize("drop, message", [
    ("range=1.0", "no samples at tt, range 1; slow, range 1; fast, range 1"),
    ("duty slow range=1.0 mismatch:", "no samples at slow, range 1"),
])
def test_mismatch_log_without_range_1_fails(tree, drop, message):
    log = tree.parent / "runs" / "duty-mismatch.log"
    lines = log.read_text().splitlines()
    log.write_text("\n".join(line for line in lines if not (line.startswith("duty ") and drop in line)) + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.build("test run", tree, tree.parent)


def test_mismatch_log_of_range_0_alone_fails(tree):
    log = tree.parent / "runs" / "duty-mismatch.log"
    log.write_text(log.read_text().replace("; 120 values from", "; 60 values from"))
    with pytest.raises(DatasheetError, match="60 samples, not 20 at each of 3 corners and 2 ranges"):
        datasheet.build("test run", tree, tree.parent)


def test_stale_mismatch_log_fails(tree):
    log = tree.parent / "runs" / "duty-mismatch.log"
    log.write_text(log.read_text().replace("range=1.0: duty_pct=47.903", "range=1.0: duty_pct=47.95"))
    with pytest.raises(DatasheetError, match="duty at fast, range 1 is 47.95"):
        datasheet.build("test run", tree, tree.parent)


def test_c0_log():
    corner, points = datasheet.read_c0_log(CASE / "c0-sweep.log")
    assert corner == "fast"
    assert points[0] == [(1.5, -990), (3.0, -500), (4.0, -300)]
    assert datasheet.largest_c0(points[0]) == pytest.approx(3.5)
    assert datasheet.largest_c0(points[1]) is None


def test_c0_beyond_the_limit_at_the_smallest_c0_fails():
    with pytest.raises(DatasheetError, match="already at 1.5 pF"):
        datasheet.largest_c0([(1.5, -300), (3.0, -200)])


@pytest.mark.parametrize("line, message", [
    ("rneg slow crystal_c0=2e-12 range=0.0: rneg_ohm=-900", "2 corners"),
    ("rneg fast range=0.0: rneg_ohm=-900", "not a corner, a crystal_c0 and a range"),
    ("rneg fast cpad=2e-12 crystal_c0=2e-12 range=0.0: rneg_ohm=-900", "adds pad capacitance"),
    ("rneg fast crystal_c0=2e-12 range=0.0: gm_ms=100", "no rneg_ohm"),
    ("rneg fast crystal_c0=2e-12 range=0.0 rneg_ohm=-900", "unexpected line"),
])
def test_garbled_c0_log_fails(tmp_path, line, message):
    path = tmp_path / "c0-sweep.log"
    path.write_text((CASE / "c0-sweep.log").read_text() + line + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_c0_log(path)
