import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from merge_fingers import fold_floating, join_series, merge, rename  # noqa: E402

FINGERS = [
    ".subckt core d g s b",
    "X1 d g s b sg13_lv_nmos ad=0.95p pd=5.38u as=1p ps=6u w=5u l=0.65u",
    "X2 s g d b sg13_lv_nmos ad=2p pd=7u as=0.95p ps=5.38u w=5u l=0.65u",
    "X3 d g s b sg13_lv_nmos ad=0.95p pd=5.38u as=1p ps=6u w=5u l=0.5u",
    "Cw0 d s 1e-15",
    ".ends",
]


def test_parallel_fingers_become_one_device():
    merged = merge(FINGERS)
    devices = [line for line in merged if "sg13_lv_nmos" in line]
    assert len(devices) == 2
    words = dict(word.split("=") for word in devices[0].split()[6:])
    assert devices[0].split()[1:5] == ["d", "g", "s", "b"]
    assert words["ng"] == "2" and float(words["w"]) == pytest.approx(10e-6)
    # X2 has drain and source the other way round, so its drain side joins X1's source side
    assert float(words["as"]) == pytest.approx(1e-12 + 2e-12)
    assert float(words["ad"]) == pytest.approx(0.95e-12 + 0.95e-12)
    assert float(words["ps"]) == pytest.approx(6e-6 + 7e-6)
    assert "Cw0 d s 1e-15" in merged


def test_other_length_stays_apart():
    devices = [line for line in merge(FINGERS) if "sg13_lv_nmos" in line]
    assert "l=0.5u" in devices[1] and "ng=1" in devices[1]


def test_missing_junction_area_fails():
    with pytest.raises(SystemExit):
        merge([".subckt core d g s b", "X1 d g s b sg13_lv_nmos w=5u l=0.65u", ".ends"])


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"),
                             str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True, env={"PYTHONPATH": str(ROOT)})
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


SCHEMATIC = [
    "xmn2 d g s b sg13_lv_nmos w=10u l=0.65u ng=2 as=3p ad=3p ps=12u pd=12u",
    "xmn3 d g s b sg13_lv_nmos w=5u l=0.5u ng=1 as=1p ad=1p ps=6u pd=6u",
    "xmn4 d g s b sg13_lv_nmos w=5u l=0.5u ng=1 as=1p ad=1p ps=6u pd=6u",
]


def test_merged_device_takes_its_schematic_name():
    named = [line.split()[0] for line in rename(merge(FINGERS), SCHEMATIC) if "sg13_lv_nmos" in line]
    assert named[0] == "xmn2"


def test_two_schematic_matches_keep_magic_name():
    # xmn3 and xmn4 are alike, so the 0.5 um device can't be told apart and keeps X3
    named = [line.split()[0] for line in rename(merge(FINGERS), SCHEMATIC) if "sg13_lv_nmos" in line]
    assert named[1] == "X3"


BODY = [
    ".subckt load a b",
    "X0 a m vss rhigh l=25u w=0.5u",
    "Cw0 body a 2f",
    "Cw1 body b 3f",
    "Cw2 a b 1f",
    "Cw3 m vss 1e-19",
    "Rfloat0 body 0 1e15",
    ".ends",
]


def test_floating_net_folded_into_its_neighbours():
    folded = fold_floating(BODY)
    assert not any("body" in line for line in folded)
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in folded if line.startswith("C")}
    # 1 fF already there, and 2 fF in series with 3 fF through the body
    assert capacitors[("a", "b")] == pytest.approx(1e-15 + 1.2e-15)
    # a capacitor under 1 aF is dropped
    assert ("m", "vss") not in capacitors
    assert folded[-1] == ".ends"


def test_nothing_floating_leaves_lines_alone():
    lines = [line for line in BODY if "body" not in line]
    assert fold_floating(lines) == lines


CHAIN = [
    ".subckt timer t vss",
    "X0 t j1 vss rhigh l=10u w=0.5u",
    "X1 j2 j1 vss rhigh l=10u w=0.5u",
    "X2 j2 e vss rhigh l=20u w=0.5u",
    "X3 e vss vss rppd l=5u w=0.5u",
    "X4 e g vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2u pd=2u",
    "Cw0 j2 vss 4f",
    ".ends",
]


def test_segments_in_series_become_one_resistor():
    joined = join_series(CHAIN)
    resistors = [line for line in joined if " rhigh " in line or " rppd " in line]
    assert resistors[0] == "X0 t e vss rhigh l=40u w=0.5u"
    # the rppd segment is of another kind, so e stays a joint between two resistors
    assert resistors[1] == "X3 e vss vss rppd l=5u w=0.5u"


def test_joint_capacitance_shared_by_resistance():
    capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in join_series(CHAIN)
                  if line.startswith("C")}
    # j2 lies 20 um of 40 um along the chain from t
    assert capacitors[("t", "vss")] == pytest.approx(2e-15)
    assert capacitors[("e", "vss")] == pytest.approx(2e-15)
