#!/usr/bin/env python3
import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/hipxo.toml", "signoff/hipxo_core.toml")
CORE = "hipxo_core"
TYPICAL = "tt"
MISMATCH_LOG = "runs/duty-mismatch.log"
C0_LOG = "runs/c0-sweep.log"
RNEG_LIMIT = -400
MISMATCH_SAMPLES = 20
RANGES = (0, 1)
LOGIC_BENCHES = ("counter", "flow")
COLOURS = ("black", "tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

MODEL_KEYS = ("corner", "range", "amplitude_v", "rneg_ohm", "rneg_transistors_ohm", "rm_ohm", "envelope_t_s",
              "envelope_v", "threshold_v", "t_qualified_s", "pulling_added_pf", "pulling_ppm")

# label, bench, figure, unit, format
CORNER_FIGURES = (
    ("Crystal drive level", "duty", "drive_uw", "uW", "{:.0f}"),
    ("Crystal drive level", "model", "drive_model_uw", "uW", "{:.0f}"),
    ("Supply current in oscillation", "duty", "idd_ma", "mA", "{:.3f}"),
    ("Supply current in power-down", "idle", "ipd_ua", "uA", "{:.2g}"),
    ("Oscillation frequency", "duty", "freq_mhz", "MHz", "{:.4f}"),
    ("Oscillation frequency", "model", "f_model_mhz", "MHz", "{:.4f}"),
    ("Pulling by C1", "model", "pulling_c1_ppm_per_pf", "ppm/pF", "{:.2f}"),
    ("Pulling by C2", "model", "pulling_c2_ppm_per_pf", "ppm/pF", "{:.2f}"),
    ("Amplitude at xi, peak", "duty", "xi_peak_mv", "mV", "{:.0f}"),
    ("Amplitude at xi, peak", "model", "xi_steady_mv", "mV", "{:.0f}"),
    ("Phase noise at 1 kHz, Leeson estimate", "model", "pn_1khz_dbc", "dBc/Hz", "{:.1f}"),
    ("Phase noise at 1 kHz, white noise only", "model", "pn_1khz_white_dbc", "dBc/Hz", "{:.1f}"),
)
DUTY_FIGURES = ("duty_pct", "drive_uw", "idd_ma", "freq_mhz", "xi_peak_mv", "rneg_large_ohm")
CORNER_BENCHES = ("duty", "idle", "model")


class DatasheetError(Exception):
    pass


@dataclass
class Line:
    config: str
    name: str
    about: str
    limit: str
    unit: str
    typical: str
    worst: str
    where: str
    source: str
    status: str


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")


def number(text, place):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{place}: {text!r} is not a number")
    if math.isnan(value):
        raise DatasheetError(f"{place}: the value is nan")
    return value


def short(value, digits=5):
    return f"{value:.{digits}g}"


# configurations

def read_toml(part, root):
    """The entries of a configuration file, those of its includes first."""
    try:
        with open(root / part, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise DatasheetError(f"{part}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{part}: {error}")
    include = data.get("include", [])
    entries = {key: [] for key in ("spec", "corner", "cell")}
    for name in [include] if isinstance(include, str) else include:
        for key, found in read_toml(name, root).items():
            entries[key] += found
    for key in entries:
        entries[key] += data.get(key, [])
    return entries


def load_config(path, root=ROOT):
    config = {"name": Path(path).stem, **read_toml(path, root)}
    config["corners"] = [corner["name"] for corner in config["corner"]]
    if TYPICAL not in config["corners"]:
        raise DatasheetError(f"{path}: no corner named {TYPICAL}")
    return config


def expected_where(spec, corners):
    """The wheres of a row's values in signoff's order and words: each corner, then each combination
    of its conditions (sorted by name, as signoff sorts them), then each sample."""
    at = {name.lower(): value if isinstance(value, list) else [value]
          for name, value in sorted(spec.get("at", {}).items())}
    names = spec.get("corners") or ([TYPICAL] if spec.get("samples") else corners)
    conditions = [" ".join(f"{name}={value}" for name, value in zip(at, values)) for values in product(*at.values())]
    samples = [f" sample {index}" for index in range(1, spec["samples"] + 1)] if spec.get("samples") else [""]
    return [" ".join(filter(None, [corner, condition])) + sample
            for corner in dict.fromkeys(names) for condition in conditions for sample in samples]


def parse_where(where, place):
    """(corner, {condition: text}, sample) of a where such as 'ff_hot cpad=2e-12 range=1' or 'tt sample 4'."""
    words = where.split(" ")
    sample = None
    if len(words) > 2 and words[-2] == "sample" and words[-1].isdigit():
        sample, words = int(words[-1]), words[:-2]
    corner, *rest = words
    pairs = [re.fullmatch(r"(\w+)=(\S+)", word) for word in rest]
    if not re.fullmatch(r"\w+", corner) or not all(pairs):
        raise DatasheetError(f"{place}: {where!r} is not a corner with conditions")
    conditions = {}
    for pair in pairs:
        if pair.group(1) in conditions:
            raise DatasheetError(f"{place}: {where!r} names {pair.group(1)} twice")
        conditions[pair.group(1)] = pair.group(2)
    return corner, conditions, sample


def range_of(conditions, place):
    """The crystal range of a run's conditions; runs that name none are at range 0, the decks' default."""
    text = conditions.get("range", "0")
    value = number(text, place)
    if value not in RANGES:
        raise DatasheetError(f"{place}: range {text} is not one of {', '.join(map(str, RANGES))}")
    return int(value)


def run_folder(where):
    return re.sub(r"[^\w.+-]", "_", where)


# values.csv

def read_values(path):
    values = {}
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}")
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for index, fields in enumerate(lines[1:], 2):
        place = f"{path}:{index}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{place}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        entries = values.setdefault(row, {})
        if where in entries:
            raise DatasheetError(f"{place}: row {row} at {where} is given twice")
        entries[where] = (number(value, place), unit, netlist)
    return values


def margin(spec, value):
    margins = [value - spec["min"]] if "min" in spec else []
    margins += [spec["max"] - value] if "max" in spec else []
    if not margins:
        raise DatasheetError(f"row {spec['name']} has neither min nor max")
    return min(margins)


def worst(spec, measured):
    """The (where, value) of measured nearest its limit or furthest beyond it; the first of equals."""
    return min(measured, key=lambda item: margin(spec, item[1]))


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f"at least {spec['min']:g}" if "min" in spec else f"at most {spec['max']:g}"


def description(spec):
    return re.sub(r"\s*\([^()]*\)$", "", spec.get("about", spec["name"])).strip()


def characteristics(config, values, source):
    """One Line for each [[spec]] row of config, from values as read_values gives them.

    source(spec, measured) names where the row's figure comes from.
    """
    values = dict(values)
    lines, absent = [], []
    for spec in config["spec"]:
        name = spec["name"]
        measured = values.pop(name, {})
        expected = expected_where(spec, config["corners"])
        common = dict(config=config["name"], name=name, about=description(spec), limit=limit_text(spec),
                      unit=spec.get("unit", ""))
        if not measured:
            if not spec.get("stretch"):
                absent.append(name)
                continue
            lines.append(Line(**common, typical="none", worst="none", where="none",
                              source=source(spec, None), status="stretch, not measured"))
            continue

        missing = [where for where in expected if where not in measured]
        if missing:
            raise DatasheetError(f"{config['name']}: row {name} has no value at {', '.join(missing)}")
        extra = [where for where in measured if where not in expected]
        if extra:
            raise DatasheetError(f"{config['name']}: row {name} has a value at {', '.join(extra)}, "
                                 "which its configuration does not ask for")
        units = {unit for _, unit, _ in measured.values()}
        if units != {common["unit"]}:
            raise DatasheetError(f"{config['name']}: row {name} is in {', '.join(sorted(units))}, "
                                 f"not {common['unit']}")

        ordered = [(where, measured[where][0]) for where in expected]
        typical = [value for where, value in ordered if where == TYPICAL or where.startswith(TYPICAL + " ")]
        where, value = worst(spec, ordered)
        met = margin(spec, value) >= 0
        status = "met" if met else "missed"
        if len(set(typical)) > 1:
            typical = f"{short(min(typical))} to {short(max(typical))}"
        else:
            typical = short(typical[0]) if typical else f"none at {TYPICAL}"
        lines.append(Line(**common, typical=typical,
                          worst=short(value), where=where, source=source(spec, measured),
                          status=f"stretch, {status}" if spec.get("stretch") else status))
    if absent:
        raise DatasheetError(f"{config['name']}: no value for rows {', '.join(absent)}")
    if values:
        raise DatasheetError(f"{config['name']}: values.csv holds rows {', '.join(values)}, "
                             "which its configuration does not have")
    return lines


def source_labels(config, spec_folder):
    """source(spec, measured) for characteristics(), from the configuration and the benches' run folders."""
    extracted = any(cell.get("name") == CORE and cell.get("extracted") for cell in config["cell"])

    def source(spec, measured):
        bench = spec["figure"].split(".")[0]
        if config["name"] == CORE:
            if measured and any(netlist != "layout" for _, _, netlist in measured.values()):
                raise DatasheetError(f"{CORE}: row {spec['name']} was not simulated on the layout's extraction")
            return "extracted core"
        if bench == "model":
            return "model"
        if bench in LOGIC_BENCHES:
            return "logic"
        if not measured:
            return "none"
        cells = spec_folder / bench / run_folder(next(iter(measured))) / "cells.spice"
        if not re.search(rf"^\.subckt\s+{CORE}\s", read_text(cells), re.M | re.I):
            return "schematic blocks"
        return "extracted core with schematic blocks" if extracted else "schematic"
    return source


# bench logs

def read_figures(path):
    """Every 'name = number' line of a post.log or command.log; any other line is an error."""
    figures = {}
    for index, text in enumerate(read_text(path).splitlines(), 1):
        if not text.strip():
            continue
        match = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)", text.strip())
        if not match:
            raise DatasheetError(f"{path}:{index}: not a 'name = number' line: {text.strip()!r}")
        name, value = match.groups()
        if name in figures:
            raise DatasheetError(f"{path}:{index}: {name} is printed twice")
        figures[name] = number(value, f"{path}:{index}")
    return figures


