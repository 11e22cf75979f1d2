import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from timingstrip import ROOT, netlist, spice
from timingstrip.handcalc import gate_area_ff, oxide

# the module's fixtures run once, on one worker
pytestmark = pytest.mark.xdist_group("decap")

BENCH = ROOT / "benches" / "decap.sp"
CASES = Path(__file__).parent / "cases" / "spice"
TT = spice.CORNERS["tt_027C_1v80"]
# gate area alone; overlap and fringe add a few percent, the inversion layer's depth takes some away
TOLERANCE = 0.2


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    bench = BENCH.read_text()
    jobs = {
        "schematic": [spice.schematic("decap_2h")],
        "one_pfet": [CASES / "decap_2h_one_pfet.spice"],
        "conducting": [CASES / "decap_2h_conducting.spice"],
        "no_cell": [],
    }

    # folders are made before the threads start, because pytest's temporary root is not thread-safe
    folders = {name: tmp_path_factory.mktemp(name) for name in jobs}

    def one(name):
        try:
            return spice.run(bench, TT, folders[name] / "run", cells=jobs[name], expect=["cap_ff", "leak_na"])
        except spice.SpiceError as error:
            return error

    with ThreadPoolExecutor(len(jobs)) as pool:
        return dict(zip(jobs, pool.map(one, jobs)))


def test_oxide_read():
    assert oxide((CASES / "models_one_toxe.spice").read_text(), "sky130_fd_pr__nfet_01v8") == (3.9, 4.148e-9)


def test_oxide_bins_disagree():
    with pytest.raises(ValueError, match="2 oxides"):
        oxide((CASES / "models_two_toxe.spice").read_text(), "sky130_fd_pr__nfet_01v8")


def test_oxide_model_missing():
    with pytest.raises(ValueError, match="no .subckt"):
        oxide((CASES / "models_one_toxe.spice").read_text(), "sky130_fd_pr__pfet_01v8_hvt")


def test_two_figures(runs):
    assert isinstance(runs["schematic"], dict), runs["schematic"]
    assert set(runs["schematic"]) == {"cap_ff", "leak_na"}


def test_cap_from_gate_area(runs):
    hand = gate_area_ff(netlist.load("decap_2h").mos)
    assert runs["schematic"]["cap_ff"] == pytest.approx(hand, rel=TOLERANCE)


def test_cap_missing_device(runs):
    hand = gate_area_ff(netlist.load("decap_2h").mos)
    assert isinstance(runs["one_pfet"], dict), runs["one_pfet"]
    assert runs["one_pfet"]["cap_ff"] < hand * (1 - TOLERANCE)


def leak_limit():
    config = tomllib.loads((ROOT / "signoff" / "timingstrip.toml").read_text())
    rows = [row for row in config.get("spec", []) if row["figure"] == "decap.leak_na"]
    assert len(rows) == 1 and "max" in rows[0]
    return rows[0]["max"]


def test_leak(runs):
    # the kit's 1.8 V models carry no gate tunnelling and every junction of the cell sits at zero
    # bias, so the bench prints the magnitude of a residue near 1e-17 A; a conducting path would be uA
    leak = runs["schematic"]["leak_na"]
    assert math.isfinite(leak) and 0 <= leak < leak_limit()


def test_leak_conducting_nfet(runs):
    assert isinstance(runs["conducting"], dict), runs["conducting"]
    assert runs["conducting"]["leak_na"] > leak_limit()


def test_cell_missing(runs):
    assert isinstance(runs["no_cell"], spice.SpiceError)
