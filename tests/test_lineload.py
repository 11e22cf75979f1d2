from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from timingstrip import ROOT, netlist, shd_study, spice
from timingstrip.characterize import CharacterizeError, chaincheck, liberty
from timingstrip.handcalc import gate_area_ff

# the module's fixtures run once, on one worker
pytestmark = pytest.mark.xdist_group("lineload")

BENCH = ROOT / "benches" / "lineload.sp"
CASES = Path(__file__).parent / "cases" / "spice"
TT = spice.CORNERS["tt_027C_1v80"]
# at 10 % of VDD the pfets are inverted and the nfets depleted; the nfets' depletion charge and
# the overlaps add to the pfets' oxide capacitance, which a factor of 2 would still leave far off
TOLERANCE = 0.25
FIGURES = ["cap_10_ff", "cap_50_ff", "cap_90_ff", "charge_slow_ff", "charge_ratio_rise", "charge_ratio_fall", "leak_na"]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    kit = shd_study.kit_cells(tmp_path_factory.mktemp("kit"))
    shd = spice.schematic("shd_buf_x8")
    jobs = {
        "schematic": [spice.schematic("lineload_x1"), shd, kit],
        "one_pfet": [CASES / "lineload_x1_one_pfet.spice", shd, kit],
        "no_cell": [shd, kit],
    }
    folders = {name: tmp_path_factory.mktemp(name) for name in jobs}

    def one(name):
        try:
            return spice.run(BENCH.read_text(), TT, folders[name] / "run", cells=jobs[name], expect=FIGURES)
        except spice.SpiceError as error:
            return error

    with ThreadPoolExecutor(len(jobs)) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


def pfets():
    return [m for m in netlist.load("lineload_x1").mos if m.device.startswith("pfet")]


def test_small_signal_against_the_pfets_gate_area(runs):
    assert isinstance(runs["schematic"], dict), runs["schematic"]
    assert runs["schematic"]["cap_10_ff"] == pytest.approx(gate_area_ff(pfets()), rel=TOLERANCE)


def test_a_missing_pfet_falls_outside(runs):
    assert isinstance(runs["one_pfet"], dict), runs["one_pfet"]
    assert runs["one_pfet"]["cap_10_ff"] < gate_area_ff(pfets()) * (1 - TOLERANCE)


def test_charge_on_the_edges_equals_the_slow_charge(runs):
    # the kit's models carry no channel delay (trnqsmod = 0), so the charge at the SHD's edge
    # can only match the quasi-static one
    found = runs["schematic"]
    assert found["charge_ratio_rise"] == pytest.approx(1.0, abs=0.01)
    assert found["charge_ratio_fall"] == pytest.approx(1.0, abs=0.01)


def test_slow_charge_lies_between_the_small_signal_points(runs):
    found = runs["schematic"]
    points = [found["cap_10_ff"], found["cap_50_ff"], found["cap_90_ff"]]
    assert min(points) < found["charge_slow_ff"] < max(points)


def test_bench_without_the_cell_fails(runs):
    assert isinstance(runs["no_cell"], spice.SpiceError)


# the Liberty's capacitance of A (the whole swing, from the characteriser) against the bench's slow
# charge from 10 to 90 % of VDD in the tt run at 27 C that signoff run has just left; the two spans
# differ, and the capacitance changes by under a fifth across the swing
LIBERTY_TOLERANCE = 0.03


def bench_figure(name, run=ROOT / "build" / "signoff" / "timingstrip" / "spec"):
    path = run / "lineload" / "tt_027C_1v80_temp_27" / "run.log"
    return spice.read(path.read_text(), expect=[name])[name]


def liberty_capacitance(path=ROOT / "build" / "lib" / "timingstrip__tt_027C_1v80.lib"):
    return chaincheck.capacitance(liberty.read(path), "lineload_x1", "A") * 1000


@pytest.mark.after_signoff
def test_liberty_capacitance_against_the_bench():
    assert liberty_capacitance() == pytest.approx(bench_figure("charge_slow_ff"), rel=LIBERTY_TOLERANCE)


def test_liberty_capacitance_missing_fails(tmp_path):
    with pytest.raises(CharacterizeError, match="Liberty missing"):
        liberty_capacitance(tmp_path / "none.lib")
    with pytest.raises(FileNotFoundError):
        bench_figure("charge_slow_ff", tmp_path)