def read_printed(path, name):
    """The one value that ngspice printed as 'name = number' in a run.log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", read_text(path), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {name} is printed {len(found)} times, not once")
    return number(found[0], f"{path}: {name}")


def need(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


def read_model(path):
    try:
        model = json.loads(read_text(path))
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}")
    need(model, MODEL_KEYS, path)
    for first, second in (("amplitude_v", "rneg_ohm"), ("envelope_t_s", "envelope_v")):
        if not model[first] or len(model[first]) != len(model[second]):
            raise DatasheetError(f"{path}: {first} and {second} are empty or differ in length")
    curves = model["pulling_ppm"]
    if len(curves) != 2 or any(len(curve) != len(model["pulling_added_pf"]) for curve in curves):
        raise DatasheetError(f"{path}: pulling_ppm is not two curves (C1 and C2) over pulling_added_pf")
    return model


def read_mismatch_log(path):
    """The duty cycle at each (corner, range) of the log of make duty-mismatch, its least, greatest and
    sigma over the samples there, and the number of samples that the duty_mismatch row counted."""
    nominal, spread, count = {}, {}, None
    for index, text in enumerate(read_text(path).splitlines(), 1):
        place = f"{path}:{index}"
        if match := re.fullmatch(r"duty ([^:]+?)( mismatch)?: (.+)", text):
            where, mismatch, items = match.groups()
            corner, conditions, sample = parse_where(where, place)
            if sample is not None or set(conditions) - {"range"}:
                raise DatasheetError(f"{place}: {where!r} is not a corner and a range")
            key = (corner, range_of(conditions, place))
            found = spread if mismatch else nominal
            if key in found:
                raise DatasheetError(f"{place}: duty{mismatch or ''} at {at_text(key)} is given twice")
            found[key] = (sample_duty if mismatch else nominal_duty)(items, place)
        elif match := re.fullmatch(r"row duty_mismatch, .*; (\d+) values from \S+ to \S+(, \d+ outside)?", text):
            if count is not None:
                raise DatasheetError(f"{place}: the duty_mismatch row is given twice")
            count = int(match.group(1))
        elif not re.fullmatch(r"row \w+, .*|Not a sign-off\. .*|\s*", text):
            raise DatasheetError(f"{place}: unexpected line {text!r}")
    if count is None:
        raise DatasheetError(f"{path}: no line for the duty_mismatch row")
    return nominal, spread, count


def read_c0_log(path):
    """(corner, {range: [(c0 in pF, rneg in ohm)]}) of the log of make c0-sweep, which runs rneg at one
    corner against the crystal's shunt capacitance crystal_c0, with no pad capacitance."""
    corners, points = set(), {}
    for index, text in enumerate(read_text(path).splitlines(), 1):
        place = f"{path}:{index}"
        if match := re.fullmatch(r"rneg ([^:]+): (.+)", text):
            corner, conditions, sample = parse_where(match.group(1), place)
            if sample is not None or set(conditions) - {"cpad"} != {"crystal_c0", "range"}:
                raise DatasheetError(f"{place}: {match.group(1)!r} is not a corner, a crystal_c0 and a range")
            if number(conditions.get("cpad", "0"), place) != 0:
                raise DatasheetError(f"{place}: {match.group(1)!r} adds pad capacitance")
            found = re.search(r"(?:^|, )rneg_ohm=(\S+?)(?:,|$)", match.group(2))
            if not found:
                raise DatasheetError(f"{place}: no rneg_ohm")
            corners.add(corner)
            c0 = number(conditions["crystal_c0"], place) * 1e12
            points.setdefault(range_of(conditions, place), []).append((c0, number(found.group(1), place)))
        elif not re.fullmatch(r"row \w+, .*|Not a sign-off\. .*|\s*", text):
            raise DatasheetError(f"{place}: unexpected line {text!r}")
    if len(corners) != 1:
        raise DatasheetError(f"{path}: runs at {len(corners)} corners, one expected")
    missing = [str(number) for number in RANGES if len(points.get(number, [])) < 2]
    if missing:
        raise DatasheetError(f"{path}: fewer than two values of crystal_c0 at range {', '.join(missing)}")
    return corners.pop(), {number: sorted(values) for number, values in points.items()}


