import numpy as np
import pytest

from conftest import run_ngspice
from hipxo import post
from hipxo.measure import MeasurementError
from hipxo.rawfile import read

# a self-biased MOS stage in a loop, with the loop deck's probe names
NETLIST = """* self-biased stage in a loop
vdd vdd 0 1.2
rd vdd out 20k
m1 out g 0 0 nch w=10u l=1u
.model nch nmos level=1 vto=0.5 kp=100u lambda=0.05
rf fed g 100k
cg g 0 1p
vinject probe out dc 0 ac 1
vsense fed probe 0
iinject 0 probe dc 0 ac 0
"""

SWEEPS = """.control
set appendwrite
foreach points 10 20
alter vinject acmag=1
alter iinject acmag=0
ac dec $points 1meg 1g
write out.raw v(probe) i(vinject)
alter vinject acmag=0
alter iinject acmag=1
ac dec $points 1meg 1g
write out.raw v(probe) i(vinject)
end
.endc
.end
"""


@pytest.fixture
def deck(tmp_path):
    """The deck as run.sp, and its loop gain on 10 and 20 points a decade from its own sweeps."""
    plots = read(run_ngspice(tmp_path, NETLIST + SWEEPS, writes_raw=True))
    assert len(plots) == 4
    sweeps = []
    for voltage, current in (plots[0:2], plots[2:4]):
        sweeps.append((voltage.scale.real, post.loop_gain(voltage, current)))
    run = tmp_path / "run.sp"
    run.write_text(NETLIST + ".control\nop\n.endc\n.end\n")
    return run, sweeps


def test_single_frequencies_match_the_deck_own_sweep(deck):
    run, ((coarse, coarse_T), (fine, fine_T)) = deck
    simulate = post.loop_simulator(run, coarse, coarse_T)
    assert np.allclose(simulate(fine), fine_T, rtol=1e-6)
    assert np.allclose(simulate(fine[1::2]), fine_T[1::2], rtol=1e-6)

    # two reruns, both from the one operating point
    assert not run.with_name("refine3.sp").exists()
    for name in ("refine1.sp", "refine2.sp"):
        text = run.with_name(name).read_text()
        assert ".nodeset v(g)=0.71613" in text
        assert ".nodeset v(vdd)=1.2\n" in text


def test_operating_point_without_plot_fails(deck, monkeypatch):
    run, ((coarse, coarse_T), (fine, _)) = deck

    def garbled(deck_path, name, netlist, control):
        deck_path.with_name(f"{name}.raw").write_text("Title: nothing\n")

    monkeypatch.setattr(post, "rerun", garbled)
    with pytest.raises(MeasurementError):
        post.loop_simulator(run, coarse, coarse_T)(fine)
