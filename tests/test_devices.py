from concurrent.futures import ThreadPoolExecutor

import pytest

from timingstrip import ROOT, netlist, rules, spice
from timingstrip.spice import Corner

# the module's fixtures run once, on one worker
pytestmark = pytest.mark.xdist_group("devices")

# the CI corners and the fast one, cold
CORNERS = (*spice.CORNERS.values(), Corner("ff", 1.95, -40))
WORKERS = 4
TABLE = rules.load()


CASE = ROOT / "tests" / "cases" / "devices" / "standard_pfet.spice"
CASE_CELLS = netlist.parse(CASE.read_text(), CASE.name)


def schematics():
    found = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        found.update(netlist.parse(path.read_text(), path.name))
    return found


SCHEMATICS = schematics()
USED = sorted({(mos.device, mos.w, mos.l) for cell in SCHEMATICS.values() for mos in cell.mos})
LONG = sorted((name, w, l) for name, device in TABLE.devices.items() for w, l in device.long)
REFUSED = [("nfet_01v8", 0.36, 0.15, "tt"), ("nfet_01v8", 0.36, 0.15, "ss"), ("nfet_01v8", 0.36, 0.15, "ff"),
           ("pfet_01v8_hvt", 0.42, 0.5, "ss")]


def instance(number, device, w, l):
    """One device on at vdd through its own ammeter, so that it draws current from the supply."""
    model = TABLE.device(device).model
    if device.startswith("nfet"):
        return [f"va{number} vdd d{number} 0", f"xm{number} d{number} d{number} 0 0 {model} w={w:g} l={l:g}"]
    return [f"va{number} vdd d{number} 0", f"xm{number} 0 0 d{number} d{number} {model} w={w:g} l={l:g}"]


def deck(sizes):
    """One operating point of every size given, each device with its own ammeter."""
    lines = [f"{len(sizes)} device sizes, operating point", "vsupply vdd 0 {vdd}"]
    for number, (device, w, l) in enumerate(sizes):
        lines += instance(number, device, w, l)
    lines += [".control", "op"]
    for number in range(len(sizes)):
        lines += [f"let id{number} = i(va{number}) * 1e6", f"echo id_ua_{number} = $&id{number}"]
    return "\n".join(lines + [".endc", ".end"])


def currents(sizes, corner, folder):
    """Each size's current at one corner in uA, or the error that stopped its run. The sizes share
    one ngspice process, because loading the models costs more than the operating point; only
    where that process fails does each size run alone, to tell which one stops ngspice."""
    names = [f"id_ua_{number}" for number in range(len(sizes))]
    try:
        figures = spice.run(deck(sizes), corner, folder / "every", expect=names)
        return {size: figures[name] for size, name in zip(sizes, names)}
    except spice.SpiceError as error:
        if len(sizes) == 1:
            return {sizes[0]: error}
    found = {}
    for number, size in enumerate(sizes):
        try:
            found[size] = spice.run(deck([size]), corner, folder / f"alone_{number}", expect=["id_ua_0"])["id_ua_0"]
        except spice.SpiceError as error:
            found[size] = error
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Each size's current or error by (device, w, l, process): every allowed size of a corner in
    one process, each size that must fail alone."""
    corners = {c.process: c for c in CORNERS}
    sizes = sorted(set(USED + LONG))
    groups = [(sizes, corners[process]) for process in corners]
    groups += [([(device, w, l)], corners[process]) for device, w, l, process in REFUSED]

    # folders are made before the threads start, because pytest's temporary root is not thread-safe
    folders = [tmp_path_factory.mktemp(f"group{number}") for number in range(len(groups))]

    def one(number):
        group, corner = groups[number]
        return {size + (corner.process,): value for size, value in currents(group, corner, folders[number]).items()}

    found = {}
    with ThreadPoolExecutor(WORKERS) as pool:
        for results in pool.map(one, range(len(groups))):
            found.update(results)
    return found


def label(size):
    return "-".join(f"{part:g}" if isinstance(part, float) else part for part in size)


def test_cells_use_devices():
    assert USED


@pytest.mark.parametrize("process", [c.process for c in CORNERS])
@pytest.mark.parametrize("size", USED + [s for s in LONG if s not in USED], ids=label)
def test_size_runs(runs, size, process):
    result = runs[size + (process,)]
    assert isinstance(result, float), f"{label(size)} at {process}: {result}"
    assert result > 0


@pytest.mark.parametrize("size", USED, ids=label)
def test_size_allowed(size):
    device, w, l = size
    assert TABLE.device(device).allows(w, l)


@pytest.mark.parametrize("job", REFUSED, ids=label)
def test_refused_size_fails(runs, job):
    result = runs[job]
    assert isinstance(result, spice.SpiceError)
    assert "could not find a valid modelname" in str(result) or "Fatal" in str(result)


@pytest.mark.parametrize("job", REFUSED, ids=label)
def test_refused_size_not_allowed(job):
    device, w, l, _ = job
    assert not TABLE.device(device).allows(w, l)


def test_a_stopped_run_names_its_size(tmp_path):
    good, bad = ("nfet_01v8", 0.42, 0.15), ("pfet_01v8_hvt", 0.42, 0.5)
    found = currents([good, bad], spice.CORNERS["ss_125C_1v60"], tmp_path)
    assert isinstance(found[good], float) and found[good] > 0
    assert isinstance(found[bad], spice.SpiceError)


@pytest.mark.parametrize("cell", sorted(SCHEMATICS))
def test_cell_uses_devices_allowed_in_it(cell):
    assert TABLE.misplaced(cell, SCHEMATICS[cell].mos) == []


def test_standard_pfet_only_in_the_driver():
    assert TABLE.misplaced("inv_std", CASE_CELLS["inv_std"].mos) == ["xp (pfet_01v8)"]
    assert TABLE.misplaced("shd_buf_x8", CASE_CELLS["inv_std"].mos) == []
    assert TABLE.misplaced("inv_hvt", CASE_CELLS["inv_hvt"].mos) == []


def test_device_outside_the_table_is_refused():
    with pytest.raises(rules.RuleError, match="no device 'pfet_g5v0d10v5'"):
        TABLE.misplaced("inv_thick", CASE_CELLS["inv_thick"].mos)