def largest_c0(points, limit=RNEG_LIMIT):
    """The largest c0 at which rneg is still at the limit or below, linear between swept points; None if
    rneg never reaches the limit over the sweep, and an error if it misses it at the smallest c0."""
    if points[0][1] > limit:
        raise DatasheetError(f"rneg misses {limit} ohm already at {points[0][0]:g} pF")
    for (c0_low, rneg_low), (c0_high, rneg_high) in zip(points, points[1:]):
        if rneg_high > limit:
            return c0_low + (limit - rneg_low) * (c0_high - c0_low) / (rneg_high - rneg_low)
    return None


def nominal_duty(text, place):
    pairs = text.split(", ")
    items = dict(pair.split("=", 1) for pair in pairs if pair.count("=") == 1)
    if len(items) != len(pairs):
        raise DatasheetError(f"{place}: unreadable figures")
    items = {name: number(value, place) for name, value in items.items()}
    return need(items, ["duty_pct"], place)["duty_pct"]


def sample_duty(text, place):
    """(least, greatest, sigma) of duty_pct over the samples. signoff prints a figure that every
    sample gives to the shown digits as one number, with no sigma."""
    items = {}
    for item in text.split(", "):
        if found := re.fullmatch(r"(\w+)=(\S+?)\.\.(\S+)\(sigma (\S+)\)", item):
            items[found.group(1)] = tuple(number(value, place) for value in found.groups()[1:])
        elif found := re.fullmatch(r"(\w+)=([^\s.]\S*)", item):
            value = number(found.group(2), place)
            items[found.group(1)] = (value, value, 0.0)
        else:
            raise DatasheetError(f"{place}: unreadable ranges")
    return need(items, ["duty_pct"], place)["duty_pct"]


