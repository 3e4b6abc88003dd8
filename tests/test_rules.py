import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CHECK = ROOT / "scripts" / "check_rules.py"
MAKE_CASES = Path(__file__).parent / "cases" / "make_rule_cases.py"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

SPACING_RULES = ["M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f",
                 "TM2.bR"]
ALL_RULES = ["LU.b"] + SPACING_RULES
SUMMARY = re.compile(r"^(\S+): checked (\d+) .*?, (\d+) violations?$")
SPACING_SUMMARY = re.compile(r", (\d+) of them wider than")
VIOLATION = re.compile(r"^(\S+) at \(")

# case, violations expected per rule, and what each named rule must find to measure: N+ areas
# for LU.b (one of them the base's), lines wider than the rule's width for the others
CASES = [
    ("clean", {}, {"LU.b": 3, "M1.e": 2, "M1.f": 1, "M2.e": 2, "M2.f": 1, "M3.e": 2, "M3.f": 1,
                   "M4.e": 2, "M4.f": 1, "M5.e": 2, "M5.f": 1, "TM2.bR": 1}),
    ("lu_inside", {}, {"LU.b": 2}),
    ("lu_outside", {"LU.b": 1}, {"LU.b": 2}),
    ("lu_diagonal_inside", {}, {"LU.b": 2}),
    ("lu_diagonal_outside", {"LU.b": 1}, {"LU.b": 2}),
    ("lu_nwell", {}, {"LU.b": 1}),
    ("metal1_inside", {}, {"M1.e": 1}),
    ("metal1_outside", {"M1.e": 1}, {"M1.e": 1}),
    ("metal1_short_run", {}, {"M1.e": 1}),
    ("metal2to5_inside", {}, {"M2.e": 1, "M3.e": 1, "M4.e": 1, "M5.e": 1}),
    ("metal2to5_outside", {"M2.e": 1, "M3.e": 1, "M4.e": 1, "M5.e": 1},
     {"M2.e": 1, "M3.e": 1, "M4.e": 1, "M5.e": 1}),
    ("metal2to5_short_run", {}, {"M2.e": 1, "M3.e": 1, "M4.e": 1, "M5.e": 1}),
    ("ten_micron_inside", {}, {"M1.f": 1, "M2.f": 1, "M3.f": 1, "M4.f": 1, "M5.f": 1}),
    ("ten_micron_outside", {"M1.f": 1, "M2.f": 1, "M3.f": 1, "M4.f": 1, "M5.f": 1},
     {"M1.f": 1, "M2.f": 1, "M3.f": 1, "M4.f": 1, "M5.f": 1}),
    ("ten_micron_short_run", {}, {"M1.f": 1, "M2.f": 1, "M3.f": 1, "M4.f": 1, "M5.f": 1}),
    ("topmetal2_inside", {}, {"TM2.bR": 1}),
    ("topmetal2_outside", {"TM2.bR": 1}, {"TM2.bR": 1}),
    ("topmetal2_short_run", {}, {"TM2.bR": 1}),
    ("topmetal2_inductor", {}, {"TM2.bR": 0}),
    ("at_width", {}, {"M1.e": 0, "M2.e": 0, "M3.e": 1, "M3.f": 0, "TM2.bR": 0}),
    ("two_wide_lines", {"M2.e": 1}, {"M2.e": 2}),
]


def run_check(*arguments):
    try:
        return subprocess.run([PYTHON_EXE, str(CHECK), *map(str, arguments)], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, PermissionError) as error:
        pytest.fail(f"cannot run {PYTHON_EXE}: {error}")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    try:
        result = subprocess.run([PYTHON_EXE, str(MAKE_CASES), str(folder)],
                                capture_output=True, text=True, timeout=60)
    except (FileNotFoundError, PermissionError) as error:
        pytest.fail(f"cannot run {PYTHON_EXE}: {error}")
    if result.returncode != 0:
        pytest.fail(f"make_rule_cases.py failed:\n{result.stdout}\n{result.stderr}")
    return folder


def summaries(stdout):
    found = {}
    for line in stdout.splitlines():
        match = SUMMARY.match(line)
        if match:
            wide = SPACING_SUMMARY.search(line)
            found[match.group(1)] = {"checked": int(match.group(2)),
                                     "wide": int(wide.group(1)) if wide else None,
                                     "violations": int(match.group(3))}
    return found


@pytest.mark.parametrize("name, expected, measured", CASES, ids=[case[0] for case in CASES])
def test_case(cases, name, expected, measured):
    result = run_check(cases / f"{name}.gds", "--cell", "top")
    output = result.stdout + result.stderr
    assert result.returncode == (1 if expected else 0), output

    reported = {}
    for line in result.stdout.splitlines():
        match = VIOLATION.match(line)
        if match:
            reported[match.group(1)] = reported.get(match.group(1), 0) + 1
    assert reported == expected, output

    found = summaries(result.stdout)
    assert sorted(found) == sorted(ALL_RULES), output
    for rule in ALL_RULES:
        assert found[rule]["violations"] == expected.get(rule, 0), output
    for rule, count in measured.items():
        assert found[rule]["checked" if rule == "LU.b" else "wide"] == count, output
    verdict = "FAIL" if expected else "PASS"
    assert result.stdout.splitlines()[-1].startswith(f"check_rules: {verdict}"), output


def test_default_cell_is_the_only_top_cell(cases):
    result = run_check(cases / "lu_outside.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "in cell top of" in result.stdout


@pytest.mark.parametrize("name, arguments, message", [
    ("missing", ["missing.gds"], "no such file"),
    ("text", ["text.gds"], "not a GDS file"),
    ("truncated", ["truncated.gds"], "unreadable GDS"),
    ("missing cell", ["clean.gds", "--cell", "nosuchcell"], "no cell named nosuchcell"),
    ("two top cells", ["two_tops.gds"], "2 top cells"),
    ("no Activ", ["no_activ.gds"], "no Activ"),
])
def test_unreadable_input_fails(cases, name, arguments, message):
    result = run_check(cases / arguments[0], *arguments[1:])
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr
    assert "PASS" not in result.stdout