def at_text(key):
    corner, range_number = key
    return f"{corner}, range {range_number}"


# runs at each corner and range

def range_runs(config, bench):
    """{(corner, range): where} of the runs of bench that the rows ask for with no condition but the range."""
    runs = {}
    for spec in config["spec"]:
        if spec.get("figure", "").split(".")[0] != bench or spec.get("samples"):
            continue
        for where in expected_where(spec, config["corners"]):
            corner, conditions, _ = parse_where(where, f"row {spec['name']}")
            if set(conditions) <= {"range"}:
                runs.setdefault((corner, range_of(conditions, f"row {spec['name']}")), where)
    return runs


def range_values(config, values, figure):
    """{(corner, range): value} of figure in the rows that hold it with no condition but the range, and
    {(corner, range): [value]} of their mismatch samples."""
    plain, samples = {}, {}
    for spec in config["spec"]:
        if spec.get("figure") != figure:
            continue
        for where, (value, _, _) in values.get(spec["name"], {}).items():
            corner, conditions, sample = parse_where(where, f"row {spec['name']}")
            if set(conditions) - {"range"}:
                continue
            key = (corner, range_of(conditions, f"row {spec['name']}"))
            if sample is not None:
                samples.setdefault(key, []).append(value)
            elif plain.setdefault(key, value) != value:
                raise DatasheetError(f"{config['name']}: the rows of {figure} differ at {at_text(key)}, "
                                     f"{plain[key]:g} and {value:g} (row {spec['name']})")
    return plain, samples


def corner_figures(spec_folder, config):
    """{range: {corner: figures}} of the duty, idle and model benches, from the runs that the rows ask for."""
    runs = {bench: range_runs(config, bench) for bench in CORNER_BENCHES}
    model_names = ["f_crystal_mhz"] + [figure for _, bench, figure, _, _ in CORNER_FIGURES if bench == "model"]
    figures = {}
    for range_number, corner in product(RANGES, config["corners"]):
        folders = {}
        for bench in CORNER_BENCHES:
            if (corner, range_number) not in runs[bench]:
                raise DatasheetError(f"{config['name']}: no row runs bench {bench} at "
                                     f"{at_text((corner, range_number))}")
            folders[bench] = spec_folder / bench / run_folder(runs[bench][corner, range_number])
        duty_log, command_log = folders["duty"] / "post.log", folders["model"] / "command.log"
        curves = read_model(folders["model"] / "model.json")
        if (curves["corner"], curves["range"]) != (corner, range_number):
            raise DatasheetError(f"{folders['model']}/model.json holds {curves['corner']}, range {curves['range']}")
        figures.setdefault(range_number, {})[corner] = {
            "duty": need(read_figures(duty_log), DUTY_FIGURES, duty_log),
            "idle": {"ipd_ua": read_printed(folders["idle"] / "run.log", "ipd_ua")},
            "model": need(read_figures(command_log), model_names, command_log),
            "curves": curves,
        }
    return figures


def crystal_labels(figures):
    """{range: 'range 1, 25 MHz crystal'}, from the model's crystal frequency, which no corner changes."""
    labels = {}
    for range_number, corners in figures.items():
        found = {benches["model"]["f_crystal_mhz"] for benches in corners.values()}
        if len(found) != 1:
            raise DatasheetError(f"the model's crystal frequency at range {range_number} differs between corners: "
                                 f"{', '.join(map(str, sorted(found)))} MHz")
        labels[range_number] = f"range {range_number}, {found.pop():g} MHz crystal"
    return labels


# reStructuredText

def escape(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    text = re.sub(r"_(?=\W|$)", r"\\_", text)

    # a cell of punctuation alone, such as %, would read as a section underline
    return "\\" + text if re.fullmatch(r"[^\w\s\\]+", text) else text


def list_table(title, widths, header, rows):
    out = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        out += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    return out + [""]


def figure(name, alt, caption):
    return [f".. figure:: {name}", f"   :alt: {alt}", "", f"   {caption}", ""]


def render_rst(run, lines, figures, corners, labels, c0):
    run_text = escape(run)
    out = [f".. generated by scripts/datasheet.py from the sign-off run {run}.",
           "   Do not edit it by hand, rerun make datasheet.", ""]
    out += [f"The figures below come from the sign-off run {run_text}. The typical figure is the one at "
            f"{TYPICAL}, or the range over the {TYPICAL} samples or conditions, and the worst one is the figure "
            "nearest its limit or furthest beyond it. Where names the corner and the conditions of the run, "
            "such as the crystal range and the pad capacitance cpad in farads; a corner alone is range 0.", ""]
    rows = [[f"``{line.name}``", escape(line.about), escape(line.limit), escape(line.unit), line.typical,
             line.worst, escape(line.where), line.source, line.status] for line in lines]
    out += list_table("Electrical characteristics", [8, 34, 8, 6, 7, 7, 8, 12, 7],
                      ["Row", "Description", "Limit", "Unit", "Typical", "Worst", "Where", "Source", "Status"],
                      rows)

    out += ["The next tables give figures that no row holds, at each corner of each crystal range. Supply "
            "currents are those of the whole macro, and the phase noise is an estimate.", ""]
    for range_number in RANGES:
        rows = []
        for label, bench, name, unit, form in CORNER_FIGURES:
            source = "model" if bench == "model" else f"{bench} bench"
            rows.append([escape(label), source, escape(unit)]
                        + [form.format(figures[range_number][corner][bench][name]) for corner in corners])
        out += list_table(f"Figures at each corner, {labels[range_number]}", [26, 10, 8] + [8] * len(corners),
                          ["Figure", "Source", "Unit"] + corners, rows)

    out += figure("datasheet_rneg.png", "Negative resistance against amplitude at xi",
                  "Negative resistance against the peak amplitude at xi, range 0 on the left and range 1 on the "
                  "right. Lines are the model, crosses the transistors' small-signal figure and dots the settled "
                  f"point of the duty bench, against -Rm (run {run_text}).")
    out += figure("datasheet_startup.png", "Start-up envelope",
                  "Start-up envelope at xi from the crystal's thermal amplitude to the squarer's threshold, "
                  "with the clock qualified 1028 cycles later (1024 counted, four for the synchroniser and the "
                  f"clock gate), range 0 on the left and range 1 on the right (model, run {run_text}).")
    out += figure("datasheet_pulling.png", "Pulling by C1 and C2",
                  f"Frequency change against capacitance added to C1 or C2, with solid lines at range 0 and "
                  f"dashed ones at range 1 (model, run {run_text}).")
    out += figure("datasheet_duty.png", "Duty cycle at the corners and under mismatch",
                  f"Duty cycle at each corner and range, with the range of its {MISMATCH_SAMPLES} mismatch "
                  f"samples in {MISMATCH_LOG} (make duty-mismatch) and the {TYPICAL} samples of the sign-off "
                  f"(run {run_text}).")

    corner, points, largest = c0
    limits = []
    for range_number in RANGES:
        top = points[range_number][-1][0]
        limits.append(f"{largest[range_number]:.1f} pF at {labels[range_number]}" if largest[range_number] is not None
                      else f"beyond {top:g} pF at {labels[range_number]}")
    out += figure("datasheet_c0.png", "Negative resistance against the crystal's C0",
                  f"Negative resistance against the crystal's shunt capacitance C0 at {corner}, with solid lines "
                  f"at range 0 and dashed ones at range 1 ({C0_LOG}, make c0-sweep). Rneg stays at "
                  f"{RNEG_LIMIT} Ω or below up to a C0 of {' and '.join(limits)}, read linearly between the "
                  "swept points.")
    return "\n".join(out).rstrip() + "\n"


# plots

LINE_STYLES = {0: "-", 1: "--"}
MARKERS = {0: "o", 1: "s"}


def style():
    plt.rcdefaults()
    plt.rcParams.update({"font.family": "DejaVu Sans", "font.size": 8, "axes.grid": True,
                         "grid.color": "0.88", "grid.linewidth": 0.6, "lines.linewidth": 1.2,
                         "axes.titlesize": 8, "legend.fontsize": 7, "legend.frameon": False,
                         "savefig.dpi": 100})


def canvas(run, columns=1):
    figure, axes = plt.subplots(1, columns, figsize=(6.4, 3.6), layout="constrained", sharey=columns > 1)
    figure.get_layout_engine().set(rect=(0, 0.03, 1, 0.97))
    figure.text(0.995, 0.005, f"run {run}", ha="right", va="bottom", fontsize=6, color="0.5")
    return figure, axes


def png(figure, run):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={
        "Software": None, "Comment": f"generated by scripts/datasheet.py from the sign-off run {run}"})
    plt.close(figure)
    return buffer.getvalue()


def plot_rneg(run, figures, corners, colours, labels):
    figure, panels = canvas(run, len(RANGES))
    for axes, range_number in zip(panels, RANGES):
        for corner in corners:
            curves, duty = figures[range_number][corner]["curves"], figures[range_number][corner]["duty"]
            amplitude = [1e3 * value for value in curves["amplitude_v"]]
            axes.plot(amplitude, curves["rneg_ohm"], color=colours[corner], marker=".", markersize=4, label=corner)
            axes.plot(min(amplitude), curves["rneg_transistors_ohm"], "x", color=colours[corner], markersize=7)
            axes.plot(duty["xi_peak_mv"], duty["rneg_large_ohm"], "o", color=colours[corner], markersize=5)
        rm = {figures[range_number][corner]["curves"]["rm_ohm"] for corner in corners}
        if len(rm) != 1:
            raise DatasheetError(f"the model's Rm at range {range_number} differs between corners: {sorted(rm)}")
        axes.axhline(-rm.pop(), color="0.3", linestyle="--", linewidth=1)
        axes.set_xscale("log")
        axes.set_xlabel("peak amplitude at xi (mV)")
        axes.set_title(labels[range_number])
    panels[0].set_ylabel("Rneg (Ω)")
    marks = [Line2D([], [], color="0.3", marker="x", linestyle="none", label="transistors, small signal"),
             Line2D([], [], color="0.3", marker="o", linestyle="none", label="duty bench, settled"),
             Line2D([], [], color="0.3", linestyle="--", label="−Rm")]
    panels[0].legend(loc="upper left", ncols=2)
    panels[1].legend(handles=marks, loc="upper left")
    return png(figure, run)


def plot_startup(run, figures, corners, colours, labels):
    figure, panels = canvas(run, len(RANGES))
    for axes, range_number in zip(panels, RANGES):
        for corner in corners:
            curves = figures[range_number][corner]["curves"]
            time = [1e6 * value for value in curves["envelope_t_s"]]
            qualified = 1e6 * curves["t_qualified_s"]
            threshold = curves["threshold_v"]
            axes.plot(time, curves["envelope_v"], color=colours[corner], label=corner)
            axes.plot([time[-1], qualified], [threshold, threshold], color=colours[corner], linestyle=":")
            axes.plot(qualified, threshold, "|", color=colours[corner], markersize=10, markeredgewidth=1.5)
        axes.set_yscale("log")
        axes.set_xlim(left=0)
        axes.set_ylim(top=0.2)
        axes.set_xlabel("time from enable (us)")
        axes.set_title(labels[range_number])
    panels[0].set_ylabel("peak amplitude at xi (V)")
    marks = [Line2D([], [], color="0.3", linestyle=":", label="squarer threshold, counting"),
             Line2D([], [], color="0.3", marker="|", markersize=10, linestyle="none", label="clock qualified")]
    panels[0].legend(loc="upper left")
    panels[1].legend(handles=marks, loc="lower right")
    return png(figure, run)


def plot_pulling(run, figures, corners, colours, labels):
    figure, panels = canvas(run, 2)
    for index, (axes, capacitor) in enumerate(zip(panels, ("C1", "C2"))):
        for range_number, corner in product(RANGES, corners):
            curves = figures[range_number][corner]["curves"]
            axes.plot(curves["pulling_added_pf"], curves["pulling_ppm"][index], color=colours[corner],
                      linestyle=LINE_STYLES[range_number], marker=".", markersize=4)
        axes.axhline(0, color="0.5", linewidth=0.8)
        axes.set_xlabel(f"capacitance added to {capacitor} (pF)")
    panels[0].set_ylabel("frequency change (ppm)")
    marks = [Line2D([], [], color=colours[corner], label=corner) for corner in corners]
    marks += [Line2D([], [], color="0.3", linestyle=LINE_STYLES[range_number], label=labels[range_number])
              for range_number in RANGES]
    panels[1].legend(handles=marks, loc="best")
    return png(figure, run)


def plot_duty(run, duty, samples, spread, corners, colours, limits, labels):
    figure, axes = canvas(run)
    offsets = {0: -0.18, 1: 0.18}
    for (position, corner), range_number in product(enumerate(corners), RANGES):
        place = position + offsets[range_number]
        low, high, _ = spread[corner, range_number]
        axes.plot([place, place], [low, high], color=colours[corner], linewidth=5, alpha=0.35,
                  solid_capstyle="butt")
        axes.plot(place, duty[corner, range_number], MARKERS[range_number], color=colours[corner], markersize=5)
        found = samples.get((corner, range_number), [])
        axes.plot([place + 0.08 + 0.01 * (index % 5) for index in range(len(found))], found, ".",
                  color=colours[corner], markersize=3)
    for limit in limits:
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1)
    axes.set_xticks(range(len(corners)), corners)
    axes.set_xlim(-0.6, len(corners) - 0.4)
    axes.set_ylim(limits[0] - 1, limits[1] + 1)
    axes.set_ylabel("duty cycle (%)")
    marks = [Line2D([], [], color="0.3", marker=MARKERS[range_number], linestyle="none", label=labels[range_number])
             for range_number in RANGES]
    marks += [Line2D([], [], color="0.3", linewidth=5, alpha=0.35,
                     label=f"range of {MISMATCH_SAMPLES} mismatch samples"),
              Line2D([], [], color="0.3", marker=".", linestyle="none", label=f"{TYPICAL} samples of the sign-off"),
              Line2D([], [], color="tab:red", linestyle="--", label="limits")]
    axes.legend(handles=marks, loc="upper center", bbox_to_anchor=(0.5, 0.89), ncols=3)
    return png(figure, run)


def plot_c0(corner, points, labels):
    figure, axes = canvas(f"make c0-sweep, {C0_LOG}")
    for range_number in RANGES:
        c0, rneg = zip(*points[range_number])
        axes.plot(c0, rneg, color="0.2", linestyle=LINE_STYLES[range_number], marker=MARKERS[range_number],
                  markersize=4, label=labels[range_number])
    axes.axhline(RNEG_LIMIT, color="tab:red", linestyle="--", linewidth=1, label=f"{RNEG_LIMIT} ohm")
    axes.set_xlabel("crystal shunt capacitance C0 (pF)")
    axes.set_ylabel(f"Rneg at {corner} (ohm)")
    axes.legend(loc="best")
    return png(figure, f"make c0-sweep, {C0_LOG}")


# the whole datasheet

def build(run, signoff, root=ROOT):
    configs = [load_config(path, root) for path in CONFIGS]
    lines = []
    for config in configs:
        spec_folder = signoff / config["name"] / "spec"
        values = read_values(spec_folder / "values.csv")
        lines += characteristics(config, values, source_labels(config, spec_folder))

    main = configs[0]
    spec_folder = signoff / main["name"] / "spec"
    corners = main["corners"]
    figures = corner_figures(spec_folder, main)
    labels = crystal_labels(figures)
    colours = dict(zip(corners, COLOURS))
    if len(colours) < len(corners):
        raise DatasheetError(f"{len(corners)} corners, and colours for only {len(COLOURS)}")

    wanted = list(product(corners, RANGES))
    values = read_values(spec_folder / "values.csv")
    duty, samples = range_values(main, values, "duty.duty_pct")
    missing = [at_text(key) for key in wanted if key not in duty]
    if missing:
        raise DatasheetError(f"{main['name']}: no row holds duty.duty_pct at {'; '.join(missing)}")
    if not samples:
        raise DatasheetError(f"{main['name']}: no row holds mismatch samples of duty.duty_pct")
    limits = {(spec.get("min"), spec.get("max")) for spec in main["spec"] if spec.get("figure") == "duty.duty_pct"}
    if len(limits) != 1 or None in next(iter(limits)):
        raise DatasheetError(f"{main['name']}: the rows of duty.duty_pct need one min and max for the duty plot")
    limits = limits.pop()

    log = root / MISMATCH_LOG
    nominal, spread, count = read_mismatch_log(log)
    missing = [at_text(key) for key in wanted if key not in spread or key not in nominal]
    if missing:
        raise DatasheetError(f"{log}: no samples at {'; '.join(missing)}")
    if count != MISMATCH_SAMPLES * len(wanted):
        raise DatasheetError(f"{log}: {count} samples, not {MISMATCH_SAMPLES} at each of {len(corners)} corners "
                             f"and {len(RANGES)} ranges")
    for key in wanted:
        corner, range_number = key
        if not math.isclose(nominal[key], duty[key], rel_tol=2e-4):
            raise DatasheetError(f"{log}: duty at {at_text(key)} is {nominal[key]:g}, the run's is {duty[key]:g}; "
                                 "rerun make duty-mismatch")
        if not math.isclose(figures[range_number][corner]["duty"]["duty_pct"], duty[key], rel_tol=1e-9):
            raise DatasheetError(f"{main['name']}: the duty bench's post.log at {at_text(key)} disagrees with "
                                 "values.csv on duty_pct")

    c0_corner, c0_points = read_c0_log(root / C0_LOG)
    c0_largest = {number: largest_c0(c0_points[number]) for number in RANGES}

    style()
    pictures = {
        "datasheet_c0.png": plot_c0(c0_corner, c0_points, labels),
        "datasheet_rneg.png": plot_rneg(run, figures, corners, colours, labels),
        "datasheet_startup.png": plot_startup(run, figures, corners, colours, labels),
        "datasheet_pulling.png": plot_pulling(run, figures, corners, colours, labels),
        "datasheet_duty.png": plot_duty(run, duty, samples, spread, corners, colours, limits, labels),
    }
    return render_rst(run, lines, figures, corners, labels, (c0_corner, c0_points, c0_largest)), pictures


def main():
    parser = argparse.ArgumentParser(description="Characteristics table and plots of the datasheet")
    parser.add_argument("--run", required=True, help="the sign-off run, as the datasheet names it (CI of COMMIT)")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff"), help="folder of the sign-off runs")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for characteristics.rst and the PNGs")
    args = parser.parse_args()

    text, pictures = build(args.run, args.signoff)
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "characteristics.rst").write_text(text)
    for name, data in pictures.items():
        (args.out / name).write_bytes(data)
    for name in ["characteristics.rst", *pictures]:
        print(f"wrote {args.out / name}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
